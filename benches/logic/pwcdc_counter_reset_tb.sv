// ============================================================================
// pwcdc_counter_reset_tb.sv  unknown outputs after reset
// ============================================================================

`timescale 1ps / 1ps

module pwcdc_counter_reset_tb;

    localparam longint PERIOD = 20000;
    localparam int     WIDTH  = 57;

    `include "pwcdc_readout_dut.svh"

    logic [WIDTH-1:0] unknown = '0;
    logic             checking = 1'b0;
    logic [7:0]       codes = '0;
    int               samples = 0, readings = 0, ratios = 0;

    // ------------------------------------------------------------------------
    // Output check
    // ------------------------------------------------------------------------

    task automatic look();
        logic [WIDTH-1:0] outputs;
        outputs = {n1, n2, valid, stalled, dth, x, x_valid, x_flag};
        for (int bit_index = 0; bit_index < WIDTH; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown[bit_index] = 1'b1;
        samples = samples + 1;
    endtask

    always @(negedge clk)
        if (checking) begin
            look();
            if (valid === 1'b1) readings = readings + 1;
            if (x_valid === 1'b1) ratios = ratios + 1;
            if (!$isunknown(dth)) codes[dth] = 1'b1;
        end

    // ------------------------------------------------------------------------
    // Conversions
    // ------------------------------------------------------------------------
    // Ramps of 151 and 127 clocks plus 13 clocks of RST, with the edges
    // placed between clock edges.

    task automatic convert(int count);
        repeat (count) begin
            #(7777);
            conv_rst = 1'b0;
            #(127 * PERIOD);
            vo2 = 1'b1;
            #(24 * PERIOD);
            vo1 = 1'b1;
            #(PERIOD / 4);
            conv_rst = 1'b1;
            #(PERIOD);
            {vo1, vo2} = 2'b00;
            #(12 * PERIOD - 7777 - PERIOD / 4);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------
    // The inputs stay unknown until reset is released, as they would while
    // the analog supply ramps.

    initial begin
        {rst_n, vo1, vo2, conv_rst, dither_en} = 5'bxxxxx;
        #(1000);
        rst_n = 1'b0;
        #(1000);
        checking = 1'b1;
        look();

        fork
            forever begin
                #(PERIOD / 2) clk = ~clk;
            end
        join_none

        #(10 * PERIOD + 3001);
        {vo1, vo2, conv_rst, dither_en} = 4'b0011;
        #(5 * PERIOD);
        rst_n = 1'b1;
        convert(70);

        #(3 * PERIOD + 4111);
        rst_n = 1'b0;
        #(1);
        look();
        {vo1, vo2, conv_rst, dither_en} = 4'bxxxx;
        #(20 * PERIOD);
        {vo1, vo2, conv_rst, dither_en} = 4'b0011;
        #(2 * PERIOD + 9000);
        rst_n = 1'b1;
        convert(70);

        #(1100 * PERIOD);
        look();
        $display("samples = %0d", samples);
        $display("readings = %0d", readings);
        $display("ratios = %0d", ratios);
        $display("dither_codes = %0d", $countones(codes));
        $display("stalled_at_end = %0d", stalled);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
