// ============================================================================
// pwcdc_counter.sv     ramp-time counter pair and hold dither of pwcdc
// ============================================================================

module pwcdc_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        vo1,
    input  logic        vo2,
    input  logic        conv_rst,
    input  logic        dither_en,
    output logic [16:0] n1,
    output logic [16:0] n2,
    output logic        valid,
    output logic        stalled,
    output logic [2:0]  dth
);

    localparam int          COUNT_BITS = 10;
    localparam int          FALL_BITS  = 11;
    localparam int          SUM_BITS   = 17;
    localparam logic [5:0]  LAST       = 6'd63;
    localparam logic [9:0]  IDLE_LIMIT = 10'd1023;
    localparam logic [15:0] SEED       = 16'hACE1;

    // ------------------------------------------------------------------------
    // Reset synchronisers
    // ------------------------------------------------------------------------
    // The falling-edge registers leave reset half a clock after the rest,
    // from a copy of reset_sync taken on the falling edge. Verilator flags
    // a reset that is also data, which is intended here.

    /* verilator lint_off SYNCASYNCNET */
    logic reset_meta, reset_sync, reset_fall;
    /* verilator lint_on SYNCASYNCNET */

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) reset_fall <= 1'b0;
        else        reset_fall <= reset_sync;

    // ------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------

    logic conv_meta, conv_sync, conv_last;
    logic vo1_meta, vo1_sync;
    logic vo2_meta, vo2_sync;
    logic dither_meta, dither_sync;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            {conv_last, conv_sync, conv_meta} <= 3'b000;
            {vo1_sync, vo1_meta}              <= 2'b00;
            {vo2_sync, vo2_meta}              <= 2'b00;
            {dither_sync, dither_meta}        <= 2'b00;
        end else begin
            {conv_last, conv_sync, conv_meta} <= {conv_sync, conv_meta, conv_rst};
            {vo1_sync, vo1_meta}              <= {vo1_meta, vo1};
            {vo2_sync, vo2_meta}              <= {vo2_meta, vo2};
            {dither_sync, dither_meta}        <= {dither_meta, dither_en};
        end

    logic conv_fall_meta, conv_fall_sync;
    logic vo1_fall_meta, vo1_fall_sync;
    logic vo2_fall_meta, vo2_fall_sync;

    always_ff @(negedge clk or negedge reset_fall)
        if (!reset_fall) begin
            {conv_fall_sync, conv_fall_meta} <= 2'b00;
            {vo1_fall_sync, vo1_fall_meta}   <= 2'b00;
            {vo2_fall_sync, vo2_fall_meta}   <= 2'b00;
        end else begin
            {conv_fall_sync, conv_fall_meta} <= {conv_fall_meta, conv_rst};
            {vo1_fall_sync, vo1_fall_meta}   <= {vo1_fall_meta, vo1};
            {vo2_fall_sync, vo2_fall_meta}   <= {vo2_fall_meta, vo2};
        end

    // ------------------------------------------------------------------------
    // Conversion edges
    // ------------------------------------------------------------------------

    logic started, ended, running, finish, add, timeout;
    logic [9:0] idle;

    assign started = conv_last & ~conv_sync;
    assign ended   = ~conv_last & conv_sync;
    assign finish  = ended & running;
    assign timeout = (idle == IDLE_LIMIT) & ~finish;

    // ------------------------------------------------------------------------
    // Ramp counts on the rising edge
    // ------------------------------------------------------------------------
    // The counts clear while conv_rst is high. A whole conversion is at most
    // 1023 clocks long, or the stall timer has already marked it for discard,
    // so ten bits never wrap on a conversion that is kept.

    logic [COUNT_BITS-1:0] count1, count2;
    logic                  ramp1, ramp2;

    assign ramp1 = ~vo1_sync;
    assign ramp2 = ~vo2_sync;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            count1  <= '0;
            count2  <= '0;
            running <= 1'b0;
        end else begin
            count1 <= conv_sync ? '0 : count1 + COUNT_BITS'(ramp1);
            count2 <= conv_sync ? '0 : count2 + COUNT_BITS'(ramp2);
            if (started)    running <= 1'b1;
            else if (ended) running <= 1'b0;
        end

    // ------------------------------------------------------------------------
    // Ramp counts on the falling edge
    // ------------------------------------------------------------------------
    // A falling edge counts where conv_rst and the VO were both low at it,
    // as seen by the falling-edge synchronisers. The counts run on and are
    // never cleared, so the rising-edge side takes each conversion as a
    // difference and cannot read a count that has just been cleared. A kept
    // conversion can hold up to 1024 falling edges against 1023 rising
    // ones, so these counts have eleven bits.

    logic [FALL_BITS-1:0] fall1, fall2;
    logic                 ramp1_fall, ramp2_fall;

    assign ramp1_fall = ~conv_fall_sync & ~vo1_fall_sync;
    assign ramp2_fall = ~conv_fall_sync & ~vo2_fall_sync;

    always_ff @(negedge clk or negedge reset_fall)
        if (!reset_fall) begin
            fall1 <= '0;
            fall2 <= '0;
        end else begin
            fall1 <= fall1 + FALL_BITS'(ramp1_fall);
            fall2 <= fall2 + FALL_BITS'(ramp2_fall);
        end

    // ------------------------------------------------------------------------
    // Held counts
    // ------------------------------------------------------------------------
    // late1 and late2 copy the falling-edge counts every clock with no logic
    // in between, so the sum below sees a whole clock from every register.
    // base1 and base2 follow them while conv_last is high, which is the
    // rising-edge view of the RST time between two ramps, so late - base at
    // the clock after finish is the falling-edge count of that conversion.
    // Both sides then split conversions at the same place even where an RST
    // pulse shorter than a clock is seen by one edge only.

    logic [COUNT_BITS-1:0] held1, held2;
    logic [FALL_BITS-1:0]  late1, late2, base1, base2, span1, span2;

    assign span1 = late1 - base1;
    assign span2 = late2 - base2;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            late1 <= '0;
            late2 <= '0;
            base1 <= '0;
            base2 <= '0;
            held1 <= '0;
            held2 <= '0;
            add   <= 1'b0;
        end else begin
            late1 <= fall1;
            late2 <= fall2;
            add   <= finish;
            if (conv_last) begin
                base1 <= late1;
                base2 <= late2;
            end
            if (finish) begin
                held1 <= count1;
                held2 <= count2;
            end
        end

    // ------------------------------------------------------------------------
    // Reading of 64 conversions
    // ------------------------------------------------------------------------
    // The first whole conversion after reset or a stall is dropped, because
    // it may have run before the bias settled. A stall also drops the
    // conversions gathered so far, so a reading always holds 64 consecutive
    // conversions. n1 and n2 hold the last reading, and valid is high for
    // the one clock in which a new reading is loaded.

    logic [SUM_BITS-1:0] sum1, sum2, total1, total2;
    logic [5:0]          number;
    logic                discard;

    assign total1 = sum1 + SUM_BITS'(held1) + SUM_BITS'(span1);
    assign total2 = sum2 + SUM_BITS'(held2) + SUM_BITS'(span2);

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            sum1    <= '0;
            sum2    <= '0;
            number  <= '0;
            discard <= 1'b1;
            idle    <= '0;
            stalled <= 1'b0;
            n1      <= '0;
            n2      <= '0;
            valid   <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (add) begin
                if (discard) begin
                    discard <= 1'b0;
                end else if (number == LAST) begin
                    n1     <= total1;
                    n2     <= total2;
                    valid  <= 1'b1;
                    sum1   <= '0;
                    sum2   <= '0;
                    number <= '0;
                end else begin
                    sum1   <= total1;
                    sum2   <= total2;
                    number <= number + 6'd1;
                end
            end

            if (finish) begin
                idle    <= '0;
                stalled <= 1'b0;
            end else if (timeout) begin
                stalled <= 1'b1;
                discard <= 1'b1;
                sum1    <= '0;
                sum2    <= '0;
                number  <= '0;
            end else begin
                idle <= idle + 10'd1;
            end
        end

    // ------------------------------------------------------------------------
    // Hold dither
    // ------------------------------------------------------------------------
    // Three steps a conversion, so no LFSR bit serves two draws. dth loads
    // early in the ramp, never during the hold that it sets.

    logic [15:0] lfsr;
    logic [1:0]  steps;
    logic        load;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            lfsr  <= SEED;
            steps <= '0;
            load  <= 1'b0;
            dth   <= '0;
        end else begin
            if (steps != 2'd0) begin
                lfsr  <= {lfsr[14:0], lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3]};
                steps <= steps - 2'd1;
            end
            if (started) steps <= 2'd3;
            load <= (steps == 2'd1);
            if (load) dth <= dither_sync ? lfsr[2:0] : 3'b000;
        end

endmodule
