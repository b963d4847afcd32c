Extracted column captured the wrong word at early codes
======================================================

What failed
-----------

The first drawn column failed its own trim search. The column bench on the extracted column at tt rejected
the die: codes 0 to 4 captured the wrong word and only code 5 read, with 214.9 mV. After a first fix the
search at tt chose code 5, but at ss_cold codes 0 to 4 still captured the wrong word, and code 5, the last
code whose read fits the cycle, left no code of guard.

Cause
-----

The read bit line ran on Metal2 beside the VSS track for the whole array and carried 17.5 fF of wiring,
11.8 fF of it to VSS, where the schematic had estimated 8 fF. The bit line therefore fell later against
the replica. The capture flop then missed its setup time, not the bit line its margin: in the read at code 3
at tt the weak stack had taken RBL down to 21 mV when SAE rose, but the sense output had only reached
about 0.35 V, and the master node had not fallen when the master closed, so its keeper restored it. The wiring on
the sense output (1.31 fF) was enough to decide the case. The same deck without that wiring captured at
code 3, and with a quarter of it did not.

Fix
---

The read bit line moved to Metal4, with one via stack on each shared cell edge, and its wiring fell to
9.9 fF. The sense output's spine was shortened by taking the master's SO gate contact on the near side of
its row (1.17 fF), and the clock and master-node spines were spaced further apart. With these changes the
column bench on the extracted column chooses code 5 at tt (222.5 mV) and at ss_cold (200.4 mV), where the
search now passes from code 4. The extracted column still needs two codes more than the schematic column
without estimated wire loads, whose search at tt passes from code 2 (read_margin bench), because the
capture flop's setup time with its wiring is a large part of the read.
