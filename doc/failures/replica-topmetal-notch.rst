TopMetal1 notch beside the spine after a capacitor change
=========================================================

What failed
-----------

After the trim capacitors were re-sized, KLayout's DRC of the replica reported TM1.b (TopMetal1 space or
notch of at least 1.64 um) twice, between the TopMetal1 spine and the first capacitor of two shelves.

Cause
-----

The kit's cmim generator covers its TopVia1 array with TopMetal1, and where that cover's edge lies depends
on the size: from 0.015 um outside the MIM edge (12.57 um) to 0.555 um inside it (8.67 um). The spine sat
1.64 um from a capacitor whose cover ends exactly at the MIM edge, so the 12.57 um capacitor left a notch of
1.625 um above its strap.

Fix
---

The spine was moved 0.1 um left, so a first capacitor's cover may reach 0.1 um beyond its MIM edge. DRC and
LVS are clean again (`signoff run signoff/flusram_column.toml --only drc,lvs`).
