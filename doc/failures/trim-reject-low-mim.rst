Slow die with low MIM capacitance rejected by the trim
======================================================

What failed
-----------

The read_margin bench at the crossing of slow transistors with fast passives (ss, 0.45 V, 0 C, MIM at cap_bcs)
ends without a figure, because the trim search rejects the die. At the trim point (27 C, 0.5 V) codes 0 to 4
read the weak stand-in wrong, and code 5 passes, whose guard would be code 6, which the search does not accept.

.. list-table:: Trim search on an ss die at 27 C and 0.5 V, read_margin bench at the crossings, extracted column and replica of commit 73638ec
   :header-rows: 1

   * - MIM corner
     - RWL to SAE at code 4 (ns)
     - Code 4
     - RWL to SAE at code 5 (ns)
     - Code 5
     - Chosen
   * - cap_wcs
     - 37.86
     - 220.4 mV
     - 50.43
     - 221.1 mV
     - 5
   * - cap_bcs
     - 33.25
     - wrong
     - 43.64
     - 221.1 mV
     - rejected

The weak stand-in needs SAE about 34.3 ns after RWL at this point. That figure comes from the column deck of
the search with the replica replaced by a source that raises SAE at a set time (captured at 34.5 ns, missed at
34.0 ns).

Cause
-----

The trimmed load of RBLR is the only capacitance in the sense path that follows the kit's capacitor corner.
Every other load is device junction or extracted wiring, which follows the transistors. From cap_wcs to cap_bcs
the MIM capacitance falls by 18% and each code's sense time by 12%, while the weak cell's need stays put.

Why it is not mended
--------------------

Code 5 is the last code that completes back-to-back reads at ss_cold (note on the replica bitline restore
between reads), and an ss die at the sign-off corner (cap_wcs) uses it. For the die at cap_bcs to pass at
code 4, every code would have to be 4% longer with no room left for mismatch, or 13% longer to give it the
10% that the die at cap_wcs has now. Code 5 at cap_wcs would then take 189 to 206 ns from RWLR to SAE in the
replica bench at ss_cold. Back-to-back reads were seen to complete up to 193 ns, with RBLR 9 mV short of the
supply and the next read 0.8 ns late there, so the span of the capacitor corners is more than the room between
the weak cell's need at the trim point and the longest code 5 that the cycle allows. A slow die near cap_bcs
is therefore rejected rather than trimmed to a code that fails at 2 MHz. At typical MIM the ss die still
trims: its code 4 takes 35.59 ns at the trim point, 4% over the need, and it chooses code 5 and reads with
200.1 mV at 0 C and 0.45 V (read_margin bench run by hand on commit 73638ec with the MIM at cap_typ).

Its code 6 would not have completed at the crossing either. The replica bench there gives 206.1 ns at code 6,
against 157.4 ns at code 5.

Status
------

Open, recorded. The die is rejected, and the crossings record lists the case. A faster end of read in the
control (note on the replica bitline restore between reads) or a trimmed load that follows the transistors
instead of the MIM corner would let it trim.
