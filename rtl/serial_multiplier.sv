// ------------------------------------------------------------------------------
// serial_multiplier.sv    Signed shift-add multiplier, one bit a clock
// ------------------------------------------------------------------------------

module serial_multiplier #(
    parameter int A_WIDTH = 21,
    parameter int B_WIDTH = 21
) (
    input  logic                              clk,
    input  logic                              rst_n,
    input  logic                              start,
    input  logic signed [A_WIDTH-1:0]         a,
    input  logic signed [B_WIDTH-1:0]         b,
    output logic signed [A_WIDTH+B_WIDTH-1:0] product,
    output logic                              busy
);

    localparam int COUNT_WIDTH = $clog2(B_WIDTH + 1);

    logic signed [A_WIDTH:0] high, partial;
    logic [B_WIDTH-1:0]      low;
    logic [COUNT_WIDTH-1:0]  remaining;

    // The last bit of b carries negative weight in two's complement.
    // a is not latched. Every user holds it steady until busy falls.
    always @(*) begin
        if (!low[0])
            partial = high;
        else if (remaining == COUNT_WIDTH'(1))
            partial = high - a;
        else
            partial = high + a;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            high      <= '0;
            low       <= '0;
            remaining <= '0;
        end else if (start) begin
            high      <= '0;
            low       <= b;
            remaining <= COUNT_WIDTH'(B_WIDTH);
        end else if (remaining != '0) begin
            {high, low} <= {partial[A_WIDTH], partial, low[B_WIDTH-1:1]};
            remaining   <= remaining - COUNT_WIDTH'(1);
        end
    end

    assign busy    = (remaining != '0);
    assign product = {high[A_WIDTH-1:0], low};

endmodule
