// ------------------------------------------------------------------------------
// dither_generator.sv    Pseudo-random dither sign and amplitude select
// ------------------------------------------------------------------------------

// DSIGN is bit 22 of a 23-bit maximal-length LFSR (x^23 + x^18 + 1), so its
// sequence repeats only after 2^23 - 1 clocks, eight times the longest
// calibration. DAMP0, DAMP1 and DAMP2 select 1, 2 and 4 levels of dither, one
// at a time, and all are low when the dither is off.
module dither_generator (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [1:0] level,
    output logic       sign,
    output logic [2:0] amplitude
);

    localparam logic [22:0] SEED = 23'h5A_3C96;

    logic [22:0] lfsr;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lfsr      <= SEED;
            sign      <= 1'b0;
            amplitude <= '0;
        end else begin
            lfsr      <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            sign      <= enable & lfsr[22];
            amplitude <= enable ? 3'b001 << level : 3'b000;
        end
    end

endmodule
