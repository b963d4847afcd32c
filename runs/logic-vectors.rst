Vector list on the control RTL and its netlist
==============================================

One vector list of pin operations (tests/cases/vectors.txt) runs on the control RTL inside the model in Icarus
Verilog 13, with the model's tt delays closing the self-timed returns, and on the schematic control and row
decoder in ngspice at tt, with the extracted replica, the two cells of column 0 and the loads of the periphery
bench. The pins reach the transistors through 2 kohm with 2 ns edges. The order of the edges of WE, WWLEN,
RWLEN, PCHB, SAE, RWLR and every wordline is taken in each clock cycle, on transistors at half the supply, and
the two orders must agree. Edges that the model makes at the same instant form one step, in which the
transistors may take any order.

Run
---

`make vectors` on commit f9ca3ed, which runs `signoff sim benches/vectors.toml vectors --corner tt -j 1`. The
whole target took 185 s of wall time and 3.1 CPU-min, nearly all of it in one ngspice run of 9.5 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - cycles compared
     - 17 (6 writes, 8 reads, 2 deselected, 1 held in reset)
   * - edges compared, transistors
     - 116
   * - steps of the model with more than one edge
     - 24
   * - failures of the RTL run (an unknown edge, a line not low at the first rising edge)
     - 0
   * - cycles whose orders disagree
     - 0

Every read gave the same order, and so did every write:

.. list-table:: Orders (transistor times in ns after CLK at half the supply, cycle 3 and cycle 1)
   :header-rows: 1

   * - Cycle
     - Model
     - Transistors
   * - read of row 15
     - (RWLEN+ PCHB+) (RWLR+ RWL15+) SAE+ RWLEN- (RWLR- RWL15-) PCHB- SAE-
     - PCHB+ 5.9, RWLEN+ 6.9, RWLR+ 11.0, RWL15+ 11.2, SAE+ 28.2, RWLEN- 33.0, RWLR- 35.9, RWL15- 36.0,
       PCHB- 39.4, SAE- 43.9
   * - write of row 15
     - WE+ WWLEN+ WWL15+ WWLEN- WWL15- WE-
     - WE+ 5.5, WWLEN+ 9.7, WWL15+ 14.0, WWLEN- 29.2, WWL15- 32.7, WE- 37.2

The deselected cycles (both with WEN low) and the cycle whose rising edge came while RSTN was low raised no
edge in either run. The list holds no cycle cut by RSTN, because the order of its edges depends
on when RSTN arrives against the enables.

To see that the comparison catches a wrong order, a copy of the RTL with PCHB as the read state alone (so that
it falls with RWLEN instead of after the read row copy) was run in Icarus and compared with the waveforms of
the run above, outside the bench. All 8 reads disagreed, each with PCHB- ahead of the wordline's fall.
