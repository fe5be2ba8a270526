// ------------------------------------------------------------------------------
// dither_generator.sv    Differenced dither sign and step enables
// ------------------------------------------------------------------------------

// DSIGN follows bit 22 of a 23-bit maximal-length LFSR (x^23 + x^18 + 1),
// whose sequence repeats only after 2^23 - 1 clocks, eight times the longest
// calibration. The chosen step of DAMP0 to DAMP2 (1, 2 and 4 levels) is
// enabled only on a clock on which DSIGN changes, so the dither is 0 or the
// step with the new sign and has a zero at DC. DSIGN is high out of reset and
// holds its last value once the dither is off.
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
            sign      <= 1'b1;
            amplitude <= '0;
        end else begin
            lfsr      <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            if (enable)
                sign <= lfsr[22];
            amplitude <= (enable && lfsr[22] != sign) ? 3'b001 << level : 3'b000;
        end
    end

endmodule
