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
    logic        dsign, done, conditioned;
    logic [2:0]  amplitude;
    logic [3:0][14:0] weight;
    logic [OUTPUT_BITS-1:0] outputs, unknown;
    int          clocks, checks, seed;
    logic        calibrated;

    engine_harness #(
        .SETTLE_SETS (2),
        .RECORD_SETS (16)
    ) dut (
        .clk         (clk),
        .rstn        (rstn),
        .code        (code),
        .sign        (dsign),
        .amplitude   (amplitude),
        .weight      (weight),
        .done        (done),
        .conditioned (conditioned)
    );

    assign outputs = {dsign, amplitude, done, conditioned, weight};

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
