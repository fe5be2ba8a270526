// ------------------------------------------------------------------------------
// calibration_control.sv    Record, conditioning and search sequence
// ------------------------------------------------------------------------------

// Each record is taken with the dither of that attempt. Its own R is tested,
// and a record that fails the test is discarded and taken again with twice
// the dither, up to 4 levels. The last record is searched whether it passed
// or not. Three records of 32 + 2048 sets of 128 clocks and the search take
// 2^19.6 clocks, inside the 2^20 allowed. The filters restart 60 to 187
// clocks into the settling, by when the new step has certainly been applied,
// because the LFSR never holds its sign for more than 23 clocks.
module calibration_control #(
    parameter int SETTLE_SETS = 32,
    parameter int RECORD_SETS = 2048
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       check_done,
    input  logic       well,
    input  logic       search_done,
    output logic [6:0] phase,
    output logic       restart,
    output logic       clear,
    output logic       accept,
    output logic       check_start,
    output logic       search_start,
    output logic       dither_on,
    output logic [1:0] level,
    output logic       freeze,
    output logic       conditioned
);

    typedef enum logic [2:0] {SETTLE, RECORD, DRAIN, CHECK, SEARCH, FROZEN} state_t;

    localparam int SET_WIDTH = $clog2(RECORD_SETS + 1);

    state_t               state;
    logic                 sample_ready;
    logic [SET_WIDTH-1:0] sets, last_set;

    // decimation phase
    // The filters write the samples of a set on phases 64 to 67.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= '0;
            sample_ready <= 1'b0;
        end else begin
            phase        <= phase + 7'd1;
            sample_ready <= (phase == 7'd67);
        end
    end

    assign restart  = (state == SETTLE) && (sets == SET_WIDTH'(1)) && (phase == 7'd127);
    assign last_set = (state == SETTLE) ? SET_WIDTH'(SETTLE_SETS - 1) : SET_WIDTH'(RECORD_SETS - 1);
    assign accept   = (state == RECORD) && sample_ready;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= SETTLE;
            sets         <= '0;
            clear        <= 1'b1;
            check_start  <= 1'b0;
            search_start <= 1'b0;
            dither_on    <= 1'b1;
            level        <= 2'd0;
            freeze       <= 1'b0;
            conditioned  <= 1'b0;
        end else begin
            clear        <= 1'b0;
            check_start  <= 1'b0;
            search_start <= 1'b0;
            freeze       <= 1'b0;
            case (state)
                SETTLE, RECORD: if (sample_ready) begin
                    if (sets == last_set) begin
                        sets  <= '0;
                        if (state == SETTLE)
                            state <= RECORD;
                        else
                            state <= DRAIN;
                    end else begin
                        sets <= sets + 1'b1;
                    end
                end

                // The last set is in the multiplier for 100 clocks, so wait for the next strobe.
                DRAIN: if (sample_ready) begin
                    check_start <= 1'b1;
                    state       <= CHECK;
                end

                CHECK: if (check_done) begin
                    if (well || level == 2'd2) begin
                        conditioned  <= well;
                        search_start <= 1'b1;
                        state        <= SEARCH;
                    end else begin
                        level <= level + 2'd1;
                        clear <= 1'b1;
                        state <= SETTLE;
                    end
                end

                SEARCH: if (search_done) begin
                    freeze    <= 1'b1;
                    dither_on <= 1'b0;
                    state     <= FROZEN;
                end

                default: ;
            endcase
        end
    end

endmodule
