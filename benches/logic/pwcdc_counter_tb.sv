// ============================================================================
// pwcdc_counter_tb.sv  self-checking testbench of pwcdc_counter
// ============================================================================

`timescale 1ps / 1ps

module pwcdc_counter_tb;

    localparam int READING = 0, STALLED = 1, CLEARED = 2;
    localparam int SHOWN   = 10;

    `include "pwcdc_counter_dut.svh"

    longint period, phase, clocks;
    int     stimulus, expected;
    logic   loaded = 1'b0;

    // ------------------------------------------------------------------------
    // Files
    // ------------------------------------------------------------------------

    initial begin
        string  stimulus_name, expected_name;
        longint first_rst_n, first_conv_rst, first_vo1, first_vo2;

        if (!$value$plusargs("stimulus=%s", stimulus_name) ||
            !$value$plusargs("expected=%s", expected_name))
            $fatal(1, "usage: vvp TB +stimulus=FILE +expected=FILE");
        stimulus = $fopen(stimulus_name, "r");
        expected = $fopen(expected_name, "r");
        if (stimulus == 0) $fatal(1, "cannot open %0s", stimulus_name);
        if (expected == 0) $fatal(1, "cannot open %0s", expected_name);
        if ($fscanf(stimulus, "%d %d %d %d %d %d %d\n", period, phase, clocks,
                    first_rst_n, first_conv_rst, first_vo1, first_vo2) != 7)
            $fatal(1, "%0s: bad header", stimulus_name);
        if (period < 2 || phase < 1 || phase >= period || clocks < 1)
            $fatal(1, "%0s: bad clock %0d %0d %0d", stimulus_name, period, phase, clocks);
        rst_n    = first_rst_n[0];
        conv_rst = first_conv_rst[0];
        vo1      = first_vo1[0];
        vo2      = first_vo2[0];
        loaded   = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    initial begin
        wait (loaded);
        #(phase);
        repeat (clocks) begin
            clk = 1'b1;
            #(period / 2);
            clk = 1'b0;
            #(period - period / 2);
        end
        finish_run();
    end

    // ------------------------------------------------------------------------
    // Input changes
    // ------------------------------------------------------------------------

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
                0:       rst_n    = level[0];
                1:       conv_rst = level[0];
                2:       vo1      = level[0];
                3:       vo2      = level[0];
                default: $fatal(1, "stimulus: unknown signal %0d", which);
            endcase
            items = $fscanf(stimulus, "%d %d %d\n", when, which, level);
        end
    end

    // ------------------------------------------------------------------------
    // Checker
    // ------------------------------------------------------------------------
    // Outputs are compared half a period after every rising edge against the
    // state that the expected events give for that edge. Every clock whose
    // outputs differ counts as one failure, so a wrong reading held on n1
    // and n2 fails until the next one.

    longint      clock = -1;
    longint      next_clock, next_kind, next_n1, next_n2, next_level;
    logic        pending = 1'b0;
    logic [15:0] want_n1 = '0, want_n2 = '0;
    logic        want_valid, want_stalled = 1'b0;
    int          failures = 0, checks = 0, stall_checks = 0;

    task automatic next_event();
        int items;
        items = $fscanf(expected, "%d %d %d %d %d\n",
                        next_clock, next_kind, next_n1, next_n2, next_level);
        if (items == -1) pending = 1'b0;
        else if (items == 5) pending = 1'b1;
        else $fatal(1, "expected: unparsed line after clock %0d", clock);
    endtask

    initial begin
        wait (loaded);
        next_event();
    end

    always @(negedge clk) begin
        clock      = clock + 1;
        want_valid = 1'b0;
        while (pending && next_clock < clock) begin
            $display("expected event at clock %0d was passed", next_clock);
            failures = failures + 1;
            next_event();
        end
        while (pending && next_clock == clock) begin
            case (next_kind)
                READING: begin
                    want_n1    = next_n1[15:0];
                    want_n2    = next_n2[15:0];
                    want_valid = 1'b1;
                    checks     = checks + 1;
                end
                STALLED: begin
                    want_stalled = next_level[0];
                    stall_checks = stall_checks + 1;
                end
                CLEARED: begin
                    want_n1      = '0;
                    want_n2      = '0;
                    want_stalled = 1'b0;
                end
                default: $fatal(1, "expected: unknown event kind %0d", next_kind);
            endcase
            next_event();
        end
        if (n1 !== want_n1 || n2 !== want_n2 || valid !== want_valid ||
            stalled !== want_stalled) begin
            failures = failures + 1;
            if (failures <= SHOWN)
                $display("clock %0d at %0t ps: n1 %0d n2 %0d valid %b stalled %b, expected %0d %0d %b %b",
                         clock, $time, n1, n2, valid, stalled,
                         want_n1, want_n2, want_valid, want_stalled);
        end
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
        $finish;
    endtask

endmodule
