Replica bitline not restored between reads at code 6 at ss_cold (open)
======================================================================

What failed
-----------

The precharge has to bring RBLR back to the supply between two reads, because the replica's time to trip is
counted from a full RBLR. At ss_cold and trim code 6 it does not. In the periphery bench the read of row 15
follows the read of row 0 at 2 MHz, and RBLR stands at 328 mV of 450 mV when RWLR rises for the second read.
The replica then trips early, and SAE of the second read comes as it would at code 5.

.. list-table:: Reads at ss_cold, periphery bench with the trim pins at code 6, schematic
   :header-rows: 1

   * - Figure
     - First read (row 0)
     - Second read (row 15)
   * - RBLR when RWLR rises (mV)
     - 454
     - 328
   * - RWL rising to SAE rising (ns)
     - 188.1
     - 145.7
   * - CLK rising to PCHB falling (ns)
     - 423.2
     - 381.0
   * - CLK rising to RBLR back at half the supply (ns)
     - 480.6
     - 438.4

At code 5 the same reads give 143.7 and 143.4 ns from RWL to SAE, and RBLR is at 454 mV when RWLR rises for
both. The figures come from copies of the periphery deck at ss_cold on the schematics of the control, the
decoder and the re-sized replica (commit 7bd2ec4), with the internal nodes saved. The deck has no column, so
the read margin that the early SAE leaves was not measured.

Cause
-----

The precharge is on from PCHB falling until the set pulse of the next read raises PCHB, 24 ns after the next
rising edge. At code 6 PCHB falls 423 ns after the rising edge, which leaves about 100 ns, while the replica's
precharge PMOS (12/0.3 um) needs 137 ns to bring RBLR with the load of code 6 within 10 mV of the supply
(57 ns to half the supply). At code 5 PCHB falls 44 ns earlier and the same restore takes 100 ns, so RBLR is
full by the next edge.

The control's share from SAE rising to PCHB falling is 116 ns (26 ns to RWLEN low, 34 ns for the decoder to
drop RWLR, 56 ns for the read row copy and the PCHB driver). The last part holds the precharge off until RWL
has fallen, by the rule in the note on precharge and write-enable ordering. Its trail after RWL is two custom
stages, 45 ns at ss_cold and 1.1 ns at ff_hot. Gaining the 37 ns that code 6 needs at ss_cold would take those
stages five times faster, which would leave a trail of about 0.2 ns at ff_hot. Holding the precharge on later
into the next cycle would take away the lead of PCHB over RWL, which is 1.4 ns at ff_hot.

Status
------

Open. The fix belongs in the replica: a precharge that restores RBLR at the load of code 6 within about 100 ns
at ss_cold, or a replica whose code for a nominal ss die is 5 or lower. Neither the read_margin nor the
weak_read bench covers the case, since each read starts from its own operating point, and the whole-macro march
reads nominal cells, whose margin may hide the early SAE.
