# flusram

flusram is a 16-word by 16-bit SRAM hard macro for IHP SG13G2, built from sg13_lv devices and run from 0.5 V
(0.45 to 0.55 V, 0 to 70 C) at 2 MHz. The cell is an 8T cell with a decoupled two-transistor read stack. A read
is self-timed: a replica read bitline fires sense-enable (SAE), and a 3-bit trim code on pins sets the replica's
load in steps of about 1.3 times, so that sense-enable follows the real bitline over process, supply and
temperature. The code is chosen at 27 C and 0.5 V by the trim procedure in scripts/trim.tcl and confirmed by a
checkerboard march of the whole macro.

The macro exists at transistor level as hand-written SPICE subcircuits in cells/. The control (flusram_ctrl) is
built from custom gates with both devices at l = 0.3 um, and the row decoder (flusram_rowdec) keeps kit cells
for its per-row select, row gates and wordline drivers. The column and the replica are drawn by
layout/flusram_column.py and layout/flusram_replica.py from the kit's device generators and standard cells
(doc/column_layout.png, doc/replica_layout.png), and every macro bench simulates their extraction. The control
logic's RTL (rtl/flusram_ctrl.sv) and the SystemVerilog model of the macro (model/flusram.sv) are described in
doc/model.rst, with the control's run through the stock OpenROAD flow (flow/). The model bench compares the
model with the transistors at every corner, and doc/datasheet.rst is the macro's datasheet.

```
      RSTN A[3:0] CEN WEN D[15:0]                 TRIM[2:0]
                  |                                   |
 CLK ----> flusram_ctrl --PA, PB, WWLEN, RWLEN--> flusram_rowdec --WWL, RWL[15:0]----+
             ^     |                                |                                |
             |     +--WE, DQ[15:0], PCHB---+        +--RWLR--> flusram_replica       |
             |                             |                        |                |
             +------------SAE--------------|------------------------+                |
                                           v                        | SAE            |
                         16 x flusram_column: 16 cells, precharge,  v                |
                         sense, SAE capture, Q driver, write driver <----------------+
                                           |
                                           +--> Q[15:0]
```

## Results

Every transistor figure below comes from ngspice 45 with the kit's corner models, on the schematic netlists in
cells/ for the cell, the control and the row decoder and on the extraction (capacitance only) of the drawn
column and replica. logic_bench and logic_reset come from the model with the control RTL in Icarus, and the flow
rows from the control RTL's routed layout in kit cells. Each die uses the trim code that the search chose on it
at 27 C and 0.5 V. A row marked as the project's own is not in the specification.

The figures marked CI come from the CI run of commit 0fe2dd7 on a clean clone (`.ci/run`, 1928 s of wall
time), which ended SIGNOFF OPEN for signoff/flusram.toml (every failure on signoff/pending) and SIGNOFF PASS for
signoff/flusram_column.toml. The other figures come from the single runs named.

