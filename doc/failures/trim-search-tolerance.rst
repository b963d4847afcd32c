Trim search early at fast corners through the solver tolerance
==============================================================

What failed
-----------

With the trim capacitors 15% larger, the read_margin and column benches at ff_hot rejected the nominal die:
codes 0 to 4 read the weak stand-in wrong at the trim point and code 5 was the last that the search accepts.
The replica bench, run at the same point (ff, 27 C, 0.5 V, MIM at cap_bcs), put code 4 at 5.51 ns, where the
stand-in is captured, while the search's own read of code 4 gave SAE at 4.59 ns.

.. list-table:: Code 4 in the search deck at ff, 27 C, 0.5 V, extracted column and replica of commit 7383252
   :header-rows: 1

   * - Deck options
     - RWL to SAE (ns)
     - Word
     - CPU (s)
   * - reltol 1e-3 (as the search ran)
     - 4.59
     - wrong
     - 12.7
   * - reltol 1e-3, largest step 0.5 ns
     - 5.49
     - captured
     - 17.4
   * - reltol 1e-4
     - 5.45
     - captured
     - 14.1

The same deck at tt gave 11.60 ns at reltol 1e-3 and 12.45 ns at 1e-4 (replica bench 12.51 ns), in 9.3 and
10.7 s. Code 5, the second read of the same deck, moved by 1% only.

Cause
-----

The search reads two codes in one deck at reltol 1e-3 with a largest step of 2 ns. The first transient after
the operating point took steps long enough at the fast corners to advance the rise of SAE by 7% at tt and 16%
at ff. The earlier comment in the trim script, which put the error at 4%, came from a slow corner.

Fix
---

The trim deck runs at reltol 1e-4, as the replica bench already did. A column deck costs 11 to 14% more CPU
time. The search at ff_hot then chooses code 5 (244.0 mV at the corner), fs_hot moves from code 5 to 4
(204.3 mV), and tt, ss_cold and sf_cold keep code 5.

Status
------

Fixed on commit 73638ec.
