module fatal_tb;
  initial begin
    $display("logic failures = 0");
    $fatal(1, "stopped after printing its count");
  end
endmodule
