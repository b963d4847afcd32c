`timescale 1ns / 1ps

module access_bench;

  logic        CLK;
  logic        RSTN;
  logic        CEN = 1'b1;
  logic        WEN = 1'b1;
  logic [3:0]  A = '0;
  logic [15:0] D = '0;
  logic [2:0]  TRIM = '0;
  logic [15:0] Q;

  flusram dut (.*);

  // a clock phase of 1 us leaves code 7 at the slowest corner room to end its read; the model's access
  // does not depend on the period
  localparam real PHASE = 1000.0;

  real rose = 0.0;
  real changed = -1.0;

  always @(Q)
    changed = $realtime;

  task automatic cycle(input bit write, input logic [3:0] address, input logic [15:0] word);
    CEN = 1'b0;
    WEN = !write;
    A = address;
    D = word;
    #(PHASE) CLK = 1'b1;
    rose = $realtime;
    #(PHASE) CLK = 1'b0;
  endtask

  // the reset and the clock start unknown, so that their first edges reach the control's state
  initial begin
    #1.0 RSTN = 1'b0;
    #9.0 CLK = 1'b0;
    #(PHASE) RSTN = 1'b1;
    #(PHASE);
    cycle(1'b1, 4'd0, 16'h5555);
    cycle(1'b1, 4'd1, 16'haaaa);

    // each read returns the other word, so every bit of Q moves
    for (int code = 0; code < 8; code++) begin
      logic [15:0] expected;
      expected = code % 2 == 0 ? 16'haaaa : 16'h5555;
      TRIM = code[2:0];
      changed = -1.0;
      cycle(1'b0, code % 2 == 0 ? 4'd1 : 4'd0, 16'h0000);
      if (changed < rose || Q !== expected)
        $fatal(1, "access_bench: the read at code %0d returned %h, %h expected", code, Q, expected);
      $display("value access_code%0d %0.4f", code, changed - rose);
    end
    $finish;
  end

endmodule
