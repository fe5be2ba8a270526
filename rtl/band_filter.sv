// ------------------------------------------------------------------------------
// band_filter.sv    Observation-band filter for one code bit
// ------------------------------------------------------------------------------

// Third-order CIC decimating by 512, then a first difference at 31.25 kHz.
// The CIC gain is 512^3 = 2^27 and its output spans 0 to 2^27 inclusive, so
// the modular integrators need 28 bits. Its 9 lowest bits are dropped ahead of
// the difference, which then adds no DC, and the sample fits 20 bits. The
// difference removes the DC of the bit exactly and leaves a band that peaks
// near 10 kHz. The sample is held for the 512 clocks between strobes and needs
// no register of its own. A second-order CIC was tried first and left weights
// up to 0.004 LSB off where this one leaves 0.001 LSB.
module band_filter #(
    parameter int CIC_WIDTH    = 28,
    parameter int DROP         = 9,
    parameter int SAMPLE_WIDTH = CIC_WIDTH - DROP + 1
) (
    input  logic                           clk,
    input  logic                           rst_n,
    input  logic                           bit_in,
    input  logic                           decimate,
    output logic signed [SAMPLE_WIDTH-1:0] sample
);

    logic [CIC_WIDTH-1:0]      integ1, integ2, integ3;
    logic [CIC_WIDTH-1:0]      comb1_prev, comb2_prev, comb3_prev;
    logic [CIC_WIDTH-1:0]      comb1, comb2, comb3;
    logic [CIC_WIDTH-DROP-1:0] decimated, decimated_prev;

    // integrators at the clock rate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
            integ3 <= '0;
        end else begin
            integ1 <= integ1 + CIC_WIDTH'(bit_in);
            integ2 <= integ2 + integ1;
            integ3 <= integ3 + integ2;
        end
    end

    // combs at the decimated rate
    assign comb1 = integ3 - comb1_prev;
    assign comb2 = comb1 - comb2_prev;
    assign comb3 = comb2 - comb3_prev;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comb1_prev     <= '0;
            comb2_prev     <= '0;
            comb3_prev     <= '0;
            decimated      <= '0;
            decimated_prev <= '0;
        end else if (decimate) begin
            comb1_prev     <= integ3;
            comb2_prev     <= comb1;
            comb3_prev     <= comb2;
            decimated      <= comb3[CIC_WIDTH-1:DROP];
            decimated_prev <= decimated;
        end
    end

    // DC removal
    assign sample = $signed({1'b0, decimated}) - $signed({1'b0, decimated_prev});

endmodule
