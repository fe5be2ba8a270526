// ------------------------------------------------------------------------------
// weight_search.sv    Coordinate search with step halving on w'Rw
// ------------------------------------------------------------------------------

// The search keeps G = 2 R w over the three lower weights. A move of weight k
// by s (s = +-2^p in 1/2048 LSB) changes w'Rw by s (G_k + s R_kk), so a step
// is taken while G_k + s R_kk has the sign opposite to s, and G is then
// updated by 2 s times column k of R. Steps are powers of two, so the test and
// the updates share one shifter and one adder. The step runs from 2^8
// (1/8 LSB) down to 2^0 (1/2048 LSB), and every step repeats its sweeps until
// none of them moves a weight.
//
// With R below 2^41 and weights below 2^15, G is below 2^59, and G + s R_kk
// is below 2^60, so 61 bits hold both.
module weight_search #(
    parameter int MOMENT_WIDTH = 42,
    parameter int WEIGHT_WIDTH = 15,
    parameter int FRACTION     = 11,
    parameter int SWEEP_LIMIT  = 63
) (
    input  logic                                clk,
    input  logic                                rst_n,
    input  logic                                start,
    input  logic signed [8:0][MOMENT_WIDTH-1:0] moment,
    input  logic [3:0][WEIGHT_WIDTH-1:0]        weight,
    output logic                                move,
    output logic [1:0]                          index,
    output logic                                down,
    output logic [3:0]                          step_shift,
    output logic                                done
);

    localparam int GRADIENT_WIDTH = MOMENT_WIDTH + WEIGHT_WIDTH + 4;
    localparam int TOP_SHIFT      = FRACTION - 3;

    typedef enum logic [2:0] {IDLE, GRADIENT, TEST, UPDATE, DONE} state_t;

    function automatic logic [3:0] moment_index(input logic [1:0] row, input logic [1:0] column);
        logic [1:0] low, high;
        low  = (row < column) ? row : column;
        high = (row < column) ? column : row;
        case ({low, high})
            4'b00_00: moment_index = 4'd0;
            4'b00_01: moment_index = 4'd1;
            4'b00_10: moment_index = 4'd2;
            4'b00_11: moment_index = 4'd3;
            4'b01_01: moment_index = 4'd4;
            4'b01_10: moment_index = 4'd5;
            4'b01_11: moment_index = 4'd6;
            4'b10_10: moment_index = 4'd7;
            default:  moment_index = 4'd8;
        endcase
    endfunction

    state_t                              state;
    logic signed [2:0][GRADIENT_WIDTH-1:0] gradient;
    logic [1:0]                          row, column, coordinate, read_row, read_column;
    logic [3:0]                          power, shift;
    logic                                negative, moved;
    logic [5:0]                          sweeps;
    logic signed [MOMENT_WIDTH-1:0]      column_entry;
    logic signed [GRADIENT_WIDTH-1:0]    addend, gradient_sum;
    logic [WEIGHT_WIDTH:0]               candidate;
    logic                                in_range, improves;

    // gradient adder, shared by the first gradient, the tests and the updates
    assign read_row     = (state == TEST) ? coordinate : row;
    assign read_column  = (state == TEST) ? coordinate : column;
    assign column_entry = $signed(moment[moment_index(read_row, read_column)]);
    assign shift        = (state == GRADIENT) ? 4'(FRACTION + 1) + 4'(column)
                        : (state == UPDATE)   ? power + 4'd1
                                              : power;
    assign addend       = $signed(GRADIENT_WIDTH'(column_entry)) <<< shift;
    assign gradient_sum = negative && state != GRADIENT ? $signed(gradient[read_row]) - addend
                                                        : $signed(gradient[read_row]) + addend;

    // step test
    assign candidate = negative ? {1'b0, weight[coordinate]} - (WEIGHT_WIDTH+1)'(1 << power)
                                : {1'b0, weight[coordinate]} + (WEIGHT_WIDTH+1)'(1 << power);
    assign in_range  = !candidate[WEIGHT_WIDTH];
    assign improves  = in_range && (negative ? !gradient_sum[GRADIENT_WIDTH-1] && gradient_sum != '0
                                             : gradient_sum[GRADIENT_WIDTH-1]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= IDLE;
            gradient   <= '0;
            row        <= '0;
            column     <= '0;
            coordinate <= '0;
            power      <= 4'(TOP_SHIFT);
            negative   <= 1'b0;
            moved      <= 1'b0;
            sweeps     <= '0;
            move       <= 1'b0;
            index      <= '0;
            down       <= 1'b0;
            step_shift <= '0;
            done       <= 1'b0;
        end else begin
            move <= 1'b0;
            case (state)
                IDLE: if (start) begin
                    gradient <= '0;
                    row      <= '0;
                    column   <= '0;
                    state    <= GRADIENT;
                end

                // The weights start at 2^(11+k), so G_j is a sum of shifted R entries.
                GRADIENT: begin
                    gradient[row] <= gradient_sum;
                    if (column != 2'd3) begin
                        column <= column + 2'd1;
                    end else if (row != 2'd2) begin
                        column <= '0;
                        row    <= row + 2'd1;
                    end else begin
                        coordinate <= '0;
                        negative   <= 1'b0;
                        moved      <= 1'b0;
                        sweeps     <= '0;
                        power      <= 4'(TOP_SHIFT);
                        state      <= TEST;
                    end
                end

                TEST: begin
                    if (improves) begin
                        move       <= 1'b1;
                        index      <= coordinate;
                        down       <= negative;
                        step_shift <= power;
                        moved      <= 1'b1;
                        row        <= '0;
                        column     <= coordinate;
                        state      <= UPDATE;
                    end else if (!negative) begin
                        negative <= 1'b1;
                    end else if (coordinate != 2'd2) begin
                        coordinate <= coordinate + 2'd1;
                        negative   <= 1'b0;
                    end else begin
                        coordinate <= '0;
                        negative   <= 1'b0;
                        moved      <= 1'b0;
                        // Bound the sweeps of one step, so a degenerate R cannot hold the search.
                        if (moved && sweeps != 6'(SWEEP_LIMIT)) begin
                            sweeps <= sweeps + 6'd1;
                        end else if (power != '0) begin
                            sweeps <= '0;
                            power  <= power - 4'd1;
                        end else begin
                            state <= DONE;
                        end
                    end
                end

                UPDATE: begin
                    gradient[row] <= gradient_sum;
                    if (row != 2'd2)
                        row <= row + 2'd1;
                    else
                        state <= TEST;
                end

                default: done <= 1'b1;
            endcase
        end
    end

endmodule
