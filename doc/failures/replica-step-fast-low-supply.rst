Replica steps under 1.3 at the fast crossings (open)
====================================================

What failed
-----------

Each trim code must lengthen the whole time from RWLR rising to SAE rising by 1.3 to 1.6 times. The project's
rows on the step are checked at tt and ss_cold. The replica bench at the fast crossings gave smaller steps.

.. list-table:: Replica bench, extracted column, schematic replica
   :header-rows: 1

   * - Crossing
     - Steps of RWLR to SAE, code 0 to 7
     - Smallest
   * - ff, 0.45 V, 70 C, passives bcs
     - 1.215, 1.239, 1.252, 1.273, 1.275, 1.280, 1.292
     - 1.215
   * - ff, 0.55 V, 70 C, MIM at cap_wcs
     - 1.268, 1.239, 1.253, 1.280, 1.284, 1.294, 1.304
     - 1.239

Cause
-----

At ff and 70 C the detector and the SAE driver, which no code changes, are a larger part of the whole time than
at tt. At code 0 RBLR trips 0.72 ns after RWLR at 0.45 V but SAE follows 1.3 ns later, so the first steps of the
time to trip (1.28 and 1.31) shrink to 1.22 and 1.24 in the whole time. With MIM at cap_bcs the trimmed part is
smaller again.

Status
------

Open, in the replica. The read_margin bench still met 60 mV at both crossings (199.9 and 246.9 mV). The step
matters where one code of guard must cover a weak cell's drift from the trim point, and that drift is sized for
0 C and 0.45 V.
