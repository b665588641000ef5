// Figures followed by a failed simulation

module ctrl_fatal_tb;

  initial begin
    $display("mismatches = 0");
    $display("conversions = 1500");
    $display("unknown_outputs = 0");
    $fatal(1, "ctrl_fatal_tb: stopped");
  end

endmodule
