Crossings of the specification's ranges
=======================================

The sign-off corners pair each process corner with the supply and temperature that make its figure worst. The
specification's ranges also allow crossings that no corner takes: slow transistors when cold, fast transistors
when hot at the low supply, and passives at the opposite end from the transistors. The shortest bench of each
block was run once at each of the crossings below, outside CI, to find a block that stops working there or
misses a row. benches/crossings.toml defines them, and `make crossings` runs the four benches.

=================  =======  =======  =====  =========  =========
Crossing           MOS      VDD (V)  T (C)  Resistors  Capacitors
=================  =======  =======  =====  =========  =========
ss_cold            ss       0.45     0      wcs        wcs
ff_hot_low         ff       0.45     70     bcs        bcs
ss_cold_cap_bcs    ss       0.45     0      wcs        bcs
ff_hot_cap_wcs     ff       0.55     70     bcs        wcs
=================  =======  =======  =====  =========  =========

ss_cold is the sign-off corner of that name. The kit's capacitor corners scale the MIM capacitance by 0.9
(cap_bcs) and 1.1 (cap_wcs). The only kit passives in these benches are the replica's trim capacitors. Device
junctions follow the transistors, and extracted or estimated wiring is fixed capacitance, so the passives
crossings move the replica's trimmed load against every other load in the sense path. No kit resistor is used,
so the resistor corner changes nothing.

Runs
----

Every bench ran on commit 7bd2ec4 with the column GDS built by `make layout`, one bench at a time, each as
`signoff sim benches/crossings.toml BENCH -j 1` for BENCH in write_margin, read_margin, replica and periphery.

=============  ===================================================  ============================================
Bench          Blocks                                               Netlist
=============  ===================================================  ============================================
write_margin   flusram_cell                                         schematic
read_margin    flusram_column, flusram_cell, flusram_replica        extracted column (capacitance only),
                                                                    schematic replica
replica        flusram_column, flusram_cell, flusram_replica        extracted column (capacitance only),
                                                                    schematic replica
periphery      flusram_ctrl, flusram_rowdec, flusram_replica,       schematic, with the loads of 16 columns
               two cells of column 0
=============  ===================================================  ============================================

The read_margin bench runs the trim search at 27 C and 0.5 V on the crossing's process and capacitor corners,
then reads at the crossing with the chosen code. The replica bench reads the column at each of the eight codes
at the crossing, and the periphery bench runs at trim code 5.

Write margin
------------

One nominal cell. wm_mv is the highest write-bitline voltage that still flips it, and write_ns the time from
the wordline to the flip in the timed write. The specification's 30 mV applies to the mean minus 3 sigma of a
mismatch run at sf_cold, which these runs do not make.

=================  ==========  ==========
Crossing           wm_mv       write_ns
=================  ==========  ==========
ss_cold            185.53      8.49
ff_hot_low         236.57      2.89
ss_cold_cap_bcs    185.53      8.49
ff_hot_cap_wcs     277.58      2.15
=================  ==========  ==========

Read margin
-----------

=================  ==========  ====================  ==============  ================  ================
Crossing           Code        Search margins at     Margin (mV)     Stored 1 / 0      RWLR to SAE
                               the first passing                     (mV)              (ns)
                               code and its guard
=================  ==========  ====================  ==============  ================  ================
ss_cold            6           220.3, 221.2          200.09          200.1 / 265.5     180.26
ff_hot_low         6           216.3, 222.7          199.87          199.9 / 248.3     7.61
ss_cold_cap_bcs    rejected    codes 0 to 5 wrong    none            none              none
ff_hot_cap_wcs     5           205.2, 220.5          246.92          246.9 / 308.1     3.69
=================  ==========  ====================  ==============  ================  ================

The specification asks for at least 60 mV. At ss_cold_cap_bcs the trim procedure rejects the die, so the bench
gives no figure (see the note on the slow die with low MIM capacitance).

Replica
-------

