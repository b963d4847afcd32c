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

  // hold conditions
  // the address and the requests hold while either wordline enable is up at its far end, since a
  // row gate is open until then; the data also holds while WE is up
  logic idle;
  logic data_idle;

  assign idle      = !WWLENF && !RWLENF;
  assign data_idle = idle && !WEF;

  // predecode, active low, and requests, ahead of the latches
  logic [1:0] address_low;
  logic [1:0] address_high;
  logic [3:0] select_low;
  logic [3:0] select_high;
  logic       read_asked;
  logic       write_asked;

  assign address_low  = A[1:0];
  assign address_high = A[3:2];

  always_comb
    for (int line = 0; line < 4; line++) begin
      select_low[line]  = address_low != line;
      select_high[line] = address_high != line;
    end

  assign read_asked  = !CEN && WEN;
  assign write_asked = !CEN && !WEN;

  // input latches and their held values
  // every latch is enabled by CLK low alone. While the hold condition stands, the mux ahead of it
  // passes the value that the latch had at the last rising edge, kept in a flop. The latches thus
  // open and close as the netlist's gated latches do, while the flow times them from CLK itself.
  // The latch's own output must not be fed back instead, since the loop through the open latch
  // makes the timer borrow the whole low phase on every path out of it
  logic [3:0]  pa_next;
  logic [3:0]  pb_next;
  logic [15:0] dq_next;
  logic [3:0]  pa_held;
  logic [3:0]  pb_held;
  logic [15:0] dq_held;
  logic        read_held;
  logic        write_held;
  logic        read_request;
  logic        write_request;

  assign pa_next       = idle ? select_low : pa_held;
  assign pb_next       = idle ? select_high : pb_held;
  assign dq_next       = data_idle ? D : dq_held;
  assign read_request  = idle ? read_asked : read_held;
  assign write_request = idle ? write_asked : write_held;

  always_latch
    if (!CLK) begin
      PA <= pa_next;
      PB <= pb_next;
    end

  always_latch
    if (!CLK)
      DQ <= dq_next;

  // the requests have no latch, since only the rising edge reads them
  always_ff @(posedge CLK) begin
    pa_held    <= pa_next;
    pb_held    <= pb_next;
    dq_held    <= dq_next;
    read_held  <= read_request;
    write_held <= write_request;
  end

  // cycle state
  // a rising edge starts one operation when neither is still running; SAE ends a read and the
  // write timer ends a write. SAE also holds the read state clear, so a read whose edge finds the
  // previous SAE still high is refused, where the netlist would start it late if SAE fell while
  // CLK was still high
  logic read;
  logic write;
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
