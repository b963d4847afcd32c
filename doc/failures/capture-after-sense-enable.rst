Data output late at ss_cold on a mismatched die
===============================================

What failed
-----------

At ss_cold the whole macro returned wrong words on every die that carried the kit's mismatch. The mismatch_read
bench presets the array with the worst leakage pattern for each selected bit, reads rows 0 and 15, writes their
inverses and reads them again, with Q sampled 2 ns before the next rising edge. On mismatch seeds 1 to 4, each
trimmed to code 5 by its own search, 2, 1, 2 and 2 of the four reads returned a wrong word. One output bit of
seed 1 crossed half supply only 964.1 ns after its clock edge, in the cycle after its read. SAE itself rose at
most 357.6 ns after CLK (signoff sim of the mismatch_read bench at ss_cold on commit ed92c8b, extracted column
and replica). The march at ss_cold runs without mismatch, so no row had seen the case.

Cause
-----

The time went after SAE, in the column's capture slave, its reset NAND and the Q driver. The slave's PMOS and
the NAND's PMOS were at l = 0.13 um, where a PMOS carries less than half the current of one at 0.3 um at
ss_cold, and the NAND's PMOS (0.3 um wide) and its two series NMOS (0.15 um wide) drove the 2.25 um of gate of
the Q driver. The path from SAE to Q took about 116 ns at ss_cold on a nominal die (sae_q of the model bench on
commit cc17748), and the narrow, short devices spread it by tens of ns on a mismatched die, while CLK to SAE
leaves only about 140 ns of the cycle. Q therefore settled after the sampling point, in one case only in the
following cycle. No trim code helps, since the time is spent after SAE.

Fix
---

Every PMOS after SAE is now at l = 0.3 um and none of the devices is at the minimum area: slave PMOS 0.6/0.3 um,
slave NMOS 0.3/0.25 um, NAND PMOS 0.6/0.3 um and NMOS 0.4/0.25 um, local clock NMOS 0.4/0.25 um, and a smaller
Q driver (PMOS 0.8/0.3 um, NMOS 0.4/0.3 um) that loads SB less. The widths were held down, because SAE swings
these gates in all sixteen columns on every read, which counts against the average supply current. The column
layout was redrawn with the new sizes.

.. list-table:: mismatch_read bench at ss_cold, seeds 1 to 4, extracted column and replica
   :header-rows: 1

   * - Design
     - Wrong words
     - Latest CLK to Q (ns)
     - Latest SAE (ns)
     - Run
   * - before
     - 2, 1, 2, 2
     - 964.1
     - 357.6
     - signoff sim, commit ed92c8b
   * - after
     - 0, 0, 0, 0
     - 417.2
     - 353.0
     - CI run of commit 8b0040d

SAE to Q on a nominal die at ss_cold is now 44.4 ns (sae_q of the model bench in the same CI run). A nominal
ff die now first passes at code 4 in the trim search and takes code 5, where it took code 4 before. The likely
cause is the slave's input PMOS, which loads the master node M, whose fall sets the capture's setup time, with
0.18 um2 of gate against 0.065 um2 before. No run isolated it. Every row still holds at ff_hot, where the read
margin is 243.5 mV at code 5.
