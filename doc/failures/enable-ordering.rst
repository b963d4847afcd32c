Precharge and write-enable ordering at the end of a cycle
=========================================================

What failed
-----------

PCHB must be high from before RWL rises until after RWL falls, and WE must stay high until
WWL has fallen. In the first control netlist PCHB was OR(read flop, RWLENF) through a
nor2_1 and an inv_2, and WE fell two stages after WWLENF. In the periphery testbench at
tt, PCHB fell 0.9 ns after RWL0 and WE fell 3.2 ns after WWL15.

Cause
-----

Both were races of two stages against two. RWLENF reaches RWL through the row gate and
driver, and reached PCHB through the nor2 and inverter. WWLENF reached WE through the
o21ai and driver, against the row gate and driver on the WWL side. A corner with a
different ratio of NMOS to PMOS strength could reverse either order.

Fix
---

The read flop is a dfrbp_2, whose Q_N leads Q by one stage. Q_N drives RWLEN through an
inv_4 and PCHB through a nand2_2, so PCHB rises two stages ahead of RWL. The other nand2_2
input is RWLENF through a buf_1 and an inv_1, so PCHB falls three stages after RWLENF
against two for RWL. WE is held by WWLENF through a buf_1, so it falls four stages after
WWLENF against two for WWL.

.. list-table:: Margins after the fix (ns)
   :header-rows: 1

   * - Figure
     - tt
     - sf_cold
     - ff_hot
     - fs_hot
   * - PCHB rising before RWL
     - 5.5
     - 35.3
     - 1.0
     - 2.0
   * - PCHB falling after RWL
     - 3.7
     - 29.4
     - 0.6
     - 1.1
   * - WE falling after WWL
     - 5.5
     - 17.7
     - 1.4
     - 2.8
