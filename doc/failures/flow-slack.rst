Control RTL misses its slack in the stock flow
==============================================

What failed
-----------

The control RTL, taken through the stock OpenROAD flow for ihp-sg13g2 with kit cells, routed without a
violation but missed both slack rows. The clock was 0.9416 ns, which is the 500 ns cycle at ss_cold scaled by
the delay of a kit inverter with a fanout of four (0.1184 ns at ss, 1.08 V, 125 C against 62.87 ns at ss_cold,
simulated on the kit's transistor netlist). The worst setup slack was -1.416 ns at the slow Liberty and
-0.419 ns at the fast one, and the worst hold slack at the slow Liberty was -0.013 ns (flow bench, single run,
routed layout with OpenRCX extraction).

Cause
-----

The input latches are transparent only while CLK is low. The address, data, CEN and WEN therefore reach the
predecode outputs, DQ and the cycle state's flops in half a period, which is 0.47 ns at the scaled clock (250 ns
at ss_cold). With ideal clocks after placement, the path from an address latch through its predecode gate and
output buffer to PB already missed by 0.31 ns at the slow Liberty. The latch alone takes 0.31 ns, 2.6 times the
inverter's delay.

The latch enables are CLK gated with WWLENF and RWLENF, and for the data latches with WEF as well, so the flow
builds them as clock trees behind the gates. At the slow Liberty the address latches opened 1.09 ns after CLK fell:
two buffers ahead of the gate, the gate, two delay buffers that the tree builder added to balance the latches
against the state flops, and a tree of two levels. All of that latency counts against the outputs. At the fast
Liberty the same path arrived 0.70 ns after CLK fell, against the 0.28 ns that the half period less the output
delay leaves. The hold miss is on D into its latch, which closes 0.56 ns after CLK rises. The flow did not repair
it, because a delay there would lengthen a path that already missed setup.

Near threshold the kit cells are the slow part, since their devices sit at the minimum length. The ratio that
sets the clock is a kit gate's, so the flow's cells are held to the same speed as the kit-cell control that could
not finish a cycle at ss_cold (see the note on the periphery at ss_cold), and not to the custom gates at
l = 0.3 um that replaced it.

Fix
---

Open. Another clock tree setting moves the figures only a little. A by-hand run of the same script at a
0.941 ns clock, with `-no_insertion_delay` for the tree builder and a placement density of 0.5, gave -1.287 ns
and -0.364 ns of setup slack and -0.237 ns of hold slack at the slow Liberty. Meeting the rows needs a change to
the RTL. Its paths from the input latches must not have to end within the low phase of CLK, since they miss it
even with ideal clocks, and its latch enables need less latency than a gated clock tree gives them.
