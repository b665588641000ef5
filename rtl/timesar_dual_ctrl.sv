// TIMESAR dual-channel controller

module timesar_dual_ctrl (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        OUTPA,
    input  logic        OUTNA,
    input  logic        OUTPB,
    input  logic        OUTNB,
    output logic        PHI1,
    output logic        PHI2,
    output logic        PHI2BOOST,
    output logic        CLKC,
    output logic [9:0]  DA,
    output logic [9:0]  DB,
    output logic        D9SLOW,
    output logic        CMPD,
    output logic [10:0] DOUTA,
    output logic [10:0] DOUTB,
    output logic        DVALID
);

  timesar_ctrl #(.CHANNELS(2)) controller (
    .CLK(CLK),
    .RST_N(RST_N),
    .PD(PD),
    .OUTP({OUTPB, OUTPA}),
    .OUTN({OUTNB, OUTNA}),
    .PHI1(PHI1),
    .PHI2(PHI2),
    .PHI2BOOST(PHI2BOOST),
    .CLKC(CLKC),
    .D({DB, DA}),
    .D9SLOW(D9SLOW),
    .CMPD(CMPD),
    .DOUT({DOUTB, DOUTA}),
    .DVALID(DVALID)
  );

endmodule
