Control RTL through the stock flow
==================================

The rows flow_violations, flow_slack_slow and flow_slack_fast judge rtl/flusram_ctrl.sv after the stock
OpenROAD flow for ihp-sg13g2 (routed, corners slow and fast, 5% derate). Each attempt is recorded here with its
run and result.

Attempt 1
---------

Design: the control RTL as it stands (22 latches, 2 flops), flow/config.mk and flow/flusram_ctrl.sdc, a die of
115 um by 115 um, inputs and outputs at a fifth of the period.

Run: `signoff sim signoff/flusram.toml flow --corner tt -j 1` (85 s wall, 116 s of CPU on two cores).

Result:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - kit inverter with a fanout of four, ss 1.08 V 125 C (rise, fall, mean)
     - 0.1138, 0.1230, 0.1184 ns
   * - the same at ss_cold
     - 71.75, 53.99, 62.87 ns
   * - clock period
     - 0.9416 ns (ratio 0.0018831)
   * - routing, DRC and antenna violations
     - 0, 0, 0
   * - global density markers, left to the chip
     - 15
   * - slow Liberty, worst setup and hold slack
     - -1.416 ns, -0.013 ns
   * - fast Liberty, worst setup and hold slack
     - -0.419 ns, 0.101 ns

The gate delays come from the kit's transistor netlist in ngspice, and the slack from OpenRCX's extraction of the
routed layout. The kit's own DRC deck (run_drc.py without its density rules, one process) found no violation in
the same GDS. The misses and their cause are in the failure note on the control RTL's slack in the stock flow.

Attempt 2
---------

Design: the predecode and the read and write requests ahead of the latches, every latch enabled by CLK low
alone, and a mux that feeds each latch's own output back while the far-end returns are high (26 latches, 2
flops). Constraints as in attempt 1.

Run: `signoff sim signoff/flusram.toml flow --corner tt -j 1` on commit 17ede65 (105 s wall, 2.4 CPU-min).

Result: no routing, DRC or antenna violation. Worst setup and hold slack -0.881 ns and 0.166 ns at the slow
Liberty, -0.458 ns and 0.179 ns at the fast one.

Attempt 3
---------

Design: as attempt 2, with the held value taken from a flop at the rising edge instead of the latch's own
output, and the requests without latches (24 latches, 28 flops, 3966 um2 of cells against 2170 um2 in attempt
1). Constraints as in attempt 1.

Run: the same command on commit 8f9788d (113 s wall, 2.8 CPU-min), and again on commit 8e0a4c3 with the same
figures (118 s wall, 2.9 CPU-min).

Result: no routing, DRC or antenna violation. Worst setup and hold slack -0.781 ns and 0.106 ns at the slow
Liberty, -0.045 ns and 0.154 ns at the fast one. The rows stay unmet. The failure note on the control RTL's
slack in the stock flow gives the analysis of why no RTL of kit latches meets them with this clock rule.
