Macro model and control logic
=============================

The control logic of the macro is described in rtl/flusram_ctrl.sv, which has the function of the custom
control netlist. model/flusram.sv is a real-number SystemVerilog model of the whole macro on the macro's pins.
It contains the control RTL, 256 bits of storage and the self-timed paths around the control (enable drivers,
row decoder, row copies, write timer, replica and column capture), each as a delay that comes from a parameter
of the corner.

Control RTL
-----------

The RTL has no delays of its own. Every self-timed end of a cycle is an input, so the model or a testbench
closes each loop through its own delay.

.. list-table:: Ports of flusram_ctrl
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK, RSTN, CEN, WEN, A[3:0], D[15:0]
     - in
     - Macro pins.
   * - SAE
     - in
     - Sense-enable from the replica. Ends a read and holds the read state clear while high.
   * - WEF, WWLENF, RWLENF
     - in
     - WE, WWLEN and RWLEN at the far ends of their nets.
   * - READ_ROW, WRITE_ROW
     - in
     - The read and write row copies, a row gate and driver of the decoder driven from RWLENF and WWLENF.
   * - WRITE_DONE
     - in
     - Output of the write timer that follows the write row copy. Ends a write.
   * - PA[3:0], PB[3:0]
     - out
     - Active-low predecode of A[1:0] and A[3:2].
   * - DQ[15:0]
     - out
     - Latched write data.
   * - WE, WWLEN, RWLEN, PCHB
     - out
     - Enables. PCHB high releases the precharge.

At its pins the RTL has the netlist's input latches. PA and PB follow A while CLK is low and WWLENF and RWLENF
are both low, and hold otherwise. DQ follows D under the same condition once WEF is low as well. A rising edge
takes CEN and WEN as they stood when the latches last closed, and sets the read or write state when neither is
still set. SAE clears the read, WRITE_DONE clears the write, and RSTN clears both. The enables follow the
netlist:

- RWLEN is high while the read is set and SAE is low.
- PCHB is high while the read is set or READ_ROW is high.
- WE is high while the write is set or WRITE_ROW is high.
- WWLEN is high while the write is set and WEF is high.

The structure of the input latches differs from the netlist's, because the stock flow could not time the
netlist's structure within the clock that the flow is given (see Stock flow):

- The predecode and the two requests are decoded from the pins ahead of the latches, so each latch drives PA,
  PB or DQ with no gate after it.
- Every latch is enabled by CLK low alone. The netlist gates each latch enable with the far-end returns, which
  in the flow puts a clock tree behind every gate, and that tree's latency counts against the outputs.
- While the hold condition stands, a mux ahead of each latch passes the value that the latch had at the last
  rising edge, which a flop keeps. The latch's own output is not fed back, because the loop through the open
  latch makes the timer borrow the whole low phase on every path out of it.
- The requests have no latch, only that flop, since the cycle state reads them at the rising edge alone.

The 24 latches of PA, PB and DQ are the only latches of the design. The 24 flops of their held values, the two
request flops and the read and write states are its only flops (`make synth` checks both counts in Yosys).

The RTL differs from the netlist in function in two cases outside normal operation. The set pulses of the
netlist, which raise PCHB and WE a few gates ahead of the state latches, have no width in the RTL. A read whose
rising edge finds SAE of the previous read still high is refused by the RTL, while the netlist starts it late
if SAE falls before CLK does.

The order of the enable edges is compared with the netlist's on one vector list (tests/cases/vectors.txt).
`make vectors` runs it on the RTL inside the model at tt and on the schematic control and decoder at tt, with
the replica, the two cells and the loads of the periphery bench and the pins through its 2 kohm sources. The 17
cycles hold back-to-back writes and reads to one row and to others, a deselected write between a write and its
read, and a reset held across a rising edge. In every cycle the edges of WE, WWLEN, RWLEN, PCHB, SAE, RWLR and
each wordline, taken at half the supply on transistors, must come in the model's order. Edges that the model
makes at the same instant (PCHB and RWLEN from the read state, a wordline and RWLR) may come in either order. A
cycle cut by RSTN is left out, since the order of its edges depends on when RSTN arrives against the enables.
The run is recorded in Vector list on the control RTL and its netlist.

Access time
-----------