| Row | Limit | Figure | Corner | Status | Run |
|---|---|---|---|---|---|
| march_typical, march | at least 512 | 512 at every corner, 32 of 32 in the deselect case, no late read, every timed write finished; trim codes 5 / 5 / 5 / 4 / 5; latest SAE 29.6 / 324.0 / 102.2 / 13.2 / 9.6 ns after CLK | tt / ss_cold / sf_cold / fs_hot / ff_hot | met | CI |
| write_margin, mean minus 3 sigma | at least 30 mV | 82.4 mV, 100 samples, mean 133.5 mV, sigma 17.0 mV, least sample 99.5 mV, with the 46.5 ns self-timed wordline pulse | sf_cold | met | CI |
| read_margin | at least 60 mV | 221.7 / 200.0 / 243.5 / 224.4 / 203.7 mV at codes 5 / 5 / 5 / 5 / 4 | tt / ss_cold / ff_hot / sf_cold / fs_hot | met | CI |
| read_margin_mismatch | at least 60 mV | least of 20 samples 202.3 mV at tt and 207.9 mV at sf_cold, each sample trimmed on its own (codes 4 and 5 at tt, 5 at sf_cold) | tt / sf_cold | met | CI |
| read_margin_weak (own) | at least 60 mV | 199.3 / 224.4 mV at code 5 | ss_cold / sf_cold | met | CI |
| mismatch_read (own) | at most 0 words | 0 wrong words on each of 4 mismatch samples, each trimmed to code 5; latest CLK to Q 405.2 ns, latest SAE 342.5 ns | ss_cold | met | CI |
| access_time | at most 50 ns | 35.8 ns at code 5 | tt | met | CI |
| access_time_stretch (stretch) | at most 30 ns | 35.8 ns | tt | missed (stretch row, printed as a note) | CI |
| standby_leakage | at most 2 uA | 1.056 uA | ff_hot | met | CI |
| active_current | at most 2 uA | 1.983 uA at code 5 (496 fJ a cycle), checkerboard and its inverse over all 16 rows | tt | met | CI |
| retention (stretch) | at least 256 bits | 256 at every point | every corner at 0 and 70 C, held at 0.35 V | met | CI |
| model_agreement | at most 15 % | 1.92 / 1.48 / 1.86 / 1.37 / 2.40 %, worst of the chosen code and code 7 | tt / ss_cold / ff_hot / sf_cold / fs_hot | met | CI |
| replica_step_min (own) | at least 1.3 | 1.304 / 1.319 | tt / ss_cold | met | CI |
| replica_step_max (own) | at most 1.6 | 1.322 / 1.364 | tt / ss_cold | met | CI |
| late_code_sense (own): RWLR to SAE at code 7 | at most 250 ns | 321.7 ns (code 6 244.0 ns, code 5 184.8 ns) | ss_cold | missed, pending | CI |
| logic_bench | at most 0 | 0 failures in 28,020 checks, model with the control RTL in Icarus | no corner (tt and ss_cold timing) | met | CI |
| logic_reset | at most 0 | 0 of 54 outputs unknown after RSTN, model with the control RTL in Icarus | no corner | met | CI |
| flow_violations | at most 0 | 0 (routing 0, DRC 0 with the flow's deck, antenna 0) | no corner | met | CI |
| flow_slack_slow | at least 0 | -0.781 ns (worst setup; hold 0.106 ns) at a 0.9416 ns clock, attempt 3 of 3 | no corner (slow Liberty) | missed, pending | CI |
| flow_slack_fast | at least 0 | -0.045 ns (worst setup; hold 0.154 ns) at a 0.9416 ns clock, attempt 3 of 3 | no corner (fast Liberty) | missed, pending | CI |
| column_read_margin (signoff/flusram_column.toml) | at least 60 mV | 221.7 / 200.0 / 243.5 / 224.4 / 203.7 mV, extracted column and replica | tt / ss_cold / ff_hot / sf_cold / fs_hot | met | CI |
| column and replica DRC, LVS, extraction | zero errors, match | no violation in the kit's KLayout deck, whose Mn.f check does not see two lines wider than 10 um facing each other (that rule was scanned by hand, failure note "Replica trim capacitors too close for wide Metal5"); column 167 devices and 40 ports match, 392.3 um2, 105.8 fF of wiring; replica 131 devices and 8 ports match, 3290.2 um2, 246.5 fF of wiring | | met, SIGNOFF PASS | CI |
| planted faults | each caught | cell_access_length (write_margin), replica_trim_bit (replica_step_min), logic_data_latch (logic_bench) in signoff/flusram.toml; column_read_bitline_via (lvs) in signoff/flusram_column.toml | | caught | CI |

The march runs in two halves side by side: the first powers up and writes and reads the checkerboard, the second
starts from the checkerboard as initial conditions and writes and reads the inverse, then the deselect case
(doc/failures/macro-timestep.rst). At ss_cold the march is met from attempt 2 on (runs/march-ss_cold.rst).

The replica's steps are judged on the whole time from RWLR rising to SAE rising. Codes 0 to 5 complete
back-to-back reads at 2 MHz at ss_cold, and codes 6 and 7 serve slower clocks. The search reads a stand-in for
the weakest of 256 cells as its stored 1, takes the code after the lowest that passes, and rejects a die whose
code would be 6 or 7. It reads codes 3 to 5 first (2 to 4 on ff and fs dies) and steps down until a code fails,
which finds the same lowest passing code as stepping up from code 0, since a lower code only moves SAE earlier. A nominal die takes code 5 at tt, ss_cold, sf_cold and ff_hot and code 4 at fs_hot (doc/failures/trim-fast-die-rejected.rst).

The flow rows judge the control RTL after the stock OpenROAD flow for ihp-sg13g2 with kit cells, timed on the
flow's OpenRCX extraction at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5% derate. The
clock is 500 ns scaled by the delay of a kit sg13g2_inv_1 with a fanout of four at the slow Liberty's conditions
(0.1184 ns) over its delay at ss_cold (62.87 ns), both simulated in ngspice on the kit's transistor netlist, which
gives 0.9416 ns. The flow's DRC deck leaves out the global density rules, which belong to the chip (15 markers on
the block alone). The half-period paths from the input latches and the latency of their gated enables missed the
slack in attempt 1. Attempts 2 and 3 moved the predecode ahead of the latches and took the held value from a
flop instead of a gated latch enable (runs/flow.rst). The rows stay missed: PA, PB and DQ must change after CLK
falls, which leaves them 0.27 ns after the derate, and a kit latch alone takes 0.27 to 0.37 ns at the slow
Liberty, as the failure note "Control RTL misses its slack in the stock flow" describes.

