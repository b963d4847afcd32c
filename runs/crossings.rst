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

The read_margin and replica benches ran on commit 73638ec with the column and replica GDS built by
`make layout`, one bench at a time, each as `signoff sim benches/crossings.toml BENCH -j 1`. The periphery
bench ran on commit 7383252, which differs only in the trim script that it does not use. The write_margin
figures come from commit 7bd2ec4, and the cell has not changed since.

=============  ===================================================  ============================================
Bench          Blocks                                               Netlist
=============  ===================================================  ============================================
write_margin   flusram_cell                                         schematic
read_margin    flusram_column, flusram_cell, flusram_replica        extracted column and replica (capacitance
                                                                    only)
replica        flusram_column, flusram_cell, flusram_replica        extracted column and replica (capacitance
                                                                    only)
periphery      flusram_ctrl, flusram_rowdec, flusram_replica,       schematic control and decoder, extracted
               two cells of column 0                                replica, with the loads of 16 columns
=============  ===================================================  ============================================

The read_margin bench runs the trim search at 27 C and 0.5 V on the crossing's process and capacitor corners,
then reads at the crossing with the chosen code. The replica bench reads the column at each of the eight codes
at the crossing, and the periphery bench runs at trim code 5, the latest code that the search accepts.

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
ss_cold            5           220.4, 221.1          200.07          200.1 / 265.5     182.04
ff_hot_low         5           216.6, 221.0          197.79          197.8 / 248.2     7.94
ss_cold_cap_bcs    rejected    codes 0 to 4 wrong    none            none              none
ff_hot_cap_wcs     4           206.1, 220.0          243.83          243.8 / 308.2     3.86
=================  ==========  ====================  ==============  ================  ================

The specification asks for at least 60 mV. At ss_cold_cap_bcs codes 0 to 4 read the weak stand-in wrong at the
trim point and code 5 passes, whose guard, code 6, does not complete a read cycle at ss_cold, so the trim
procedure rejects the die and the bench gives no figure (see the note on the slow die with low MIM
capacitance).

Replica
-------

Time from RWLR rising to SAE rising at each code, and the smallest and largest step between neighbouring codes.
The last column lists the codes within the 190 ns of RWLR to SAE that back-to-back reads at ss_cold were seen
to complete in.

=================  ======  ======  ======  ======  ========  ========  =================
Crossing           Code 0  Code 5  Code 6  Code 7  step_min  step_max  Codes within
                   (ns)    (ns)    (ns)    (ns)                        190 ns
=================  ======  ======  ======  ======  ========  ========  =================
ss_cold            41.55   182.04  240.83  318.56  1.323     1.377     0 to 5
ff_hot_low         2.64    7.94    10.21   13.25   1.206     1.298     all
ss_cold_cap_bcs    41.52   157.44  206.12  270.59  1.301     1.313     0 to 5
ff_hot_cap_wcs     1.63    4.99    6.49    8.48    1.192     1.307     all
=================  ======  ======  ======  ======  ========  ========  =================

The project's own rows ask for steps of 1.3 to 1.6 at tt and ss_cold, and at most 250 ns at code 7 at ss_cold.
Code 7 exceeds 250 ns at both slow crossings, and the search rejects any die that would use it. The steps fall
under 1.3 at both fast crossings (see the note on replica steps at the fast crossings).

Periphery
---------

Times are from CLK rising, each the worst of the bench's cycles, with every edge at half the supply.
rblr_short_mv is how much lower RBLR stands when RWLR rises for a read that follows a read than for the read
before it, and repeat_sae_pct the change of RWLR to SAE that this makes.

=====================================  ========  ===========  ===============  ==============
Figure                                 ss_cold   ff_hot_low   ss_cold_cap_bcs  ff_hot_cap_wcs
=====================================  ========  ===========  ===============  ==============
sequence_ok                            1         1            1                1
glitch_mv                              0.98      0.29         0.55             0.52
reset_ns                               83.4      15.5         83.5             4.6
clk_rwl_ns                             119.1     7.6          119.0            4.1
clk_sae_ns                             320.9     15.8         296.5            9.0
read_recovery_ns                       460.8     26.7         436.3            14.8
read_cycle_ns                          465.5     210.7        441.6            209.9
rblr_short_mv                          2.24      -0.29        -0.01            0.00
repeat_sae_pct                         -0.37     0.04         -0.06            -0.10
clk_wwl_ns                             137.8     9.7          137.7            5.3
clk_we_low_ns                          351.6     25.8         351.5            14.0
write_cycle_ns                         398.0     210.8        397.9            210.0
pchb_lead_ns                           93.2      2.9          93.2             1.3
pchb_trail_ns                          45.7      2.2          45.8             1.1
we_lead_ns                             113.3     5.3          113.3            2.6
bitline_lead_ns                        89.4      2.1          89.4             0.7
we_trail_ns                            58.6      3.0          58.6             1.5
flip_ns                                39.9      1.1          39.9             0.6
write_time_ratio                       3.89      11.7         3.89             12.8
hold_ns                                32.2      4.9          32.2             3.0
ctrl_idle_na                           0.87      142.2        0.86             154.6
rowdec_idle_na                         0.16      130.1        0.16             140.6
=====================================  ========  ===========  ===============  ==============

Every read and write of the bench completed, every ordering margin stayed positive, and every cycle ended
before the next rising edge. The write totals at the slow crossings meet their budgets (420 ns for a write,
410 ns from CLK to WE low). The read at code 5 ends 465.5 ns after CLK at ss_cold, over the plan's 440 ns
read budget, because code 5 is now the code of a nominal ss die, but SAE is low 39 ns before the next rising
edge and the read that follows a read starts with RBLR within 2.3 mV of the first. At the fast crossings the
read and write cycles are set by the input latches, which open only once CLK is low, 200 ns after the rising
edge.

Failures
--------

No change was needed in the control or the row decoder. The replica was changed so that RBLR is restored
between back-to-back reads (note on the replica bitline restore between reads), and the trim search now
accepts codes 0 to 5 only. Two cases remain open, each with its own failure note:

- At ss_cold_cap_bcs the trim search rejects the ss die, because the weak stand-in first passes at code 5 and
  its guard would be code 6, which does not complete a read cycle at ss_cold (the slow die with low MIM
  capacitance).
- At ff_hot_low and ff_hot_cap_wcs the smallest step of the replica is 1.206 and 1.192, between codes 0 and 1
  (replica steps under 1.3 at the fast crossings).
