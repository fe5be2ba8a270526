// ------------------------------------------------------------------------------
// reset_tb.sv    Unknown outputs after reset, calibration engine
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

module reset_tb;

    localparam real HALF_PERIOD  = 31.25;
    localparam int  RESET_CLOCKS = 32;
    localparam int  CLOCK_LIMIT  = 100000;
    localparam int  OUTPUT_BITS  = 66;

    logic        clk = 1'b0;
    logic        rstn;
    logic [3:0]  code = 4'bxxxx;
    logic        dsign, damp0, damp1, damp2, done, conditioned;
    logic [14:0] weight0, weight1, weight2, weight3;
    logic [OUTPUT_BITS-1:0] outputs, unknown;
    int          clocks, checks, seed;
    logic        calibrated;

    calibration_engine #(
        .SETTLE_SETS (2),
        .RECORD_SETS (16)
    ) dut (
        .CLK         (clk),
        .RSTN        (rstn),
        .D0          (code[0]),
        .D1          (code[1]),
        .D2          (code[2]),
        .D3          (code[3]),
        .DSIGN       (dsign),
        .DAMP0       (damp0),
        .DAMP1       (damp1),
        .DAMP2       (damp2),
        .WEIGHT0     (weight0),
        .WEIGHT1     (weight1),
        .WEIGHT2     (weight2),
        .WEIGHT3     (weight3),
        .DONE        (done),
        .CONDITIONED (conditioned)
    );

    assign outputs = {dsign, damp2, damp1, damp0, done, conditioned,
                      weight3, weight2, weight1, weight0};

    always #(HALF_PERIOD) clk = ~clk;

    task automatic check_outputs();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown[i] = 1'b1;
        checks++;
    endtask

    initial begin
        unknown = '0;
        checks  = 0;
        seed    = 20240;

        // Power-up reset with unknown codes: every output must be known 4 ns later.
        #(1.0) rstn = 1'b0;
        #(4.0);
        check_outputs();
        repeat (RESET_CLOCKS) begin
            @(negedge clk);
            check_outputs();
        end

        // Release, then random codes until the weights freeze.
        rstn = 1'b1;
        clocks = 0;
        while (!done && clocks < CLOCK_LIMIT) begin
            @(negedge clk);
            check_outputs();
            #(5.0) code = 4'($urandom(seed));
            seed = seed + 1;
            clocks++;
        end
        calibrated = done;
        repeat (64) begin
            @(negedge clk);
            check_outputs();
        end

        // Reset again while calibrated, between clock edges.
        #(10.0) rstn = 1'b0;
        #(1.0) check_outputs();
        repeat (4) begin
            @(negedge clk);
            check_outputs();
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("reset_checks = %0d", checks);
        $display("reset_clocks_to_done = %0d", calibrated ? clocks : -1);
        $finish;
    end

endmodule
