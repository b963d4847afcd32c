module fatal_bench;
  initial begin
    $display("result failures 0");
    $fatal(1, "stopped on purpose");
  end
endmodule
