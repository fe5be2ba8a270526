// ------------------------------------------------------------------------------
// calibration_engine.sv    Dorcal DAC calibration engine, top level
// ------------------------------------------------------------------------------

// Records are 2048 sets of 128 clocks (2^18 clocks) after 32 sets of
// settling. Testbenches shorten them.
module calibration_engine #(
    parameter int SETTLE_SETS = 32,
    parameter int RECORD_SETS = 2048
) (
    input  logic        CLK,
    input  logic        RSTN,
    input  logic        D0,
    input  logic        D1,
    input  logic        D2,
    input  logic        D3,
    output logic        DSIGN,
    output logic        DAMP0,
    output logic        DAMP1,
    output logic        DAMP2,
    output logic [14:0] WEIGHT0,
    output logic [14:0] WEIGHT1,
    output logic [14:0] WEIGHT2,
    output logic [14:0] WEIGHT3,
    output logic        DONE,
    output logic        CONDITIONED
);

    localparam int SAMPLE_WIDTH = 16;
    localparam int MOMENT_WIDTH = 42;
    localparam int WEIGHT_WIDTH = 15;

    logic [1:0]                             reset_sync;
    logic                                   rst_n;
    logic [3:0]                             code;
    logic signed [3:0][SAMPLE_WIDTH-1:0]    sample;
    logic signed [8:0][MOMENT_WIDTH-1:0]    moment;
    logic [3:0][WEIGHT_WIDTH-1:0]           weight;
    logic [2:0]                             amplitude;
    logic [1:0]                             level, move_index;
    logic [3:0]                             move_shift;
    logic [6:0]                             phase;
    logic restart, clear, accept, accumulating;
    logic check_start, check_done, well;
    logic search_start, search_done, move, move_down;
    logic dither_on, freeze, frozen, conditioned;

    // reset synchronizer
    // RSTN clears every register at once, and its release reaches them on a clock edge.
    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign rst_n = reset_sync[1];

    // code capture on the rising edge
    always_ff @(posedge CLK or negedge rst_n) begin
        if (!rst_n)
            code <= 4'b0000;
        else
            code <= {D3, D2, D1, D0};
    end

    band_filter #(
        .SAMPLE_WIDTH (SAMPLE_WIDTH)
    ) filter (
        .clk     (CLK),
        .rst_n   (rst_n),
        .bits    (code),
        .phase   (phase),
        .restart (restart),
        .sample  (sample)
    );

    moment_accumulator #(
        .SAMPLE_WIDTH (SAMPLE_WIDTH),
        .MOMENT_WIDTH (MOMENT_WIDTH)
    ) accumulator (
        .clk    (CLK),
        .rst_n  (rst_n),
        .clear  (clear),
        .accept (accept),
        .sample (sample),
        .moment (moment),
        .busy   (accumulating)
    );

    condition_check #(
        .MOMENT_WIDTH (MOMENT_WIDTH)
    ) conditioning (
        .clk    (CLK),
        .rst_n  (rst_n),
        .start  (check_start),
        .moment (moment),
        .done   (check_done),
        .well   (well)
    );

    weight_search #(
        .MOMENT_WIDTH (MOMENT_WIDTH),
        .WEIGHT_WIDTH (WEIGHT_WIDTH)
    ) search (
        .clk        (CLK),
        .rst_n      (rst_n),
        .start      (search_start),
        .moment     (moment),
        .weight     (weight),
        .move       (move),
        .index      (move_index),
        .down       (move_down),
        .step_shift (move_shift),
        .done       (search_done)
    );

    weight_registers #(
        .WEIGHT_WIDTH (WEIGHT_WIDTH)
    ) weights (
        .clk        (CLK),
        .rst_n      (rst_n),
        .move       (move),
        .index      (move_index),
        .down       (move_down),
        .step_shift (move_shift),
        .freeze     (freeze),
        .weight     (weight),
        .frozen     (frozen)
    );

    dither_generator dither (
        .clk       (CLK),
        .rst_n     (rst_n),
        .enable    (dither_on),
        .level     (level),
        .sign      (DSIGN),
        .amplitude (amplitude)
    );

    calibration_control #(
        .SETTLE_SETS (SETTLE_SETS),
        .RECORD_SETS (RECORD_SETS)
    ) control (
        .clk          (CLK),
        .rst_n        (rst_n),
        .check_done   (check_done),
        .well         (well),
        .search_done  (search_done),
        .phase        (phase),
        .restart      (restart),
        .clear        (clear),
        .accept       (accept),
        .check_start  (check_start),
        .search_start (search_start),
        .dither_on    (dither_on),
        .level        (level),
        .freeze       (freeze),
        .conditioned  (conditioned)
    );

    // outputs
    assign {DAMP2, DAMP1, DAMP0} = amplitude;
    assign WEIGHT0     = weight[0];
    assign WEIGHT1     = weight[1];
    assign WEIGHT2     = weight[2];
    assign WEIGHT3     = weight[3];
    assign DONE        = frozen;
    assign CONDITIONED = conditioned;

endmodule
