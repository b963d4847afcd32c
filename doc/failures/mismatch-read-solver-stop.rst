Mismatch read deck stopped by the solver
========================================

What failed
-----------

With the trim capacitors' shelves 0.6 um apart, the mismatch_read deck of ss_cold sample 4 stopped with
"timestep too small, trouble with node clk" at 3.102 us, 101 ns after CLK fell in the last read, and gave no
figure for the row. The same deck run alone stopped at the same time point.

Cause
-----

The whole-macro decks use trapezoidal integration with trtol 1 (failure note "Whole-macro transient stopped by
the solver"). On this deck the step control could not get past that point. The clock input is static there;
the node named is where the step control failed, not a fault in the clock path.

Fix
---

The mismatch_read bench turns the deck to gear integration, as the model bench does for its access deck. With
gear the deck of sample 4 runs to its end in about the same time (6.5 min against 6.1 min to the stop), and
the bench at ss_cold gives 0 wrong words on each of the four samples, latest CLK to Q 405.2 ns and latest SAE
342.5 ns (CI run of commit 0fe2dd7, extracted column and replica). The other whole-macro benches keep
trapezoidal integration.