Time from RWLR rising to SAE rising at each code, and the smallest and largest step between neighbouring codes.

=================  ======  ======  ======  ======  ========  ========  =================
Crossing           Code 0  Code 5  Code 6  Code 7  step_min  step_max  Codes within
                   (ns)    (ns)    (ns)    (ns)                        160 ns
=================  ======  ======  ======  ======  ========  ========  =================
ss_cold            30.40   135.82  180.12  239.38  1.326     1.369     0 to 5
ff_hot_low         2.04    6.23    7.98    10.31   1.215     1.292     all
ss_cold_cap_bcs    30.40   117.41  154.14  203.35  1.305     1.319     0 to 6
ff_hot_cap_wcs     1.21    3.91    5.06    6.60    1.239     1.304     all
=================  ======  ======  ======  ======  ========  ========  =================

The project's own rows ask for steps of 1.3 to 1.6 and at most 250 ns at code 7, at tt and ss_cold. Code 7
stays under 250 ns at both slow crossings. The steps fall under 1.3 at both fast crossings (see the note on
replica steps at the fast crossings).

Periphery
---------

Times are from CLK rising, each the worst of the bench's cycles, with every edge at half the supply.

=====================================  ========  ===========  ===============  ==============
Figure                                 ss_cold   ff_hot_low   ss_cold_cap_bcs  ff_hot_cap_wcs
=====================================  ========  ===========  ===============  ==============
sequence_ok                            1         1            1                1
glitch_mv                              3.04      0.29         2.93             0.52
reset_ns                               83.5      15.5         83.5             4.5
clk_rwl_ns                             119.0     7.6          119.0            4.1
clk_sae_ns                             262.6     13.9         244.1            7.9
read_recovery_ns                       407.5     25.5         389.1            14.1
read_cycle_ns                          407.9     210.7        389.6            209.9
clk_wwl_ns                             137.8     9.7          137.8            5.3
clk_we_low_ns                          351.5     25.8         351.6            14.0
write_cycle_ns                         397.9     210.8        397.8            210.0
pchb_lead_ns                           94.3      3.0          94.3             1.4
pchb_trail_ns                          45.5      2.2          45.5             1.1
we_lead_ns                             113.3     5.3          113.3            2.6
bitline_lead_ns                        89.4      2.1          89.4             0.7
we_trail_ns                            58.6      3.0          58.6             1.5
flip_ns                                39.9      1.1          39.9             0.6
write_time_ratio                       3.89      11.7         3.89             12.8
hold_ns                                32.2      4.9          32.2             3.0
ctrl_idle_na                           0.84      142.2        0.83             154.6
rowdec_idle_na                         0.15      130.1        0.15             140.6
=====================================  ========  ===========  ===============  ==============

Every read and write of the bench completed, every ordering margin stayed positive, and every cycle ended
before the next rising edge. The totals at the slow crossings meet the cycle budgets (440 ns for a read, 420 ns
for a write, 410 ns from CLK to WE low). At the fast crossings the read and write cycles are set by the input
latches, which open only once CLK is low, 200 ns after the rising edge.

Failures
--------

No change was needed in the control or the row decoder. Three cases remain open in the replica and the trim,
each with its own failure note:

- At ss_cold_cap_bcs the trim search rejects an ss die, because the weak stand-in is not captured at code 5
  and code 6 may not be a first passing code (the slow die with low MIM capacitance).
- At ff_hot_low and ff_hot_cap_wcs the smallest step of the replica is 1.215 and 1.239 (replica steps under 1.3
  at the fast crossings).
- At ss_cold the search chose code 6 for a nominal ss die. A copy of the periphery deck at code 6 gave
  sequence_ok = 1, read_cycle_ns = 451.3 and read_recovery_ns = 451.7, over the 440 ns read budget, and a read
  that follows a read starts with RBLR at 328 mV of 450 mV, so its SAE comes 42 ns early (the replica bitline
  not restored between reads).