## Release

`signoff run signoff/flusram_column.toml --release` on a clean clone of commit bca3f27 ended SIGNOFF PASS.

`signoff run signoff/flusram.toml --release` on a clean clone of commit 618e69f (1281 s of wall time) ended
SIGNOFF FAIL. Every other row passed, and three rows keep it from SIGNOFF PASS:

| Row | Figure | Why it stands |
|---|---|---|
| flow_slack_slow | -0.781 ns | missed after three recorded attempts (runs/flow.rst); the row is in the locked limits, which carry no out_of_reach record, so it fails a release |
| flow_slack_fast | -0.045 ns | as flow_slack_slow |
| late_code_sense (own) | 318.7 ns | unmet after three recorded attempts (runs/late-code-sense.rst); a second release run on commit d2c7e26, whose out_of_reach names the three records, still failed it, with the two flow rows (1514 s of wall time) |

## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Clock. A cycle starts on the rising edge. High and low phases of at least 200 ns at 2 MHz. Stop it low for standby. |
| RSTN | in | Reset, active low. Clears Q to 0 through the columns' capture. Hold it low through power-up and for one clock period after the supply is within range. |
| CEN | in | Chip enable, active low. High leaves the array and Q untouched. |
| WEN | in | Write enable, active low. |
| A[3:0] | in | Word address. |
| D[15:0] | in | Write data. |
| TRIM[2:0] | in | Sense-timing code, static. 0 is the earliest sense-enable, 7 the latest. |
| Q[15:0] | out | Read data. Changes once per read, at sense-enable, and holds otherwise. |
| VDD, VSS | supply | 0.45 to 0.55 V. |

A, CEN, WEN and D are held in latches that are transparent only while CLK is low and the internal cycle is idle.
They must be stable from the setup time before the rising edge until the hold time after it. The benches change
them at these hold times after every rising edge:

| Corner | tt | ff_hot | fs_hot | sf_cold | ss_cold |
|---|---|---|---|---|---|
| Hold time (ns) | 20 | 10 | 10 | 100 | 200 |

## Getting started

On a machine with the tools below and the kit under PDK_ROOT:

    make march      # the whole macro writes and reads a checkerboard at tt and prints what it read
    make test       # tcltest suite of the measurement and trim scripts
    make layout     # build/gds/flusram_column.gds, the drawn column
    make logic      # the control RTL inside the model in Icarus: seeded traffic and the reset test
    make flow       # the control RTL through the stock OpenROAD flow, routed, with its violations and slack
    make vectors    # one vector list on the control RTL and on the control and decoder netlists, edge orders compared
    make plots      # the datasheet's plots from the replica and column bench runs under build/signoff