The model gives the time from CLK rising to Q as the sum of four terms:

.. math::

   t_{access} = t_{clock\,wordline} + \frac{(C_{RBLR} + k_{MIM} \sum_{i<code} C_i)(V_{DD} - V_{trip})}{I_{replica}}
   + t_{SAE\,path} + t_{SAE\,Q}

:math:`t_{clock\,wordline}` runs from CLK rising to RWLR rising through the control and the kit row gate and
driver. The second term is the time for RBLR to fall from VDD to the detector's trip point, where :math:`C_i` are
the seven trim capacitors of the replica, switched in as a thermometer code. :math:`t_{SAE\,path}` is the
detector and SAE driver, and :math:`t_{SAE\,Q}` the column's capture and output driver. With times in ns,
capacitance in fF, current in uA and voltage in V the second term comes out in ns.

Parameters
----------

Each corner has its own set of parameters, taken at that corner's process, supply and temperature. A bench
gives them as plusargs: `+flusram_corner=NAME`, `+flusram_NAME=VALUE` with the names below, and
`+flusram_trim_cap1` to `+flusram_trim_cap7` for the trim capacitors in fF. The model stops if any parameter is
missing. The model bench gives every parameter at every corner from its own block simulations:

.. list-table:: Block simulations of the model bench
   :header-rows: 1

   * - Parameter
     - Block simulation
     - Measured
   * - clock_wordline
     - periphery bench, read of row 0 at the chosen code
     - CLK rising to RWLR rising
   * - row_rise
     - periphery bench, read of row 0
     - RWLEN rising to RWL0 rising
   * - row_fall
     - periphery bench, write of row 15
     - WWLEN falling to WWL15 falling
   * - release_sae
     - periphery bench, read of row 0
     - PCHB falling to SAE falling
   * - select
     - periphery bench, write of row 15
     - address latches open to the later of the new select rising and the old one falling
   * - timer
     - periphery bench, write of row 15
     - WWL15 rising to WWLEN falling, less the control's own delay (clock_wordline less row_rise)
   * - flip
     - periphery bench, write of row 15
     - WWL15 rising to the written cell's node at half supply
   * - trim_cap1 to trim_cap7, mim_scale
     - AC analysis at 1 MHz of the replica's seven cap_cmim, beside the periphery bench
     - each capacitor at the corner, so mim_scale is 1
   * - v_trip
     - column deck of the trim procedure, DC sweep
     - mean trip point of the two sense stages
   * - i_replica
     - column deck, codes 0 and 7
     - (VDD - v_trip) over the slope of RWLR to SAE against the trim capacitance
   * - sae_path, c_rblr
     - periphery bench at the chosen code, and the slope above
     - RWLR to SAE at the chosen code less the slope times that code's trim capacitance; c_rblr is 0
   * - sae_q
     - column deck, code 7
     - SAE rising to Q of the stored 1 rising

The periphery bench has the control, the decoder and the replica as transistors with the gate and wire loads
of 16 columns, and the model bench runs it to the end of its first read. The column deck gives only the slope
of RWLR to SAE, because its RWLR has a 2 ns edge and its copies of the other columns' capture clocks carry no
SAE wiring. That put RWLR to SAE 28 ns early at ss_cold and 1.2 ns early at tt, as the failure note on the
model's replica term describes. The detector's delay grows with the time RBLR takes to fall, so the slope
holds it as well, and RBLR's own charge cannot be told apart from the detector and the SAE driver, which is
why c_rblr is 0 and its time sits in sae_path. The figures below come from the runs named under Model bench.

