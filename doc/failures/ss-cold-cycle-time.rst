Periphery too slow for a 2 MHz cycle at ss_cold (open)
=======================================================

What failed
-----------

At ss_cold (ss, 0.45 V, 0 C) the control logic and row decoder cannot complete a cycle in
500 ns. In the periphery testbench at 2 MHz the write of row 15 never raises WWL15 before
CLK falls, the input latches have not reopened by the next rising edge, and the read of
row 0 that follows starts neither RWL0 nor RWLR. The same netlists pass the testbench at
ss_cold with a 2 us clock period, and at 2 MHz at tt, sf_cold, ff_hot and fs_hot.

Cause
-----

Every gate is a kit standard cell, whose NMOS sits at the minimum length, where the
reverse short channel effect makes it weakest. A kit inverter with a fanout of 4 takes
1.65 ns at tt and 37 ns at ss_cold (22.5 times), and a dlygate4sd3_1 takes 6.0 ns and
99 ns (16.5 times). Loaded stages in the periphery take 40 to 100 ns each at ss_cold,
so a 250 ns clock phase holds three to five of them.

.. list-table:: Periphery at ss_cold with a 2 us period
   :header-rows: 1

   * - Path
     - Time (ns)
     - Available at 2 MHz (ns)
   * - CLK rising to WWL, write
     - 454
     - 250, less the cell flip
   * - CLK falling to the input latches open, after a write
     - 481
     - 250
   * - CLK falling to the next row select, after a write
     - 1002
     - 250 plus the decode time of the next cycle
   * - CLK rising to RWL, read
     - 342
     - 60 in the ss_cold read budget

Status
------

Not fixed. Sizing cannot recover a factor of two to four. A fix needs a change of
architecture, for example one of these:

- faster gates on the critical paths, such as custom gates with NMOS near L = 0.35 um,
  which carry about seven times the current of the kit's 0.13 um NMOS at ss and 0 C
- write bitlines driven from the latched data during the low phase, so that the high
  phase holds only the four stages from CLK to WWL
- fewer stages between the end of a cycle and the next decode, which the rule that the
  latches open only after WE, WWLEN and RWLEN have fallen makes hard
