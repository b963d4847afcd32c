March at ss_cold
================

The march row is missed at ss_cold (ss, 0.45 V, 0 C) because the control and the row decoder, built from kit
cells, cannot finish a cycle in 500 ns there. Each attempt to meet it is recorded here with its run and result.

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
