Replica bit line wiring after layout
====================================

What failed
-----------

The first drawn replica extracted with 56.1 fF of wiring on RBLR, 19.4 fF of it to t01, where the schematic
had estimated 8 fF. After the fix below RBLR carries 32.5 fF. Of this, 9.3 fF couples to the bottom plates of
the trim capacitors and 23.2 fF to nets that stay put (VSS 14.8, VDD 3.9, RWLR 1.6 fF).

With that load the replica's lowest step is too short. The replica bench was run at tt on a copy of the macro
configuration in which flusram_replica took its layout (`signoff sim CONFIG replica --corner tt`, the copy kept
out of the project). It gave 4.44 ns from RWLR to SAE at code 0 and 5.58 ns at code 1, a step of 1.256 against
the project's own row replica_step_min of at least 1.3. On the schematic, which no longer carries estimated wire
loads, the same bench gives 3.68 ns and 4.88 ns, and steps of 1.307 to 1.326.

The column configuration, whose bench simulates the extracted column beside the extracted replica, still meets
column_read_margin at every corner (`signoff run signoff/flusram_column.toml`):

========  ====  ===========  =====================
Corner    Code  Margin (mV)  RWLR to SAE (ns)
========  ====  ===========  =====================
tt        5     222.5        14.9
ss_cold   5     200.4        162.4
ff_hot    5     257.9        3.9
sf_cold   5     224.4        54.9
fs_hot    4     213.0        5.5
========  ====  ===========  =====================

At ss_cold code 5 puts SAE 162.4 ns after RWLR, more than the 160 ns that the read cycle's budget leaves
from RWL to SAE.

Cause
-----

RBLR first reached every foot tie and every top plate through a Metal3 bus along each shelf of capacitors, which
ran beside the t01 bus at minimum spacing for about 115 um. In the present layout the static part is the
stacks' Metal4 line and via stacks, drawn as the column's RBL (9.9 fF there), the Metal3 line to the precharge
and detector, and the TopMetal1 spine. The base of code 0 grew by about 15 fF over the estimate, so the
first capacitor adds a smaller share of the whole load.

Fix
---

RBLR left the shelf buses. The top plates are chained in TopMetal1 and join a TopMetal1 spine down to the sense
row, and each foot tie sits under its capacitor's TopMetal1 drop, so no Metal3 bus carries RBLR. This took the
wiring from 56.1 fF to 32.5 fF.

The trim capacitors were later sized against the extracted base of code 0, and the macro configuration now
simulates the extracted replica (see Trim steps and the latest code on the extracted replica).
