Nominal fast die rejected by the trim search
============================================

What failed
-----------

After the trim capacitors were made 15% larger, so that a nominal die first passes at code 4 and takes code 5,
and the search was limited to codes 0 to 5, the CI run of commit 28318eb on a clean clone rejected the nominal
die at ff_hot. Its weak stand-in read wrong at codes 0 to 4 and passed at code 5 with 228.4 mV, so its guard
would have been code 6. The column bench gave no figure at ff_hot, and every macro bench at ff_hot stopped in
its search. In the same run one mismatch sample of read_margin at sf_cold (seed 13) stopped in the column deck
with "timestep too small" at 56.9 ns.

Cause
-----

The capacitors were sized for a first pass at code 4 at tt, ss_cold and sf_cold, which leaves no room at a corner
where the weak cell is relatively slower against the replica. The rule that a die must not need code 6 comes from
the read cycle at ss_cold, where code 6 does not complete back-to-back reads, but the search runs at 27 C and
0.5 V and cannot tell a fast die from a slow one. A fast die at code 6 completes every cycle with room to spare.

The solver stop on sample 13 came with the column deck's default trtol, and the same deck with trtol 1 ran to its
end, as the whole-macro decks do. With trtol 1 the CI run of commit 0b84652 then stopped on sample 5 at sf_cold,
in its read at code 4 at 72.3 ns, with trouble on RSTN. The decks of samples 5 and 13 both ran through at reltol
1e-4, which the trim deck now takes for its accuracy as well (its first read came up to 16% early at 1e-3).

Fix
---

First the search accepted code 6 again and rejected only a die whose guard would be code 7, with the column deck
at trtol 1 and reltol 1e-4. With both, the column bench at ff_hot
(`signoff sim signoff/flusram_column.toml column --corner ff_hot`, commit 0b84652, extracted column and replica)
trimmed to code 5 and gave 244.6 mV. With reltol 1e-4 in the trim deck as well (commit 3120e00) the column bench
gave 242.1 mV at code 4 at ff_hot and 200.0 mV at code 5 at ss_cold, single runs on the extracted column and
replica: the early first read at reltol 1e-3 had moved the fast die's first passing code up by one.

Since a slow die that needs code 6 would not complete back-to-back reads at ss_cold, the search again accepts
codes up to 5 only (scripts/trim.tcl, last_code), and rejects a die whose guard would be 6 or 7. The population
at tt and ss_cold on the same replica rejected none of 100 samples (the trim population record).
