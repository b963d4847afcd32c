`timescale 1ns / 1ps

module logic_vectors;

  logic        CLK;
  logic        RSTN;
  logic        CEN;
  logic        WEN;
  logic [3:0]  A;
  logic [15:0] D;
  logic [2:0]  TRIM;
  logic [15:0] Q;

  flusram dut (.*);

  int  failures = 0;
  int  operations = 0;
  bit  recording = 1'b0;
  real stop;

  task automatic fail(input string message);
    failures++;
    if (failures <= 20)
      $display("logic_vectors: %0.3f ns: %s", $realtime, message);
  endtask

  // enable edges
  // every change is printed as it happens, so that edges at the same time keep their tie
  task automatic report(input string name, input logic level);
    if (!recording)
      return;
    if (level === 1'b1 || level === 1'b0)
      $display("edge %0.3f %s %0d", $realtime, name, level);
    else
      fail($sformatf("%s is unknown", name));
  endtask

  always @(posedge CLK)
    if (recording)
      $display("clock %0.3f", $realtime);

  always @(dut.we)    report("WE", dut.we);
  always @(dut.wwlen) report("WWLEN", dut.wwlen);
  always @(dut.rwlen) report("RWLEN", dut.rwlen);
  always @(dut.pchb)  report("PCHB", dut.pchb);
  always @(dut.sae)   report("SAE", dut.sae);
  always @(dut.rwlr)  report("RWLR", dut.rwlr);

  for (genvar row = 0; row < 16; row++) begin : lines
    always @(dut.wwl[row]) report($sformatf("WWL%0d", row), dut.wwl[row]);
    always @(dut.rwl[row]) report($sformatf("RWL%0d", row), dut.rwl[row]);
  end

  // pin operations, one a line: time in ns, pin, value
  initial begin
    string path;
    string pin;
    real   at;
    int    value;
    int    channel;

    if (!$value$plusargs("events=%s", path))
      $fatal(1, "logic_vectors: no +events=FILE");
    if (!$value$plusargs("stop=%f", stop))
      $fatal(1, "logic_vectors: no +stop=NS");
    channel = $fopen(path, "r");
    if (channel == 0)
      $fatal(1, "logic_vectors: cannot open %s", path);

    CLK = 'x;
    RSTN = 'x;
    CEN = 'x;
    WEN = 'x;
    A = 'x;
    D = 'x;
    TRIM = 'x;

    while ($fscanf(channel, "%f %s %d\n", at, pin, value) == 3) begin
      if (at < $realtime)
        $fatal(1, "logic_vectors: %s at %0.3f ns comes after %0.3f ns", pin, at, $realtime);
      #(at - $realtime);
      if (pin == "CLK") begin
        // recording starts at the first rising edge, once reset has set every enable low
        if (!recording && value == 1) begin
          if ({dut.we, dut.wwlen, dut.rwlen, dut.pchb, dut.sae, dut.rwlr, dut.wwl, dut.rwl} !== '0)
            fail("an enable or wordline is not low at the first rising edge");
          recording = 1'b1;
        end
        CLK = value;
      end else if (pin == "RSTN")
        RSTN = value;
      else if (pin == "CEN")
        CEN = value;
      else if (pin == "WEN")
        WEN = value;
      else if (pin == "A")
        A = value;
      else if (pin == "D")
        D = value;
      else if (pin == "TRIM")
        TRIM = value;
      else
        $fatal(1, "logic_vectors: unknown pin %s", pin);
      operations++;
    end
    $fclose(channel);
    if (operations == 0)
      $fatal(1, "logic_vectors: %s holds no pin operation", path);

    #(stop - $realtime);
    $display("logic_vectors: %0d pin operations, run to %0.1f ns", operations, stop);
    $display("result failures %0d", failures);
    $finish;
  end

endmodule
