// Controller activity for power estimation

`timescale 1ns / 1ps

module activity_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic pd = 1'b0;
  logic outp = 1'b0;
  logic outn = 1'b1;
  logic phi1, phi2, phi2_boost, clkc, d9_slow, cmpd, dvalid;
  logic [9:0] d;
  logic [10:0] dout;
  integer seed = 7;
  string vcd;

  timesar_ctrl dut (
    .CLK(clk), .RST_N(rst_n), .PD(pd), .OUTP(outp), .OUTN(outn),
    .PHI1(phi1), .PHI2(phi2), .PHI2BOOST(phi2_boost), .CLKC(clkc), .D(d),
    .D9SLOW(d9_slow), .CMPD(cmpd), .DOUT(dout), .DVALID(dvalid)
  );

  always #31.25 clk = ~clk;

  // Give random decisions while the comparator is clocked
  always @(posedge clkc) begin
    outp <= $random(seed) & 1;
  end
  always @(outp) outn = ~outp;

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
      $dumpvars(0, dut);
      #2000;
      $display("activity: 2 us of power-down recorded in %s", vcd);
    end else begin
      $dumpfile(vcd);
      $dumpvars(0, dut);
      #10000;
      $display("activity: 10 conversions recorded in %s", vcd);
    end
    $finish;
  end

endmodule
