Average supply current over its limit with a real checkerboard
==============================================================

What failed
-----------

The active bench called macro::checkerboard with the row parity as its inverse flag. The two cancelled, so the
bench wrote 0xAAAA to rows 0 to 8 over the power-up state, D and Q never changed, and only about half of the
written bits flipped. Once the bench started the array from the checkerboard and, for each of the 16 rows,
wrote the inverse word and read the row back, every written bit flipped and every output changed on every read.
The macro then drew 2.0677 uA at tt with code 5 against the 2 uA limit (signoff sim of the active bench at tt
on commit 4f339c0, extracted column and replica). The capture path that the note "Data output late at ss_cold
on a mismatched die" describes first raised this to 2.0921 uA (active bench on the extraction of commit
aed1d1f, replica unchanged).

Cause
-----

A write and a read together took about 2.07 pC. A deck of the same pattern at tt, with one supply meter for
each block over four write and read pairs (rows 0 to 3, layouts of commit aed1d1f), put 0.84 pC of each pair in
the control, 0.65 pC in the replica, 0.49 pC in the sixteen columns and 0.08 pC in the row decoder. Leakage
was about 25 nA in all. The replica's share is mostly RBLR, which carries about 1 pF at code 5. At tt the
detector trips only when RBLR is near 0.1 V, and the sixteen stacks then pulled RBLR on to within a few mV of
ground until RWLR fell, so the precharge restored the whole supply on every read. In the control, the data
latch enables swing sixteen latches' clocked gates on every cycle, writes and reads alike.

Fix
---

The replica stacks' storage gates now sit on a node driven by a small inverter from the detector output, so the
stacks stop as soon as det rises and RBLR is left near 0.08 V at tt. RWLR to SAE is unchanged, since the stacks
are on until the detector has tripped. The clocked devices of the sixteen data latches are 0.4 um (PMOS) and
0.2 um (NMOS) wide instead of 1 and 0.5 um, and the data latch enable is scaled to them. The capture path
after SAE was narrowed again, to widths that still finish it well inside the cycle at ss_cold.

.. list-table:: Active bench at tt, code 5
   :header-rows: 1

   * - Step
     - Average supply current (uA)
     - Netlist
   * - real checkerboard, before any change
     - 2.0677
     - commit 4f339c0, drawn column and replica
   * - capture path, first widths
     - 2.0921
     - drawn column of commit aed1d1f
   * - and the stacks stopped by the detector
     - 2.0406
     - the same, replica extraction edited
   * - and data latch clock devices of 0.5 and 0.3 um
     - 2.0021
     - the same, control schematic edited
   * - final widths, drawn column and replica
     - 1.9834
     - signoff sim on the design of commit 005bbd4

Tried and not kept
------------------

- The stacks stopped by SAE instead of det. RBLR had already fallen to about 40 mV when SAE rose at tt, so the
  replica saved 24 fC a read, 0.035 pC a pair in the deck with supply meters.
- The replica at three quarters: twelve stacks on RBLR (four left on RWLR as dummies) and trim capacitors and
  precharge scaled to three quarters. RBLR's own junctions, wire and detector do not scale, so code 0 took
  relatively longer, and the step from code 0 to code 1 fell to 1.19 to 1.28 at tt in the replica bench, below
  the 1.3 of replica_step_min. Keeping the steps would have moved every code later, and code 5 past the 190 ns
  that back-to-back reads allow at ss_cold.
