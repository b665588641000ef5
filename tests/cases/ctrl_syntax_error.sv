// Testbench that does not compile

module ctrl_syntax_error;

  initial begin
    $display("mismatches = 0")
  end

endmodule
