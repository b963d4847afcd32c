Control RTL misses its slack in the stock flow
==============================================

What failed
-----------

In attempt 1 the control RTL, taken through the stock OpenROAD flow for ihp-sg13g2 with kit cells, routed
without a violation but missed both slack rows. The clock was 0.9416 ns, which is the 500 ns cycle at ss_cold
scaled by the delay of a kit inverter with a fanout of four (0.1184 ns at ss, 1.08 V, 125 C against 62.87 ns
at ss_cold, simulated on the kit's transistor netlist). The worst setup slack was -1.416 ns at the slow Liberty
and -0.419 ns at the fast one, and the worst hold slack at the slow Liberty was -0.013 ns (flow bench, single
run, routed layout with OpenRCX extraction).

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

Attempt 2
---------

The predecode and the read and write requests were moved ahead of the latches, so that each latch drove PA,
PB or DQ with no gate after it (26 latches, 2 flops). Every latch was enabled by CLK low alone, and a mux ahead
of it fed the latch's own output back while the far-end returns were high, which keeps the netlist's function
at the pins without a gated clock. The clock tree lost its gated branches and its delay buffers.

The flow bench on commit 17ede65 (`signoff sim signoff/flusram.toml flow --corner tt -j 1`, 105 s wall, 2.4
CPU-min) gave no violation, a worst setup slack of -0.881 ns at the slow Liberty and -0.458 ns at the fast one,
and hold slacks of 0.166 ns and 0.179 ns. The fast figure was worse than in attempt 1. The loop from a latch
through its mux back to its own input is transparent while the latch is open, so the timer let every latch
borrow the whole low phase that it allows (0.44 ns) and started each output path that much later. With the
borrowing left out, the path from CLK falling to PB at the fast Liberty was a tree of two buffers (0.10 ns),
the latch (0.15 ns) and the output buffer (0.05 ns).

Attempt 3
---------

The held value was taken out of the loop. A flop at the rising edge keeps the value of each latch's input,
which is the latch's own value when it closes, and the mux passes that flop while the returns are high. The
requests lost their latches, because only the rising edge reads them, and the state takes them from the mux.
The design has 24 latches (PA, PB, DQ) and 28 flops, and its area grew from 2170 um2 to 3966 um2 (66% of the
core).

The flow bench on commit 8f9788d (113 s wall, 2.8 CPU-min) gave no violation, a worst setup slack of
-0.781 ns at the slow Liberty and -0.045 ns at the fast one, and hold slacks of 0.106 ns and 0.154 ns. A run
on commit 8e0a4c3, whose RTL differs only in how the address bits are selected, gave the same figures (118 s
wall, 2.9 CPU-min). The worst path at the fast Liberty runs from CLK falling through the two tree buffers
(0.13 ns), the latch (0.16 ns) and the output buffer (0.04 ns) to PA. At the slow Liberty the hold condition of
the data latches (WWLENF through an input buffer, two gates and a placement buffer to the mux) arrives 0.39 ns
after the latch opens, so DQ leaves 0.37 ns late, the most that the latch may borrow. Without any borrowing
the path to PA would still miss by 0.45 ns there.

Why the rows are out of reach
-----------------------------

PA, PB and DQ must change while CLK is low, once the last cycle's enables are down, because the row select
has to settle before the next rising edge. Every structure that keeps this function therefore has a path that
starts at CLK falling and ends at an output. With the output delay of a fifth of the period, that path has
0.3 of the period, 0.2825 ns at the 0.9416 ns clock, and with the 5% derate its cells may take at most
0.269 ns. Under the clock rule that time is 150 ns at ss_cold scaled by the kit inverter, 2.39 of its delays
with a fanout of four, or 2.27 after the derate.

At the slow Liberty the kit's latches alone take longer, before any clock or output buffer. At the smallest
input slew and load of their tables, sg13g2_dllrq_1 takes 0.366 ns from GATE_N to a rising Q and 0.286 ns to a
falling Q, and sg13g2_dlhq_1 0.273 ns and 0.292 ns from GATE, which are 2.3 to 3.1 of the inverter's delays.
flow_slack_slow therefore cannot be met by any RTL that keeps the latches' function at the pins with the
kit's latches. Only a gate with CLK as a data input could be faster, which would put the clock into the data
path and leave each output open to a hazard at every rising edge.

At the fast Liberty the same latch takes 0.168 ns to a rising Q at its smallest slew and load, and the
fastest output buffer 0.041 ns, which leaves 0.061 ns for the clock tree. The flow's tree has a root buffer
and, for 24 latches and 28 flops under the Liberty's fanout limit of 8, a level of leaf buffers below it, and
two of the kit's buffers take at least 0.086 ns to a falling edge at the smallest entries of their tables. A
rising output thus misses by at least 25 ps before the routed loads are counted, and it missed by 45 ps in
attempt 3. Without the flow's output buffers the tree and latch of attempt 3 (0.29 ns) would still miss.

These figures assume the stock flow's clock tree and port buffers, the clock period rule, the 5% derate and
the 20% input and output delays, none of which was changed.

Fix
---

Open, out of reach with this clock rule (analysis above). Attempt 1 had also tried another clock tree setting
by hand: a run of the same script at a 0.941 ns clock, with `-no_insertion_delay` for the tree builder and a
placement density of 0.5, gave -1.287 ns and -0.364 ns of setup slack and -0.237 ns of hold slack at the slow
Liberty. The RTL keeps the structure of attempt 3, which gives the best figures of the three attempts
(-0.781 ns and -0.045 ns), and its function at the pins is the netlist's (logic bench, 0 failures and 0 unknown
outputs).
