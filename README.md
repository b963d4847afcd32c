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
doc/model.rst, with the control's run through the stock OpenROAD flow (flow/). The model's comparison with the
transistors and the datasheet are not built yet (see signoff/pending).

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

Every figure below comes from the schematic netlists in cells/ (flusram.spice with its blocks), simulated in
ngspice 45 with the kit's corner models, except logic_bench and logic_reset, which come from the model with the
control RTL in Icarus, and the flow rows, which come from the control RTL's routed layout in kit cells. No other
figure comes from an extracted layout. The column rows of
the specification ask for an extracted column; until it is drawn they are simulated on the schematic. Each die
uses the trim code that the search chose on it at 27 C and 0.5 V. A row marked as the project's own is not in the
specification.

The figures come from the CI run of commit b5ea464 on a clean clone (`.ci/run`, SIGNOFF OPEN, 2568 s on eight
cores), except where the last column names single bench runs (`signoff sim signoff/flusram.toml BENCH --corner C`)
or the column configuration's own runs.

| Row | Limit | Figure | Corner | Status | Run |
|---|---|---|---|---|---|
| march_typical, march | at least 512 | 512 (32 of 32 in the deselect case) | tt | met | CI b5ea464 |
| march | at least 512 | 512 | ff_hot | met | CI b5ea464 |
| march | at least 512 | 256, every read late (late_reads 34), 4 of 4 timed writes unfinished | ss_cold | missed, pending | CI b5ea464 |
| march | at least 512 | no figure: the transient stopped at 9.35 us and 9.54 us | sf_cold / fs_hot | pending | CI b5ea464 |
| write_margin, mean minus 3 sigma | at least 30 mV | met, 100 samples, least sample 99.5 mV | sf_cold | met | CI b5ea464 |
| read_margin | at least 60 mV | 223.9 / 201.3 / 246.9 / 233.9 / 205.8 mV | tt / ss_cold / ff_hot / sf_cold / fs_hot | met | CI of 187cd80, stopped after this bench |
| read_margin_mismatch | at least 60 mV | met, 20 samples at each corner | tt / sf_cold | met | CI b5ea464 |
| read_margin_weak (own) | at least 60 mV | 199.8 / 218.8 mV | ss_cold / sf_cold | met | single runs |
| access_time | at most 50 ns | 29.5 ns | tt | met | CI b5ea464 |
| access_time_stretch | at most 30 ns | 29.5 ns | tt | met (stretch) | CI b5ea464 |
| standby_leakage | at most 2 uA | 1.06 uA | ff_hot | met | CI b5ea464 |
| active_current | at most 2 uA | 1.22 uA | tt | met | CI b5ea464 |
| retention (stretch) | at least 256 bits | 3 of 10 runs gave no value (a singular-matrix warning before gmin stepping, which the log check then counted as an error; corrected in 76d2148); 256 at 0 and 70 C at ss_cold in a single run | each process corner, held at 0.35 V | not measured (stretch) | CI b5ea464 |
| replica_step_min (own) | at least 1.3 | 1.303 / 1.326 | tt / ss_cold | met | single runs |
| replica_step_max (own) | at most 1.6 | 1.309 / 1.403 | tt / ss_cold | met | single runs |
| late_code_sense (own): RWLR to SAE at code 7 | at most 250 ns | 279.3 ns | ss_cold | missed, pending | CI b5ea464 |
| logic_bench | at most 0 | 0 failures in 29,267 checks, model with the control RTL in Icarus | no corner (tt and ss_cold timing) | met | single run |
| logic_reset | at most 0 | 0 of 54 outputs unknown after RSTN, model with the control RTL in Icarus | no corner | met | single run |
| model_agreement | at most 15 % | not built | | pending | |
| flow_violations | at most 0 | 0 (routing 0, DRC 0 with the flow's deck, antenna 0) | no corner | met | single run |
| flow_slack_slow | at least 0 | -1.416 ns (worst setup; hold -0.013 ns) at a 0.9416 ns clock | no corner (slow Liberty) | missed, pending | single run |
| flow_slack_fast | at least 0 | -0.419 ns (worst setup; hold 0.101 ns) at a 0.9416 ns clock | no corner (fast Liberty) | missed, pending | single run |
| column_read_margin (signoff/flusram_column.toml) | at least 60 mV | 222.5 / 200.4 / 244.9 / 224.4 / 206.6 mV, extracted column | tt / ss_cold / ff_hot / sf_cold / fs_hot | open: the replica beside it is not drawn | single runs |
| column DRC and LVS | zero errors, match | no violation; 167 devices and 40 ports match; 394.1 um2, 105.8 fF of wiring | | met | signoff run of flusram_column.toml in a clean clone of 76d2148 |

The column figures come from the extracted layout (capacitance only). The column's estimated wire loads were
removed from its schematic when it was drawn, so until signoff/flusram.toml takes the extracted column the macro
benches run the column without wire loads; the extraction gives RBL 9.9 fF, WBL 12.9 fF and WBLB 13.9 fF against
the 8 fF that was estimated. On the extracted column the search chooses about two codes later than on the
schematic.

The flow rows judge the control RTL after the stock OpenROAD flow for ihp-sg13g2 with kit cells, timed on the
flow's OpenRCX extraction at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty with a 5% derate. The
clock is 500 ns scaled by the delay of a kit sg13g2_inv_1 with a fanout of four at the slow Liberty's conditions
(0.1184 ns) over its delay at ss_cold (62.87 ns), both simulated in ngspice on the kit's transistor netlist, which
gives 0.9416 ns. The flow's DRC deck leaves out the global density rules, which belong to the chip (15 markers on
the block alone). The half-period paths from the input latches and the latency of their gated enables miss the
slack, as the failure note "Control RTL misses its slack in the stock flow" describes.

