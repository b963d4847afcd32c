Precharge and write-enable ordering at the ends of a cycle
==========================================================

PCHB must be high from before RWL rises until after RWL has fallen, and WE must be high from before WWL rises
until after WWL has fallen. The write bitline must also be pulled low before WWL rises, so that the addressed
cell never sees the previous word.

What failed
-----------

In the first control netlist, built from kit cells, PCHB was OR(read flop, RWLENF) through a nor2_1 and an inv_2,
and WE fell two stages after WWLENF. In the periphery testbench at tt, PCHB fell 0.9 ns after RWL0 and WE fell
3.2 ns after WWL15.

In the first cut of the custom control, PCHB was a nand2 of the read latch's complement and the read row copy.
PCHB then rose two custom stages after the read latch, and RWLEN also rose two custom stages after it, so the
lead of PCHB over RWL came from the kit row gate and driver alone. At ff_hot, where the kit cells are as fast as
the custom gates, PCHB rose 0.15 ns before RWL.

Cause
-----

Both were races of equal stage counts whose outcome depended on the ratio of kit-cell delay to custom-gate delay,
which changes by a factor of four between ss_cold and ff_hot.

Fix
---

Each enable is set early and released late by construction:

- PCHB is a nand3 of the read set pulse, the read latch's complement and the inverted read row copy. The set pulse
  falls one stage after CLK, so PCHB rises at the second stage, while RWL follows at the fourth custom stage and
  two kit stages.
- The read row copy is a row gate and wordline driver of the decoder with the gate load of a read wordline,
  driven from RWLENF. PCHB falls only after the copy has fallen, so the precharge returns after every RWL.
- WE is a nand3 of the write set pulse, the write latch's complement and the inverted write row copy. WWLEN waits
  for WE at its far end, so WE leads WWL by two custom stages and the kit row path, and WE falls only after the
  write row copy.

.. list-table:: Margins of the custom control (ns), periphery bench, schematic
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - PCHB rising before RWL (pchb_lead_ns)
     - 5.6
     - 95.2
     - 1.4
     - 27.5
     - 2.3
   * - PCHB falling after RWL (pchb_trail_ns)
     - 3.3
     - 45.3
     - 1.1
     - 14.5
     - 1.6
   * - WE falling after WWL (we_trail_ns)
     - 4.5
     - 58.6
     - 1.5
     - 19.0
     - 2.3
   * - Write bitline at a tenth of the supply before WWL at half (bitline_lead_ns)
     - 4.0
     - 89.4
     - 0.7
     - 20.7
     - 1.8

The figures come from `signoff sim signoff/flusram.toml periphery --corner C` on the control and decoder of
commit 1040843, each edge taken at half the supply, as the worst of the cycles of the bench. The margins are
thinnest at ff_hot, where the kit row path is fastest against the custom gates.
