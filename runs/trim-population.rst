Trim population
===============

The trim search was run on 50 mismatch samples at tt and at ss_cold (seeds 1 to 50 of each) on commit 73638ec,
by `make population` (two `signoff sim -j 1` runs of the population bench side by side), with the column and
replica GDS built by `make layout`. The netlist is the extracted column and replica (capacitance only). Every
search runs at 27 C and 0.5 V on the sample's own process corner and mismatch, with the weak read stack as its
stored 1, steps the code up from 0 until the read is captured with at least 60 mV and simulates the guard code
after it. The search accepts codes up to 5, the last that completes back-to-back reads at ss_cold, so a sample
whose first passing code is 5 or later is rejected.

.. list-table:: Chosen codes
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
   * - 0 to 3
     - 0
     - 0
   * - 4
     - 7
     - 0
   * - 5
     - 43
     - 50
   * - 6 and 7
     - 0
     - 0
   * - rejected
     - 0 (0%)
     - 0 (0%)

At the first passing code the margin was 195.6 to 246.3 mV at tt and 203.5 to 245.9 mV at ss_cold. Codes
below it read the weak stand-in wrong. The slowest sample at either corner chose code 5, which completes
back-to-back reads at ss_cold (the note on the replica bitline restore between reads).

The ss samples use the MIM corner of ss_cold (cap_wcs). An ss die at cap_bcs is rejected (the note on the slow
die with low MIM capacitance), and these runs do not measure how the share of rejected dies grows between the
two MIM corners.

A search took 35.5 to 55.0 s of CPU at tt (mean 46.5 s) and 36.3 to 54.0 s at ss_cold (mean 43.2 s), 38.7 and
36.0 minutes for the 50 samples of each corner. The whole run took 74.6 minutes of CPU and 39 minutes of wall
time, while other simulations shared the machine.
