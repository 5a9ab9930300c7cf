// ============================================================================
// pwcdc_counter_dut.svh  counter instance shared by the testbenches
// ============================================================================

logic        clk = 1'b0;
logic        rst_n, vo1, vo2, conv_rst;
logic [15:0] n1, n2;
logic        valid, stalled;

pwcdc_counter dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .vo1      (vo1),
    .vo2      (vo2),
    .conv_rst (conv_rst),
    .n1       (n1),
    .n2       (n2),
    .valid    (valid),
    .stalled  (stalled)
);
