// ============================================================================
// logic_tb.sv          Self-checking testbench of dt_logic in dt_model
// ============================================================================

`timescale 1ps / 1ps

module logic_tb;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam int  PERIOD        = 8138;      // 122.88 MHz
    localparam int  MEAN_CLOCKS   = 4096;
    localparam int  RANDOM_RUN    = 20000;
    localparam int  DEM_RUN       = 20000;
    localparam int  CELLS         = 31;
    localparam int  MAX_REPORTS   = 20;
    localparam int  MODEL_SETTLE  = 640;       // clocks, 5.2 us
    localparam real LEVEL_CODES   = 0.002;     // tolerance of the model's level

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] word  = 16'h8000;
    logic        dem   = 1'b0;
    logic [30:0] therm;
    logic [30:0] held_therm;
    real         vx;
    real         vo;

    int        failures     = 0;
    int        reports      = 0;
    int        seed         = 1;
    bit        checking     = 1'b0;
    bit [30:0] unknown_bits = '0;
    bit        counting     = 1'b0;
    int        dem_clocks   = 0;
    int        worst_spread = 0;
    int        on_count [0:CELLS-1];

    dt_model #(
        .CLOCK_PERIOD (PERIOD * 1.0e-12)
    ) dut (
        .CLK         (clk),
        .RST_N       (rst_n),
        .WORD        (word),
        .DEM         (dem),
        .BYPASS      (1'b0),
        .BYPASS_CODE (5'd0),
        .THERM       (therm),
        .VX          (vx),
        .VO          (vo)
    );

    // A second decoder is held in DEM mode from power-up, so that its first
    // reset starts from an unknown pointer. It runs beside the model through
    // the whole bench.
    dt_logic held_in_dem (
        .CLK   (clk),
        .RST_N (rst_n),
        .WORD  (word),
        .DEM   (1'b1),
        .THERM (held_therm)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    function automatic int code_of(input logic [30:0] value);
        return $countones(value);
    endfunction

    function automatic logic [30:0] therm_of(input int code);
        return ~(31'h7FFF_FFFF << code);
    endfunction

    // Cells of a code laid one by one from the start cell, wrapping at 31
    function automatic logic [30:0] cells_from(input int start, input int code);
        logic [30:0] value    = '0;
        int          position = start;

        for (int k = 0; k < code; k++) begin
            value[position] = 1'b1;
            position = (position == CELLS - 1) ? 0 : position + 1;
        end
        return value;
    endfunction

    // First cell of the one cyclic run of ones, or -1 for none or several
    function automatic int run_start(input logic [30:0] value);
        int start = -1;

        for (int i = 0; i < CELLS; i++)
            if (value[i] === 1'b1 && value[(i + CELLS - 1) % CELLS] === 1'b0) begin
                if (start >= 0)
                    return -1;
                start = i;
            end
        return start;
    endfunction

    task automatic fail(input string message);
        failures++;
        if (reports < MAX_REPORTS) begin
            reports++;
            $display("FAIL at %0t ps: %s", $time, message);
        end
    endtask

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------

    // Same pipeline as the RTL, in integer arithmetic: input register,
    // code register, thermometer register. The data-weighted averaging path
    // lays its cells one by one from the pointer and wraps the pointer by a
    // remainder. Its pointer runs in both modes, because DEM only moves under
    // reset, which clears it.
    int ref_word_q, ref_error_1, ref_error_2, ref_code, ref_sum;
    int ref_pointer, ref_start;
    logic [30:0] ref_therm;
    logic [30:0] ref_dem_therm;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ref_word_q  <= 32768;
            ref_error_1 <= 0;
            ref_error_2 <= 0;
            ref_code    <= 16;
            ref_therm   <= therm_of(16);
            ref_pointer   <= 0;
            ref_start     <= 0;
            ref_dem_therm <= therm_of(16);
        end else begin
            ref_sum      = 163840 + 26 * ref_word_q + 2 * ref_error_1 - ref_error_2;
            ref_word_q  <= int'(word);
            ref_error_1 <= ref_sum % 65536;
            ref_error_2 <= ref_error_1;
            ref_code    <= ref_sum / 65536;
            ref_therm   <= therm_of(ref_code);
            ref_start     <= ref_pointer;
            ref_dem_therm <= cells_from(ref_pointer, ref_code);
            ref_pointer   <= (ref_pointer + ref_code) % CELLS;
        end
    end

    // ------------------------------------------------------------------------
    // Checks at mid-cycle
    // ------------------------------------------------------------------------

    always @(negedge clk) begin
        if (checking) begin
            int code;

            for (int i = 0; i < 31; i++)
                if ($isunknown(therm[i]) || $isunknown(held_therm[i]))
                    unknown_bits[i] = 1'b1;

            code = code_of(therm);
            if (!dem) begin
                if (therm !== therm_of(code))
                    fail($sformatf("therm %h is no thermometer code", therm));
                if (therm !== ref_therm)
                    fail($sformatf("therm %h, reference %h", therm, ref_therm));
            end else begin
                check_dem(therm, "dem");
            end
            check_dem(held_therm, "dem from power-up");
            if (rst_n && (code < 1 || code > 30))
                fail($sformatf("code %0d out of range", code));
            if (!rst_n && therm !== therm_of(16))
                fail($sformatf("therm %h during reset", therm));
            if (vo != vo || vx != vx)
                fail("model output is not a number");
        end

        if (counting)
            count_cells();
    end

    task automatic check_dem(input logic [30:0] value, input string label);
        if (value !== ref_dem_therm)
            fail($sformatf("%s: therm %h, reference %h", label, value, ref_dem_therm));
        if (rst_n && run_start(value) != ref_start)
            fail($sformatf("%s: cells start at %0d, reference pointer %0d",
                           label, run_start(value), ref_start));
        if (!rst_n && value !== therm_of(16))
            fail($sformatf("%s: therm %h during reset", label, value));
    endtask

    // ------------------------------------------------------------------------
    // Equal use of the cells
    // ------------------------------------------------------------------------

    // Under data-weighted averaging the cumulative on-counts of any two cells
    // differ by at most one at every clock.
    task automatic count_cells();
        int least;
        int most;

        for (int i = 0; i < CELLS; i++)
            on_count[i] += (therm[i] === 1'b1);
        least = on_count[0];
        most  = on_count[0];
        for (int i = 1; i < CELLS; i++) begin
            least = (on_count[i] < least) ? on_count[i] : least;
            most  = (on_count[i] > most)  ? on_count[i] : most;
        end
        dem_clocks++;
        if (most - least > worst_spread)
            worst_spread = most - least;
        if (most - least > 1)
            fail($sformatf("dem: on-counts spread by %0d after %0d clocks", most - least, dem_clocks));
    endtask

    // ------------------------------------------------------------------------
    // Model level
    // ------------------------------------------------------------------------

    // Settled output for a mean code, from the parameters that dt_model read.
    // Every cell must carry the same current, because the level of a
    // dithered code then depends on its mean alone.
    function automatic real model_level(input real code);
        real current;
        real damping;
        real gain;

        current = dut.cell_current[0];
        damping = dut.gm3 + dut.gx;
        gain    = dut.gm1 * dut.gm4 / (dut.gm2 * dut.gm4 + dut.go * damping);
        return gain * current * (dut.rp * code - dut.rn * (31.0 - code));
    endfunction

    task automatic check_currents();
        for (int k = 1; k < 31; k++)
            if (dut.cell_current[k] != dut.cell_current[0])
                fail($sformatf("cell %0d current differs, the level check needs equal cells", k));
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    task automatic clocks(input int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic check_mean(input logic [15:0] value);
        real sum = 0.0;
        real level_sum = 0.0;
        real mean, expected;
        real level, expected_level, tolerance;

        word = value;
        clocks(8);
        for (int n = 0; n < MEAN_CLOCKS; n++) begin
            @(negedge clk);
            sum += code_of(therm);
            if (n >= MODEL_SETTLE)
                level_sum += vo;
        end
        mean     = sum / MEAN_CLOCKS;
        expected = 2.5 + 26.0 * value / 65536.0;
        if (mean < expected - 0.01 || mean > expected + 0.01)
            fail($sformatf("word %h mean %f, expected %f", value, mean, expected));

        level          = level_sum / (MEAN_CLOCKS - MODEL_SETTLE);
        expected_level = model_level(expected);
        tolerance      = LEVEL_CODES * (model_level(1.0) - model_level(0.0));
        if (!(level > expected_level - tolerance && level < expected_level + tolerance))
            fail($sformatf("word %h model level %.6f mV, expected %.6f mV",
                           value, 1e3 * level, 1e3 * expected_level));
    endtask

    // Reset asserted an eighth of a clock after an edge, released after four
    task automatic mid_cycle_reset(input string label);
        @(posedge clk);
        #(PERIOD / 8) rst_n = 1'b0;
        #1;
        if (therm !== therm_of(16))
            fail($sformatf("%stherm %h right after asynchronous reset", label, therm));
        clocks(4);
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    task automatic random_words(input int count);
        for (int n = 0; n < count; n++) begin
            word = 16'($random(seed));
            @(negedge clk);
        end
    endtask

    task automatic hold_word(input logic [15:0] value, input int count);
        word = value;
        clocks(count);
    endtask

    // DEM is static, so it only moves while reset is asserted.
    task automatic reset_into(input logic mode);
        @(posedge clk);
        #(PERIOD / 8) rst_n = 1'b0;
        dem = mode;
        random_words(8);
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    // The first clock after release lays code 16 from cell 0, the next code
    // from cell 16.
    task automatic check_pointer_cleared();
        @(negedge clk);
        @(negedge clk);
        if (therm !== therm_of(16))
            fail($sformatf("dem: therm %h on the first clock after reset, expected %h",
                           therm, therm_of(16)));
        @(negedge clk);
        if (run_start(therm) != 16)
            fail($sformatf("dem: second clock after reset starts at cell %0d, not 16",
                           run_start(therm)));
    endtask

    task automatic start_count();
        for (int i = 0; i < CELLS; i++)
            on_count[i] = 0;
        counting = 1'b1;
    endtask

    initial begin : stimulus
        logic [15:0] random_word;

        // Reset with a moving word
        checking = 1'b1;
        random_words(8);

        // Release on the clock
        @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        clocks(4);

        // Mean code and model level
        check_currents();
        check_mean(16'h4000);
        check_mean(16'hC000);
        check_mean(16'h8000);
        check_mean(16'h0000);
        check_mean(16'hFFFF);
        check_mean(16'h0001);
        check_mean(16'h1234);
        check_mean(16'hABCD);
        for (int n = 0; n < 4; n++) begin
            random_word = 16'($random(seed));
            check_mean(random_word);
        end

        // Full-scale words held
        hold_word(16'h0000, 2000);
        hold_word(16'hFFFF, 2000);

        // Latency: the word sampled at edge k reaches THERM after edge k + 2
        hold_word(16'h0000, 16);
        word = 16'hFFFF;
        @(posedge clk);
        @(negedge clk);
        if (code_of(therm) > 4)
            fail("therm moved after the sampling edge");
        @(negedge clk);
        if (code_of(therm) > 4)
            fail("therm moved one edge after the sampling edge");
        @(negedge clk);
        if (code_of(therm) < 27)
            fail("therm still old two edges after the sampling edge");

        // Random words every clock
        random_words(RANDOM_RUN);

        // Asynchronous reset in mid-cycle
        mid_cycle_reset("");
        hold_word(16'h8000, 64);

        // --------------------------------------------------------------------
        // Data-weighted averaging
        // --------------------------------------------------------------------

        // Reset state and the pointer from reset
        reset_into(1'b1);
        word = 16'h8000;
        check_pointer_cleared();

        // Mean code and model level
        check_mean(16'h4000);
        check_mean(16'hC000);
        check_mean(16'h0001);
        check_mean(16'hFFFF);

        // Random words every clock, with the counts from a reset. Counting
        // starts with the first clock after release, because the reset code
        // holds cells 0 to 15 on while the pointer stands still.
        reset_into(1'b1);
        @(posedge clk);
        start_count();
        random_words(DEM_RUN);
        #1 counting = 1'b0;
        $display("dem: %0d clocks, worst on-count spread %0d", dem_clocks, worst_spread);

        // Asynchronous reset in the middle of a run clears the pointer
        random_words(1000);
        mid_cycle_reset("dem: ");
        word = 16'h8000;
        check_pointer_cleared();
        hold_word(16'h8000, 64);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", $countones(unknown_bits));
        $finish;
    end

endmodule
