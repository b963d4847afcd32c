RWLR to SAE at the latest trim code
===================================

The project's own row late_code_sense asks for RWLR to SAE of at most 250 ns at code 7 at ss_cold, so that the
latest code still ends a read within the 500 ns cycle. Every figure below is from the replica bench
(`signoff sim signoff/flusram.toml replica --corner ss_cold`).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Code 7 at ss_cold
     - Record
   * - 1
     - sixteen stacks on RBLR, no base capacitor, switches at l = 0.25 um, capacitors sized for steps of 1.305
       at tt (schematic replica)
     - 348 ns before, 279 ns after
     - failure note "Short trim steps in the whole sense time"
   * - 2
     - capacitors lifted above their decode rows, so that no wiring lies under a bottom plate (drawn replica)
     - code 0 unchanged at 3.85 ns at tt, 4 fF more of TopMetal1 on RBLR; not kept
     - failure note "Trim steps and the latest code on the extracted replica"
   * - 3
     - switches twice as wide, or at l = 0.5 um, re-centred for the same tt steps (edited extraction)
     - 2 to 5 ns later; not kept
     - the same note

The drawn replica then took 276.1 ns, and the restore of RBLR between back-to-back reads made the trim
capacitors 15% larger, so that a nominal die first passes at code 4 and takes code 5 (failure note "Replica
bitline not restored between reads at ss_cold"). The CI run of commit 66baa08 gives 41.5, 182.1, 241.0 and
318.7 ns at codes 0, 5, 6 and 7.

Analysis
--------

The row conflicts with two others. replica_step_min asks for steps of at least 1.3 at tt and ss_cold, and the
steps come out 1.32 to 1.38 at ss_cold, because there the detector waits for RBLR near ground and its delay
grows with the load. Code 7 is therefore at least 1.32 times 1.35, about 1.8 times, code 5. For code 7 to be
250 ns, code 5 would have to be about 140 ns at ss_cold, which is what code 4 takes now. Every code would then
be about 25% earlier, and the ss die, whose weak stand-in first passes at code 4 with about 4% to spare at the
trim point (failure note "Slow die with low MIM capacitance rejected by the trim"), would first pass at code 5,
need code 6 as its guard, and be rejected. Code 5 is also the latest code that completes back-to-back reads at
ss_cold. With steps of 1.3 and six usable codes the row can be met only by giving up either the steps or the
ss die, so it stands unmet at 318.7 ns, and codes 6 and 7 serve slower clocks.

Later, the replica's stacks were made to stop once the detector trips, which adds a small gate and 0.4 fF of
wiring to det. The CI run of commit 8b0040d gives 43.4, 184.9, 244.0 and 321.7 ns at codes 0, 5, 6 and 7, and
the analysis above still holds.

With the trim capacitors' shelves 0.6 um apart (rule Mn.f), the CI run of commit 0fe2dd7 gives 43.5, 184.8,
244.0 and 321.7 ns at codes 0, 5, 6 and 7.
