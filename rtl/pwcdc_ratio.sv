// ============================================================================
// pwcdc_ratio.sv       signed ratio of a pwcdc reading
// ============================================================================

module pwcdc_ratio (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [16:0]        n1,
    input  logic [16:0]        n2,
    input  logic               valid,
    output logic signed [15:0] x,
    output logic               x_valid,
    output logic               x_flag
);

    localparam int          STEPS = 17;
    localparam logic [16:0] TOP   = 17'd32767;

    // ------------------------------------------------------------------------
    // Reset synchroniser
    // ------------------------------------------------------------------------

    logic reset_meta, reset_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {reset_sync, reset_meta} <= 2'b00;
        else        {reset_sync, reset_meta} <= {reset_meta, 1'b1};

    // ------------------------------------------------------------------------
    // Operands
    // ------------------------------------------------------------------------

    logic [17:0] total;
    logic [16:0] magnitude;
    logic        negative, empty;

    assign total     = {1'b0, n1} + {1'b0, n2};
    assign negative  = n2 > n1;
    assign magnitude = negative ? n2 - n1 : n1 - n2;
    assign empty     = (n1 == '0) | (n2 == '0);

    // ------------------------------------------------------------------------
    // Restoring division
    // ------------------------------------------------------------------------
    // quotient = floor(2^16 |n1 - n2| / (n1 + n2)), one bit a clock, and
    // x = (quotient + 1) / 2 rounds 2^15 |n1 - n2| / (n1 + n2) with halves
    // away from zero. The quotient reaches 2^16 only where n2 or n1 is zero,
    // and a zero total gives all ones, both replaced at the output.

    logic [18:0] remainder;
    logic [17:0] divisor;
    logic [16:0] quotient, rounded;
    logic [18:0] difference;
    logic [4:0]  step;
    logic        busy, done, sign, flag, zero;

    assign difference = remainder - {1'b0, divisor};
    assign rounded    = 17'((18'(quotient) + 18'd1) >> 1);

    always_ff @(posedge clk or negedge reset_sync)
        if (!reset_sync) begin
            remainder <= '0;
            divisor   <= '0;
            quotient  <= '0;
            step      <= '0;
            busy      <= 1'b0;
            done      <= 1'b0;
            sign      <= 1'b0;
            flag      <= 1'b0;
            zero      <= 1'b0;
            x         <= '0;
            x_valid   <= 1'b0;
            x_flag    <= 1'b0;
        end else begin
            x_valid <= 1'b0;

            if (valid) begin
                remainder <= {2'b00, magnitude};
                divisor   <= total;
                quotient  <= '0;
                step      <= 5'(STEPS);
                busy      <= 1'b1;
                done      <= 1'b0;
                sign      <= negative;
                flag      <= empty;
                zero      <= total == '0;
            end else if (busy) begin
                if (!difference[18]) begin
                    remainder <= {difference[17:0], 1'b0};
                    quotient  <= {quotient[15:0], 1'b1};
                end else begin
                    remainder <= {remainder[17:0], 1'b0};
                    quotient  <= {quotient[15:0], 1'b0};
                end
                step <= step - 5'd1;
                if (step == 5'd1) begin
                    busy <= 1'b0;
                    done <= 1'b1;
                end
            end else if (done) begin
                done    <= 1'b0;
                x_valid <= 1'b1;
                x_flag  <= flag;
                if (zero)
                    x <= '0;
                else if (sign)
                    x <= 16'(-$signed({1'b0, rounded}));
                else
                    x <= (rounded > TOP) ? 16'(TOP) : 16'(rounded);
            end
        end

endmodule
