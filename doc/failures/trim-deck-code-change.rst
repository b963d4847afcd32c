Trim code changed during the column deck
========================================

What failed
-----------

The first column deck ran all eight codes in one transient and changed TRIM between reads. At ss_cold the
replica bench reported SAE still high at the start of the read at code 5, and after a longer slot the sense
delays at odd codes were shorter than at the even codes below them.

Cause
-----

A code change switches trim capacitors on and off RBLR. Each change couples RBLR down by up to 0.1 V, and the
kit decode gates and the replica precharge need well over 100 ns at ss_cold to settle. The reads started
with RBLR partly discharged, which no product sees, since TRIM is static.

Fix
---

The column deck now runs one transient for each code, each from its own operating point with TRIM already at
its level. Precharge PMOS of the column and the replica were also moved from l = 0.13 um to l = 0.3 um, which
carries 2.3 times the current at ss_cold.
