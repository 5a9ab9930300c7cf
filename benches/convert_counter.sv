// ============================================================================
// convert_counter.sv   pwcdc_readout with vector ports for d_cosim
// ============================================================================

// Without a time scale the counter saw no time pass and never changed its
// outputs. This one also applies to the RTL compiled after it.
`timescale 1ns / 1ps

// ngspice's d_cosim maps the instance's nodes onto whole port vectors, first
// node to the highest bit. The Icarus interface hangs once an output vector
// wider than 32 bits changes, so the outputs are split into four vectors.

module convert_counter (
    input  wire [5:0]  inputs,      // clk, rst_n, vo1, vo2, conv_rst, dither_en
    output wire [17:0] channel1,    // valid, n1
    output wire [17:0] channel2,    // stalled, n2
    output wire [17:0] quotient,    // x_valid, x_flag, x
    output wire [2:0]  dither       // dth
);

    pwcdc_readout readout (
        .clk       (inputs[5]),
        .rst_n     (inputs[4]),
        .vo1       (inputs[3]),
        .vo2       (inputs[2]),
        .conv_rst  (inputs[1]),
        .dither_en (inputs[0]),
        .n1        (channel1[16:0]),
        .valid     (channel1[17]),
        .n2        (channel2[16:0]),
        .stalled   (channel2[17]),
        .x         (quotient[15:0]),
        .x_flag    (quotient[16]),
        .x_valid   (quotient[17]),
        .dth       (dither)
    );

endmodule
