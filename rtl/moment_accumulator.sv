// ------------------------------------------------------------------------------
// moment_accumulator.sv    Second-moment matrix R of the four bits
// ------------------------------------------------------------------------------

// R is symmetric and the search never needs R33, so nine entries are kept in
// the order 00 01 02 03 11 12 13 22 23. One Booth multiplier forms the nine
// products of a sample set in 9 x 11 clocks, inside the 128 clocks for which
// the filters hold their samples. A sample saturates at 2^15 - 1, so a product
// is below 2^30 and a record of 2048 sets below 2^41, which 42 bits hold.
// The entries rotate through one adder, entry 0 first, and are back in
// place once the ninth product is added.
module moment_accumulator #(
    parameter int SAMPLE_WIDTH = 16,
    parameter int MOMENT_WIDTH = 42
) (
    input  logic                                 clk,
    input  logic                                 rst_n,
    input  logic                                 clear,
    input  logic                                 accept,
    input  logic signed [3:0][SAMPLE_WIDTH-1:0]  sample,
    output logic signed [8:0][MOMENT_WIDTH-1:0]  moment,
    output logic                                 busy
);

    localparam int PRODUCT_WIDTH = 2 * SAMPLE_WIDTH;

    // entry to bit pair
    function automatic logic [3:0] pair(input logic [3:0] index);
        case (index)
            4'd0:    pair = {2'd0, 2'd0};
            4'd1:    pair = {2'd0, 2'd1};
            4'd2:    pair = {2'd0, 2'd2};
            4'd3:    pair = {2'd0, 2'd3};
            4'd4:    pair = {2'd1, 2'd1};
            4'd5:    pair = {2'd1, 2'd2};
            4'd6:    pair = {2'd1, 2'd3};
            4'd7:    pair = {2'd2, 2'd2};
            default: pair = {2'd2, 2'd3};
        endcase
    endfunction

    logic signed [PRODUCT_WIDTH-1:0]     product;
    logic                                multiplying, start;
    logic [3:0]                          entry;
    logic                                active, waiting;
    logic [3:0]                          bits;

    assign bits = pair(entry);

    booth_multiplier #(
        .A_WIDTH (SAMPLE_WIDTH),
        .B_WIDTH (SAMPLE_WIDTH)
    ) multiplier (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (start),
        .a       (sample[bits[3:2]]),
        .b       (sample[bits[1:0]]),
        .product (product),
        .busy    (multiplying)
    );

    // product sequence
    // A set that arrives while the previous one is still in the multiplier is
    // dropped. It cannot happen at 128 clocks a set.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            entry   <= '0;
            active  <= 1'b0;
            waiting <= 1'b0;
            start   <= 1'b0;
            moment  <= '0;
        end else begin
            start <= 1'b0;
            if (clear) begin
                active  <= 1'b0;
                waiting <= 1'b0;
                moment  <= '0;
            end else if (accept && !active) begin
                entry   <= '0;
                active  <= 1'b1;
                waiting <= 1'b1;
                start   <= 1'b1;
            end else if (active && waiting) begin
                waiting <= 1'b0;
            end else if (active && !multiplying) begin
                moment <= {moment[0] + {{(MOMENT_WIDTH-PRODUCT_WIDTH){product[PRODUCT_WIDTH-1]}}, product},
                           moment[8:1]};
                if (entry == 4'd8) begin
                    active <= 1'b0;
                end else begin
                    entry   <= entry + 4'd1;
                    waiting <= 1'b1;
                    start   <= 1'b1;
                end
            end
        end
    end

    assign busy = active;

endmodule
