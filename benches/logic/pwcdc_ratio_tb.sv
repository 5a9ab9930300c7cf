// ============================================================================
// pwcdc_ratio_tb.sv    direct operand cases of pwcdc_ratio
// ============================================================================

`timescale 1ps / 1ps

module pwcdc_ratio_tb;

    localparam longint PERIOD = 20000;
    localparam int     SHOWN  = 10;

    logic               clk = 1'b0, rst_n = 1'b0, valid = 1'b0;
    logic [16:0]        n1 = '0, n2 = '0;
    logic signed [15:0] x;
    logic               x_valid, x_flag;

    pwcdc_ratio dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .n1      (n1),
        .n2      (n2),
        .valid   (valid),
        .x       (x),
        .x_valid (x_valid),
        .x_flag  (x_flag)
    );

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0, cases = 0;

    task automatic fail(string what);
        failures = failures + 1;
        if (failures <= SHOWN) $display("case %0d: %0s", cases, what);
    endtask

    // ------------------------------------------------------------------------
    // One operand pair
    // ------------------------------------------------------------------------
    // valid is raised for one clock, then the operands are scrambled, so a
    // divider that reads them again shows. x_valid must rise exactly
    // `latency` clocks after the edge that took valid, for one clock, and
    // x must hold between results.

    logic signed [15:0] last_x = '0;
    logic               last_flag = 1'b0;

    task automatic divide(longint first, longint second, longint want_x, longint want_flag,
                          int latency, int spacing);
        @(negedge clk);
        n1    = first[16:0];
        n2    = second[16:0];
        valid = 1'b1;
        @(negedge clk);
        valid = 1'b0;
        n1    = 17'($urandom);
        n2    = 17'($urandom);
        for (int clock = 1; clock < latency + spacing; clock++) begin
            if (clock == latency) begin
                if (x_valid !== 1'b1)
                    fail($sformatf("%0d, %0d: no x_valid after %0d clocks", first, second, latency));
                if (x !== 16'(want_x) || x_flag !== want_flag[0])
                    fail($sformatf("%0d, %0d: x %0d flag %b, expected %0d %0d",
                                   first, second, x, x_flag, want_x, want_flag));
                last_x    = x;
                last_flag = x_flag;
            end else begin
                if (x_valid !== 1'b0)
                    fail($sformatf("%0d, %0d: x_valid %b %0d clocks after valid",
                                   first, second, x_valid, clock));
                if (x !== last_x || x_flag !== last_flag)
                    fail($sformatf("%0d, %0d: x %0d flag %b moved %0d clocks after valid",
                                   first, second, x, x_flag, clock));
            end
            @(negedge clk);
        end
        cases = cases + 1;
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        string  name;
        int     file, items, latency;
        longint first, second, want_x, want_flag;

        if (!$value$plusargs("cases=%s", name) || !$value$plusargs("latency=%d", latency))
            $fatal(1, "usage: vvp TB +cases=FILE +latency=CLOCKS");
        file = $fopen(name, "r");
        if (file == 0) $fatal(1, "cannot open %0s", name);

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        if (x !== '0 || x_valid !== 1'b0 || x_flag !== 1'b0)
            fail($sformatf("after reset x %0d x_valid %b x_flag %b", x, x_valid, x_flag));

        items = $fscanf(file, "%d %d %d %d\n", first, second, want_x, want_flag);
        while (items != -1) begin
            if (items != 4) $fatal(1, "%0s: unparsed line after case %0d", name, cases);
            divide(first, second, want_x, want_flag, latency, 1 + cases % 3);
            items = $fscanf(file, "%d %d %d %d\n", first, second, want_x, want_flag);
        end

        $display("ratio_cases = %0d", cases);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
