`timescale 1ns / 1ps

module logic_traffic;

  typedef enum {DESELECT, READ, WRITE} operation_t;

  localparam real PERIOD = 500.0;

  logic        CLK;
  logic        RSTN;
  logic        CEN;
  logic        WEN;
  logic [3:0]  A;
  logic [15:0] D;
  logic [2:0]  TRIM;
  logic [15:0] Q;

  flusram dut (.*);

  // settings
  int  seed = 1;
  int  draws;
  int  cycles = 4000;
  real hold = 20.0;
  int  resets_per_thousand = 10;
  int  last_code = 7;

  // reference
  logic [15:0] reference [0:15];
  bit          known [0:15];
  logic [15:0] expected;
  bit          running = 1'b0;

  // counts
  int failures = 0;
  int checks = 0;
  int reads = 0;
  int writes = 0;
  int deselects = 0;
  int resets = 0;
  real slowest_access [0:7];
  int  timed_reads [0:7];

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("logic_traffic: %0.3f ns: %s", $realtime, message);
  endtask

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition)
      fail(message);
  endtask

  // cycle in progress
  operation_t  operation = DESELECT;
  logic [3:0]  address;
  logic [15:0] data;
  real         edge_time;
  int          code;
  bit          reset_seen;
  int          q_changes;
  real         q_time;
  int          sae_rises;
  int          write_lines [0:15];
  int          read_lines [0:15];

  // what the cycle did, judged just before the next rising edge
  task automatic close_cycle();
    int other_lines = 0;

    if (!running)
      return;
    for (int row = 0; row < 16; row++)
      if (row != address)
        other_lines += write_lines[row] + read_lines[row];

    if (reset_seen) begin
      expected = '0;
      check(other_lines == 0, $sformatf("a wordline of another row than %0d rose in a cycle cut by RSTN", address));
    end else begin
      check(other_lines == 0, $sformatf("a wordline of another row than %0d rose", address));
      case (operation)
        READ: begin
          expected = reference[address];
          check(read_lines[address] == 1 && write_lines[address] == 0,
                $sformatf("read of row %0d raised RWL %0d times and WWL %0d times", address, read_lines[address],
                          write_lines[address]));
          check(sae_rises == 1, $sformatf("read of row %0d raised SAE %0d times", address, sae_rises));
          check(q_changes <= 1, $sformatf("Q changed %0d times in a read", q_changes));
          if (q_changes == 1) begin
            real measured;
            measured = q_time - edge_time;
            check(measured > dut.access(code) - 0.01 && measured < dut.access(code) + 0.01,
                  $sformatf("CLK to Q %0.3f ns against the model's %0.3f ns at code %0d", measured,
                            dut.access(code), code));
            timed_reads[code]++;
            if (measured > slowest_access[code])
              slowest_access[code] = measured;
          end
        end
        WRITE: begin
          reference[address] = data;
          known[address] = 1'b1;
          check(write_lines[address] == 1 && read_lines[address] == 0,
                $sformatf("write of row %0d raised WWL %0d times and RWL %0d times", address, write_lines[address],
                          read_lines[address]));
          check(sae_rises == 0, "SAE rose in a write");
          check(q_changes == 0, "Q changed in a write");
        end
        default: begin
          check(write_lines[address] + read_lines[address] == 0, "a wordline rose in a deselected cycle");
          check(sae_rises == 0, "SAE rose in a deselected cycle");
          check(q_changes == 0, "Q changed in a deselected cycle");
        end
      endcase
    end
    check(Q === expected, $sformatf("Q is %h, %h expected", Q, expected));
  endtask

  task automatic open_cycle(input operation_t next, input logic [3:0] row, input logic [15:0] word);
    operation = next;
    address = row;
    data = word;
    edge_time = $realtime;
    code = TRIM;
    reset_seen = !RSTN;
    q_changes = 0;
    sae_rises = 0;
    for (int line = 0; line < 16; line++) begin
      write_lines[line] = 0;
      read_lines[line] = 0;
    end
  endtask

  // one clock period from a falling edge: the operation's inputs 5 ns after it, the rising edge,
  // unrelated inputs once the hold time has passed, and a reset pulse if asked for. The low phase
  // makes up the period of the high phase before it, so that rising edges stay one period apart
  real last_high = 250.0;

  task automatic cycle(input operation_t next, input logic [3:0] row, input logic [15:0] word, input real high,
                       input real reset_at = -1.0);
    real low = PERIOD - last_high;

    #5.0;
    CEN = next == DESELECT;
    WEN = next == DESELECT ? 1'($urandom) : next != WRITE;
    A = row;
    D = next == WRITE ? word : 16'($urandom);
    #(low - 5.0);

    close_cycle();
    CLK = 1'b1;
    open_cycle(next, row, word);
    case (next)
      READ: reads++;
      WRITE: writes++;
      default: deselects++;
    endcase

    fork
      begin
        #(hold);
        CEN = 1'($urandom);
        WEN = 1'($urandom);
        A = 4'($urandom);
        D = 16'($urandom);
      end
      if (reset_at >= 0.0) begin
        #(reset_at);
        RSTN = 1'b0;
        reset_seen = 1'b1;
        resets++;
        if (operation == WRITE)
          known[address] = 1'b0;
        #(high - reset_at + 100.0);
        RSTN = 1'b1;
      end
    join_none
    #(high);
    CLK = 1'b0;
    last_high = high;
  endtask

  task automatic write(input logic [3:0] row, input logic [15:0] word);
    cycle(WRITE, row, word, 250.0);
  endtask

  task automatic read(input logic [3:0] row);
    cycle(READ, row, 'x, 250.0);
  endtask

  task automatic deselect(input logic [3:0] row);
    cycle(DESELECT, row, 'x, 250.0);
  endtask

  // clock
  real rose = -1.0;

  always @(posedge CLK) begin
    if (rose >= 0.0 && ($realtime - rose < PERIOD - 0.001 || $realtime - rose > PERIOD + 0.001))
      fail($sformatf("rising edges %0.3f ns apart", $realtime - rose));
    rose = $realtime;
  end

  always @(negedge CLK)
    if (rose >= 0.0 && ($realtime - rose < 200.0 || $realtime - rose > 300.0))
      fail($sformatf("high phase of %0.3f ns", $realtime - rose));

  // activity
  for (genvar row = 0; row < 16; row++) begin : lines
    always @(posedge dut.wwl[row])
      write_lines[row]++;
    always @(posedge dut.rwl[row])
      read_lines[row]++;
  end

  always @(posedge dut.sae)
    sae_rises++;

  always @(Q)
    if (running) begin
      q_changes++;
      q_time = $realtime;
    end

  // enable order
  // precharge is off while any read wordline is up, WE is high while any write wordline is up, and
  // at most one wordline is up. A cycle cut by RSTN can raise its wordline briefly after WE or PCHB
  // has dropped, as the netlist does, so the order is judged only in cycles that RSTN leaves alone
  always @(dut.wwl or dut.rwl or dut.rwlr or dut.pchb or dut.we or dut.wwlen or dut.rwlen or dut.sae or Q)
    if (running) begin
      // an XOR reduction finds the unknown bits, because $isunknown of a concatenation gave wrong
      // answers in Icarus 13
      if (^{dut.wwl, dut.rwl, dut.rwlr, dut.pchb, dut.we, dut.wwlen, dut.rwlen, dut.sae, Q} === 1'bx)
        fail($sformatf("unknown: WWL %b RWL %b RWLR %b PCHB %b WE %b WWLEN %b RWLEN %b SAE %b Q %h", dut.wwl,
                       dut.rwl, dut.rwlr, dut.pchb, dut.we, dut.wwlen, dut.rwlen, dut.sae, Q));
      if ($countones(dut.wwl) + $countones(dut.rwl) > 1)
        fail("two wordlines up together");
      if (!reset_seen && (|dut.rwl || dut.rwlr) && dut.pchb !== 1'b1)
        fail("precharge on while a read wordline is up");
      if (!reset_seen && |dut.wwl && dut.we !== 1'b1)
        fail("WE low while a write wordline is up");
    end

  // input latches
  // the address and operation hold from the rising edge until both wordline enables are down at
  // their far ends, and the data until WE is down as well
  always @(dut.pa or dut.pb)
    if (running && (CLK !== 1'b0 || dut.wwlen !== 1'b0 || dut.rwlen !== 1'b0))
      fail("the predecode moved while CLK or a wordline enable was high");

  always @(dut.dq)
    if (running && (CLK !== 1'b0 || dut.wwlen !== 1'b0 || dut.rwlen !== 1'b0 || dut.we !== 1'b0))
      fail("DQ moved while CLK, WE or a wordline enable was high");

  // directed and seeded random traffic
  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("cycles=%d", cycles));
    void'($value$plusargs("hold=%f", hold));
    void'($value$plusargs("resets_per_thousand=%d", resets_per_thousand));
    void'($value$plusargs("last_code=%d", last_code));
    draws = seed;
    void'($urandom(draws));
    for (int code = 0; code < 8; code++) begin
      slowest_access[code] = 0.0;
      timed_reads[code] = 0;
    end
    for (int row = 0; row < 16; row++)
      known[row] = 1'b0;

    // power-up with every input unknown, then reset over a clock period
    CLK = 'x;
    RSTN = 'x;
    CEN = 'x;
    WEN = 'x;
    A = 'x;
    D = 'x;
    TRIM = 'x;
    #1.0 RSTN = 1'b0;
    #9.0 CLK = 1'b0;
    TRIM = 3'd5;
    deselect(0);
    fork
      #100.0 RSTN = 1'b1;
    join_none
    deselect(0);
    expected = '0;
    running = 1'b1;

    // every address with both values
    for (int row = 0; row < 16; row++)
      write(row, row % 2 ? 16'haaaa : 16'h5555);
    for (int row = 0; row < 16; row++)
      read(row);
    for (int row = 15; row >= 0; row--)
      write(row, row % 2 ? 16'h5555 : 16'haaaa);
    for (int row = 15; row >= 0; row--)
      read(row);
    for (int row = 0; row < 16; row++)
      write(row, row % 2 ? 16'hffff : 16'h0000);
    for (int row = 0; row < 16; row++) begin
      read(row);
      read(15 - row);
    end

    // the periphery bench's vector list
    write(15, 16'h5555);
    read(0);
    read(15);
    deselect(5);
    write(0, 16'haaaa);
    write(15, 16'haaaa);
    read(10);
    write(0, 16'h5555);
    cycle(WRITE, 5, 16'h5555, 250.0, 10.0);
    read(10);

    // back to back on one row and across rows
    write(3, 16'h1234);
    write(3, 16'hedcb);
    read(3);
    read(3);
    write(3, 16'h0ff0);
    read(3);
    write(12, 16'hc3c3);
    read(3);
    write(3, 16'h3c3c);
    read(12);

    // a deselected cycle with another address and data between a write and its read
    write(6, 16'h9999);
    cycle(DESELECT, 9, 16'h6666, 250.0);
    read(6);
    read(9);

    // every trim code, with the output changing on each read
    for (int code = 0; code <= last_code; code++) begin
      TRIM = code;
      write(1, 16'h00ff);
      write(2, 16'hff00);
      read(1);
      read(2);
      read(1);
    end
    TRIM = 3'd5;

    // seeded random traffic
    begin
      operation_t next;
      logic [3:0] row;
      logic [15:0] word;
      real high;
      real shortest_high;
      real reset_at;
      int pick;

      // the pins allow a high phase of 200 ns and more, and the inputs must change before CLK falls
      shortest_high = hold + 20.0 > 200.0 ? hold + 20.0 : 200.0;

      row = 0;
      for (int count = 0; count < cycles; count++) begin
        if (count % 500 == 499)
          TRIM = $urandom_range(last_code);
        if ($urandom_range(1))
          row = $urandom_range(15);
        pick = $urandom_range(99);
        next = pick < 40 ? READ : pick < 80 ? WRITE : DESELECT;
        if (next == READ && !known[row])
          next = WRITE;
        case ($urandom_range(3))
          0: word = 16'h0000;
          1: word = 16'hffff;
          default: word = 16'($urandom);
        endcase
        high = shortest_high + $urandom_range(300 - int'(shortest_high));
        reset_at = $urandom_range(999) < resets_per_thousand ? 1.0 + $urandom_range(int'(high) - 11) : -1.0;
        cycle(next, row, word, high, reset_at);
      end
    end

    deselect(0);
    #(PERIOD);
    close_cycle();

    for (int code = 0; code < 8; code++)
      if (timed_reads[code] > 0)
        $display("logic_traffic: CLK to Q in the model at code %0d, slowest of %0d reads: %0.3f ns", code,
                 timed_reads[code], slowest_access[code]);
    $display("logic_traffic: %s, seed %0d: %0d reads, %0d writes, %0d deselected, %0d resets, %0d checks",
             dut.corner, seed, reads, writes, deselects, resets, checks);
    $display("result failures %0d", failures);
    $finish;
  end

endmodule