.. list-table:: Parameters given by the model bench
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
   * - clock_wordline (ns)
     - 11.02
     - 115.21
     - 4.10
     - 6.06
     - 36.88
   * - row_rise (ns)
     - 4.23
     - 85.79
     - 0.96
     - 1.76
     - 22.87
   * - row_fall (ns)
     - 3.48
     - 52.67
     - 0.90
     - 1.53
     - 16.25
   * - trim capacitors, sum (fF)
     - 1715.6
     - 1885.6
     - 1545.7
     - 1545.7
     - 1885.6
   * - v_trip (mV)
     - 223.2
     - 201.3
     - 245.3
     - 205.3
     - 243.8
   * - slope of RWLR to SAE (ns/fF)
     - 0.01405
     - 0.14756
     - 0.00376
     - 0.00621
     - 0.05168
   * - i_replica (uA)
     - 19.71
     - 1.69
     - 81.05
     - 55.49
     - 3.99
   * - sae_path (ns)
     - 5.55
     - 71.65
     - 1.56
     - 2.93
     - 16.08
   * - sae_q (ns)
     - 6.46
     - 44.41
     - 2.23
     - 3.77
     - 14.48
   * - release_sae (ns)
     - 4.50
     - 23.91
     - 1.87
     - 2.83
     - 8.99
   * - select (ns)
     - 9.93
     - 76.14
     - 3.83
     - 5.99
     - 21.41
   * - timer (ns)
     - 8.37
     - 73.01
     - 3.16
     - 5.16
     - 17.96
   * - flip (ns)
     - 2.33
     - 39.84
     - 0.56
     - 1.17
     - 6.96

The model holds defaults for tt and ss_cold, on which the logic bench runs. They are the figures that the model
bench passed to Icarus at tt and ss_cold in the CI run of commit 0fe2dd7, with the extracted column and replica
and the control, decoder and cell as schematics (the runs named under Model bench). With them the model gives
the tt and ss_cold rows of CLK to Q from the model under Model bench. Any other corner must get every
parameter, the trim capacitors included, as plusargs.

.. list-table:: Defaults, model bench in the CI run of commit 0fe2dd7, extracted column and replica
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
   * - vdd (V), temperature (C)
     - 0.50, 27
     - 0.45, 0
   * - clock_wordline (ns)
     - 11.016
     - 115.211
   * - row_rise, row_fall (ns)
     - 4.227, 3.476
     - 85.786, 52.670
   * - i_replica (uA)
     - 19.7054
     - 1.68553
   * - v_trip (V)
     - 0.22319
     - 0.201288
   * - c_rblr (fF), mim_scale
     - 0, 1
     - 0, 1
   * - trim_cap1 to trim_cap7 (fF)
     - 89.93, 117.04, 157.69, 203.35, 274.72, 370.36, 502.51
     - 98.80, 128.59, 173.28, 223.47, 301.95, 407.11, 552.42
   * - sae_path (ns)
     - 5.5467
     - 71.6520
   * - sae_q (ns)
     - 6.459
     - 44.409
   * - release_sae (ns)
     - 4.501
     - 23.905
   * - select (ns)
     - 9.934
     - 76.141
   * - timer (ns)
     - 8.370
     - 73.013
   * - flip (ns)
     - 2.334
     - 39.838

The control's own delay from CLK or SAE to an enable is clock_wordline less row_rise, 6.79 ns at tt and
29.43 ns at ss_cold.

Model bench
-----------

The model bench (`benches/model.tcl`, row model_agreement) compares the model with the transistors on CLK to Q at
half supply into 5 fF, as the access bench measures it, at every corner. It first runs the trim search at 27 C and
0.5 V for the code of the die, then the block simulations above at the corner, then the model in Icarus with those
parameters (`model/access_bench.sv`, in which every read returns the other word, so that all of Q moves, at each
of the eight codes), and last the transistors at code 0, the chosen code and code 7. Its netlist reading, edge
measurements and fit are in scripts/model.tcl, which `make test` runs on self-made netlists and records
(tests/model.test).

The transistor deck is the whole macro deck of the access bench, with the control, the decoder, the replica
and columns 0 and 1 as transistors. Columns 2 to 15 keep only their loads on SAE (one copy of the capture flop
and output driver drawn as fourteen fingers), PCHB, RWL and Q, with the extracted wiring of fourteen columns on
each. Their cells, bitlines and write drivers are left out, since they hang on WWL, WE and DQ, which do not
move in a read. The supply is up from the start and the cells hold their words as initial conditions. Column 0
reads 0 with its flop set to 1 and column 1 reads 1 with its flop at 0, so one read moves Q both ways, and the
slower edge is the access time. The columns' reset is held off for that, and the control alone gets RSTN.

At code 0 every corner's nominal column reads its stored 1 wrong, because SAE rises before RBL has reached the
sense stage's trip point. That code has no access time on the transistors, and only the falling edge of column
0 moves. The bench prints its falling edge beside the model's figure and leaves it out of model_agreement,
whose figure (tacc_error_pct) is the worst of the codes that read both values. The bench fails if the chosen
code reads wrong.

