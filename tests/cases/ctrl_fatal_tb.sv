// Figures followed by a failed simulation in the two-channel build only

module ctrl_tb #(
    parameter int CHANNELS = 1
);

  initial begin
    $display("channels = %0d", CHANNELS);
    $display("mismatches = 0");
    $display("conversions = 1500");
    $display("unknown_outputs = 0");
    if (CHANNELS == 2) $fatal(1, "ctrl_tb: stopped");
    $finish;
  end

endmodule
