Slow die with low MIM capacitance rejected by the trim (open)
=============================================================

What failed
-----------

The read_margin bench at the crossing of slow transistors with fast passives (ss, 0.45 V, 0 C, MIM at cap_bcs)
ended without a figure, because the trim search rejected the die. At the trim point (27 C, 0.5 V) codes 0 to 5
read the weak stand-in wrong, and the search accepts no first passing code above 5, since its guard code would
then be 7.

.. list-table:: Trim search on an ss die at 27 C and 0.5 V, read_margin bench, extracted column
   :header-rows: 1

   * - MIM corner
     - RWL to SAE at code 5 (ns)
     - Code 5
     - Code 6
     - Chosen
   * - cap_wcs
     - 37.4
     - 220.3 mV
     - 221.2 mV
     - 6
   * - cap_bcs
     - 32.1
     - wrong
     - not simulated
     - rejected

Cause
-----

The trimmed load of RBLR is the only capacitance in the sense path that follows the kit's capacitor corner.
Every other load is device junction or extracted wiring, which follows the transistors. From cap_wcs to cap_bcs
the MIM capacitance falls by 18%, SAE at code 5 comes 5.3 ns earlier at the trim point, and the weak stand-in no
longer reaches the capture. An ss die at typical MIM lies between the two, so its code 5 is close to the edge as
well.

Status
------

Open. The fix belongs in the replica or the trim: a step that moves the first passing code of a slow die down,
or a replica whose load follows the bitline's own. The control and the decoder are not involved.
