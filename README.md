# flusram

flusram is a 16-word by 16-bit SRAM hard macro for IHP SG13G2, built from sg13_lv devices and run from 0.5 V
(0.45 to 0.55 V, 0 to 70 C) at 2 MHz. The cell is an 8T cell with a decoupled two-transistor read stack. A read
is self-timed: a replica read bitline fires sense-enable (SAE), and a 3-bit trim code on pins sets the replica's
load in steps of about 1.3 times, so that sense-enable follows the real bitline over process, supply and
temperature. The code is chosen at 27 C and 0.5 V by the trim procedure in scripts/trim.tcl and confirmed by a
checkerboard march of the whole macro.

The macro exists at transistor level as hand-written SPICE subcircuits in cells/. The column is not drawn yet,
and the SystemVerilog model, the control logic's RTL and its flow are not built yet (see signoff/pending).

```
           A[3:0] CEN WEN D[15:0]                 TRIM[2:0]
                  |                                   |
 CLK ----> flusram_ctrl --RA, WWLEN, RWLEN--> flusram_rowdec --WWL[15:0], RWL[15:0]--+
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
ngspice 45 with the kit's corner models by the bench that the row names, in one whole
`signoff run signoff/flusram.toml` of the continuous-integration job on a clean clone. None comes from an extracted layout or
from a model. The column rows of the specification ask for an extracted column; until it is drawn they are
simulated on the schematic. Each die uses the trim code that the search chose on it at 27 C and 0.5 V. A row
marked as the project's own is not in the specification.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| march_typical, march: bits read back | at least 512 | 512 (and 32 of 32 in the deselect case); latest CLK to SAE 25.1 ns, WE leads WWL by 14.2 ns, cell flips 2.4 ns after WWL | tt | met |
| march | at least 512 | 512 / 512 | ff_hot / fs_hot | met |
| march | at least 512 | 256, every read late | ss_cold | missed, pending |
| march | at least 512 | no figure: the transient stopped at 19.1 us (timestep too small) | sf_cold | pending |
| write_margin, mean minus 3 sigma | at least 30 mV | 82.7 mV (100 samples: mean 133.5 mV, sd 16.9 mV, least 99.5 mV; timed write flipped within 8.5 ns) | sf_cold | met |
| read_margin | at least 60 mV | 228.8 / 201.3 / 219.3 / 246.1 / 209.2 mV | tt / ss_cold / sf_cold / ff_hot / fs_hot | met |
| read_margin_mismatch, worst of 20 samples | at least 60 mV | 220.3 / 207.4 mV | tt / sf_cold | met |
| access_time | at most 50 ns | 30.4 ns | tt | met |
| access_time_stretch | at most 30 ns | 30.4 ns | tt | missed (stretch) |
| standby_leakage | at most 2 uA | 1.41 uA | ff_hot | met |
| active_current | at most 2 uA | 1.20 uA (300 fJ a cycle) | tt | met |
| retention (stretch) | at least 256 bits | 256 at every point | each process corner at 0 and 70 C, held at 0.35 V | met |
| replica_step_min (own) | at least 1.3 | 1.323 / 1.348 | tt / ss_cold | met |
| replica_step_max (own) | at most 1.6 | 1.335 / 1.422 | tt / ss_cold | met |
| late_code_sense (own): RWLR to SAE at code 7 | at most 250 ns | 348 ns | ss_cold | missed, pending |
| model_agreement, logic_bench, logic_reset, flow_* | | not built | | pending |

Every die simulated so far trims to code 1. The detector and the SAE driver add 5 to 13 ns at tt after RBLR
trips, about two cell swing times, so the stored-1 bitline has fallen fully to ground by sense-enable at every
code and the margin is set by the trip point alone. The plan's nominal code of 2 or 3 is not reached.


## Pins

| Pin | Direction | Function |
|---|---|---|
| CLK | in | Clock. A cycle starts on the rising edge. High and low phases of at least 200 ns at 2 MHz. Stop it low for standby. |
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
| signoff | the project's sign-off, on PATH. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on signoff/pending |
| gnuplot | the plot of `make devices` only, not used in CI |

## Benches

`signoff run signoff/flusram.toml` makes the runs below. CPU times are the mean wall times of the runs of one
CI job on eight cores, each run on one thread while up to seven others ran beside it, so they are upper figures.

| Bench | Kind | Rows | Runs | CPU time a run |
|---|---|---|---|---|
| march | command: trim search, then 68 cycles of the whole macro | march_typical, march | 5 | 42 min (20 min at ss_cold, 55 min at tt) |
| retention | command: trim search, 16 writes, 8 us held at 0.35 V, 16 reads | retention (stretch) | 10 | 22 min |
| read_margin | command: trim search, then the read at the corner (column deck) | read_margin, read_margin_mismatch | 45 | 2.6 min |
| write_margin | deck: DC sweep and timed write of one cell | write_margin | 100 | 1 s |
| access | command: trim search, then four cycles of the macro | access_time | 1 | 7.4 min |
| active | command: trim search, then 18 cycles of the macro | active_current | 1 | 14.4 min |
| standby | deck: 16 writes, then the clock stopped | standby_leakage | 1 | 11.9 min |
| replica | command: the column deck at the eight codes | replica_step_min, replica_step_max, late_code_sense | 2 | 1.5 min |
| periphery | deck: control and decoder alone | none (design bench) | 0 | |

The whole CI job took 80 minutes (4829 s) on eight cores, against an aim of 30 minutes, and that run ended
SIGNOFF FAIL: the march at sf_cold and one read_margin sample at sf_cold stopped in the solver, and the march
bench crashed at ss_cold on a cycle without SAE. The bench and the column deck were changed after that run (see
signoff/pending). The five marches (about 210
CPU-minutes) and the ten retention runs (224 CPU-minutes) cost the most, and a march at tt alone sets the
shortest possible wall time at about 55 minutes. The macro decks run at 35 to 50 minutes of CPU because of the
solver settings that carry them past the 1111 to 0000 address flip (see doc/failures/macro-timestep.rst). What
would bring the job down: a step limit of 20 ns in the idle half of each cycle, solver settings that need no
chgtol of 1e-15, the extracted column with fewer nodes once drawn, and a retention bench that reaches the held
state by initial conditions instead of sixteen simulated writes.


## Documents

- doc/design_review.rst: the cases found in the plan, their fixes and the run that covers each
- doc/devices.rst: sg13_lv device facts at 0.5 V, which the sizes cite
- doc/failures/: each design failure met so far, with its cause and fix
