// ------------------------------------------------------------------------------
// condition_check.sv    Conditioning test on the lower 3 x 3 block of R
// ------------------------------------------------------------------------------

// The test is tr(A) tr(A^-1) < 20, written as tr(A) c1(A) < 20 det(A), where
// c1 is the sum of the principal 2 x 2 minors. For eigenvalues a >= b >= c,
// tr(A) tr(A^-1) = (a + b + c)(1/a + 1/b + 1/c), which is at least 20.06 once
// a/c reaches 10 and at most 25.2 when a/c is exactly 10. Passing it therefore
// proves a condition number below 10, and it needs only multiplies and adds.
//
// The block is scaled by a common shift so that its largest diagonal entry is
// below 2^15, and the six scaled entries are copied into 16-bit registers, one
// a clock, through one shifter. The minors then fit 32 bits, c1 34 bits and
// the determinant 50 bits. The test fails on an empty or singular block.
module condition_check #(
    parameter int MOMENT_WIDTH = 42
) (
    input  logic                                clk,
    input  logic                                rst_n,
    input  logic                                start,
    input  logic signed [8:0][MOMENT_WIDTH-1:0] moment,
    output logic                                done,
    output logic                                well
);

    localparam int ENTRY_WIDTH = 16;
    localparam int A_WIDTH     = 34;
    localparam int B_WIDTH     = 18;
    localparam int TERM_WIDTH  = A_WIDTH + B_WIDTH;
    localparam int STEPS       = 18;

    // operand and term codes
    localparam logic [3:0] A_R00 = 4'd0, A_R01 = 4'd1, A_R02 = 4'd2,
                           A_R11 = 4'd3, A_R12 = 4'd4, A_R22 = 4'd5,
                           A_M0  = 4'd6, A_X1  = 4'd7, A_X2  = 4'd8,
                           A_C1  = 4'd9;
    localparam logic [2:0] B_R00 = 3'd0, B_R01 = 3'd1, B_R02 = 3'd2,
                           B_R11 = 3'd3, B_R12 = 3'd4, B_R22 = 3'd5,
                           B_C2  = 3'd6, B_ONE = 3'd7;
    localparam logic [2:0] T_M0  = 3'd0, T_X1  = 3'd1, T_X2  = 3'd2,
                           T_C1  = 3'd3, T_C2  = 3'd4, T_DET = 3'd5,
                           T_LHS = 3'd6;

    // M0, X1 and X2 are the cofactors of the first row.
    function automatic logic [10:0] program_step(input logic [4:0] step);
        case (step)
            5'd0:    program_step = {A_R11, B_R22, T_M0,  1'b0};
            5'd1:    program_step = {A_R12, B_R12, T_M0,  1'b1};
            5'd2:    program_step = {A_R01, B_R22, T_X1,  1'b0};
            5'd3:    program_step = {A_R12, B_R02, T_X1,  1'b1};
            5'd4:    program_step = {A_R01, B_R12, T_X2,  1'b0};
            5'd5:    program_step = {A_R11, B_R02, T_X2,  1'b1};
            5'd6:    program_step = {A_R00, B_R22, T_C1,  1'b0};
            5'd7:    program_step = {A_R02, B_R02, T_C1,  1'b1};
            5'd8:    program_step = {A_R00, B_R11, T_C1,  1'b0};
            5'd9:    program_step = {A_R01, B_R01, T_C1,  1'b1};
            5'd10:   program_step = {A_M0,  B_ONE, T_C1,  1'b0};
            5'd11:   program_step = {A_M0,  B_R00, T_DET, 1'b0};
            5'd12:   program_step = {A_X1,  B_R01, T_DET, 1'b1};
            5'd13:   program_step = {A_X2,  B_R02, T_DET, 1'b0};
            5'd14:   program_step = {A_R00, B_ONE, T_C2,  1'b0};
            5'd15:   program_step = {A_R11, B_ONE, T_C2,  1'b0};
            5'd16:   program_step = {A_R22, B_ONE, T_C2,  1'b0};
            default: program_step = {A_C1,  B_C2,  T_LHS, 1'b0};
        endcase
    endfunction

    logic [MOMENT_WIDTH-1:0]             diagonals;
    logic [$clog2(MOMENT_WIDTH)-1:0]     shift;
    logic signed [5:0][ENTRY_WIDTH-1:0]  entry;
    logic signed [4:0][A_WIDTH-1:0]      term;
    logic signed [TERM_WIDTH-1:0]        determinant;
    logic [MOMENT_WIDTH-1:0]             selected;
    logic [2:0]                          loading;
    logic signed [A_WIDTH-1:0]           operand_a;
    logic signed [B_WIDTH-1:0]           operand_b;
    logic signed [TERM_WIDTH-1:0]        product, accumulated;
    logic signed [TERM_WIDTH+3:0]        det_times_20;
    logic [10:0]                         instruction;
    logic [4:0]                          step;
    logic                                running, waiting, multiplying, launch;

    // common scale
    assign diagonals = moment[0] | moment[4] | moment[7];

    always @(*) begin
        shift = '0;
        for (int i = ENTRY_WIDTH - 1; i < MOMENT_WIDTH; i++)
            if (diagonals[i])
                shift = $bits(shift)'(i - (ENTRY_WIDTH - 2));
    end

    // entry copy, R00 R01 R02 R11 R12 R22
    always @(*) begin
        case (loading)
            3'd1:    selected = moment[0];
            3'd2:    selected = moment[1];
            3'd3:    selected = moment[2];
            3'd4:    selected = moment[4];
            3'd5:    selected = moment[5];
            default: selected = moment[7];
        endcase
    end

    // operands
    assign instruction = program_step(step);

    always @(*) begin
        case (instruction[10:7])
            A_M0:    operand_a = $signed(term[T_M0]);
            A_X1:    operand_a = $signed(term[T_X1]);
            A_X2:    operand_a = $signed(term[T_X2]);
            A_C1:    operand_a = $signed(term[T_C1]);
            default: operand_a = A_WIDTH'($signed(entry[instruction[9:7]]));
        endcase
        case (instruction[6:4])
            B_C2:    operand_b = B_WIDTH'($signed(term[T_C2]));
            B_ONE:   operand_b = B_WIDTH'(1);
            default: operand_b = B_WIDTH'($signed(entry[instruction[6:4]]));
        endcase
    end

    serial_multiplier #(
        .A_WIDTH (A_WIDTH),
        .B_WIDTH (B_WIDTH)
    ) multiplier (
        .clk     (clk),
        .rst_n   (rst_n),
        .start   (launch),
        .a       (operand_a),
        .b       (operand_b),
        .product (product),
        .busy    (multiplying)
    );

    // accumulate
    always @(*) begin
        if (instruction[3:1] == T_DET)
            accumulated = determinant;
        else
            accumulated = TERM_WIDTH'($signed(term[instruction[3:1]]));
        if (instruction[0])
            accumulated = accumulated - product;
        else
            accumulated = accumulated + product;
    end

    assign det_times_20 = (TERM_WIDTH'(determinant) <<< 4) + (TERM_WIDTH'(determinant) <<< 2);

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            entry       <= '0;
            term        <= '0;
            determinant <= '0;
            loading     <= '0;
            step        <= '0;
            running <= 1'b0;
            waiting <= 1'b0;
            launch  <= 1'b0;
            done    <= 1'b0;
            well    <= 1'b0;
        end else begin
            launch <= 1'b0;
            done   <= 1'b0;
            if (start) begin
                term        <= '0;
                determinant <= '0;
                step        <= '0;
                loading     <= 3'd1;
                well        <= 1'b0;
            end else if (loading != '0) begin
                entry[loading - 3'd1] <= ENTRY_WIDTH'($signed(selected) >>> shift);
                if (loading == 3'd6) begin
                    loading <= '0;
                    running <= 1'b1;
                    waiting <= 1'b1;
                    launch  <= 1'b1;
                end else begin
                    loading <= loading + 3'd1;
                end
            end else if (running && waiting) begin
                waiting <= 1'b0;
            end else if (running && !multiplying) begin
                if (step == 5'(STEPS - 1)) begin
                    running <= 1'b0;
                    done    <= 1'b1;
                    well    <= (product < det_times_20);
                end else begin
                    if (instruction[3:1] == T_DET)
                        determinant <= accumulated;
                    else
                        term[instruction[3:1]] <= A_WIDTH'(accumulated);
                    step    <= step + 5'd1;
                    waiting <= 1'b1;
                    launch  <= 1'b1;
                end
            end
        end
    end

endmodule
