// ------------------------------------------------------------------------------
// weight_registers.sv    Digital bit weights, frozen when calibrated
// ------------------------------------------------------------------------------

// Weights are unsigned 15-bit words with 11 fraction bits (1/2048 LSB), so
// they span 0 to 16 LSB and hold the MSB weight of 8 exactly. The three lower
// weights reset to their nominal 1, 2 and 4 LSB. The search relies on those
// powers of two for its first gradient.
module weight_registers #(
    parameter int WEIGHT_WIDTH = 15,
    parameter int FRACTION     = 11
) (
    input  logic                          clk,
    input  logic                          rst_n,
    input  logic                          move,
    input  logic [1:0]                    index,
    input  logic                          down,
    input  logic [3:0]                    step_shift,
    input  logic                          freeze,
    output logic [3:0][WEIGHT_WIDTH-1:0]  weight,
    output logic                          frozen
);

    logic [2:0][WEIGHT_WIDTH-1:0] lower;
    logic [WEIGHT_WIDTH-1:0]      step;

    assign step = WEIGHT_WIDTH'(1) << step_shift;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lower[0] <= WEIGHT_WIDTH'(1) << FRACTION;
            lower[1] <= WEIGHT_WIDTH'(2) << FRACTION;
            lower[2] <= WEIGHT_WIDTH'(4) << FRACTION;
            frozen   <= 1'b0;
        end else begin
            if (freeze)
                frozen <= 1'b1;
            if (move && !frozen && index != 2'd3) begin
                if (down)
                    lower[index] <= lower[index] - step;
                else
                    lower[index] <= lower[index] + step;
            end
        end
    end

    // MSB weight held as the gain reference
    assign weight = {WEIGHT_WIDTH'(8) << FRACTION, lower[2], lower[1], lower[0]};

endmodule
