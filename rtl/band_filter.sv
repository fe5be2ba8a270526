// ------------------------------------------------------------------------------
// band_filter.sv    Observation-band filters of the four code bits
// ------------------------------------------------------------------------------

// Each bit has its own second-order CIC integrators, which count at the clock
// rate. Every 64 clocks one datapath takes the four bits in turn, one a clock,
// through the combs, a further difference and the two all-pole sections of
// the bandpass. The per-bit states sit in rings of four that rotate once per
// bit, so they need no read or write multiplexers. Bit b enters its
// integrators b clocks late, so the four are decimated on the same edge even
// though bit b is read b clocks after bit 0.
//
// A restart clears the integrators and states. The sections then stay at
// zero for three windows, until the combs hold a full CIC window, so that the
// record does not start with a step.
module band_filter #(
    parameter int CIC_WIDTH    = 13,
    parameter int FRACTION     = 8,
    parameter int SAMPLE_WIDTH = 16
) (
    input  logic                                 clk,
    input  logic                                 rst_n,
    input  logic [3:0]                           bits,
    input  logic [6:0]                           phase,
    input  logic                                 restart,
    output logic signed [3:0][SAMPLE_WIDTH-1:0]  sample
);

    localparam int INPUT_WIDTH  = CIC_WIDTH + 1;
    localparam int FIRST_WIDTH  = INPUT_WIDTH + 1 + FRACTION;
    localparam int SUM_WIDTH    = INPUT_WIDTH + 3 + FRACTION;
    localparam int SECOND_WIDTH = INPUT_WIDTH + 7 + FRACTION;
    localparam int OUTPUT_WIDTH = INPUT_WIDTH + 5 + FRACTION;
    localparam int WIDE         = SECOND_WIDTH + 2;
    localparam int SHIFTED_WIDTH = OUTPUT_WIDTH - FRACTION;
    localparam logic signed [SHIFTED_WIDTH-1:0] LIMIT = (1 <<< (SAMPLE_WIDTH - 1)) - 1;

    logic [2:0]                          delay3;
    logic [1:0]                          delay2;
    logic                                delay1;
    logic [3:0]                          aligned;
    logic [3:0][CIC_WIDTH-1:0]           integ1, integ2;
    logic [3:0][CIC_WIDTH-1:0]           comb1_ring, comb2_ring, comb3_ring;
    logic signed [3:0][FIRST_WIDTH-1:0]  first_ring, first_old_ring;
    logic signed [3:0][SECOND_WIDTH-1:0] second_ring, second_old_ring;
    logic signed [3:0][SAMPLE_WIDTH-1:0] sample_ring;
    logic [1:0]                          fill;
    logic                                active, odd, filling;

    logic [CIC_WIDTH-1:0]           value, comb1, comb2;
    logic signed [INPUT_WIDTH-1:0]  drive;
    logic signed [WIDE-1:0]         a1, a2, b1, b2, p_wide, t_wide, q_wide;
    logic signed [FIRST_WIDTH-1:0]  p;
    logic signed [SUM_WIDTH-1:0]    t;
    logic signed [SECOND_WIDTH-1:0] q;
    logic signed [OUTPUT_WIDTH-1:0] y;
    logic signed [SHIFTED_WIDTH-1:0] shifted;
    logic signed [SAMPLE_WIDTH-1:0] clipped;

    // bit alignment
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= 1'b0;
            delay2 <= '0;
            delay3 <= '0;
        end else begin
            delay1 <= bits[1];
            delay2 <= {delay2[0], bits[2]};
            delay3 <= {delay3[1:0], bits[3]};
        end
    end

    assign aligned = {delay3[2], delay2[1], delay1, bits[0]};

    // integrators
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integ1 <= '0;
            integ2 <= '0;
        end else if (restart) begin
            integ1 <= '0;
            integ2 <= '0;
        end else begin
            for (int b = 0; b < 4; b++) begin
                integ1[b] <= integ1[b] + CIC_WIDTH'(aligned[b]);
                integ2[b] <= integ2[b] + integ1[b];
            end
        end
    end

    assign active  = (phase[5:2] == 4'd0);
    assign odd     = phase[6];
    assign filling = (fill != 2'd0);

    // combs and DC difference
    assign value = integ2[phase[1:0]];
    assign comb1 = value - comb1_ring[0];
    assign comb2 = comb1 - comb2_ring[0];
    assign drive = $signed({1'b0, comb2}) - $signed({1'b0, comb3_ring[0]});

    // first section, poles at 58/64 and 29/64
    assign a1     = WIDE'($signed(first_ring[0]));
    assign a2     = WIDE'($signed(first_old_ring[0]));
    assign p_wide = (WIDE'(drive) <<< FRACTION) + a1 - (a1 >>> 4) - (a1 >>> 5)
                    - (a2 >>> 1) + (a2 >>> 5) + (a2 >>> 6);
    assign p      = p_wide[FIRST_WIDTH-1:0];
    assign t_wide = WIDE'(p) + (a1 <<< 1) + a2;
    assign t      = t_wide[SUM_WIDTH-1:0];

    // second section, poles at 108/64 and 49/64
    assign b1     = WIDE'($signed(second_ring[0]));
    assign b2     = WIDE'($signed(second_old_ring[0]));
    assign q_wide = WIDE'(t) + (b1 <<< 1) - (b1 >>> 2) - (b1 >>> 4)
                    - b2 + (b2 >>> 2) - (b2 >>> 6);
    assign q      = q_wide[SECOND_WIDTH-1:0];
    assign y      = OUTPUT_WIDTH'(WIDE'(q) - b1);

    // The sample saturates at +-(2^15 - 1), which only a bit stream far from
    // any loop's can reach, so a product stays below 2^30.
    assign shifted = SHIFTED_WIDTH'(y >>> FRACTION);

    always @(*) begin
        if (shifted > LIMIT)
            clipped = SAMPLE_WIDTH'(LIMIT);
        else if (shifted < -LIMIT)
            clipped = SAMPLE_WIDTH'(-LIMIT);
        else
            clipped = SAMPLE_WIDTH'(shifted);
    end

    // rings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            comb1_ring      <= '0;
            comb2_ring      <= '0;
            comb3_ring      <= '0;
            first_ring      <= '0;
            first_old_ring  <= '0;
            second_ring     <= '0;
            second_old_ring <= '0;
            sample_ring     <= '0;
            fill            <= 2'd0;
        end else if (restart) begin
            comb1_ring      <= '0;
            comb2_ring      <= '0;
            comb3_ring      <= '0;
            first_ring      <= '0;
            first_old_ring  <= '0;
            second_ring     <= '0;
            second_old_ring <= '0;
            fill            <= 2'd3;
        end else if (active) begin
            comb1_ring      <= {value, comb1_ring[3:1]};
            comb2_ring      <= {comb1, comb2_ring[3:1]};
            comb3_ring      <= {comb2, comb3_ring[3:1]};
            first_ring      <= {filling ? FIRST_WIDTH'(0) : p, first_ring[3:1]};
            first_old_ring  <= {filling ? FIRST_WIDTH'(0) : first_ring[0], first_old_ring[3:1]};
            second_ring     <= {filling ? SECOND_WIDTH'(0) : q, second_ring[3:1]};
            second_old_ring <= {filling ? SECOND_WIDTH'(0) : second_ring[0], second_old_ring[3:1]};
            if (odd)
                sample_ring <= {filling ? SAMPLE_WIDTH'(0) : clipped, sample_ring[3:1]};
            if (phase[1:0] == 2'd3 && filling)
                fill <= fill - 2'd1;
        end
    end

    assign sample = sample_ring;

endmodule
