Bitline margin met by a read that captured the wrong word
==========================================================

What failed
-----------

With the faster replica, and with the column's estimated wire loads still in its schematic, the column deck of
the trim procedure (all eight codes) at ss_cold gave a stored-1 bitline margin of 150 mV at code 0 and 197 mV at
code 1, far above 60 mV, yet column b's output never rose: the capture flop kept 0 for a stored 1. At tt the
same two codes gave 107 mV and 187 mV and also captured 0. The search, which judged the bitline margin alone,
chose code 1 on a nominal die.

Cause
-----

The sense inverter's PMOS is at minimum length, and at ss_cold its threshold lies above the supply. The sense
output of a nominal cell rose only once RBL was near ground, 48 ns after RWL, while RBL crossed the trip point
after 21 ns. At tt the output rose 5.1 ns after RWL, against 3.0 ns to the trip point. A margin read from the
DC trip point at SAE does not show an output that has not turned yet.

Fix
---

The column deck now clears both capture flops with a pulse on RSTN before the read and reads Q at the end of
the record. A read counts only when column b holds 1 and column a holds 0, and an output that was not cleared
voids the run. The search takes a wrong capture as a failing code whatever its margin, the read_margin and
weak_read benches fail a wrong capture at the corner, and the replica bench prints the captured word of each
code. RSTN is high at the operating point and falls only afterwards, because with the flops held in reset the
operating point of one tt mismatch sample did not converge.

With the wire loads removed from the column's schematic, the replica bench captures the wrong word at code 0
and the right one from code 1 up, at tt and at ss_cold.
