// Controller activity for power estimation

`timescale 1ns / 1ps

module activity_tb #(
    parameter int CHANNELS = 1
);

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic [CHANNELS-1:0] outp = '0;
  logic [CHANNELS-1:0] outn;
  logic phi1, phi2, phi2_boost, clkc, d9_slow, cmpd, dvalid;
  logic [CHANNELS-1:0][9:0] d;
  logic [CHANNELS-1:0][10:0] dout;
  string vcd;

  // Routed controller of one or two channels
  // Both branches carry the same label, so the VCD scope is routed/dut either way.
  if (CHANNELS == 1) begin : routed
    timesar_ctrl dut (
      .CLK(clk), .RST_N(rst_n), .PD(pd), .OUTP(outp), .OUTN(outn),
      .PHI1(phi1), .PHI2(phi2), .PHI2BOOST(phi2_boost), .CLKC(clkc), .D(d),
      .D9SLOW(d9_slow), .CMPD(cmpd), .DOUT(dout), .DVALID(dvalid)
    );
  end else begin : routed
    timesar_dual_ctrl dut (
      .CLK(clk), .RST_N(rst_n), .PD(pd),
      .OUTPA(outp[0]), .OUTNA(outn[0]), .OUTPB(outp[1]), .OUTNB(outn[1]),
      .PHI1(phi1), .PHI2(phi2), .PHI2BOOST(phi2_boost), .CLKC(clkc),
      .DA(d[0]), .DB(d[1]), .D9SLOW(d9_slow), .CMPD(cmpd),
      .DOUTA(dout[0]), .DOUTB(dout[1]), .DVALID(dvalid)
    );
  end

  always #31.25 clk = ~clk;

  // Give each channel its own random decisions while the comparator is clocked
  for (genvar channel = 0; channel < CHANNELS; channel++) begin : comparator
    integer seed = 7 + 4 * channel;

    always @(posedge clkc) begin
      outp[channel] <= $random(seed) & 1;
    end
  end
  assign outn = ~outp;

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) begin
      $display("activity: give +vcd=FILE");
      $fatal(1);
    end
    #40 rst_n = 1'b1;
    #3600;

    // Record ten conversions after wake-up, or 2 us of power-down with the clock running
    if ($test$plusargs("powerdown")) begin
      #5;
      pd = 1'b1;
      #1000;
      $dumpfile(vcd);
      $dumpvars(0, routed.dut);
      #2000;
      $display("activity: 2 us of power-down recorded in %s", vcd);
    end else begin
      $dumpfile(vcd);
      $dumpvars(0, routed.dut);
      #10000;
      $display("activity: 10 conversions recorded in %s", vcd);
    end
    $finish;
  end

endmodule