The figures below come from the model bench in the CI run of commit 0fe2dd7, one run a corner, with the
extracted column and replica and the control, decoder and cell as schematics.

.. list-table:: CLK to Q from the model, parameters from the model bench (ns)
   :header-rows: 1

   * - Corner
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 23.02
     - 24.29
     - 25.93
     - 28.15
     - 31.00
     - 34.86
     - 40.06
     - 47.12
   * - ss_cold
     - 231.27
     - 245.85
     - 264.83
     - 290.39
     - 323.37
     - 367.92
     - 428.00
     - 509.51
   * - ff_hot
     - 7.89
     - 8.20
     - 8.59
     - 9.13
     - 9.81
     - 10.75
     - 12.00
     - 13.70
   * - fs_hot
     - 12.77
     - 13.28
     - 13.93
     - 14.81
     - 15.95
     - 17.49
     - 19.56
     - 22.37
   * - sf_cold
     - 67.44
     - 72.55
     - 79.19
     - 88.15
     - 99.70
     - 115.30
     - 136.34
     - 164.89

.. list-table:: Model against transistors, CLK to Q (ns, error in %)
   :header-rows: 1

   * - Corner
     - Code
     - Model
     - Transistors
     - Error
   * - tt
     - 0
     - 23.02
     - stored 1 read wrong (Q falls at 20.43)
     - not compared
   * - tt
     - 5 (chosen)
     - 34.86
     - 35.54
     - 1.92
   * - tt
     - 7
     - 47.12
     - 47.10
     - 0.06
   * - ss_cold
     - 0
     - 231.27
     - stored 1 read wrong (Q falls at 213.83)
     - not compared
   * - ss_cold
     - 5 (chosen)
     - 367.92
     - 373.47
     - 1.48
   * - ss_cold
     - 7
     - 509.51
     - 509.17
     - 0.07
   * - ff_hot
     - 0
     - 7.89
     - stored 1 read wrong (Q falls at 7.23)
     - not compared
   * - ff_hot
     - 5 (chosen)
     - 10.75
     - 10.95
     - 1.86
   * - ff_hot
     - 7
     - 13.70
     - 13.89
     - 1.33
   * - fs_hot
     - 0
     - 12.77
     - stored 1 read wrong (Q falls at 11.25)
     - not compared
   * - fs_hot
     - 4 (chosen)
     - 15.95
     - 16.34
     - 2.40
   * - fs_hot
     - 7
     - 22.37
     - 22.55
     - 0.80
   * - sf_cold
     - 0
     - 67.44
     - stored 1 read wrong (Q falls at 61.52)
     - not compared
   * - sf_cold
     - 5 (chosen)
     - 115.30
     - 116.90
     - 1.37
   * - sf_cold
     - 7
     - 164.89
     - 163.79
     - 0.67

.. list-table:: Terms, model / transistors (ns)
   :header-rows: 1

   * - Corner
     - Code
     - CLK to RWLR
     - RWLR to SAE
     - SAE to Q (transistors rising and falling)
   * - tt
     - 0
     - 11.02 / 11.03
     - 5.55 / 4.95
     - 6.46 / none and 4.45
   * - tt
     - 5
     - 11.02 / 11.05
     - 17.39 / 17.28
     - 6.46 / 7.21 and 4.46
   * - tt
     - 7
     - 11.02 / 11.06
     - 29.65 / 28.81
     - 6.46 / 7.22 and 4.47
   * - ss_cold
     - 0
     - 115.21 / 115.37
     - 71.65 / 67.86
     - 44.41 / none and 30.60
   * - ss_cold
     - 5
     - 115.21 / 115.60
     - 208.30 / 207.44
     - 44.41 / 50.43 and 30.63
   * - ss_cold
     - 7
     - 115.21 / 115.62
     - 349.89 / 342.99
     - 44.41 / 50.56 and 30.80
   * - ff_hot
     - 0
     - 4.10 / 4.11
     - 1.56 / 1.57
     - 2.23 / none and 1.55
   * - ff_hot
     - 5
     - 4.10 / 4.11
     - 4.42 / 4.40
     - 2.23 / 2.44 and 1.55
   * - ff_hot
     - 7
     - 4.10 / 4.11
     - 7.37 / 7.33
     - 2.23 / 2.45 and 1.56
   * - fs_hot
     - 0
     - 6.06 / 6.08
     - 2.93 / 2.67
     - 3.77 / none and 2.50
   * - fs_hot
     - 4
     - 6.06 / 6.08
     - 6.11 / 6.04
     - 3.77 / 4.22 and 2.49
   * - fs_hot
     - 7
     - 6.06 / 6.09
     - 12.53 / 12.26
     - 3.77 / 4.20 and 2.51
   * - sf_cold
     - 0
     - 36.88 / 36.96
     - 16.08 / 14.37
     - 14.48 / none and 10.19
   * - sf_cold
     - 5
     - 36.88 / 37.01
     - 63.94 / 64.20
     - 14.48 / 15.69 and 10.22
   * - sf_cold
     - 7
     - 36.88 / 37.01
     - 113.53 / 111.03
     - 14.48 / 15.74 and 10.30

