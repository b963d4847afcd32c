March at ss_cold
================

The march row at ss_cold (ss, 0.45 V, 0 C) was missed while the control and the row decoder were built from
kit cells, which cannot finish a cycle in 500 ns there. It is met from attempt 2 on. Each attempt is recorded
here with its run and result.

Attempt 1
---------

Blocks: first-cut flusram_ctrl and flusram_rowdec from sg13g2_stdcell netlists, no delay cells.

Run: the periphery bench (benches/periphery.sp) at ss_cold, at 2 MHz and with a 2 us period.

Result: at 2 MHz the write of row 15 never raised WWL15 before CLK fell, the input latches had not reopened by
the next rising edge, and the following read started neither RWL0 nor RWLR. With a 2 us period every step
completed: CLK to WWL 454 ns, CLK to RWL 342 ns, CLK falling to the latches open 481 ns. The periphery passed at
2 MHz at tt, sf_cold, ff_hot and fs_hot. Cause and options are in the failure note on the ss_cold cycle time.

The whole-macro march of the same blocks at ss_cold (`signoff sim signoff/flusram.toml march --corner ss_cold`)
read 256 of 512 bits, the half that a word of zeros matches. No read raised SAE before the next rising edge
(late_reads 34), and none of the four timed writes of rows 0 and 15 raised WWL within its cycle.

Attempt 2
---------

Blocks: flusram_ctrl of custom gates at l = 0.3 um with RSTN, the 2+2 predecode and the write timer, and
flusram_rowdec on the predecoded lines (schematics); the replica re-sized with a faster detector and SAE
driver and a precharge that clears SAE (schematic); the column from its extracted layout (capacitance only).
Every cell starts the supply ramp tipped by 50 to 150 mV either way from a fixed seed, and the decks run with
trtol 1 (see the note on whole-macro transient stops).

Run: `signoff sim signoff/flusram.toml march --corner ss_cold -j 1` on commit 4f3a97b, with the marches of the
other four corners beside it on the same machine.

Result: met. 512 of 512 bits and 32 of 32 in the deselect case, at trim code 6. No read was late
(late_reads 0), and the latest SAE came 306.0 ns after its rising edge. Every timed write finished (WE to WWL
125.9 ns, WWL to the cell's flip 57.6 ns). The transient took 2836 s of CPU.

The periphery bench of the same blocks at ss_cold (code 5) gives CLK to RWL 119 ns, CLK to SAE 263 ns, the read
cycle ended 408 ns after CLK, CLK to WWL 138 ns, CLK to WE low 352 ns and the write cycle ended at 398 ns.

The same march in two halves side by side (`signoff sim signoff/flusram.toml march --corner ss_cold -j 1` on
commit dc56962, replica and column both from their extracted layouts) read 512 of 512 bits and 32 of 32 at trim
code 6, with no late read, the latest SAE 349.0 ns after its rising edge, WE to WWL 125.9 ns and WWL to the flip
57.6 ns. The two transients took 1427 s of wall time together.

In the CI run of commit 0b84652 on a clean clone, with the trim caps 15% larger and the second replica
precharge, the march at ss_cold read 512 of 512 bits and 32 of 32 at trim code 5, with no late read and the
latest SAE 320.7 ns after its rising edge. Its two transients took 2922 s of wall time on the loaded machine.
