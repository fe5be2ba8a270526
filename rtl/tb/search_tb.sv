// ------------------------------------------------------------------------------
// search_tb.sv    Weight search on a loop with known DAC errors
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// The loop is an error-feedback model of the NTF
// (1 - z^-1)(1 + z^-2)/(1 - 0.5 z^-1), whose DAC has the true weights below
// and whose flash has ideal thresholds. The dither of DSIGN and DAMP0..DAMP2
// is added at the quantizer input, a clock after its launch. The weights that
// the engine must find are the true ones scaled to an MSB weight of 8.
module search_tb;

    localparam real HALF_PERIOD = 31.25;
    localparam real CLOCK_HZ    = 16.0e6;
    localparam real PI          = 3.14159265358979;
    localparam int  CLOCK_LIMIT = 1 << 20;

    parameter real TONE_HZ    = 4.0137e6;
    parameter real AMPLITUDE  = 3.75;
    parameter real TRUE_0     = 1.004;
    parameter real TRUE_1     = 1.993;
    parameter real TRUE_2     = 4.010;
    parameter real TRUE_3     = 8.080;
    parameter real ERROR_CLIP = 3.0;

    logic        clk = 1'b0;
    logic        rstn;
    logic [3:0]  code = 4'd8;
    logic        dsign, done, conditioned;
    logic [2:0]  amplitude;
    logic [3:0][14:0] weight;

    real   true_weight [4];
    real   error1, error2, error3, shaped, drive, level, analog, error_now;
    real   expected, deviation, worst;
    int    clocks, overloads, quantized;

    engine_harness dut (
        .clk         (clk),
        .rstn        (rstn),
        .code        (code),
        .sign        (dsign),
        .amplitude   (amplitude),
        .weight      (weight),
        .done        (done),
        .conditioned (conditioned)
    );

    always #(HALF_PERIOD) clk = ~clk;

    // loop model, a code a falling edge
    always @(negedge clk) begin
        if (rstn === 1'b1) begin
            drive  = 7.5 + AMPLITUDE * $sin(2.0 * PI * TONE_HZ * clocks / CLOCK_HZ);
            level  = drive + 0.5 * shaped - error1 + error2 - error3;
            quantized = $rtoi($floor(level + (dsign ? 1.0 : -1.0) * amplitude + 0.5));
            if (quantized < 0 || quantized > 15) overloads++;
            quantized = quantized < 0 ? 0 : quantized > 15 ? 15 : quantized;
            analog = 0.0;
            for (int b = 0; b < 4; b++)
                if (quantized[b]) analog += true_weight[b];
            error_now = analog - level;
            // Clip the stored error, so an overload cannot make the loop run away.
            if (error_now > ERROR_CLIP) error_now = ERROR_CLIP;
            if (error_now < -ERROR_CLIP) error_now = -ERROR_CLIP;
            shaped = level - drive + error_now;
            error3 = error2;
            error2 = error1;
            error1 = error_now;
            clocks++;
            #(5.0) code = 4'(quantized);
        end
    end

    function automatic real weight_error(input int index, input logic [14:0] found);
        return (real'(found) - 16384.0 * true_weight[index] / true_weight[3]) / 2048.0;
    endfunction

    initial begin
        true_weight = '{TRUE_0, TRUE_1, TRUE_2, TRUE_3};
        error1 = 0.0; error2 = 0.0; error3 = 0.0; shaped = 0.0;
        clocks = 0;
        overloads = 0;

        #(1.0) rstn = 1'b0;
        repeat (32) @(negedge clk);
        rstn = 1'b1;

        while (done !== 1'b1 && clocks < CLOCK_LIMIT)
            @(negedge clk);

        worst = 0.0;
        for (int b = 0; b < 3; b++) begin
            deviation = weight_error(b, weight[b]);
            if (deviation < 0.0) deviation = -deviation;
            if (deviation > worst) worst = deviation;
        end

        $display("search_done = %0d", done === 1'b1);
        $display("search_clocks = %0d", clocks);
        $display("search_dither_levels = %0d", 1 << dut.engine.control.level);
        $display("search_conditioned = %0d", conditioned === 1'b1);
        $display("search_overloads = %0d", overloads);
        $display("search_weight0_error_lsb = %.5f", weight_error(0, weight[0]));
        $display("search_weight1_error_lsb = %.5f", weight_error(1, weight[1]));
        $display("search_weight2_error_lsb = %.5f", weight_error(2, weight[2]));
        $display("search_worst_error_lsb = %.5f", worst);
        $finish;
    end

endmodule
