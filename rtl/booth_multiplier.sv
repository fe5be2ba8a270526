// ------------------------------------------------------------------------------
// booth_multiplier.sv    Signed radix-4 Booth multiplier, two bits a clock
// ------------------------------------------------------------------------------

module booth_multiplier #(
    parameter int A_WIDTH = 16,
    parameter int B_WIDTH = 16
) (
    input  logic                              clk,
    input  logic                              rst_n,
    input  logic                              start,
    input  logic signed [A_WIDTH-1:0]         a,
    input  logic signed [B_WIDTH-1:0]         b,
    output logic signed [A_WIDTH+B_WIDTH-1:0] product,
    output logic                              busy
);

    localparam int HIGH_WIDTH  = A_WIDTH + 3;
    localparam int COUNT_WIDTH = $clog2(B_WIDTH / 2 + 1);

    logic signed [HIGH_WIDTH-1:0] high, addend, sum;
    logic [B_WIDTH-1:0]           low;
    logic                         prior;
    logic [COUNT_WIDTH-1:0]       remaining;

    // digit -2 to +2 from two bits of b and the bit below them
    // a is not latched. Every user holds it steady until busy falls.
    always @(*) begin
        case ({low[1:0], prior})
            3'b001, 3'b010: addend = HIGH_WIDTH'(a);
            3'b011:         addend = HIGH_WIDTH'(a) <<< 1;
            3'b100:         addend = -(HIGH_WIDTH'(a) <<< 1);
            3'b101, 3'b110: addend = -HIGH_WIDTH'(a);
            default:        addend = '0;
        endcase
    end

    assign sum = high + addend;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high      <= '0;
            low       <= '0;
            prior     <= 1'b0;
            remaining <= '0;
        end else if (start) begin
            high      <= '0;
            low       <= b;
            prior     <= 1'b0;
            remaining <= COUNT_WIDTH'(B_WIDTH / 2);
        end else if (remaining != '0) begin
            {high, low} <= {{2{sum[HIGH_WIDTH-1]}}, sum, low[B_WIDTH-1:2]};
            prior       <= low[1];
            remaining   <= remaining - COUNT_WIDTH'(1);
        end
    end

    assign busy    = (remaining != '0);
    assign product = {high[A_WIDTH-1:0], low};

endmodule
