// ============================================================================
// pwcdc_counter.sv     ramp-time counter pair of the pwcdc macro
// ============================================================================

module pwcdc_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        vo1,
    input  logic        vo2,
    input  logic        conv_rst,
    output logic [15:0] n1,
    output logic [15:0] n2,
    output logic        valid,
    output logic        stalled
);

    localparam int          COUNT_BITS = 10;
    localparam int          SUM_BITS   = 16;
    localparam logic [5:0]  LAST       = 6'd63;
    localparam logic [9:0]  IDLE_LIMIT = 10'd1023;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // ------------------------------------------------------------------------
    // Input synchronisers
    // ------------------------------------------------------------------------

    logic conv_meta, conv_sync, conv_last;
    logic vo1_meta, vo1_sync;
    logic vo2_meta, vo2_sync;

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            {conv_last, conv_sync, conv_meta} <= 3'b000;
            {vo1_sync, vo1_meta}              <= 2'b00;
            {vo2_sync, vo2_meta}              <= 2'b00;
        end else begin
            {conv_last, conv_sync, conv_meta} <= {conv_sync, conv_meta, conv_rst};
            {vo1_sync, vo1_meta}              <= {vo1_meta, vo1};
            {vo2_sync, vo2_meta}              <= {vo2_meta, vo2};
        end

    // ------------------------------------------------------------------------
    // Conversion edges
    // ------------------------------------------------------------------------

    logic fall, rise, running, finish, timeout;
    logic [9:0] idle;

    assign fall    = conv_last & ~conv_sync;
    assign rise    = ~conv_last & conv_sync;
    assign finish  = rise & running;
    assign timeout = (idle == IDLE_LIMIT) & ~finish;

    // ------------------------------------------------------------------------
    // Ramp counts of one conversion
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
            if (fall)      running <= 1'b1;
            else if (rise) running <= 1'b0;
        end

    // ------------------------------------------------------------------------
    // Reading of 64 conversions
    // ------------------------------------------------------------------------
    // The first whole conversion after reset or a stall is dropped, because
    // it may have run before the bias settled. A stall also drops the
    // conversions gathered so far, so a reading always holds 64 consecutive
    // conversions. n1 and n2 hold the last reading, and valid is high for
    // the one clock in which a new reading is loaded.

    logic [SUM_BITS-1:0] sum1, sum2;
    logic [5:0]          number;
    logic                discard;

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

            if (finish) begin
                idle    <= '0;
                stalled <= 1'b0;
                if (discard) begin
                    discard <= 1'b0;
                end else if (number == LAST) begin
                    n1     <= sum1 + SUM_BITS'(count1);
                    n2     <= sum2 + SUM_BITS'(count2);
                    valid  <= 1'b1;
                    sum1   <= '0;
                    sum2   <= '0;
                    number <= '0;
                end else begin
                    sum1   <= sum1 + SUM_BITS'(count1);
                    sum2   <= sum2 + SUM_BITS'(count2);
                    number <= number + 6'd1;
                end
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

endmodule
