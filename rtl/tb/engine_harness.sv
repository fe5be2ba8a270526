// ------------------------------------------------------------------------------
// engine_harness.sv    Calibration engine with grouped ports, testbenches
// ------------------------------------------------------------------------------

module engine_harness #(
    parameter int SETTLE_SETS = 32,
    parameter int RECORD_SETS = 2048
) (
    input  logic             clk,
    input  logic             rstn,
    input  logic [3:0]       code,
    output logic             sign,
    output logic [2:0]       amplitude,
    output logic [3:0][14:0] weight,
    output logic             done,
    output logic             conditioned
);

    calibration_engine #(
        .SETTLE_SETS (SETTLE_SETS),
        .RECORD_SETS (RECORD_SETS)
    ) engine (
        .CLK         (clk),
        .RSTN        (rstn),
        .D0          (code[0]),
        .D1          (code[1]),
        .D2          (code[2]),
        .D3          (code[3]),
        .DSIGN       (sign),
        .DAMP0       (amplitude[0]),
        .DAMP1       (amplitude[1]),
        .DAMP2       (amplitude[2]),
        .WEIGHT0     (weight[0]),
        .WEIGHT1     (weight[1]),
        .WEIGHT2     (weight[2]),
        .WEIGHT3     (weight[3]),
        .DONE        (done),
        .CONDITIONED (conditioned)
    );

endmodule
