// TIMESAR dual-channel controller for d_cosim

// The d_cosim wrapper generator reorders ports and reads an output bit with a
// 32-bit shift, so the outputs travel in two vectors of at most 32 bits, the
// DAC side first and the words second, most significant bit first on the
// instance line.
module timesar_dual_cosim (
    input  logic [6:0]  in_vector,
    output logic [25:0] dac_vector,
    output logic [22:0] word_vector
);

  logic        phi1;
  logic        phi2;
  logic        phi2_boost;
  logic        clkc;
  logic [9:0]  d_a;
  logic [9:0]  d_b;
  logic        d9_slow;
  logic        cmpd;
  logic [10:0] dout_a;
  logic [10:0] dout_b;
  logic        dvalid;

  timesar_dual_ctrl controller (
    .CLK(in_vector[6]),
    .RST_N(in_vector[5]),
    .PD(in_vector[4]),
    .OUTPA(in_vector[3]),
    .OUTNA(in_vector[2]),
    .OUTPB(in_vector[1]),
    .OUTNB(in_vector[0]),
    .PHI1(phi1),
    .PHI2(phi2),
    .PHI2BOOST(phi2_boost),
    .CLKC(clkc),
    .DA(d_a),
    .DB(d_b),
    .D9SLOW(d9_slow),
    .CMPD(cmpd),
    .DOUTA(dout_a),
    .DOUTB(dout_b),
    .DVALID(dvalid)
  );

  assign dac_vector = {phi1, phi2, phi2_boost, clkc, d_a, d_b, d9_slow, cmpd};
  assign word_vector = {dout_a, dout_b, dvalid};

endmodule
