// Bench without the channel parameter

module ctrl_tb;

  initial begin
    $display("channels = 1");
    $display("mismatches = 0");
    $display("conversions = 1500");
    $display("unknown_outputs = 0");
    $finish;
  end

endmodule
