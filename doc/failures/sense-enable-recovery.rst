Sense-enable still high at the next read at ss_cold
===================================================

What failed
-----------

A read may start only once SAE of the previous read is low, because the columns capture on the rising edge of
SAE and the replica bitline must be restored first. With the first custom control and the first replica, SAE
fell 744 ns after the rising edge of its read at ss_cold, so a read that followed a read at 2 MHz found SAE
still high and was refused. The data output then kept the previous word. Writes and reads that followed a write
or a deselected cycle were not affected.

In the periphery bench at ss_cold the read of row 15 after the read of row 0 raised no wordline
(sequence_ok = 0). The whole-macro march at ss_cold read every second row of each block and returned the
previous word for the others (runs/march-ss_cold.rst, attempt 2).

Cause
-----

The restore of the sense-enable path after the precharge returned was not in the cycle budget, and at ss_cold
it took 316 ns. Most of it was in the replica's SAE driver. Its first stage was pulled up by a PMOS of
0.15/0.3 um that drove the gates of the 6 um output PMOS, and SAE was pulled down by a single 0.6 um NMOS
against the capture clocks of 16 columns. The detector also had to wait for RBLR to pass its trip point again.

Fix
---

The replica now clears the detector, its inverted output and SAE directly from the precharge. When PCHB falls,
an inverter of PCHB turns on a pull-down on the detector output and a 2 um pull-down on SAE, and a PMOS on PCHB
pulls the first driver stage high, so SAE no longer waits for RBLR. The control is unchanged. Its share, from
SAE rising to PCHB falling, is 116 ns (26 ns to RWLEN low, 34 ns for the decoder to drop RWLR, 56 ns for the
read row copy and the PCHB driver).

.. list-table:: Read of row 0 at ss_cold with trim code 5, periphery bench, schematic
   :header-rows: 1

   * - Edge
     - Time after CLK rising (ns)
     - Block
   * - RWLEN rising
     - 33
     - control
   * - RWLR rising
     - 109
     - decoder
   * - RWL rising
     - 119
     - decoder
   * - SAE rising
     - 263
     - replica
   * - RWLEN falling
     - 289
     - control
   * - RWLR falling
     - 323
     - decoder
   * - PCHB falling
     - 379
     - control
   * - detector output falling
     - 401
     - replica
   * - SAE falling
     - 408
     - replica
   * - RBLR back at half the supply
     - 418
     - replica

The edges come from the periphery bench at ss_cold on the schematics of the control, the decoder and the
re-sized replica (commit 7bd2ec4), with the internal nodes saved in a copy of the deck. The bench itself
prints read_recovery_ns = 407.5 and sequence_ok = 1 there, and every read of the bench raises its wordline.

Status
------

Fixed. At code 5, the latest code that the trim search now accepts, SAE is low 39 ns before the next rising
edge at ss_cold on the extracted replica of commit 7383252, whose SAE clear no longer waits for detb. At
code 6 it falls after the next edge, and the search rejects a die that would need it (see the note on the
replica bitline restore between reads).

The release of SAE also sets when the macro decks at tt pass the end of the supply ramp. This bench does not
show whether the faster release clears the stop there, and the note on the whole-macro transient stopped by the
solver keeps that case.
