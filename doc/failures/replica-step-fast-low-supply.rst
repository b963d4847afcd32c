Replica steps under 1.3 at the fast crossings
=============================================

What failed
-----------

Each trim code must lengthen the whole time from RWLR rising to SAE rising by 1.3 to 1.6 times. The project's
rows on the step are checked at tt and ss_cold. The replica bench at the fast crossings gives smaller steps,
mostly between the low codes.

.. list-table:: Replica bench at the crossings, extracted column and replica of commit 73638ec
   :header-rows: 1

   * - Crossing
     - Steps of RWLR to SAE, code 0 to 7
     - Smallest
   * - ff, 0.45 V, 70 C, passives bcs
     - 1.206, 1.237, 1.243, 1.264, 1.284, 1.286, 1.298
     - 1.206
   * - ff, 0.55 V, 70 C, MIM at cap_wcs
     - 1.192, 1.231, 1.263, 1.280, 1.292, 1.300, 1.307
     - 1.192

Cause
-----

At ff and 70 C the detector and the SAE driver, which no code changes, are a larger part of the whole time
than at tt. At code 0 at ff, 0.55 V, RBLR trips 0.84 ns after RWLR and SAE follows 0.79 ns later, so the
first step of the time to trip (1.199) stays 1.192 in the whole time. At ff, 0.45 V the trip takes 1.16 ns
and the rest 1.47 ns. On the schematic replica of commit 7bd2ec4 the same crossings gave a smallest step of
1.215 and 1.239. The extracted replica adds wiring to RBLR that no code changes, and the second precharge
PMOS adds its junction.

Effect on the guard
-------------------

The search runs at 27 C and 0.5 V, where the ff die of these crossings first passes at code 4 (0.45 V) or
code 3 (0.55 V, cap_wcs), so the step that serves as its guard is 1.284 or 1.280, not one of the small steps
at codes 0 to 2. That guard is 2% short of the 1.3 that the plan gives one code. The guard is sized for the
drift of a weak cell to 0 C and 0.45 V, which these hot crossings do not reach. The read_margin bench, which
reads at the crossing with the code that the search chose, gives 197.8 mV at ff, 0.45 V, 70 C (code 5) and
243.8 mV at ff, 0.55 V, 70 C with MIM at cap_wcs (code 4), against the 60 mV that the specification asks.

Status
------

Open, not mended. The first steps at ff rise only with a shorter fixed delay after RBLR trips, and that delay
is a copy of the column's sense inverter followed by a driver into 16 columns, so no cheap change was found. No
row is missed, since the step rows apply at tt and ss_cold.