`make signoff` runs `signoff run signoff/flusram.toml`, every row at every corner, and `.ci/run` is the
continuous-integration job (packages, tests, every configuration in signoff/, the pending list and the wall
time). `make devices` writes the device facts of doc/devices.rst.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| IHP SG13G2 kit under PDK_ROOT | sg13_lv devices, cap_cmim, sg13g2_stdcell transistor netlists |
| tclsh 8.6 with tcllib (tcltest) | benches, trim procedure, test suite |
| GNU make | entry points |
| KLayout with the kit's PCells, Magic and netgen | the column layout, its DRC, LVS and extraction (through signoff) |
| signoff | the project's sign-off, on PATH. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending |
| gnuplot (Debian's gnuplot-nox) | the plots of `make devices` and `make plots`, not used in CI |
| Icarus Verilog 13 (iverilog, vvp) | the model and the control RTL in the logic bench |
| Yosys with read_slang | `make synth`, the control RTL's synthesis check, and the flow's synthesis |
| OpenROAD and OpenROAD-flow-scripts under FLOW_HOME (platform ihp-sg13g2) | the control RTL through the stock flow (flow bench), with KLayout for its GDS and DRC |

## Benches

`.ci/run` makes the runs below, `signoff run signoff/flusram.toml` and `signoff run signoff/flusram_column.toml`
side by side. The CI run of commit 0fe2dd7 on a clean clone took 1928 s of wall time on eight cores and 218.5
CPU-minutes in all (`/usr/bin/time` around `.ci/run`, with the tests and the layout). The CPU of each bench
below was read from /proc every second from the start of that run, for every process of the run's folder
(214.0 CPU-minutes were attributed). The allowance is each bench's share of the plan's 200 CPU-minutes.

The run is over the plan's 200 CPU-minutes by 18.5 and over its 30-minute aim by 2.1 minutes. read_margin,
retention and standby took 26.5, 16.8 and 2.0 CPU-minutes, against 24.6, 18.5 and 1.9 in the run of 66baa08 on
the machine of that run. The excess is the mismatch_read bench (29.6), which has no allowance yet, and the
active bench (9.6 against 7).

| Bench | Kind | Rows | Runs | CPU, all runs (min) | Allowance (CPU-min, all runs) |
|---|---|---|---|---|---|
| march | command: trim search, then two decks of the whole macro side by side (power-up and 32 cycles; written state and 36 cycles) | march_typical, march | 5 | 110.4 | 115 |
| mismatch_read | command: trim search on the mismatch sample, then the whole macro from a preset array, 6 cycles at ss_cold | mismatch_read | 4 | 29.6 | none |
| read_margin | command: trim search around a nominal die's code, then the read at the corner (column deck) | read_margin, read_margin_mismatch | 45 | 26.5 | 27 |
| retention | command: trim search, the array from its written state, 2 us held at 0.35 V, two reads | retention (stretch) | 10 | 16.8 | 20 |
| active | command: trim search, then 32 cycles of the macro from the written checkerboard | active_current | 1 | 9.6 | 7 |
| model | command: trim search, control and decoder, replica and column at the corner, the model in Icarus, CLK to Q on a transistor deck at the chosen code and codes 0 and 7 | model_agreement | 5 | 8.1 | 8 |
| access | command: trim search, then four cycles of the macro from power-up | access_time, access_time_stretch | 1 | 2.5 | 3 |
| standby | command: trim search, the array from its written state, two writes, then the clock stopped | standby_leakage | 1 | 2.0 | 2 |
| replica | command: the column deck at the eight codes | replica_step_min, replica_step_max, late_code_sense | 2 | 1.9 | 2 |
| weak_read | command: trim search, then the weak stand-in read at the corner | read_margin_weak | 2 | 0.7 | 1 |
| write_margin | deck: DC sweep and timed write of one cell | write_margin | 100 | 0.2 | 2 |
| flow | command: kit inverter at the slow Liberty's conditions and at ss_cold, then the control RTL through the stock OpenROAD flow | flow_violations, flow_slack_slow, flow_slack_fast | 1 | under 0.1 of ngspice (the flow's own tools run outside the sampled folder) | 3 |
| logic | command: control RTL inside the model in Icarus, seeded traffic at tt and ss_cold timing and the reset test | logic_bench, logic_reset | 1 | under 0.1 | 0.5 |
| column (signoff/flusram_column.toml) | command: trim search and read on the extracted column and replica, with DRC, LVS and extraction | column_read_margin | 5 | 2.5, and 0.2 for DRC | 4 |
| faults | each planted fault's patched copy and its row | the four faults | 4 | 1.9 (replica_trim_bit 1.8, cell_access_length 0.1, the others under 0.1) | 3 |
| periphery, population | deck and command outside CI (`make population`, `make crossings`, `make vectors`) | none | 0 | | |

The allowances add up to 197.5 CPU-minutes, and mismatch_read has none yet. The marches cost the most: each
runs two decks of about 17 us of the whole macro, whose solver options are in the failure note on whole-macro
transient stops.

## Documents

- doc/datasheet.rst: the macro's datasheet, with its timing, currents, trim codes, margins and the drawn column
- doc/design_review.rst: the cases found in the plan, their fixes and the run that covers each
- doc/devices.rst: sg13_lv device facts at 0.5 V, which the sizes cite
- doc/model.rst: the control RTL, the macro model, its parameters and the logic bench
- doc/failures/: each design failure met so far, with its cause and fix
