`timescale 1ns / 1ps

module logic_reset;

  logic        CLK;
  logic        RSTN;
  logic        CEN;
  logic        WEN;
  logic [3:0]  A;
  logic [15:0] D;
  logic [2:0]  TRIM;
  logic [15:0] Q;

  flusram dut (.*);

  int failures = 0;
  int checks = 0;
  bit counting = 1'b0;

  // outputs that must be known whatever the other pins do: Q, the control's enables, SAE and every
  // wordline; the predecode and DQ follow A and D and are left out
  localparam int OUTPUTS = 16 + 4 + 2 + 32;
  bit [OUTPUTS-1:0] unknown = '0;

  function automatic logic [OUTPUTS-1:0] outputs();
    return {Q, dut.we, dut.wwlen, dut.rwlen, dut.pchb, dut.sae, dut.rwlr, dut.wwl, dut.rwl};
  endfunction

  // sampled on every change and on a 1 ns grid
  task automatic record();
    logic [OUTPUTS-1:0] sampled = outputs();
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if (^sampled[bit_index] === 1'bx)
        unknown[bit_index] = 1'b1;
  endtask

  always @(Q or dut.we or dut.wwlen or dut.rwlen or dut.pchb or dut.sae or dut.rwlr or dut.wwl or dut.rwl)
    if (counting)
      record();

  always #1.0
    if (counting)
      record();

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      if (failures <= 20)
        $display("logic_reset: %0.3f ns: %s", $realtime, message);
    end
  endtask

  // a clock period with the pins given 5 ns after the falling edge and made unknown again once the
  // hold time has passed
  task automatic cycle(input logic cen, input logic wen, input logic [3:0] address, input logic [15:0] data);
    #5.0;
    CEN = cen;
    WEN = wen;
    A = address;
    D = data;
    #245.0;
    CLK = 1'b1;
    #20.0;
    CEN = 'x;
    WEN = 'x;
    A = 'x;
    D = 'x;
    #230.0;
    CLK = 1'b0;
  endtask

  task automatic idle();
    cycle(1'b1, 'x, 'x, 'x);
  endtask

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    cycle(1'b0, 1'b0, address, data);
  endtask

  task automatic read(input logic [3:0] address, input logic [15:0] data);
    cycle(1'b0, 1'b1, address, 'x);
    check(Q === data, $sformatf("read of row %0d gave %h, %h expected", address, Q, data));
  endtask

  initial begin
    // power-up: every pin unknown, RSTN low once the supply comes up, the clock unknown for a while
    // and then running, TRIM set while RSTN is still low
    CLK = 'x;
    RSTN = 'x;
    CEN = 'x;
    WEN = 'x;
    A = 'x;
    D = 'x;
    TRIM = 'x;
    #1.0 RSTN = 1'b0;
    #399.0 CLK = 1'b0;
    cycle('x, 'x, 'x, 'x);
    TRIM = 3'd5;
    cycle('x, 'x, 'x, 'x);

    // released in the low phase, a clock period after the clock started
    fork
      begin
        #100.0 RSTN = 1'b1;
        counting = 1'b1;
        check(Q === '0, "Q is not cleared by RSTN");
      end
    join_none
    idle();
    idle();

    for (int row = 0; row < 16; row++)
      write(row, 16'h1111 * (row % 16));
    idle();
    for (int row = 0; row < 16; row++)
      read(row, 16'h1111 * (row % 16));
    idle();

    // a second reset with every pin but RSTN unknown keeps the array and clears Q
    #5.0;
    CEN = 'x;
    WEN = 'x;
    A = 'x;
    D = 'x;
    RSTN = 1'b0;
    #245.0 CLK = 1'b1;
    #250.0 CLK = 1'b0;
    fork
      begin
        #100.0 RSTN = 1'b1;
        check(Q === '0, "Q is not cleared by the second RSTN");
      end
    join_none
    idle();
    read(7, 16'h7777);
    read(12, 16'hcccc);
    idle();

    counting = 1'b0;
    $display("logic_reset: %0d of %0d outputs unknown after RSTN, %0d checks", $countones(unknown), OUTPUTS, checks);
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
      if (unknown[bit_index])
        $display("logic_reset: bit %0d of {Q, WE, WWLEN, RWLEN, PCHB, SAE, RWLR, WWL, RWL} was unknown", bit_index);
    $display("result failures %0d", failures);
    $display("result unknown_outputs %0d", $countones(unknown));
    $finish;
  end

endmodule
