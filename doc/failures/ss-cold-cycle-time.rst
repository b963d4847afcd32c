Periphery too slow for a 2 MHz cycle at ss_cold
===============================================

What failed
-----------

With the control logic and row decoder built from kit cells, no cycle fitted in 500 ns at ss_cold (ss, 0.45 V,
0 C). In the periphery testbench at 2 MHz the write of row 15 never raised WWL15 before CLK fell, the input
latches had not reopened by the next rising edge, and the read of row 0 that followed started neither RWL0 nor
RWLR. With a 2 us period every step completed: CLK to WWL took 454 ns, CLK to RWL 342 ns, and CLK falling to the
next row select after a write 1002 ns.

Cause
-----

Every gate was a kit standard cell, whose NMOS sits at the minimum length, where the reverse short channel effect
makes it weakest. A kit inverter with a fanout of 4 took 1.65 ns at tt and 37 ns at ss_cold (22.5 times), and
loaded stages took 40 to 100 ns each at ss_cold.

Fix
---

Every timing path outside the row decoder and the wordline drivers is now a custom gate with both devices at
l = 0.3 um: the input latches, the 2+2 predecode, the cycle state, the write timer and the enable drivers. The
decoder keeps one kit select gate per row, which settles while the previous wordline falls, and two kit stages
(row gate and driver) on each wordline. The address latches open once WWLEN and RWLEN are low at their far ends,
and the data latches wait for WE as well.

.. list-table:: ss_cold, trim code 5, periphery bench, schematic (ns)
   :header-rows: 1

   * - Path
     - Budget
     - Measured
   * - CLK rising to RWLEN
     - 40
     - 33
   * - CLK rising to WE
     - 40
     - 24
   * - WE to WWLEN
     - 20
     - 23
   * - Enable to wordline rising, kit row gate and driver
     - 120
     - 86 (RWL), 91 (WWL)
   * - RWL rising to SAE rising, replica at code 5
     - 100
     - 144
   * - SAE rising to RWLEN low
     - 30
     - 26
   * - WWL rising to WWLEN falling, write timer
     - 60
     - 102
   * - WWLEN falling to WWL low
     - 120
     - 53
   * - WWL low to WE low
     - 20
     - 59
   * - Address latches open to the next select settled
     - 150
     - 80 to 94
   * - CLK rising to RWL (clk_rwl_ns)
     - 160
     - 119.0
   * - CLK rising to WWL (clk_wwl_ns)
     - 180
     - 137.8
   * - Write: CLK rising to WE low (clk_we_low_ns)
     - 410
     - 351.5
   * - Write: CLK rising to the next select and data settled (write_cycle_ns)
     - 420
     - 397.9
   * - Read: CLK rising to the next select settled (read_cycle_ns)
     - 440
     - 407.9
   * - Read: CLK rising to SAE low (read_recovery_ns)
     - 500
     - 407.5

Edges are taken at half the supply, and a select counts as settled at nine tenths of it. The totals come from
the periphery bench at ss_cold on the schematics of the control, the decoder and the re-sized replica
(commit 7bd2ec4), and the single paths from a copy of the same deck that saved the internal nodes, as the worst
of the bench's cycles. The write timer is kept longer than its budget line, since it gives the cell 3.9 times
its flip time with the wordline high, and the write still ends within its total. WE falls two custom stages
after the write row copy, which keeps it high until WWL is down at every corner (1.5 ns after WWL at ff_hot),
so the line from WWL low to WE low also exceeds its budget while the total fits.

Status
------

Both cycles fit at ss_cold at code 5. The read misses its RWL-to-SAE line by 44 ns, which lies in the replica,
but the control and the decoder take less than their lines, so the read still ends within its 440 ns. A read
that follows a read is accepted, since SAE is now low before the next rising edge (see the note on sense-enable
recovery).

Code 6 does not complete a read cycle in 500 ns at ss_cold, and the trim search now rejects a die that would
need it. Its trim capacitors were made 15% larger so that a nominal ss die chooses code 5 (see the note on the
replica bitline restore between reads). On the extracted replica of commit 7383252 the periphery bench at
code 5 gives 320.9 ns from CLK to SAE and a read cycle of 465.5 ns, over the 440 ns total but 39 ns ahead of
the next rising edge, with the read that follows a read starting on time.
