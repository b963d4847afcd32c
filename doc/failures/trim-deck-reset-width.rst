Capture flop left set by the trim deck's reset
==============================================

What failed
-----------

A run of the population bench at ss stopped at its seventh mismatch sample with "an output was not cleared
before the read" at code 2. Column b's capture flop came up set at the deck's operating point, and the RSTN
pulse of the deck did not clear it.

Cause
-----

The trim deck holds RSTN low from 4 to 20 ns. In that sample at ss, 27 C the reset pull-up of the slave loop
(0.3/0.13 um) brought SB only to 0.30 V in 16 ns, against a slave node S that the keeper held high, and SB
fell back once RSTN rose. Nothing in the macro depends on this width, since RSTN is held low for a whole clock
period after power-up.

Fix
---

RSTN is held low from 4 to 36 ns, still ahead of the precharge release at 40 ns. In the same deck SB then
passes 0.39 V at 30 ns, Q is low by 30 ns and S by 40 ns.

Status
------

Fixed on commit 73638ec. The population records whether any sample still fails this way. Later the trim deck
lost its reset pulse altogether: every capture flop starts cleared from an initial condition on the node that
RSTN pulls up, and RSTN stays high (scripts/trim.tcl).
