// ============================================================================
// pwcdc_readout.sv     counter pair with the ratio of each reading
// ============================================================================

module pwcdc_readout (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               vo1,
    input  logic               vo2,
    input  logic               conv_rst,
    input  logic               dither_en,
    output logic [16:0]        n1,
    output logic [16:0]        n2,
    output logic               valid,
    output logic               stalled,
    output logic [2:0]         dth,
    output logic signed [15:0] x,
    output logic               x_valid,
    output logic               x_flag
);

    pwcdc_counter counter (
        .clk       (clk),
        .rst_n     (rst_n),
        .vo1       (vo1),
        .vo2       (vo2),
        .conv_rst  (conv_rst),
        .dither_en (dither_en),
        .n1        (n1),
        .n2        (n2),
        .valid     (valid),
        .stalled   (stalled),
        .dth       (dth)
    );

    pwcdc_ratio ratio (
        .clk     (clk),
        .rst_n   (rst_n),
        .n1      (n1),
        .n2      (n2),
        .valid   (valid),
        .x       (x),
        .x_valid (x_valid),
        .x_flag  (x_flag)
    );

endmodule
