Trim steps and the latest code on the extracted replica
=======================================================

What failed
-----------

The replica with six detector copies, the faster SAE driver and the end-of-read clear path was drawn and
extracted, and the macro configuration was given its layout. With the trim capacitors that had been sized on
its schematic (62.7 to 372.2 fF), the replica bench (`signoff sim signoff/flusram.toml replica`, extracted
replica and column) gave steps of 1.251 to 1.299 at tt and 1.292 to 1.314 at ss_cold, against the project's
own row replica_step_min of at least 1.3. The schematic had given 1.310 to 1.323 at tt.

Cause
-----

The extraction adds load that no code changes. In the extraction of the re-sized replica, RBLR carries
24.3 fF of wiring besides its coupling to the capacitor feet, 14.9 fF of it to VSS: the stacks' Metal4 line
(8 fF), the Metal3 line and precharge strap in the sense row (4 fF), and the TopMetal1 spine and straps with
the capacitors' own top-plate fringe. An unused capacitor has its foot tied to RBLR, and its bottom plate
follows RBLR through the capacitor, so the plate's own parasitics load RBLR as well. At code 0 these come to
25.9 fF (2.3 fF for the smallest plate, 6.2 fF for the largest). det, detb and SAE gained 2.9 to 3.6 fF each
in the first extraction, which adds to the detector and driver delay. Each capacitor is then a smaller share
of the load at its code, and the fixed part of the sense time a larger one.

Fix
---

The trim capacitors were re-sized against the extracted replica, in the schematic and the layout together,
until every step at tt lay between 1.302 and 1.303. The switches were kept (about 1 um of width for each
175 fF now). Narrow sense-row devices sit at the inner edge of their band, which shortens the detector's
drains (det from 3.0 to 2.5 fF of wiring). The replica bench on the extracted replica and column gives:

========  ===========  ===========  ===========  ===========  ====================
Corner    Code 0 (ns)  Code 5 (ns)  Code 6 (ns)  Code 7 (ns)  Steps of RWLR to SAE
========  ===========  ===========  ===========  ===========  ====================
tt        3.82         14.3         18.6         24.3         1.302 to 1.303
ss_cold   37.1         159.3        209.7        276.1        1.316 to 1.367
========  ===========  ===========  ===========  ===========  ====================

Codes 0 to 5 end within the 160 ns that a 500 ns read cycle leaves at ss_cold, as before, and codes 6 and 7
serve slower clocks. The trim search on a nominal column chooses code 6 at tt and ss_cold (column bench).

Status
------

Open: code 7 takes 276.1 ns at ss_cold against the 250 ns of late_code_sense. The later restore fix made the
trim capacitors 15% larger (note on the replica bitline restore between reads), so code 7 now takes 318.6 ns.
Codes 6 and 7 serve slower clocks, and the trim search rejects a die that would use either.

The ss_cold steps exceed the tt steps by 0.06 between codes 0 and 1 and by 0.01 between codes 6 and 7.
At tt the detector and SAE driver take about 2.2 ns after RBLR trips, a part that no code changes, while at
ss_cold the detector waits for RBLR near ground and so scales with the load. Steps of 1.3 at tt therefore
multiply to 7.4 at ss_cold from a code 0 of 37 ns. Runs on copies of the extraction with some loads scaled
down put each fF off the fixed load of RBLR at about 1 ns at code 7 at ss_cold, and each 0.1 ns off the tt
delay of the detector and driver at about 7 ns. The 26 ns that are missing need about 26 fF off RBLR or
0.4 ns off that delay.

Two changes were tried and not kept:

- The capacitors were lifted above their decode rows, so that no wiring lay under a bottom plate. The plates'
  parasitics fell by 3 fF, but the TopMetal1 chain over bare substrate added 4 fF to RBLR, code 0 stayed at
  3.85 ns at tt, and the area grew from 2284 to 3000 um2.
- Switches twice as wide, or at l = 0.5 um, re-centred for the same tt steps on an edited extraction, made
  code 7 at ss_cold 2 to 5 ns later.
