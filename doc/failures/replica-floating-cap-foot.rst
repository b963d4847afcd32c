Replica load not switched off cleanly
=====================================

What failed
-----------

In the first replica the unused trim capacitors had a floating foot behind an off NMOS switch. The replica
bench at tt gave a sense delay of 19.4 ns at code 0, longer than the 13.0 ns of code 1, and the delays of
the other codes depended on the code run before them.

Cause
-----

The fall of RBLR during a read drove each floating foot about 0.3 V below VSS through its own capacitor. The
off switch then conducted backwards, with its gate 0.3 V above its new source, and connected part of every
unused capacitor to RBLR. How much depended on where the foot had been left by the previous read.

Fix
---

An unused capacitor has its foot tied to RBLR by a minimum PMOS whose gate is the same thermometer line, so
both plates move together and the capacitor carries no charge. The switch to VSS stays at the foot, where its
gate sees the full supply. After the fix the sense delay rises monotonically with the code at tt and ss_cold
(replica bench).