CLK to RWLR agrees within 0.41 ns at every corner. RWLR to SAE follows the transistors within 1.2% at the chosen
code, where its level is set, and within 3.0% at code 7. It runs long there (6.9 ns at ss_cold), because RWLR to
SAE grows less than linearly with the trim capacitance and the line through the chosen code has the slope
between codes 0 and 7. SAE to Q carries most of the remaining error. The column deck's output drives a kit
inverter instead of 5 fF and only its rising edge moves, so its SAE to Q is 0.8 ns short of the rising edge on
the transistors at tt and 6.0 ns short at ss_cold. The falling edge on the transistors comes earlier than the
rising edge, by 2.8 ns at tt and 20 ns at ss_cold, so the rising edge sets CLK to Q. At ss_cold SAE to Q is 31
to 51 ns on the transistors, so Q of a read at code 5 comes 373 ns after CLK, 127 ns before the next edge.

.. list-table:: CPU time of the model bench on commit cc17748, one run a corner
   :header-rows: 1

   * - Corner
     - tt
     - ss_cold
     - ff_hot
     - fs_hot
     - sf_cold
     - Sum
   * - CPU (s)
     - 184
     - 215
     - 168
     - 188
     - 189
     - 945

The trim search takes about a minute of each run, the periphery bench and the column deck about 30 s and 35 s,
and the three transistor reads 50 to 90 s. The five runs take 15.7 CPU-minutes, against the 10 that the CI
budget allows this bench.

The planted fault replica_trim_bit gives the decode gate of thermometer bit t6 the inputs of t5, in the
schematic and the layout of the replica, so that the sixth trim capacitor is switched in from code 5 on. In
the CI run of commit 0fe2dd7 the replica bench at tt then gives the same RWLR to SAE at codes 5 and 6
(21.79 ns), and replica_step_min fails with a step of 1.00. On commit cc17748 the model bench on the same
fault at tt moved every model figure up by 5.0 ns (35.63 to 40.63 ns at code 5), and model_agreement rose
from 1.58% to 10.5% (code 7), still within its limit.

Storage and timing of a cycle
-----------------------------

A write takes only when WE stays high for the whole wordline pulse and DQ stays unchanged for the flip time
before WWL falls. Otherwise the word is left unknown. A read returns the OR of every row whose RWL is high at
the rising edge of SAE, since each stored 1 pulls its RBL down. The replica trips only if RWLR and PCHB stay
high for the whole trip time, and the precharge clears SAE after release_sae. RSTN clears Q.

Logic bench
-----------

The logic bench (`benches/logic.tcl`, row logic_bench and logic_reset) compiles the RTL and the model in Icarus
Verilog and runs three simulations:

- Seeded traffic at tt timing (seed 1, 4,000 random cycles). Every address is written with both values of a
  checkerboard and of all ones and zeros, and read back. The periphery bench's vector list, back-to-back writes
  and reads to one row and to others, a deselected cycle with another address between a write and its read,
  and reads at every trim code follow. The random cycles mix reads, writes and deselected cycles with random
  data, clock high phases of 200 to 300 ns and RSTN pulses in about one cycle in a hundred.
