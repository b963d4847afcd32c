Whole-macro transient stopped by the solver
===========================================

What failed
-----------

The first whole-macro marches at tt stopped with "timestep too small, trouble with node vdd" before the last
cycle, so no read after that point was measured. The stop came during the supply ramp, or at the moment the
input latches opened and all four address bits inside flipped from 1111 to 0000, after a cycle on row 15.

Cause
-----

The supply node joins every device of the macro. At the default abstol (1 pA) and vntol (1 uV) Newton could
not close the current sum at that node while some hundred kit-cell nodes switched at once, and the step was
cut below its minimum. A smaller supply resistance, rshunt, gmin, itl4 and trapezoidal integration each left
the stop in place. A bare 5 ohm supply node also stopped the solver during the ramp.

Fix
---

The macro decks run with reltol 1e-3, abstol 100 pA, vntol 10 uV and chgtol 1e-15, and a 1 nF bypass capacitor
stands beside the macro behind the 5 ohm supply resistance. With these the march at tt ran to its end. They
slow a march to 35 to 50 minutes of CPU, which dominates the CI time.

Status
------

Open. In the CI run on a clean clone the march at sf_cold still stopped, at 19.1 us during a write, with the
same settings, and one mismatch sample of the column deck at sf_cold stopped on RBL at reltol 1e-3 and the
default abstol and vntol. The column deck now uses the macro's abstol, vntol and chgtol, with which that
sample's deck ran to its end; the sf_cold march has no fix yet.
