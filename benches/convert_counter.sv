// ============================================================================
// convert_counter.sv   pwcdc_counter with vector ports for d_cosim
// ============================================================================

// Without a time scale the counter saw no time pass and never changed its
// outputs. This one also applies to pwcdc_counter, which is compiled after it.
`timescale 1ns / 1ps

// ngspice's d_cosim maps the instance's nodes onto whole port vectors, first
// node to the highest bit. The Icarus interface hangs once an output vector
// wider than 32 bits changes, so each channel has its own vector.

module convert_counter (
    input  wire [4:0]  inputs,      // clk, rst_n, vo1, vo2, conv_rst
    output wire [16:0] channel1,    // valid, n1
    output wire [16:0] channel2     // stalled, n2
);

    pwcdc_counter counter (
        .clk      (inputs[4]),
        .rst_n    (inputs[3]),
        .vo1      (inputs[2]),
        .vo2      (inputs[1]),
        .conv_rst (inputs[0]),
        .n1       (channel1[15:0]),
        .valid    (channel1[16]),
        .n2       (channel2[15:0]),
        .stalled  (channel2[16])
    );

endmodule
