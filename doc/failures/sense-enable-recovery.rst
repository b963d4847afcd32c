Sense-enable still high at the next read at ss_cold (open)
==========================================================

What failed
-----------

A read may start only once SAE of the previous read is low, because the columns capture on the rising edge of
SAE and the replica bitline must be restored first. At ss_cold SAE falls 744 ns after the rising edge of its
read, so a read that follows a read at 2 MHz finds SAE still high and is refused. The data output then keeps
the previous word. Writes and reads that follow a write or a deselected cycle are not affected.

In the periphery bench at ss_cold the read of row 15 after the read of row 0 raised no wordline
(sequence_ok = 0). The whole-macro march at ss_cold read every second row of each block and returned the
previous word for the others (runs/march-ss_cold.rst, attempt 2).

.. list-table:: Read of row 0 at ss_cold with trim code 5, periphery bench, schematic
   :header-rows: 1

   * - Edge
     - Time after CLK rising (ns)
     - Block
   * - RWLEN rising
     - 33
     - control
   * - RWL and RWLR rising
     - 117
     - decoder
   * - SAE rising
     - 304
     - replica
   * - RWLEN falling
     - 338
     - control
   * - RWLR falling
     - 381
     - decoder
   * - PCHB falling
     - 427
     - control
   * - RBLR back at half the supply
     - 473
     - replica
   * - detector output falling
     - 511
     - replica
   * - inverted detector output rising
     - 618
     - replica
   * - SAE falling
     - 744
     - replica

Cause
-----

The restore of the sense-enable path after the precharge returns is not in the cycle budget, and at ss_cold it
takes 316 ns. Most of it is in the SAE driver of the replica: its first stage is pulled up by a PMOS of
0.15/0.3 um that drives the gates of the 6 um output PMOS, and SAE is pulled down by a single 0.6 um NMOS against
the capture clocks of 16 columns. RWLR to SAE at code 5 also takes 187 ns against the 100 ns of the budget, so
the read leaves less of the cycle for the restore than was planned.

The control's own part, from SAE rising to PCHB falling, is 123 ns (33 ns to RWLEN low, 44 ns for the decoder to
drop RWLR, 46 ns for the read row copy and the PCHB driver).

Status
------

Not fixed. The fix belongs in the replica's SAE driver: a release path sized for the load of 16 columns, so that
SAE is low within about 150 ns of PCHB falling at ss_cold. From the edges above the macro reads back to back at
ss_cold only with a clock period of at least about 750 ns. Until the replica changes, the periphery bench at
ss_cold prints sequence_ok = 0 and read_recovery_ns, the time from CLK rising to SAE falling.

The same slow release sets when SAE falls after the precharge comes on during power-up, which at tt lands at the
end of the supply ramp and stops the macro decks there (see the note on whole-macro transient stops).
