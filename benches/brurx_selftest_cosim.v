// =============================================================================
// brurx_selftest_cosim.v            self-test logic as one d_cosim instance
// =============================================================================
// The d_cosim library that vlnggen builds orders ports by name, so the
// logic's ports go through one input and one output vector. The instance in
// the selftest deck lists each vector from its top bit down.

`timescale 1ps/1ps

module brurx_selftest_cosim (
    input  wire [3:0] logic_in,
    output wire [9:0] logic_out
);

    brurx_selftest selftest (
        .clk         (logic_in[3]),
        .rst_n       (logic_in[2]),
        .test_en     (logic_in[1]),
        .rx_bit      (logic_in[0]),
        .tx_bit      (logic_out[9]),
        .test_pass   (logic_out[8]),
        .test_errors (logic_out[7:0])
    );

endmodule
