module counts_bench;
  initial begin
    #10;
    $display("result failures %0d", 3);
    $display("result unknown_outputs %0d", 0);
    $finish;
  end
endmodule
