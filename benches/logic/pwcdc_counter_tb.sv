// ============================================================================
// pwcdc_counter_tb.sv  self-checking testbench of pwcdc_readout
// ============================================================================

`timescale 1ps / 1ps

module pwcdc_counter_tb;

    localparam int     READING = 0, STALLED = 1, CLEARED = 2, DITHER = 3, RATIO = 4;
    localparam int     SHOWN   = 10;
    localparam longint WINDOW  = 1_000_000;     // dth settles this soon after conv_rst falls

    `include "pwcdc_readout_dut.svh"

    longint period, phase, high, clocks;
    int     stimulus, expected;
    logic   loaded = 1'b0;

    // ------------------------------------------------------------------------
    // Files
    // ------------------------------------------------------------------------

    initial begin
        string  stimulus_name, expected_name;
        longint first_rst_n, first_conv_rst, first_vo1, first_vo2, first_dither_en;

        if (!$value$plusargs("stimulus=%s", stimulus_name) ||
            !$value$plusargs("expected=%s", expected_name))
            $fatal(1, "usage: vvp TB +stimulus=FILE +expected=FILE");
        stimulus = $fopen(stimulus_name, "r");
        expected = $fopen(expected_name, "r");
        if (stimulus == 0) $fatal(1, "cannot open %0s", stimulus_name);
        if (expected == 0) $fatal(1, "cannot open %0s", expected_name);
        if ($fscanf(stimulus, "%d %d %d %d %d %d %d %d %d\n", period, phase, high, clocks,
                    first_rst_n, first_conv_rst, first_vo1, first_vo2, first_dither_en) != 9)
            $fatal(1, "%0s: bad header", stimulus_name);
        if (period < 2 || phase < 1 || phase >= period || high < 1 || high >= period || clocks < 1)
            $fatal(1, "%0s: bad clock %0d %0d %0d %0d", stimulus_name, period, phase, high, clocks);
        rst_n     = first_rst_n[0];
        conv_rst  = first_conv_rst[0];
        vo1       = first_vo1[0];
        vo2       = first_vo2[0];
        dither_en = first_dither_en[0];
        loaded    = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    initial begin
        wait (loaded);
        #(phase);
        repeat (clocks) begin
            clk = 1'b1;
            #(high);
            clk = 1'b0;
            #(period - high);
        end
        finish_run();
    end

    // ------------------------------------------------------------------------
    // Input changes
    // ------------------------------------------------------------------------

    longint last_fall = -1;
    logic   reset_pulse = 1'b0;

    initial begin
        longint when, which, level;
        int     items;

        wait (loaded);
        items = $fscanf(stimulus, "%d %d %d\n", when, which, level);
        while (items != -1) begin
            if (items != 3) $fatal(1, "stimulus: unparsed line after %0t", $time);
            if (when < $time) $fatal(1, "stimulus: change at %0d ps is out of order", when);
            #(when - $time);
            case (which)
                0: begin
                    if (level[0] == 1'b0) reset_pulse = 1'b1;
                    rst_n = level[0];
                end
                1: begin
                    if (conv_rst === 1'b1 && level[0] == 1'b0) last_fall = $time;
                    conv_rst = level[0];
                end
                2:       vo1       = level[0];
                3:       vo2       = level[0];
                4:       dither_en = level[0];
                default: $fatal(1, "stimulus: unknown signal %0d", which);
            endcase
            items = $fscanf(stimulus, "%d %d %d\n", when, which, level);
        end
    end

    // ------------------------------------------------------------------------
    // Checker
    // ------------------------------------------------------------------------
    // Outputs are compared at every falling clock edge against the state
    // that the expected events give for that clock. Every clock whose
    // outputs differ counts as one failure, so a wrong reading held on n1
    // and n2 fails until the next one. At each dth load the LFSR must hold
    // the expected state, and every change of dth outside a reset must fall
    // within WINDOW of the last conv_rst fall while conv_rst is low.

    longint             clock = -1;
    longint             next_clock, next_kind, next_a, next_b;
    logic               pending = 1'b0;
    logic [16:0]        want_n1 = '0, want_n2 = '0;
    logic               want_valid, want_stalled = 1'b0;
    logic [2:0]         want_dth = '0, seen_dth = '0;
    logic signed [15:0] want_x = '0;
    logic               want_x_valid, want_x_flag = 1'b0;
    logic               want_state;
    logic [15:0]        state;
    int                 failures = 0, checks = 0, stall_checks = 0;
    int                 dither_checks = 0, ratio_checks = 0, window_checks = 0;

    task automatic next_event();
        int items;
        items = $fscanf(expected, "%d %d %d %d\n", next_clock, next_kind, next_a, next_b);
        if (items == -1) pending = 1'b0;
        else if (items == 4) pending = 1'b1;
        else $fatal(1, "expected: unparsed line after clock %0d", clock);
    endtask

    task automatic fail(string what);
        failures = failures + 1;
        if (failures <= SHOWN) $display("clock %0d at %0t ps: %0s", clock, $time, what);
    endtask

    initial begin
        wait (loaded);
        next_event();
    end

    always @(negedge clk) begin
        clock        = clock + 1;
        want_valid   = 1'b0;
        want_x_valid = 1'b0;
        want_state   = 1'b0;
        while (pending && next_clock < clock) begin
            $display("expected event at clock %0d was passed", next_clock);
            failures = failures + 1;
            next_event();
        end
        while (pending && next_clock == clock) begin
            case (next_kind)
                READING: begin
                    want_n1    = next_a[16:0];
                    want_n2    = next_b[16:0];
                    want_valid = 1'b1;
                    checks     = checks + 1;
                end
                STALLED: begin
                    want_stalled = next_a[0];
                    stall_checks = stall_checks + 1;
                end
                CLEARED: begin
                    want_n1      = '0;
                    want_n2      = '0;
                    want_stalled = 1'b0;
                    want_dth     = '0;
                    want_x       = '0;
                    want_x_flag  = 1'b0;
                end
                DITHER: begin
                    want_dth      = next_a[2:0];
                    state         = next_b[15:0];
                    want_state    = 1'b1;
                    dither_checks = dither_checks + 1;
                end
                RATIO: begin
                    want_x       = 16'(next_a);
                    want_x_flag  = next_b[0];
                    want_x_valid = 1'b1;
                    ratio_checks = ratio_checks + 1;
                end
                default: $fatal(1, "expected: unknown event kind %0d", next_kind);
            endcase
            next_event();
        end

        if (n1 !== want_n1 || n2 !== want_n2 || valid !== want_valid || stalled !== want_stalled)
            fail($sformatf("n1 %0d n2 %0d valid %b stalled %b, expected %0d %0d %b %b",
                           n1, n2, valid, stalled, want_n1, want_n2, want_valid, want_stalled));
        if (dth !== want_dth)
            fail($sformatf("dth %0d, expected %0d", dth, want_dth));
        if (want_state && dut.counter.lfsr !== state)
            fail($sformatf("LFSR %h, expected %h", dut.counter.lfsr, state));
        if (x !== want_x || x_valid !== want_x_valid || x_flag !== want_x_flag)
            fail($sformatf("x %0d x_valid %b x_flag %b, expected %0d %b %b",
                           x, x_valid, x_flag, want_x, want_x_valid, want_x_flag));

        if (dth !== seen_dth && !reset_pulse && rst_n === 1'b1) begin
            window_checks = window_checks + 1;
            if (last_fall < 0)
                fail($sformatf("dth changed to %0d before conv_rst first fell", dth));
            else if (conv_rst !== 1'b0 || $time - last_fall > WINDOW)
                fail($sformatf("dth changed to %0d with conv_rst %b, %0d ps after it fell",
                               dth, conv_rst, $time - last_fall));
        end
        seen_dth    = dth;
        reset_pulse = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Summary
    // ------------------------------------------------------------------------

    task automatic finish_run();
        while (pending) begin
            $display("expected event at clock %0d lies beyond the run", next_clock);
            failures = failures + 1;
            next_event();
        end
        $display("clocks = %0d", clock + 1);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $display("stall_checks = %0d", stall_checks);
        $display("dither_checks = %0d", dither_checks);
        $display("ratio_checks = %0d", ratio_checks);
        $display("window_checks = %0d", window_checks);
        $finish;
    endtask

endmodule
