Trim population
===============

The trim search was run on 50 mismatch samples at tt and at ss_cold (seeds 1 to 50 of each), on the working tree
shortly before commit 09c9655, by `make population` (two `signoff sim -j 1` runs of the population bench side
by side). Every search runs at 27 C and 0.5 V on the sample's own process corner and mismatch, with the weak
read stack as its stored 1, steps the code up from 0 until the margin reaches 60 mV and simulates the guard code
after it. The figures are from the schematic.

.. list-table:: Chosen codes
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
   * - 0 to 2
     - 0
     - 0
   * - 3
     - 3
     - 0
   * - 4
     - 28
     - 1
   * - 5
     - 19
     - 49
   * - 6 and 7
     - 0
     - 0
   * - rejected
     - 0
     - 0

At the first passing code the margin was 179.9 to 237.8 mV at tt and 200.8 to 241.1 mV at ss_cold. The slowest
sample at either corner chose code 5. The replica bench at ss_cold on the same tree gives 158.4 ns from RWLR to
SAE at code 5, inside the read budget of a 500 ns cycle, but the kit-cell control adds about 342 ns from CLK to
RWL there, so with the present periphery no code completes a read cycle at ss_cold (runs/march-ss_cold.rst).

A search took 27.6 to 74.6 s of CPU at tt (mean 42.3 s) and 32.1 to 87.1 s at ss_cold (mean 41.3 s), 35.3 and
34.4 minutes for the 50 samples of each corner, and the whole run 35 minutes of wall time.
