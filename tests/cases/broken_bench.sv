module broken_bench;
  initial begin
    $display("result failures 0")
    $finish;
  end
endmodule
