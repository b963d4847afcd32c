Whole-macro transient stopped by the solver
===========================================

What failed
-----------

The whole-macro decks stopped with "timestep too small, trouble with node vdd" and gave no figure. The first
marches at tt stopped during the supply ramp, or where all four address bits inside flipped together after a
cycle on row 15. With the kit-cell control the march at sf_cold stopped at 19.1 us with a 5 ns step, at 224 ns
with a 20 ns step and no chgtol, and at 9.37 us with chgtol 1e-15.

With the custom control every macro deck at tt stopped just after the supply ramp, at 202.6 ns, and the march at
sf_cold at 232 ns. The march at ss_cold ran past the ramp and stopped at 10.28 us, at the rise of SAE in the read
of row 2.

Cause
-----

There were two causes.

The supply node joins every device of the macro. At the default abstol (1 pA) and vntol (1 uV) Newton could not
close the current sum at that node while a hundred nodes switched at once. reltol 1e-3, abstol 100 pA, vntol
10 uV and chgtol 1e-15 remove that stop, with a 1 nF bypass capacitor behind the 5 ohm supply resistance.

The second cause was the power-up of the array. A matched cell has no preferred state, so all 256 cells rose
with the supply at their metastable point and resolved at the same moment near the end of the ramp. A deck cut
at 210 ns with every node saved showed every cell's two nodes moving apart at the stop. Giving each cell the
same 20 mV tip made them resolve together just the same (stop at 202.6 ns). With each cell tipped one way or the
other by 50 to 150 mV the cells resolve early in the ramp, but the deck still stopped at 205 ns, where the step
first grew past 3 ns while the high nodes of the cells were still following the supply up. The kit-cell control
had hidden this, since it kept other nodes moving at that time.

These did not help on the cut deck at tt: rshunt 1e12 (moved the stop to 227 ns), gmin 1e-10, backward Euler
(maxord 1), the Sparse solver instead of KLU, the supply source directly on the macro's supply node, reltol
3e-3. trtol 1 in place of the default 7 ran the deck through and carried all five marches to their ends, but
it cost about 40% more Newton iterations over a whole deck.

Fix
---

- The solver options above, a 20 ns largest step, itl4 100 and trtol 1.
- Every cell starts the ramp tipped by 50 to 150 mV, to q or to qb, from a fixed seed, as mismatch tips it in
  silicon (scripts/macro.tcl, power_up_skew and power_up_seed).
- The supply ramp is written as points 2 ns apart, and the points go on for 300 ns after the ramp ends, so the
  step stays short while the array settles (settle in scripts/macro.tcl). Each point is a breakpoint.

With the tipped cells and trtol 1 the march ran to its end at every corner and read 512 of 512 bits, and the
access deck at tt ran through. The settle points alone, at the default trtol, carried the access deck at tt
(2143 time points and 6496 Newton iterations against 2887 and 9069 with trtol 1, CLK to Q within 0.06 ns) and the
marches at tt and sf_cold, but the first half of the march at ss_cold then stopped at 12.78 us, at the rise of
SAE in the read of row 7, and retention at ss_cold and 0 C stopped at 4.31 us, in its second read. trtol 1 stays,
at the cost of about 40% more iterations.

The march runs as two decks side by side, so that its wall time is half. The first half powers up and writes and
reads the checkerboard, and the second starts from the checkerboard as initial conditions with the supply
already up, then writes and reads the inverse.

Cost, and the supply node
-------------------------

The fixed options made a march cost about 52 CPU-minutes at tt (two decks), which does not fit the CI budget.
Cut decks of the power-up and five write cycles at tt showed where the steps went: with chgtol 1e-15 every cycle
took about 380 time points, with the default chgtol (1e-14) 200, and with 1e-13 96. The power-up took about 1,100
in each case. Trapezoidal integration took 15% fewer Newton iterations than gear on the same cut deck.

Whole marches then showed which of these hold:

.. list-table:: Whole marches on the working trees of commits bf0db96 to 9d6a61e, whose macro decks differ only in these options (`signoff sim ... march --corner C -j 2`, extracted column and replica)
   :header-rows: 1

   * - Options
     - tt
     - ss_cold
     - sf_cold
     - fs_hot, ff_hot
   * - gear, chgtol 1e-14, 5 ohm and 1 nF supply
     - 512, 34 CPU-min
     - 512, 34.5 CPU-min
     - stopped at 9.07 us and 15.59 us
     - not run
   * - gear, chgtol 1e-13, 5 ohm and 1 nF supply
     - not run
     - stopped at 1.23 us
     - stopped at 9.09 us
     - not run
   * - trapezoidal, chgtol 1e-14, 5 ohm and 1 nF supply
     - not run
     - 512, 26.7 CPU-min
     - second deck stopped at 9.56 us
     - 512 and 512, 26 CPU-min each

Every sf_cold stop came in a read, 20 to 90 ns after CLK rose, with "trouble with node vdd" and the step cut down
to 2.5e-20 s. The second sf_cold deck cut at 10 us then ran through its 9.56 us read with the source driving the
supply node directly (no 5 ohm, no bypass), trapezoidal and chgtol 1e-14, in 14,187 Newton iterations. With the
5 ohm supply it still stopped with abstol 1e-9 (at 9.02 us), and ran through only with chgtol 1e-15 (25,713
iterations).

Fix: the macro decks take the default chgtol and trapezoidal integration, and the supply source drives the
supply node itself. The supply's resistance and decoupling belong to the chip, and no macro row depends on them.
With these options the CI run of commit 6ce43fc on a clean clone ran every macro deck at every corner to its end
(marches of 512 bits at all five corners, 10 of 10 retention points, access, standby, active).

Two further cuts were tried. A march at reltol 2e-3 stopped at ss_cold at 1.18 us with "trouble with node clk",
so the macro decks stay at 1e-3. Without its points every 2 ns, the power-up ramp of the access deck at tt
stopped at 144 ns, so the power-up keeps them. The retention and standby decks start from the written state,
and their supply steps need no such points: retention at all ten points ran through without them and took
1117 s of CPU for the ten runs, about half of what it took with them (`signoff sim signoff/flusram.toml
retention -j 6`, working tree of commit 6ce43fc, 256 of 256 bits at every point).