The replica's steps are judged on the whole time from RWLR rising to SAE rising (3.9 ns at code 0 and 25.7 ns at
code 7 at tt). Every search reads a stand-in for the weakest of 256 cells as its stored 1, so a nominal die now
trims to code 3 to 5 (runs/trim-population.rst).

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
| gnuplot | the plot of `make devices` only, not used in CI |
| Icarus Verilog 13 (iverilog, vvp) | the model and the control RTL in the logic bench |
| Yosys with read_slang | `make synth`, the control RTL's synthesis check, and the flow's synthesis |
| OpenROAD and OpenROAD-flow-scripts under FLOW_HOME (platform ihp-sg13g2) | the control RTL through the stock flow (flow bench), with KLayout for its GDS and DRC |

## Benches

`signoff run signoff/flusram.toml` makes the runs below. CPU times are single runs of `signoff sim` on this
machine, each on one thread with other work beside it, so they are upper figures. The macro decks now run with a
5 ns largest step, and the times measured at 20 ns understate them.

| Bench | Kind | Rows | Runs | CPU time a run |
|---|---|---|---|---|
| march | command: trim search, then 68 cycles of the whole macro | march_typical, march | 5 | about 55 min at tt with a 5 ns step in the previous CI run |
| retention | command: trim search, the array from its written state, 2 us held at 0.35 V, two reads | retention (stretch) | 10 | 2.1 min (20 ns step) |
| read_margin | command: trim search from code 0 up to its guard, then the read at the corner (column deck) | read_margin, read_margin_mismatch | 45 | about 0.7 min (a search took 28 to 87 s in the trim population) |
| weak_read | command: trim search, then the weak stand-in read at the corner | read_margin_weak | 2 | about 1 min |
| write_margin | deck: DC sweep and timed write of one cell | write_margin | 100 | 1 s |
| access | command: trim search, then four cycles of the macro | access_time | 1 | 2.8 min (20 ns step) |
| active | command: trim search, then 18 cycles of the macro | active_current | 1 | not measured on the present blocks |
| standby | command: trim search, the array from its written state, two writes, then the clock stopped | standby_leakage | 1 | 2.2 min (20 ns step) |
| replica | command: the column deck at the eight codes | replica_step_min, replica_step_max, late_code_sense | 2 | about 1.5 min |
| periphery | deck: control and decoder alone | none (design bench) | 0 | |
| logic | command: control RTL inside the model in Icarus, seeded traffic at tt and ss_cold timing and the reset test | logic_bench, logic_reset | 1 | 4 s |
| flow | command: kit inverter at the slow Liberty's conditions and at ss_cold, then the control RTL through the stock OpenROAD flow at the scaled clock, its DRC and its slack at each corner | flow_violations, flow_slack_slow, flow_slack_fast | 1 | about 2 min (76 to 85 s wall on two cores) |

The last whole CI run that ended took 80 minutes (4829 s) on eight cores, against an aim of 30 minutes. The marches
cost the most. A 20 ns step brought the tt march to 14 minutes of CPU on the previous replica and column, but it
loses the supply node on the present blocks (doc/failures/macro-timestep.rst), so the decks are back at 5 ns and
the CI time is expected near that of the last run. Retention and standby now start from the written state by
initial conditions, and the trim search stops at the first passing code, which removed most of the rest.
`make population` and `make crossings` run outside CI.


## Documents

- doc/design_review.rst: the cases found in the plan, their fixes and the run that covers each
- doc/devices.rst: sg13_lv device facts at 0.5 V, which the sizes cite
- doc/model.rst: the control RTL, the macro model, its parameters and the logic bench
- doc/failures/: each design failure met so far, with its cause and fix
