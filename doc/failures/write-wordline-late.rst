Write wordline rising too late in the clock-high phase
=======================================================

What failed
-----------

The first control netlist started a write from a flop clocked by CLK, raised WE from the
flop output, and delayed WWLEN behind WE at its far end by one dlygate4sd3_1. The row
decoder used one nand3_1 per wordline. In the periphery testbench at sf_cold, WWL15 rose
only 24 ns before CLK fell, which leaves the cell no time to flip. At ss_cold WWLEN never
rose at all before CLK fell, so the write was lost.

.. list-table:: Write of row 15 at sf_cold, first netlist
   :header-rows: 1

   * - Step
     - Time after CLK rising (ns)
   * - write flop output
     - 27
   * - WE
     - 58
   * - delayed WE
     - 85
   * - WWLEN
     - 162
   * - WWL15
     - 226

Cause
-----

Near threshold the kit cells are slow at slow NMOS, and the stacked NMOS of a nand3 is
slowest of all (a nand3_1 and inv_4 took 77 ns at sf_cold). The four gates between WE and
WWL already gave more lead than a write-bitline flip needs, so the delay cell only added
time, and the flop added its clock-to-output delay before WE could rise.

Fix
---

The write request is taken from the input latches, which stay closed from the rising
edge until WE, WWLEN and RWLEN are low again, so it needs no flop. The delay cell was
removed, and the place for delay cells between WEF and the WWLEN gate is marked in the
netlist. The row gates are nand2_1 cells fed by a per-row nor2 select of active-low
predecode lines, and WWLEN is a nand2_1 of CLK and WEF.

.. list-table:: Write at sf_cold after the fix
   :header-rows: 1

   * - Figure
     - Value (ns)
   * - CLK rising to WE
     - 31
   * - WE to WWL
     - 91
   * - WWL high before CLK falls
     - 128

The lead of 91 ns is above the 60 ns budget for WE to WWL at sf_cold. It costs time for the
cell flip, which still has 128 ns before CLK falls.
