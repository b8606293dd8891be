// ============================================================================
// dt_model_tb.sv       Step, tone and level runs of dt_model
// ============================================================================

`timescale 1ps / 1ps

module dt_model_tb;

    localparam int  PERIOD       = 8138;                  // ps, 122.88 MHz
    localparam real CLOCK_PERIOD = PERIOD * 1.0e-12;      // s
    localparam int  RESET_CLOCKS = 4;
    localparam real TWO_PI       = 6.283185307179586;

    logic        clk;
    logic        rst_n       = 1'b0;
    logic [15:0] word        = 16'h8000;
    logic        dem         = 1'b0;
    logic        bypass      = 1'b0;
    logic [4:0]  bypass_code = 5'd16;
    logic [30:0] therm;
    real         vx;
    real         vo;

    int out;
    int rows = 0;

    // Step edge, counted from the first rising edge; zero for none
    int         edges     = 0;
    int         step_edge = 0;
    logic [4:0] step_code = 5'd0;

    dt_model #(
        .CLOCK_PERIOD (CLOCK_PERIOD)
    ) dut (
        .CLK         (clk),
        .RST_N       (rst_n),
        .WORD        (word),
        .DEM         (dem),
        .BYPASS      (bypass),
        .BYPASS_CODE (bypass_code),
        .THERM       (therm),
        .VX          (vx),
        .VO          (vo)
    );

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    // The code moves on the rising edge, as THERM does.
    always @(posedge clk) begin
        edges <= edges + 1;
        if (edges + 1 == step_edge)
            bypass_code <= step_code;
    end

    // ------------------------------------------------------------------------
    // Plusargs
    // ------------------------------------------------------------------------

    function automatic int count_arg(input string name, input int least, input int most);
        int value;

        if (!$value$plusargs({name, "=%d"}, value))
            $fatal(1, "dt_model_tb: +%s=N is missing", name);
        if (value < least || value > most)
            $fatal(1, "dt_model_tb: +%s=%0d is outside %0d to %0d", name, value, least, most);
        return value;
    endfunction

    // ------------------------------------------------------------------------
    // Step: the DAC code, bypassing the modulator, every sub-step recorded
    // ------------------------------------------------------------------------

    // Time is zero at the edge that applies code_b. The sub-steps written after
    // edge m cover the period that ends at edge m.
    task automatic run_step();
        int  code_a;
        int  code_b;
        int  clocks_before;
        int  clocks_after;
        int  substeps;
        real time_s;

        code_a        = count_arg("code_a", 0, 31);
        code_b        = count_arg("code_b", 0, 31);
        clocks_before = count_arg("clocks_before", 1, 10000000);
        clocks_after  = count_arg("clocks_after", 1, 10000000);
        substeps      = $size(dut.u_biquad.vo_steps);

        bypass      = 1'b1;
        bypass_code = 5'(code_a);
        step_code   = 5'(code_b);
        step_edge   = clocks_before;
        $fwrite(out, "# mode step\n");
        $fwrite(out, "# columns t vo vx\n");
        $fwrite(out, "# substeps %0d\n", substeps);

        for (int m = 1; m <= clocks_before + clocks_after; m++) begin
            @(negedge clk);
            for (int j = 0; j < substeps; j++) begin
                time_s = (m - clocks_before - 1) * CLOCK_PERIOD + (j + 1) * CLOCK_PERIOD / substeps;
                $fwrite(out, "%.12e %.12e %.12e\n", time_s,
                        dut.u_biquad.vo_steps[j], dut.u_biquad.vx_steps[j]);
                rows++;
            end
        end
    endtask

    // ------------------------------------------------------------------------
    // Tone and level: words through the modulator, vo once a clock
    // ------------------------------------------------------------------------

    function automatic logic [15:0] tone_word(input int n, input int tone_bin, input int clocks);
        real phase;

        phase = TWO_PI * tone_bin * (n % clocks) / clocks;
        return 16'($rtoi($floor(32768.0 + 32767.0 * $sin(phase) + 0.5)));
    endfunction

    task automatic release_reset();
        repeat (RESET_CLOCKS) @(negedge clk);
        rst_n = 1'b1;
    endtask

    // One row of vo a clock after the settling clocks. A tone_bin of zero
    // holds the word fixed.
    task automatic record_vo(input string mode, input int clocks, input int settle,
                             input int tone_bin, input logic [15:0] level_word);
        $fwrite(out, "# mode %s\n", mode);
        $fwrite(out, "# columns vo\n");
        release_reset();
        for (int n = 0; n < settle + clocks; n++) begin
            word = (tone_bin > 0) ? tone_word(n, tone_bin, clocks) : level_word;
            @(negedge clk);
            if (n >= settle) begin
                $fwrite(out, "%.12e\n", vo);
                rows++;
            end
        end
    endtask

    task automatic run_tone();
        int clocks;

        clocks = count_arg("clocks", 4, 100000000);
        record_vo("tone", clocks, count_arg("settle_clocks", 0, 100000000),
                  count_arg("tone_bin", 1, clocks / 2 - 1), 16'h8000);
    endtask

    task automatic run_level();
        int level_word;

        level_word = count_arg("word", 0, 65535);
        record_vo("level", count_arg("clocks", 1, 100000000), count_arg("settle_clocks", 0, 100000000),
                  0, 16'(level_word));
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin : run
        string mode;
        string out_path;

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "dt_model_tb: +mode=step|tone|level is missing");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "dt_model_tb: +out=PATH is missing");
        if (mode != "step" && mode != "tone" && mode != "level")
            $fatal(1, "dt_model_tb: unknown mode %s", mode);

        // DEM is a static pin, so it is set before the first clock edge.
        dem = 1'(count_arg("dem", 0, 1));

        out = $fopen(out_path, "w");
        if (out == 0)
            $fatal(1, "dt_model_tb: cannot write %s", out_path);
        $fwrite(out, "# dem %0d\n", dem);

        if (mode == "step")
            run_step();
        else if (mode == "tone")
            run_tone();
        else
            run_level();

        $fwrite(out, "# end %0d\n", rows);
        $fclose(out);
        $finish;
    end

endmodule
