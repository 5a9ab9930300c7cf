// ============================================================================
// pwcdc_readout_dut.svh  readout instance shared by the testbenches
// ============================================================================

logic               clk = 1'b0;
logic               rst_n, vo1, vo2, conv_rst, dither_en;
logic [16:0]        n1, n2;
logic               valid, stalled;
logic [2:0]         dth;
logic signed [15:0] x;
logic               x_valid, x_flag;

pwcdc_readout dut (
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
    .dth       (dth),
    .x         (x),
    .x_valid   (x_valid),
    .x_flag    (x_flag)
);
