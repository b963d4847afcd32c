module flusram_ctrl (
    input  logic        CLK,
    input  logic        RSTN,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    // self-timed returns: far ends of WE, WWLEN and RWLEN, the row copies and the write timer
    input  logic        SAE,
    input  logic        WEF,
    input  logic        WWLENF,
    input  logic        RWLENF,
    input  logic        READ_ROW,
    input  logic        WRITE_ROW,
    input  logic        WRITE_DONE,
    output logic [3:0]  PA,
    output logic [3:0]  PB,
    output logic [15:0] DQ,
    output logic        WE,
    output logic        WWLEN,
    output logic        RWLEN,
    output logic        PCHB
);

  logic [3:0] address;
  logic       cen_latched;
  logic       wen_latched;
  logic       read;
  logic       write;

  // latch enables
  logic latch_open;
  logic data_open;

  assign latch_open = !CLK && !WWLENF && !RWLENF;
  assign data_open  = latch_open && !WEF;

  // input latches
  // these are real latches, as in the netlist: transparent while CLK is low and the last cycle's
  // enables are down at their far ends, so a new address never meets a wordline that is still up
  always_latch
    if (latch_open) begin
      address     <= A;
      cen_latched <= CEN;
      wen_latched <= WEN;
    end

  always_latch
    if (data_open)
      DQ <= D;

  // predecode, active low
  logic [1:0] address_low;
  logic [1:0] address_high;

  assign address_low  = address[1:0];
  assign address_high = address[3:2];

  always_comb
    for (int line = 0; line < 4; line++) begin
      PA[line] = address_low != line;
      PB[line] = address_high != line;
    end

  // requests
  logic read_request;
  logic write_request;

  assign read_request  = !cen_latched && wen_latched;
  assign write_request = !cen_latched && !wen_latched;

  // cycle state
  // a rising edge starts one operation when neither is still running; SAE ends a read and the
  // write timer ends a write. SAE also holds the read state clear, so a read whose edge finds the
  // previous SAE still high is refused, where the netlist would start it late if SAE fell while
  // CLK was still high
  logic read_clear;
  logic write_clear;

  assign read_clear  = !RSTN || SAE;
  assign write_clear = !RSTN || WRITE_DONE;

  always_ff @(posedge CLK or posedge read_clear)
    if (read_clear)
      read <= 1'b0;
    else
      read <= read || (read_request && !write);

  always_ff @(posedge CLK or posedge write_clear)
    if (write_clear)
      write <= 1'b0;
    else
      write <= write || (write_request && !read);

  // enables
  // the netlist's set pulses, which raise PCHB and WE a few gates ahead of the state, have no width
  // here; the row copies hold PCHB and WE up until every wordline is down
  assign RWLEN = read && !SAE;
  assign PCHB  = read || READ_ROW;
  assign WE    = write || WRITE_ROW;
  assign WWLEN = write && WEF;

endmodule
