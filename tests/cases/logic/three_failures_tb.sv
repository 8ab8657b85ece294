module three_failures_tb;
  initial begin
    $display("logic failures = 3");
    $finish;
  end
endmodule
