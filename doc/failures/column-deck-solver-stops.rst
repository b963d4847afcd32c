Column deck stopped by the solver
=================================

What failed
-----------

In the CI run, read_margin at sf_cold stopped on mismatch sample 15 with "tran simulation(s) aborted". The deck
of that commit, rebuilt for sample 15, stopped in its read at code 4: at 69.3 ns the step fell to 6e-21 s with
trouble on column a's RBL.

Later, with the faster replica, the trim population at ss stopped the same way on sample 9, in the search's
read at code 4 at 83.7 ns, with trouble on RSTN.

Cause
-----

The column deck had been given chgtol=1e-15 together with abstol=1e-10 and vntol=1e-5, after an earlier sample
(sf_cold sample 8) stopped at the default tolerances. Column a's RBL floats for the whole read on a few
picoamperes of leakage, and with the tighter charge tolerance the step control could not get past 69.3 ns.
With the default chgtol the same code 4 read of sample 15 ran to its end, and the whole deck of sample 8 still
ran with abstol and vntol alone, while without them it stopped at 171 ns on the same node. Runs with reltol
1e-4, a 1 ns step limit or a 1e12 ohm shunt on every node also got through, but each only moves the step
control rather than removing the cause.

The ss sample 9 stop followed a single 5 ns step, the deck's step limit, from 78.7 ns to 83.7 ns, across which
SAE rose from 0 to 0.3 V. The solver found no way on from the middle of that edge. With a step limit of 2 ns the
same read ran to its end in less CPU time (6.6 s against 9.8 s up to the stop), as it did at 1 ns or with
reltol 1e-4.

Fix
---

chgtol is back at its default, abstol and vntol stay, and the largest step of a read is 2 ns. The read at a
corner now simulates only the chosen code, so fewer transients run. The decks of this change ran all eight
codes of sf_cold samples 8 and 15, and the twenty sf_cold samples of read_margin each give their figure.
