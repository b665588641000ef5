// TIMESAR controller for d_cosim

// The d_cosim wrapper generator reorders ports, so every signal travels in one
// input vector and one output vector, most significant bit first on the
// instance line.
module timesar_cosim (
    input  logic [4:0]  in_vector,
    output logic [27:0] out_vector
);

  logic        phi1;
  logic        phi2;
  logic        phi2_boost;
  logic        clkc;
  logic [9:0]  d;
  logic        d9_slow;
  logic        cmpd;
  logic [10:0] dout;
  logic        dvalid;

  timesar_ctrl controller (
    .CLK(in_vector[4]),
    .RST_N(in_vector[3]),
    .PD(in_vector[2]),
    .OUTP(in_vector[1]),
    .OUTN(in_vector[0]),
    .PHI1(phi1),
    .PHI2(phi2),
    .PHI2BOOST(phi2_boost),
    .CLKC(clkc),
    .D(d),
    .D9SLOW(d9_slow),
    .CMPD(cmpd),
    .DOUT(dout),
    .DVALID(dvalid)
  );

  assign out_vector = {phi1, phi2, phi2_boost, clkc, d, d9_slow, cmpd, dout, dvalid};

endmodule
