Trip point sweep ended by the read's stop
=========================================

What failed
-----------

With the column deck's reads ending once column b's output is high, the read_margin bench at sf_cold
(`signoff sim signoff/flusram.toml read_margin --corner sf_cold`, extracted column and replica) gave no
figure. The trip point sweep after the read at the corner wrote one row, and the log showed the stop
condition met at the sweep's first point, followed by "Too many iterations without convergence".

Cause
-----

The stop on v(qb) stays set for every analysis of the deck. A .dc analysis applies no initial conditions,
so the capture flop of column b takes any state at the sweep's operating point, and at sf_cold it came up
with its output high. The sweep paused at once. At tt the flop came up low, so the same deck ran through.

Fix
---

The deck deletes the stop before the sweep. The same deck then wrote all eleven rows, and the bench gave
224.46 mV at code 5 at sf_cold, as the search from code 0 had.

Status
------

Fixed before the change was committed.
