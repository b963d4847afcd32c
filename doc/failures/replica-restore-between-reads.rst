Replica bitline not restored between reads at ss_cold
=====================================================

What failed
-----------

The precharge has to bring RBLR back to the supply between two reads, because the replica's time to trip is
counted from a full RBLR. On the extracted replica of commit 6ba4b3f it did not at ss_cold, at code 6 and at
code 5 as well. In a copy of the periphery deck that reads on every cycle, the first read starts from a
replica bitline restored during the write before it, and every later read starts lower and fires SAE early.

.. list-table:: Back-to-back reads at ss_cold, copy of the periphery deck, schematic control and decoder, extracted replica of commit 6ba4b3f
   :header-rows: 1

   * - Figure
     - Code 5
     - Code 6
   * - RBLR when RWLR rises, first read (mV)
     - 454
     - 453
   * - RBLR when RWLR rises, later reads (mV)
     - 411 to 434
     - 276 to 375
   * - RWLR rising to SAE rising, first read (ns)
     - 183.5
     - 233.5
   * - RWLR rising to SAE rising, later reads (ns)
     - 171 to 178
     - 161 to 203
   * - CLK rising to SAE low, first read (ns)
     - 452.6
     - 502.6

At code 6 SAE of the first read was still high at the next rising edge, so the read after it started 37 ns
late as well.

Cause
-----

The replica's precharge PMOS (12/0.3 um) is on only while PCHB is low, from 116 ns after SAE rises until the
set pulse of the next read raises PCHB, 24 ns after the next rising edge. That left 109 ns at code 5 and 59 ns
at code 6, while the PMOS needed 114 ns at code 5 and 153 ns at code 6 to bring RBLR within 10 mV of the
supply. The clear path then took 38 ns from PCHB falling to SAE low, because SAE fell only once detb had risen
through a 0.5 um pchbb inverter and a 0.5 um detector clear.

Fix
---

- A second precharge PMOS (18/0.3 um, xpre_late) is gated by pgl, which follows PCHB through pchbb and one more
  inverter. It restores RBLR alongside xpre and stays on for a few ns after the next PCHB rise, which at
  ss_cold still lies 90 ns ahead of RWLR.
- The pchbb inverter is 3 and 1 um wide, the detector clear 2 um, and the SAE clear 6 um, which outdrives the
  14 um output PMOS, so SAE no longer waits for detb.
- The trim capacitors are 15% larger, so that a nominal die at every corner first passes at code 4 and
  chooses code 5 (the trim population record). This moved code 5 to 182 ns in the replica bench at ss_cold.

.. list-table:: The same deck on the replica of commit 7383252, extracted
   :header-rows: 1

   * - Figure
     - Code 5
     - Code 6
   * - RBLR when RWLR rises, first read (mV)
     - 454.7
     - 453.5
   * - RBLR when RWLR rises, later reads (mV)
     - 452.5 to 452.6
     - 432.9 to 433.8
   * - RWLR rising to SAE rising, first and later reads (ns)
     - 205.6, 204.8 to 205.0
     - 264.2, 254.8 to 255.4
   * - PCHB falling to SAE low (ns)
     - 23.8
     - 23.8
   * - CLK rising to SAE low (ns)
     - 460.1 to 460.7
     - 519.2
   * - CLK rising to RWLR, later reads (ns)
     - 115.4 to 115.5
     - 164.6, 204.9, 245.4, then no read

At code 5 RBLR is within 10 mV of the supply 80 ns after PCHB falls. The periphery bench itself, which reads
row 15 right after row 0 at code 5, prints rblr_short_mv = 2.24 and repeat_sae_pct = -0.37 at ss_cold on the
same commit. With trim capacitors 4% larger than drawn (187.5 ns in the replica bench) the later reads start
5 mV short and on time, and with 8% (192.8 ns) 9 mV short and 0.8 ns late.

Code 6 cannot complete a read cycle at 2 MHz at ss_cold with the present control, whatever the replica does.
The control takes 115 ns from CLK to RWLR and 116 ns from SAE to PCHB falling, and a read starts on time only
if SAE is low about 35 ns before its rising edge. That leaves about 210 ns from RWLR to SAE in the periphery
bench, against 264 ns at code 6 there.

Status
------

Fixed for codes 0 to 5, which the trim search now accepts (its last code is 5). Codes 6 and 7
serve slower clocks only, and the search rejects a die whose guard code would be one of them. The share of
rejected dies is in the trim population record. A shorter path from SAE to PCHB falling in the control would
let code 6 complete, at about 1 ns of that path for each ns of RWLR to SAE.
