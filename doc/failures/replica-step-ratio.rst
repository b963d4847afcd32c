Short low trim steps
====================

What failed
-----------

A replica load that grew by a plain factor of 1.4 a code gave sense-delay steps of only 1.12 to 1.28 between
codes 0 and 4 in the replica bench at tt, below the 1.3 that one code of guard needs.

Cause
-----

The replica's time to trip has a part that no trim capacitor changes: the rise of RWLR and the charge of
RBLR's own junctions, wire and detector gates. It was about 2.4 ns at tt against a code 0 total of 3.8 ns,
so the low codes changed the delay by less than they changed the load.

Fix
---

The capacitor steps were sized from the measured trip times at tt, so that the time to trip grows 1.33 times
a code, and the replica has four active stacks instead of two, which halves the fixed part. The replica bench
gives steps of 1.32 to 1.34 at tt and 1.35 to 1.42 at ss_cold.

The detector and the SAE driver add a further 5 to 12 ns at tt after RBLR trips, about two cell swing times.
That delay is not trimmed, and it is why a nominal die already reads with full margin at code 0 (see the
README's results).