- The same traffic at ss_cold timing (seed 2, 1,000 random cycles), with inputs changed 200 ns after each
  rising edge, high phases of 220 to 300 ns so that they still change while CLK is high, and codes 0 to 5.
  Codes 6 and 7 are left out because their SAE falls after the next rising edge there (519 and 601 ns after
  CLK in the model). At code 5 SAE falls 459 ns after CLK, so reads follow reads as at tt.
- A reset test. Every pin is unknown at power-up, RSTN goes low 1 ns later, the clock is unknown for 400 ns
  and then runs for two periods, and RSTN rises in a low phase. The pins stay unknown wherever the operation
  allows it (A, WEN and D in deselected cycles, D in reads), and a second reset is applied with every other pin
  unknown.

The clock period is 500 ns at both timings. Each low phase makes up the period of the high phase before it, so the
rising edges are exactly 500 ns apart while the high phases vary. Inputs change 5 ns after each falling edge and
again, to random values, once the hold time has passed after each rising edge. The traffic is checked against a
reference memory, and any period other than 500 ns or high phase outside 200 to 300 ns counts as a failure. Each
cycle must raise only its own wordline, once, and SAE once in a read. Q must change at most once in a read, never
in a write or a deselected cycle, and must equal the reference at the end of each cycle. CLK to Q of each read must
agree with the model's sum above within 10 ps. At all times PCHB must be high while a read wordline is up and WE
high while a write wordline is up, at most one wordline may be up, and PA, PB and DQ must not move while CLK or an
enable is high. A cycle cut by RSTN is judged only on its wordline and on Q being cleared, because a cut cycle can
raise its wordline briefly after WE or PCHB has dropped, as the netlist does, and its word is left unknown.

The reset test counts, after RSTN first rises, every bit of Q, of WE, WWLEN, RWLEN, PCHB, SAE and RWLR and of
every wordline that is ever unknown on a 1 ns grid (unknown_outputs). Its reads count as failures like those of
the traffic.

.. list-table:: Results, model with the control RTL in Icarus Verilog 13
   :header-rows: 1

   * - Simulation
     - Cycles
     - Checks
     - Failures
   * - traffic, tt timing
     - 4,179 (1,715 reads, 1,666 writes, 798 deselected, 33 RSTN pulses)
     - 21,867
     - 0
   * - traffic, ss_cold timing
     - 1,169 (486 reads, 471 writes, 212 deselected, 9 RSTN pulses)
     - 6,133
     - 0
   * - reset test
     - 43
     - 20
     - 0, and 0 of 54 outputs unknown

The results come from the logic bench in the CI run of commit 0fe2dd7, with the model's defaults. The planted
fault logic_data_latch opens the data latches without waiting for WE and gives 4,898 failures in the same run,
all at ss_cold timing, where WE is still high after the falling edge.

Stock flow
----------

The control RTL also goes through the stock OpenROAD flow for ihp-sg13g2 (flow/config.mk), synthesised with
read_slang and placed in a die of 115 um by 115 um, which the platform's power straps need. The flow repairs and
reports the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together, with a hold margin of 20 ps.
The flow bench runs the script and reads the routing, DRC and antenna violations and the worst setup and hold
slack at each corner from the routed layout and its OpenRCX extraction. DRC is the flow's KLayout deck on one
thread, without its global density rules, which the chip meets once it is filled.

The kit's Liberty does not reach 0.5 V, so the clock period is the 500 ns cycle scaled from ss_cold to the slow
Liberty. The bench simulates a kit sg13g2_inv_1 with a fanout of four in ngspice at the slow Liberty's supply and
temperature, read from its header, and at ss_cold, both with the ss models, and takes the ratio of the mean of
the rising and falling delays. Its constraints are:

.. list-table:: Constraints of the stock flow (flow/flusram_ctrl.sdc)
   :header-rows: 1

   * - Constraint
     - Value
   * - Clock on CLK
     - 500 ns times the measured ratio, 50% duty
   * - Input delay, every input but CLK
     - a fifth of the period, the self-timed returns too
   * - Output delay, every output
     - a fifth of the period
   * - Timing derate
     - 0.95 early, 1.05 late

Every latch and flop is clocked by CLK itself, so the flow builds a single clock tree, and the self-timed
returns are timed as data into the muxes ahead of the latches. The figures and the misses are in the failure
note on the control RTL's slack in the stock flow.
