Model's replica term taken from the column deck
===============================================

What failed
-----------

The first model bench took RWLR to SAE at every code from the column deck of the trim procedure and fitted a
line to it against the trim capacitance. At ss_cold the model then put CLK to Q 7.9% below the transistors at
code 5 (410.7 against 445.9 ns) and 4.8% below at code 7. The row was still met, but one term carried almost
the whole error. RWLR to SAE was 41.6 ns in the model and 65.9 ns on the transistors at code 0, while CLK to
RWLR agreed within 0.3 ns and SAE to Q within 10 ns.

Cause
-----

The column deck drives RWLR from a source through 1 kOhm with a 2 ns edge, and its copies of the other
columns' capture clocks carry no SAE wiring, 4.25 fF for each of fourteen columns. In the macro RWLR comes from
the decoder's kit row gate and driver, 86 ns behind RWLEN at ss_cold, and the replica's read stacks carry far
less current while RWLR is still rising. Both effects delay SAE by a nearly fixed time, 28 ns at ss_cold
and 1.2 ns at tt.

Fix
---

The column deck now gives only the slope of RWLR to SAE against the trim capacitance, from codes 0 and 7. The
level is the read of the periphery bench at the chosen code, which has the decoder, the replica and the whole
SAE load. The error at ss_cold fell to 2.0% at code 5 and 0.6% at code 7 (run named in Macro model and
control logic, Model bench).

Status
------

Fixed in the model bench. SAE to Q still comes from the column deck, whose output drives a kit inverter
instead of the 5 fF of the specification and whose stored 0 never moves Q, so it gives the rising edge alone.
It is 0.7 ns short of the transistors at tt and 5 ns at ss_cold, and the falling edge at ss_cold is another
4.8 ns slower. A load on Q of the column deck as in the specification would remove most of this.
