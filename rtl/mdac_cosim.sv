// Wrapper of mdac_logic for ngspice's d_cosim, with one input and one output vector.
//
// The d_cosim shim built by vlnggen takes the ports in its own order and numbers each vector from its MSB, so the first
// node of a d_cosim port list is din[7] and dout[8]:
//
//   din[7]      rst_n
//   din[6]      latch
//   din[5:0]    dec[5:0]
//   dout[8:6]   code[2:0]
//   dout[5:3]   dn[2:0]
//   dout[2:0]   dp[2:0]
//
// In a deck that gives  a1 [rst_n latch dec5 .. dec0] [code2 code1 code0 dn2 dn1 dn0 dp2 dp1 dp0] model.

module mdac_cosim (
    input  logic [7:0] din,
    output logic [8:0] dout
);

    mdac_logic stage_logic (
        .latch (din[6]),
        .rst_n (din[7]),
        .dec   (din[5:0]),
        .dp    (dout[2:0]),
        .dn    (dout[5:3]),
        .code  (dout[8:6])
    );

endmodule
