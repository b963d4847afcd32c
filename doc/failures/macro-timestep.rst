Whole-macro transient stopped by the solver
===========================================

What failed
-----------

The first whole-macro marches at tt stopped with "timestep too small, trouble with node vdd" before the last
cycle, so no read after that point was measured. The stop came during the supply ramp, or at the moment the
input latches opened and all four address bits inside flipped from 1111 to 0000, after a cycle on row 15.

The march at sf_cold still stops in the same way. In the CI run on a clean clone it stopped at 19.1 us with a
5 ns step. With a 20 ns step and no chgtol it stopped at 224 ns, just after the supply ramp. With a 20 ns step
and chgtol 1e-15 it ran past the ramp and stopped at 9.37 us, during the march's writes. A deck of the same
march cut at 11 us ran to its end with a 10 ns step, but the whole march with a 10 ns step and the resized
replica stopped at 7.63 us. Each of these runs used the kit-cell control and row decoder.

Cause
-----

The supply node joins every device of the macro. At the default abstol (1 pA) and vntol (1 uV) Newton could
not close the current sum at that node while some hundred kit-cell nodes switched at once, and the step was
cut below its minimum. A smaller supply resistance, rshunt, gmin, itl4 and trapezoidal integration each left
the stop in place. A bare 5 ohm supply node also stopped the solver during the ramp. The cause of the sf_cold
stop is not known yet. A first set of runs on a deck that ends at 2 us showed that chgtol 1e-15 or a 5 ns step
carries the deck past the ramp, and that gmin 1e-10 and trapezoidal integration do not.

Fix
---

The macro decks run with reltol 1e-3, abstol 100 pA, vntol 10 uV and chgtol 1e-15, and a 1 nF bypass capacitor
stands beside the macro behind the 5 ohm supply resistance. With these the march at tt runs to its end.

The largest step was raised to 20 ns, and the supply ramp is written as points 2 ns apart, since each point
is a breakpoint that keeps the step short where the whole array powers up. On the four-cycle access deck at tt
this cut the run from 170 s to 98 s with CLK to Q within 0.2%, and with the previous replica and column the
march at tt ran to its end in 14 minutes of CPU instead of about 55 (that run without chgtol). With the present
replica and column the tt march of a CI run on a clean clone stopped at 9.08 us with the 20 ns step, and a deck
of that march cut at 10 us stopped at the same time with itl4 100, at 2.5 us without chgtol, and ran to its end
with a 5 ns step. The macro decks are back at a 5 ns largest step, which costs the CI time its gain.

Status
------

Open. The march at sf_cold gives no figure and stays on the pending list, and the 5 ns step keeps the macro
decks slow. Backward Euler integration (maxord 1) was still running past 9 us on the cut tt deck when it was
stopped, so it is untried as a fix.

Stop at the end of the supply ramp at tt
----------------------------------------

With the custom control, the macro decks at tt stop at 205.457 ns with "timestep too small, trouble with node
vdd", at any largest step from 4 to 6 ns. The march, access and active benches at tt (trim code 5) give no figure.
The control turns the precharge on earlier in the ramp than the kit-cell control did, and the replica then starts
to drop SAE at 205 ns, just after the ramp ends and while the 256 cells are still resolving from power-up. The
stop follows the fall of SAE. A copy of the access deck cut at 400 ns runs through when that fall moves: with the
replica's detector pull-up doubled (SAE at half the supply at 208 ns), at trim code 0 (196 ns) or with the
kit-cell control (241 ns). It also runs through with rshunt 1e12 added to the solver options. Disconnecting the
control from SAE, gmin 1e-11, or a direct reset pull-down on PCHB each left the stop in place. The march at
ss_cold with the same control passed the ramp and ran to its end.

Not fixed. The decks keep the solver options above. A faster release of SAE in the replica, which the read at
ss_cold needs as well (see the note on sense-enable recovery), let the cut deck run through, but one such run does
not show that the stop is gone.
