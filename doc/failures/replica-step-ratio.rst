Short trim steps in the whole sense time
========================================

What failed
-----------

A replica load that grew by a plain factor of 1.4 a code gave steps of only 1.12 to 1.28 in the replica's time
to trip between codes 0 and 4 at tt. The load was then sized for steps of 1.33 in the time to trip, but the
trim is judged on the whole time from RWLR rising to SAE rising, and there the replica bench (schematic) gave
steps of 1.20 to 1.25 at tt and 1.25 to 1.28 at ss_cold. RWLR to SAE at code 7 was 348 ns at ss_cold.

Cause
-----

The detector is a copy of the column's sense inverter, and its minimum-length PMOS is below threshold at
ss_cold. Its output moves only once RBLR is near ground, 25 ns after RBLR crosses the sense trip point at code 0
and 131 ns after it at code 7. The two driver stages behind it and the rise of RWLR add a part that no code
changes. With four replica stacks and a 10 fF base capacitor, RBLR's own junctions, wire and detector gates made
code 0 slow (68 ns at ss_cold), so seven steps of 1.3 could not fit under 250 ns.

Fix
---

All sixteen stacks on RWLR discharge RBLR (the gate load of a row is unchanged), the base capacitor is gone, the
switches are at l = 0.25 um like the stacks, and the trim capacitors were sized from the whole RWLR to SAE time
of the replica bench for steps of 1.305 at tt. The first driver stage has an l = 0.5 um NMOS, whose lower
threshold lets detb fall early on the slow rise of the detector, and a narrow restore PMOS. The detector is
still a copy of the sense inverter, so that SAE waits for the column's sense output at ss_cold.

The replica bench on the schematic (`signoff sim signoff/flusram.toml replica --corner tt`, and the same at
ss_cold, with the column's estimated wire loads removed) gives:

========  ==============  ===============  ====================
Corner    Code 0 (ns)     Code 7 (ns)      Steps of RWLR to SAE
========  ==============  ===============  ====================
tt        3.79            25.5             1.306 to 1.324
ss_cold   32.6            279              1.328 to 1.420
========  ==============  ===============  ====================

Code 7 still takes 279 ns at ss_cold, more than the 250 ns of late_code_sense. At ss_cold the steps are larger
than at tt, because the MIM capacitors are 10% larger there and the detector lags more on a slow edge, so seven
steps of at least 1.3 at tt multiply to 8.6 at ss_cold against 6.7 at tt. The plan's cycle budget leaves 160 ns
from RWL to SAE in a 500 ns read cycle at ss_cold, which codes 0 to 5 meet (code 5 takes 157 ns) and codes 6
and 7 do not. The trim search therefore rejects a die that needs code 6 or 7, and those two codes serve slower
clocks only.
