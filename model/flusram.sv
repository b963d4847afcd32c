`timescale 1ns / 1ps

// transport delay whose edges keep their order when the fall is quicker than the rise
module flusram_delay (
    input  logic in,
    input  real  rise,
    input  real  fall,
    output logic out
);

  real due = 0.0;
  real target;

  always @(in) begin
    target = $realtime + (in === 1'b1 ? rise : fall);
    if (target > due)
      due = target;
    out <= #(due - $realtime) in;
  end

endmodule

module flusram #(
    parameter string CORNER = "tt"
) (
    input  logic        CLK,
    input  logic        RSTN,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [2:0]  TRIM,
    output logic [15:0] Q
);

  // corner
  // every time is in ns, capacitance in fF, current in uA and voltage in V, so fF V / uA gives ns
  string corner;
  real   vdd;
  real   temperature;

  // clock to wordline: CLK rising to RWLR, through the control and the kit row gate and driver
  real clock_wordline;
  real row_rise;
  real row_fall;

  // replica: RBLR discharged from VDD to the detector's trip point by sixteen read stacks
  real i_replica;
  real v_trip;
  real c_rblr;
  real mim_scale;
  real trim_cap [0:6];

  // sense-enable and capture
  real sae_path;
  real sae_q;
  real release_sae;

  // cycle
  real select;
  real timer;
  real flip;
  real control_delay;

  function automatic real trim_load(input int code);
    real load = 0.0;
    for (int step = 0; step < code; step++)
      load += trim_cap[step];
    return mim_scale * load;
  endfunction

  function automatic real trip(input int code);
    return (c_rblr + trim_load(code)) * (vdd - v_trip) / i_replica;
  endfunction

  function automatic real access(input int code);
    return clock_wordline + trip(code) + sae_path + sae_q;
  endfunction

  function automatic real control();
    return clock_wordline - row_rise;
  endfunction

  // corner parameters
  // tt and ss_cold are the figures that the model bench fitted at those corners on the extracted
  // column and replica; any other corner must get every parameter as a plusarg
  task automatic load_corner(input string name);
    vdd = -1.0;
    temperature = -1000.0;
    clock_wordline = -1.0;
    row_rise = -1.0;
    row_fall = -1.0;
    i_replica = -1.0;
    v_trip = -1.0;
    c_rblr = -1.0;
    mim_scale = -1.0;
    trim_cap = '{-1.0, -1.0, -1.0, -1.0, -1.0, -1.0, -1.0};
    sae_path = -1.0;
    sae_q = -1.0;
    release_sae = -1.0;
    select = -1.0;
    timer = -1.0;
    flip = -1.0;

    if (name == "tt") begin
      vdd = 0.50;
      temperature = 27.0;
      clock_wordline = 11.016;
      row_rise = 4.227;
      row_fall = 3.476;
      i_replica = 19.7054;
      v_trip = 0.22319;
      c_rblr = 0.0;
      mim_scale = 1.0;
      trim_cap = '{89.93, 117.04, 157.69, 203.35, 274.72, 370.36, 502.51};
      sae_path = 5.5467;
      sae_q = 6.459;
      release_sae = 4.501;
      select = 9.934;
      timer = 8.370;
      flip = 2.334;
    end else if (name == "ss_cold") begin
      vdd = 0.45;
      temperature = 0.0;
      clock_wordline = 115.211;
      row_rise = 85.786;
      row_fall = 52.670;
      i_replica = 1.68553;
      v_trip = 0.201288;
      c_rblr = 0.0;
      mim_scale = 1.0;
      trim_cap = '{98.80, 128.59, 173.28, 223.47, 301.95, 407.11, 552.42};
      sae_path = 71.6520;
      sae_q = 44.409;
      release_sae = 23.905;
      select = 76.141;
      timer = 73.013;
      flip = 39.838;
    end
  endtask

  // plusargs of a bench override the defaults
  task automatic override();
    void'($value$plusargs("flusram_vdd=%f", vdd));
    void'($value$plusargs("flusram_temperature=%f", temperature));
    void'($value$plusargs("flusram_clock_wordline=%f", clock_wordline));
    void'($value$plusargs("flusram_row_rise=%f", row_rise));
    void'($value$plusargs("flusram_row_fall=%f", row_fall));
    void'($value$plusargs("flusram_i_replica=%f", i_replica));
    void'($value$plusargs("flusram_v_trip=%f", v_trip));
    void'($value$plusargs("flusram_c_rblr=%f", c_rblr));
    void'($value$plusargs("flusram_mim_scale=%f", mim_scale));
    void'($value$plusargs("flusram_sae_path=%f", sae_path));
    void'($value$plusargs("flusram_sae_q=%f", sae_q));
    void'($value$plusargs("flusram_release_sae=%f", release_sae));
    void'($value$plusargs("flusram_select=%f", select));
    void'($value$plusargs("flusram_timer=%f", timer));
    void'($value$plusargs("flusram_flip=%f", flip));
    for (int step = 0; step < 7; step++) begin
      real value;
      if ($value$plusargs($sformatf("flusram_trim_cap%0d=%%f", step + 1), value))
        trim_cap[step] = value;
    end
  endtask

  initial begin
    corner = CORNER;
    void'($value$plusargs("flusram_corner=%s", corner));
    load_corner(corner);
    override();
    if (vdd < 0.0 || temperature < -273.0 || clock_wordline < 0.0 || row_rise < 0.0 || row_fall < 0.0
        || i_replica <= 0.0 || v_trip < 0.0 || c_rblr < 0.0 || mim_scale <= 0.0 || sae_path < 0.0
        || sae_q < 0.0 || release_sae < 0.0 || select < 0.0 || timer < 0.0 || flip < 0.0
        || control() < 0.0)
      $fatal(1, "flusram model: corner %s lacks a parameter", corner);
    for (int step = 0; step < 7; step++)
      if (trim_cap[step] <= 0.0)
        $fatal(1, "flusram model: corner %s lacks trim capacitor %0d", corner, step + 1);
    control_delay = control();
    $display("flusram model, %s at %0.2f V and %0.0f C: CLK to Q by trim code", corner, vdd, temperature);
    for (int code = 0; code < 8; code++)
      $display({"flusram model:   code %0d: %0.2f ns, of which clock to wordline %0.2f, trip %0.2f, ",
                "SAE path %0.2f, SAE to Q %0.2f"}, code, access(code), clock_wordline, trip(code), sae_path, sae_q);
  end

  // control
  // the far-end returns are the enable nets themselves, as in the schematic
  logic        sae;
  logic        we, wwlen, rwlen, pchb;
  logic        drive_we, drive_wwlen, drive_rwlen, drive_pchb;
  logic        read_row, write_row, write_done;
  logic [3:0]  pa, pb;
  logic [15:0] dq;

  flusram_ctrl ctrl (
      .CLK(CLK), .RSTN(RSTN), .CEN(CEN), .WEN(WEN), .A(A), .D(D),
      .SAE(sae), .WEF(we), .WWLENF(wwlen), .RWLENF(rwlen),
      .READ_ROW(read_row), .WRITE_ROW(write_row), .WRITE_DONE(write_done),
      .PA(pa), .PB(pb), .DQ(dq),
      .WE(drive_we), .WWLEN(drive_wwlen), .RWLEN(drive_rwlen), .PCHB(drive_pchb)
  );

  // enable drivers
  flusram_delay we_driver    (.in(drive_we),    .rise(control_delay), .fall(control_delay), .out(we));
  flusram_delay wwlen_driver (.in(drive_wwlen), .rise(control_delay), .fall(control_delay), .out(wwlen));
  flusram_delay rwlen_driver (.in(drive_rwlen), .rise(control_delay), .fall(control_delay), .out(rwlen));
  flusram_delay pchb_driver  (.in(drive_pchb),  .rise(control_delay), .fall(control_delay), .out(pchb));

  // row copies and write timer
  flusram_delay read_copy  (.in(rwlen),     .rise(row_rise), .fall(row_fall), .out(read_row));
  flusram_delay write_copy (.in(wwlen),     .rise(row_rise), .fall(row_fall), .out(write_row));
  flusram_delay write_time (.in(write_row), .rise(timer),    .fall(timer),    .out(write_done));

  // row decoder
  logic [15:0] wwl, rwl;
  logic        rwlr;

  flusram_delay replica_row (.in(rwlen), .rise(row_rise), .fall(row_fall), .out(rwlr));

  for (genvar row = 0; row < 16; row++) begin : rows
    logic selected;
    flusram_delay select_gate (.in(!pa[row % 4] && !pb[row / 4]), .rise(select), .fall(select), .out(selected));
    flusram_delay write_line  (.in(wwlen && selected), .rise(row_rise), .fall(row_fall), .out(wwl[row]));
    flusram_delay read_line   (.in(rwlen && selected), .rise(row_rise), .fall(row_fall), .out(rwl[row]));
  end

  // array
  // a write takes when WE stayed high for the whole wordline pulse and DQ stayed put for the flip
  // time before WWL fell; anything less leaves the word unknown
  logic [15:0] memory [0:15];
  real         data_changed = 0.0;

  always @(dq)
    data_changed = $realtime;

  for (genvar row = 0; row < 16; row++) begin : cells
    real opened = 0.0;
    real steady;
    bit  spoiled = 1'b1;

    always @(we)
      if (wwl[row] !== 1'b0 && we !== 1'b1)
        spoiled = 1'b1;

    always @(wwl[row])
      case (wwl[row])
        1'b1: begin
          opened = $realtime;
          spoiled = we !== 1'b1;
        end
        1'b0: begin
          steady = $realtime - (opened > data_changed ? opened : data_changed);
          memory[row] = !spoiled && steady >= flip ? dq : 'x;
        end
        default:
          spoiled = 1'b1;
      endcase
  end

  // replica bitline
  // a discharge runs while RWLR and PCHB are both high; any change of either starts a new count, so
  // a trip that was due before the change is dropped, and precharge clears a trip on its way to SAE
  int discharge = 0;
  int precharge = 0;
  int trip_due;
  int sae_due;
  int tripped_precharge;

  always @(rwlr or pchb) begin
    discharge = discharge + 1;
    if (rwlr === 1'b1 && pchb === 1'b1 && sae === 1'b0)
      trip_due <= #(trip(int'(TRIM))) discharge;
  end

  always @(trip_due)
    if (trip_due == discharge) begin
      tripped_precharge = precharge;
      sae_due <= #(sae_path) trip_due;
    end

  always @(sae_due)
    if (tripped_precharge == precharge)
      sae = ^TRIM === 1'bx ? 1'bx : 1'b1;

  always @(negedge pchb) begin
    precharge = precharge + 1;
    sae <= #(release_sae) 1'b0;
  end

  // columns
  // every RBL whose row is up and holds a 1 is pulled down, so two rows read together give the OR
  function automatic logic [15:0] sense();
    logic [15:0] bits = '0;
    bit          unknown = pchb !== 1'b1;
    for (int row = 0; row < 16; row++)
      if (rwl[row] === 1'b1)
        bits |= memory[row];
      else if (rwl[row] !== 1'b0)
        unknown = 1'b1;
    return unknown ? 'x : bits;
  endfunction

  logic [15:0] captured;

  always @(posedge sae or negedge RSTN)
    if (RSTN === 1'b0)
      captured = '0;
    else if (RSTN === 1'b1)
      captured = sense();
    else
      captured = 'x;

  always @(captured)
    Q <= #(sae_q) captured;

endmodule
