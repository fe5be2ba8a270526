// ------------------------------------------------------------------------------
// logic_tb.sv    Engine on loop-model code streams, against its reference
// ------------------------------------------------------------------------------

`timescale 1ns / 1ps

// Every line of the stream file holds the codes that the loop model gave on
// one falling edge with 1, 2 and 4 levels of the engine's own dither, the
// DSIGN it assumed and whether it applied the step on that edge. The
// testbench applies the code of the level that DAMP0 to DAMP2 last selected,
// so the engine closes the dither loop itself, and it counts every clock on
// which DSIGN or the presence of a step differs from the stream. The header
// holds the reference's weights, dither level and CONDITIONED.
module logic_tb;

    localparam real HALF_PERIOD  = 31.25;
    localparam int  RESET_CLOCKS = 32;

    logic             clk = 1'b0;
    logic             rstn;
    logic [3:0]       code = 4'd8;
    logic             dsign, done, conditioned;
    logic [2:0]       amplitude, last_amplitude, column;
    logic [3:0][14:0] weight;
    logic [15:0]      line;

    string path, title;
    int    file, status, clocks, sign_errors, level_errors, ended, mismatches;
    int    expected_weight [4];
    int    expected_level, expected_conditioned;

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

    initial begin
        if (!$value$plusargs("stream=%s", path))
            $fatal(1, "no +stream= file given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        // header
        status = $fgets(title, file);
        if (status == 0 || title.substr(0, 0) != "#")
            $fatal(1, "%s: no title line", path);
        status = $fscanf(file, "expect %d %d %d %d %d %d\n", expected_weight[0], expected_weight[1],
                         expected_weight[2], expected_weight[3], expected_level, expected_conditioned);
        if (status != 6)
            $fatal(1, "%s: no expect line", path);

        rstn = 1'b0;
        repeat (RESET_CLOCKS) @(negedge clk);
        rstn = 1'b1;

        // one stream line a falling edge, until DONE
        clocks         = 0;
        sign_errors    = 0;
        level_errors   = 0;
        ended          = 0;
        last_amplitude = 3'd0;
        column         = 3'd1;
        while (done !== 1'b1) begin
            status = $fscanf(file, "%h\n", line);
            // A stream that ends before DONE is a miss of the case, not of the bench.
            if (status != 1 && $feof(file)) begin
                ended = 1;
                break;
            end
            if (status != 1 || $isunknown(line))
                $fatal(1, "%s: stream garbled at clock %0d", path, clocks);
            if (dsign !== line[12] || (amplitude !== 3'd0) !== line[13])
                sign_errors++;
            case (amplitude)
                3'd0: ;
                3'd1, 3'd2, 3'd4: begin
                    last_amplitude = amplitude;
                    column         = amplitude;
                end
                default: level_errors++;
            endcase
            #(5.0);
            case (column)
                3'd2:    code = line[7:4];
                3'd4:    code = line[11:8];
                default: code = line[3:0];
            endcase
            @(negedge clk);
            clocks++;
        end
        $fclose(file);

        mismatches = sign_errors + level_errors + ended;
        for (int b = 0; b < 4; b++)
            if (weight[b] !== 15'(expected_weight[b]))
                mismatches++;
        if (last_amplitude !== 3'(expected_level))
            mismatches++;
        if (conditioned !== 1'(expected_conditioned))
            mismatches++;

        $display("weights %0d %0d %0d %0d", weight[0], weight[1], weight[2], weight[3]);
        $display("level %0d", last_amplitude);
        $display("conditioned %0d", conditioned);
        $display("clocks %0d", clocks);
        $display("sign_errors %0d", sign_errors);
        $display("ended %0d", ended);
        $display("mismatches %0d", mismatches);
        $finish;
    end

endmodule
