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
the seven trim capacitors of the replica (62.7, 85.8, 114.1, 154.3, 205.1, 272.3 and 372.2 fF), switched in as a
thermometer code. :math:`t_{SAE\,path}` is the detector and SAE driver, and :math:`t_{SAE\,Q}` the column's
capture and output driver. With times in ns, capacitance in fF, current in uA and voltage in V the second term
comes out in ns.

Parameters
----------

Each corner has its own set of parameters, taken at that corner's process, supply and temperature. The model
holds defaults for tt and ss_cold. For another corner, or for other figures, a bench gives every parameter as a
plusarg (`+flusram_corner=NAME` and `+flusram_NAME=VALUE` with the names below). The model stops if any is
missing.

.. list-table:: Defaults
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - Source
   * - vdd (V), temperature (C)
     - 0.50, 27
     - 0.45, 0
     - corner
   * - clock_wordline (ns)
     - 11.50
     - 127.2
     - CLK to SAE less RWLR to SAE at code 5
   * - row_rise, row_fall (ns)
     - 8.09, 4.99
     - 86, 53
     - enable to RWL rising, WWLEN falling to WWL low
   * - i_replica (uA)
     - 18.99
     - 1.504
     - slope of RWLR to SAE against trim capacitance
   * - v_trip (V)
     - 0.22
     - 0.22
     - design point of the sense stage at tt
   * - c_rblr (fF)
     - 0
     - 0
     - included in sae_path
   * - mim_scale
     - 1.00
     - 1.10
     - MIM capacitance against tt
   * - sae_path (ns)
     - 3.195
     - 30.85
     - offset of RWLR to SAE against trim capacitance
   * - sae_q (ns)
     - 3.0
     - 16.9
     - design target at tt, not simulated, and at ss_cold that target times the 5.6 slow-down of an
       l = 0.3 um inverter
   * - release_sae (ns)
     - 29.8
     - 317
     - PCHB falling to SAE falling, before the precharge cleared the SAE driver directly
   * - select (ns)
     - 8.66
     - 92
     - address latches open to the next row select settled
   * - timer (ns)
     - 5.72
     - 60.8
     - WWL rising to WWLEN falling, less the control's own share
   * - flip (ns)
     - 3.74
     - 39.7
     - a wordline pulse of 3.9 times the flip time

The ss_cold figures and CLK to RWL at tt come from the schematic periphery bench, and RWLR to SAE by code from
the schematic replica bench. Each code's RWLR to SAE lies within 2.5% of the fit at both corners. The other tt
delays are the ss_cold delays scaled by the ratio of CLK to RWL at the two corners (11.2 ns against 119 ns),
since the periphery bench prints no other edge at tt. The control's own delay from CLK or SAE to an enable is
clock_wordline less row_rise.

.. list-table:: CLK to Q from the model (ns)
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 17.70
     - 18.62
     - 19.88
     - 21.57
     - 23.84
     - 26.87
     - 30.88
     - 36.37
   * - ss_cold
     - 174.96
     - 185.51
     - 199.94
     - 219.13
     - 245.08
     - 279.58
     - 325.38
     - 387.98

These figures come from the model with its default parameters, as printed by `make logic`. They have not been
compared with a transistor-level access time.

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
  rising edge, no RSTN pulse but the one of the vector list, and codes 0 to 5. A deselected cycle separates two
  reads, because SAE of a read is still high at the next rising edge there (see Sense-enable still high at the
  next read at ss_cold).
- A reset test. Every pin is unknown at power-up, RSTN goes low 1 ns later, the clock is unknown for 400 ns
  and then runs for two periods, and RSTN rises in a low phase. The pins stay unknown wherever the operation
  allows it (A, WEN and D in deselected cycles, D in reads), and a second reset is applied with every other pin
  unknown.

Inputs change 5 ns after each falling edge and again, to random values, once the hold time has passed after
each rising edge. The traffic is checked against a reference memory. Each cycle must raise only its own
wordline, once, and SAE once in a read. Q must change at most once in a read, never in a write or a deselected
cycle, and must equal the reference at the end of each cycle. CLK to Q of each read must agree with the model's
sum above within 10 ps. At all times PCHB must be high while a read wordline is up and WE high while a write
wordline is up, at most one wordline may be up, and PA, PB and DQ must not move while CLK or an enable is high.
A cycle cut by RSTN is judged only on its wordline and on Q being cleared, because a cut cycle can raise its
wordline briefly after WE or PCHB has dropped, as the netlist does, and its word is left unknown.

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
     - 1,412 (491 reads, 457 writes, 464 deselected, 1 RSTN pulse)
     - 7,380
     - 0
   * - reset test
     - 43
     - 20
     - 0, and 0 of 54 outputs unknown

The results come from `signoff sim signoff/flusram.toml logic --corner tt`. The planted fault logic_data_latch
opens the data latches without waiting for WE and gives 3,836 failures, all at ss_cold timing, where WE is still
high after the falling edge.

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
