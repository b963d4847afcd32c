flusram datasheet
=================

flusram is a 16-word by 16-bit single-port SRAM hard macro for IHP SG13G2. It is built from sg13_lv devices
and runs from 0.5 V (0.45 to 0.55 V, 0 to 70 C) at a 2 MHz clock. The bit cell is an 8T cell whose read stack
of two NMOS is decoupled from the latch, so a read cannot upset the stored value. A stored 1 discharges the
read bitline (RBL).

Reads are self-timed. A replica read bitline (RBLR) is discharged by copies of the cell's read stack, and its
detector raises sense-enable (SAE), at which every column captures its sense output. A 3-bit trim code on the
TRIM pins switches the replica's load in steps of about 1.3 times. The code is chosen once per die at 27 C and
0.5 V by the trim procedure and then holds over the whole supply and temperature range. Writes are self-timed
by a write timer in the control. Neither operation uses the falling edge of CLK.

Every transistor figure in this document comes from ngspice 45 with the kit's corner models. The control and
the row decoder are simulated as schematics, and the drawn column and replica as their capacitance-only
extraction, unless a table says otherwise. The runs are listed under Runs at the end, and each table names the
run that made its figures.

Block diagram
-------------

::

      RSTN A[3:0] CEN WEN D[15:0]                 TRIM[2:0]
                  |                                   |
 CLK ----> flusram_ctrl --PA, PB, WWLEN, RWLEN--> flusram_rowdec --WWL, RWL[15:0]----+
             ^     |                                |                                |
             |     +--WE, DQ[15:0], PCHB---+        +--RWLR--> flusram_replica       |
             |                             |                        |                |
             +------------SAE--------------|------------------------+                |
                                           v                        | SAE            |
                         16 x flusram_column: 16 cells, precharge,  v                |
                         sense, SAE capture, Q driver, write driver <----------------+
                                           |
                                           +--> Q[15:0]

.. list-table:: Blocks
   :header-rows: 1
   :widths: 18 82

   * - Block
     - Function
   * - flusram_ctrl
     - Input latches, 2+2 address predecode (active low), cycle state, write timer and enable drivers, all of
       custom gates near l = 0.3 um.
   * - flusram_rowdec
     - One kit select gate per row, a row gate and driver per wordline, and a replica wordline driver (RWLR)
       with the load of a row.
   * - flusram_column
     - 16 cells, RBL precharge, skewed-inverter sense stage, capture flop clocked by the rising edge of SAE,
       Q driver, and a cross-coupled write driver on the write bitlines. Drawn.
   * - flusram_replica
     - 16 read stacks on RBLR, seven trim capacitors switched by TRIM as a thermometer code, a detector that
       is a copy of the sense inverter and shuts the stacks once it trips, and the SAE driver into 16 columns.
       Drawn.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 76

   * - Pin
     - Direction
     - Function
   * - CLK
     - in
     - Clock. A cycle starts on the rising edge. Stop it low for standby.
   * - RSTN
     - in
     - Reset, active low, asynchronous. Clears the cycle state, holds WE, WWLEN and RWLEN low with the
       precharge on, and clears Q to 0.
   * - CEN
     - in
     - Chip enable, active low. While it is high a rising edge leaves the array and Q untouched.
   * - WEN
     - in
     - Write enable, active low. High selects a read.
   * - A[3:0]
     - in
     - Word address.
   * - D[15:0]
     - in
     - Write data.
   * - TRIM[2:0]
     - in
     - Sense-timing code, static. 0 gives the earliest sense-enable and 7 the latest.
   * - Q[15:0]
     - out
     - Read data. Changes once per read, on the rising edge of SAE, and holds otherwise, through writes and
       deselected cycles too.
   * - VDD, VSS
     - supply
     - 0.45 to 0.55 V.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 0.45 to 0.55 V
   * - Temperature
     - 0 to 70 C
   * - Clock
     - 2 MHz (500 ns period), high and low phases of at least 200 ns each
   * - Output load
     - 5 fF on each Q
   * - Trim code
     - the code that the trim procedure chose on the die at 27 C and 0.5 V

The figures are given at the five sign-off corners, which pair each process corner with the supply and
temperature that make its figures worst.

.. list-table:: Corners
   :header-rows: 1

   * - Corner
     - MOS
     - VDD (V)
     - Temperature (C)
     - MIM and resistors
   * - tt
     - tt
     - 0.50
     - 27
     - typical
   * - ss_cold
     - ss
     - 0.45
     - 0
     - wcs
   * - ff_hot
     - ff
     - 0.55
     - 70
     - bcs
   * - sf_cold
     - sf (slow NMOS, fast PMOS)
     - 0.45
     - 0
     - wcs
   * - fs_hot
     - fs
     - 0.55
     - 70
     - bcs

Power-up and reset
------------------

RSTN must be held low while the supply ramps up and for at least one clock period after VDD is within its
range, with CLK low. RSTN must rise while CLK is low. Every macro testbench ramps the supply from 0 V to VDD
in 200 ns from a source on the macro's supply pin, releases RSTN 500 ns after the end of the ramp, and gives
the first rising edge of CLK 300 ns after that.

After reset Q is 0, every wordline and enable is low, and the bitlines are precharged. The contents of the
array are undefined after power-up, so every word must be written before it is read.

RSTN may also be asserted in operation. In operation RSTN must stay low for at least 290 ns with an edge of
at most 2 ns, as the periphery testbench drives it through 2 kohm during a write. Every enable and wordline is
then low within the reset time of the timing table, and the word of a cycle cut by RSTN is undefined. A slower
edge lengthens the reset time, and a shorter pulse can leave Q uncleared. The periphery testbench holds no
capture flop, so the clearing of Q by a pulse in operation has not been simulated.

Operation
---------

A read starts on the rising edge of CLK with WEN high and CEN low. The precharge of the read bitlines is
released, and the addressed read wordline (RWL) and the replica wordline (RWLR) rise together. When RBLR
crosses the detector's trip point, SAE rises, every column captures its sense output, and Q changes. SAE then
ends the cycle. The wordlines fall, the precharge restores RBL and RBLR, and SAE falls.

A write starts on the rising edge with WEN and CEN low. WE rises first and pulls one of each column's write
bitlines low from the latched data. The write wordline (WWL) follows once the bitline has flipped, and the
write timer holds it high for 3.9 times (ss_cold) to 12.7 times (ff_hot) the time that a cell takes to flip
from the opposite value (write_time_ratio of the periphery testbench), before WWL and then WE fall. Q holds
its last read value.

A, CEN, WEN and D pass through latches that are transparent only while CLK is low and the previous cycle has
ended (both wordline enables low, and WE low for the data latches). The inputs are taken as the latches stood
when CLK rose. A read at the next rising edge needs SAE of the previous read to be low, and a write needs WE of
the previous write to be low, which the cycle figures of the timing table show at every corner.

Timing
------

The control and decoder figures come from the periphery testbench. It simulates the control and the row
decoder as schematics with the extracted replica at trim code 5 and two cells of column 0, with the gate and
wire loads of 16 columns on every line. Every pin is driven through 2 kohm with 2 ns edges, A and D change
5 ns after each falling edge of CLK (and, inverted, 100 ns after each rising edge, to test the latches), and
CLK is high for 200 ns of each 500 ns cycle. Edges are taken at half the supply, and a row select counts as
settled at nine tenths of it. Each figure is the worst of the testbench's cycles. These runs are periphery-tt
to periphery-fs_hot (see Runs), single runs on commit 4ce1dc9.

.. list-table:: Timing, times in ns after the rising edge of CLK unless stated
   :header-rows: 1
   :widths: 40 10 10 10 10 10 10

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Run
   * - Clock period
     - 500
     - 500
     - 500
     - 500
     - 500
     - march
   * - CLK high and CLK low, each at least
     - 200
     - 200
     - 200
     - 200
     - 200
     - march
   * - Setup t\ :sub:`SU`, inputs at their new level before CLK rising, as every macro testbench applies them
     - 295
     - 295
     - 295
     - 295
     - 295
     - march
   * - Latch and decoder delay, input change to row select and data settled (the least setup time shown)
     - 15.3
     - 94
     - 10.0
     - 32.1
     - 12.6
     - periphery
   * - Hold t\ :sub:`H`, inputs held after CLK rising
     - 20
     - 200
     - 10
     - 100
     - 10
     - march
   * - Input latches closed after CLK rising (hold_ns)
     - 6.2
     - 31.2
     - 2.9
     - 11.9
     - 4.0
     - periphery
   * - CLK to Q at half supply into 5 fF, chosen code, whole macro
     - 35.8 (code 5)
     -
     -
     -
     -
     - access
   * - CLK to Q at half supply into 5 fF, chosen code, model bench's transistor deck
     - 35.5 (code 5)
     - 373.5 (code 5)
     - 10.9 (code 5)
     - 116.9 (code 5)
     - 16.3 (code 4)
     - model
   * - Q valid before the next rising edge
     - yes
     - yes
     - yes
     - yes
     - yes
     - march
   * - CLK to RWL (clk_rwl_ns)
     - 11.2
     - 119.1
     - 4.1
     - 37.4
     - 6.1
     - periphery
   * - CLK to SAE at code 5 (clk_sae_ns)
     - 28.5
     - 323.7
     - 8.5
     - 100.9
     - 13.7
     - periphery
   * - CLK to SAE, latest read of the march at the chosen code
     - 29.6 (code 5)
     - 324.0 (code 5)
     - 9.6 (code 5)
     - 102.2 (code 5)
     - 13.2 (code 4)
     - march
   * - Read, CLK to SAE low (read_recovery_ns)
     - 44.1
     - 463.7
     - 14.3
     - 147.0
     - 22.5
     - periphery
   * - Read, CLK to the next row select settled (read_cycle_ns)
     - 215.2
     - 468.2
     - 209.9
     - 231.9
     - 212.5
     - periphery
   * - Write, CLK to WWL (clk_wwl_ns)
     - 14.1
     - 137.8
     - 5.3
     - 42.0
     - 8.1
     - periphery
   * - Write, CLK to WE low (clk_we_low_ns)
     - 37.2
     - 351.7
     - 14.0
     - 109.2
     - 21.4
     - periphery
   * - Write, CLK to the next row select and data settled (write_cycle_ns)
     - 215.3
     - 407.6
     - 210.0
     - 232.1
     - 212.6
     - periphery
   * - Reset, RSTN falling to every enable and wordline low (reset_ns)
     - 24.3
     - 83.5
     - 4.5
     - 49.6
     - 11.0
     - periphery

The run column names the source: periphery is the periphery testbench above, march the march of the CI 0fe2dd7
(whole macro, at the code that the search chose on each corner), access the access bench of the same CI run
(whole macro at tt), and model the transistor deck of the model bench in the same CI run. That deck holds the
control, the decoder, the replica and two columns as transistors, with the loads of the other fourteen columns
on SAE, PCHB, RWL and Q (document "Macro model and control logic", section Model bench). At tt it gives CLK to Q
within 0.3 ns of the whole macro.

The setup time that the macro testbenches apply is 295 ns, since their inputs change 5 ns after CLK falls. The
latches and the decoder need much less. Where the previous cycle ends before CLK falls (at tt, ff_hot, sf_cold
and fs_hot, where read_recovery_ns and clk_we_low_ns are under 200 ns), the latches open as CLK falls, and the
delay shown is read_cycle_ns or write_cycle_ns, whichever is later, less the 200 ns of the high phase. At
ss_cold the latches open only at the end of the cycle, and the figure is the time from the address latches
opening to the next row select settled (80 to 94 ns), taken from a copy of the periphery deck that saved the
internal nodes, on the schematic control and decoder of commit 7bd2ec4 (failure note "Periphery too slow for a
2 MHz cycle at ss_cold"). The address latches and the decoder have not changed since. The clocked devices of
the data latches were narrowed later, which moved write_cycle_ns at ss_cold from 398.0 to 407.6 ns, so the
data may need about 10 ns more than that figure there. An input that changes after the latch and decoder
delay before the rising edge has not been run on the whole macro.

The hold times are those at which every macro testbench changes its inputs after each rising edge. The
latches themselves close earlier (hold_ns). At ss_cold the hold time and the high phase are both 200 ns, so
the inputs may change only in the few ns after CLK falls.

The duty cycle may lie between 40 and 60 % at 2 MHz, since each phase must last at least 200 ns. CLK falling
plays no part in a read or a write, but the input latches open only while CLK is low, and the next row select
must settle before the next rising edge. On transistors every testbench runs with a 200 ns high phase (40 %).
The logic bench runs high phases of 200 to 300 ns on the model with the control RTL.

At ss_cold Q settles 373.5 ns after CLK rises at code 5 on a nominal die, and the capture flop and the Q driver
take 44.4 ns of it after SAE (sae_q of the model bench, CI 0fe2dd7). On four mismatch samples at ss_cold, each
trimmed on its own, the latest of all output edges came 405.2 ns after CLK, 95 ns before the next rising edge,
and every word read right (mismatch_read, CI 0fe2dd7). At every corner the march samples Q 2 ns before the next
rising edge, and the read of the march returned every written word.

Supply current
--------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 12 12 16

   * - Quantity
     - Condition
     - Figure
     - Limit
     - Run
   * - Average supply current
     - tt, write and read alternating at 2 MHz, code 5, the array starting from the checkerboard and each of the
       16 rows written with its inverse and read, so every written bit and every output flips
     - 1.983 uA (496 fJ a cycle)
     - 2 uA
     - CI 0fe2dd7
   * - Standby current
     - ff_hot, clock stopped low, wordlines low, bitlines precharged, array holding a checkerboard
     - 1.056 uA
     - 2 uA
     - CI 0fe2dd7

Both come from the whole macro, at the code that the trim search chose on the die (5 at tt and at ff_hot). The idle current of the control and the row decoder alone,
with the clock stopped low after a read, is a part of the standby current:

.. list-table:: Idle current of the control and row decoder (nA), periphery testbench
   :header-rows: 1

   * - Block
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
   * - flusram_ctrl (ctrl_idle_na)
     - 4.2
     - 0.82
     - 152.5
     - 1.4
     - 56.2
   * - flusram_rowdec (rowdec_idle_na)
     - 2.6
     - 0.16
     - 140.6
     - 2.0
     - 8.9

Read and write margins
----------------------

The read margin is the distance of RBL from the sense stage's trip point at the rising edge of SAE, for a
stored 1 under 15 stored 0s and for a stored 0 under 15 stored 1s (the worst leakage pattern), on the extracted
column and replica at the code that the search chose at 27 C and 0.5 V on the same process corner. The
specification asks for at least 60 mV at every corner. The write margin is untrimmed.

.. list-table:: Read margin (mV), extracted column and replica
   :header-rows: 1
   :widths: 34 10 10 10 10 10 16

   * - Row
     - tt
     - ss_cold
     - ff_hot
     - sf_cold
     - fs_hot
     - Run
   * - read_margin, nominal die
     - 221.7
     - 200.0
     - 243.5
     - 224.4
     - 203.7
     - CI 0fe2dd7
   * - trim code of the nominal die
     - 5
     - 5
     - 5
     - 5
     - 4
     - CI 0fe2dd7
   * - column_read_margin, column configuration
     - 221.7
     - 200.0
     - 243.5
     - 224.4
     - 203.7
     - CI 0fe2dd7
   * - column_read_margin, code 5 (stored 1 / stored 0: 221.7 / 295.1)
     - 221.7
     -
     -
     -
     -
     - CI 0fe2dd7
   * - read_margin_weak, stand-in for the weakest of 256 cells, code 5
     -
     - 199.3
     -
     - 224.4
     -
     - CI 0fe2dd7
   * - read_margin_mismatch, least of 20 mismatch samples, each trimmed on its own
     - 202.3
     -
     -
     - 207.9
     -
     - CI 0fe2dd7

At tt 15 of the 20 mismatch samples chose code 5 and 5 chose code 4, and at sf_cold every sample chose code 5.
At sf_cold the weak stand-in reads its stored 1 with 239.7 mV, and the stored 0 (224.4 mV) sets the margin, as
on the nominal die.

.. list-table:: Write margin, cell schematic
   :header-rows: 1

   * - Row
     - Condition
     - Figure
     - Limit
     - Run
   * - write_margin
     - sf_cold, 100 mismatch samples, wordline and opposite bitline at the supply
     - mean minus 3 sigma 82.4 mV, mean 133.5 mV, sigma 17.0 mV, least sample 99.5 mV
     - 30 mV
     - CI 0fe2dd7

Each sample is also written in a transient with a 46.5 ns wordline pulse, the one that the write timer gives
at sf_cold, and every sample flipped within it.

.. figure:: column_read.png
   :alt: RBL of a stored 1 and of a stored 0, RWL and SAE against time, with the sense trip point

   One read at tt on the extracted column and replica at code 5, from the column deck of the column bench at
   tt in the column configuration of the CI 0fe2dd7. RWL is the deck's source through 1 kohm. The
   trip point is the sense inverter's, from the same deck's DC sweep. Made by `make plots` (see Plots).

Retention
---------

The specification's retention row is a stretch row: data held with no upset at 0.35 V from 0 to 70 C at every
process corner. The retention bench starts the whole macro from its written state, lowers the supply to
0.35 V in 200 ns, holds it for 2 us, raises it again and reads two rows. At every process corner, at 0 C and
at 70 C, all 256 bits were held and both rows read back (ten runs of the CI 0fe2dd7).

Trim code
---------

In normal operation TRIM carries the code that the trim procedure chose on the die, and it must not change
while the macro runs. The procedure runs at 27 C and 0.5 V. It reads one column with a stand-in for the
weakest of 256 cells as its stored 1, finds the lowest code (the earliest sense-enable) at which both values
read with at least 60 mV, adds one code of guard, and confirms the choice with a checkerboard march of the whole macro. It accepts codes
0 to 5 only.

Of 50 mismatch samples of the tt process, 7 chose code 4 and 43 code 5, and all 50 samples of the ss process
chose code 5. None was rejected (the trim population record, commit 73638ec, extracted column and replica).

.. list-table:: Access and sense time against trim code (ns)
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt, CLK to Q, model
     - 23.02
     - 24.29
     - 25.93
     - 28.15
     - 31.00
     - 34.86
     - 40.06
     - 47.12
   * - tt, CLK to Q, transistors
     -
     -
     -
     -
     -
     - 35.54
     -
     - 47.10
   * - tt, RWLR to SAE, transistors
     - 4.31
     - 5.70
     - 7.49
     - 9.82
     - 12.81
     - 16.70
     - 21.79
     - 28.41
   * - ss_cold, CLK to Q, model
     - 231.27
     - 245.85
     - 264.83
     - 290.39
     - 323.37
     - 367.92
     - 428.00
     - 509.51
   * - ss_cold, CLK to Q, transistors
     -
     -
     -
     -
     -
     - 373.47
     -
     - 509.17
   * - ss_cold, RWLR to SAE, transistors
     - 43.45
     - 59.27
     - 79.51
     - 106.14
     - 140.07
     - 184.82
     - 243.96
     - 321.69
   * - ff_hot, CLK to Q, model
     - 7.89
     - 8.20
     - 8.59
     - 9.13
     - 9.81
     - 10.75
     - 12.00
     - 13.70
   * - ff_hot, CLK to Q, transistors
     -
     -
     -
     -
     -
     - 10.95
     -
     - 13.89
   * - sf_cold, CLK to Q, model
     - 67.44
     - 72.55
     - 79.19
     - 88.15
     - 99.70
     - 115.30
     - 136.34
     - 164.89
   * - sf_cold, CLK to Q, transistors
     -
     -
     -
     -
     -
     - 116.90
     -
     - 163.79
   * - fs_hot, CLK to Q, model
     - 12.77
     - 13.28
     - 13.93
     - 14.81
     - 15.95
     - 17.49
     - 19.56
     - 22.37
   * - fs_hot, CLK to Q, transistors
     -
     -
     -
     -
     - 16.34
     -
     -
     - 22.55

The model rows are the SystemVerilog model's CLK to Q at half supply into 5 fF, with the parameters that the
model bench fitted at each corner from its block simulations, and the transistor rows at the chosen code and
code 7 come from the same bench's transistor deck (CI 0fe2dd7; document "Macro model and control logic", section
Model bench). The model lies within 2.4% of the transistors at every corner (model_agreement: 1.92, 1.48, 1.86,
1.37 and 2.40% at tt, ss_cold, ff_hot, sf_cold and fs_hot). At code 0 the nominal column reads its stored 1
wrong at every corner, so code 0 has no access time on the transistors. The RWLR to SAE rows come from the
replica bench of the same CI run, on the extracted column and replica.

.. figure:: trim_codes.png
   :alt: RWLR to SAE against trim code at tt and ss_cold, log scale, with the 190 ns line of ss_cold

   RWLR rising to SAE rising against trim code, extracted column and replica, replica bench at tt and ss_cold
   in the CI 0fe2dd7. The dashed line is the longest RWLR to SAE that was seen to complete
   back-to-back reads at ss_cold (190 ns). Made by `make plots` (see Plots).

Special cases
-------------

Codes 6 and 7
~~~~~~~~~~~~~

Codes 6 and 7 serve slower clocks only. At ss_cold their RWLR to SAE (244.0 and 321.7 ns) exceeds the 190 ns
within which a read that follows a read completes at 2 MHz. At code 6, SAE falls 519.2 ns after CLK there, so
the next read starts late, and after a few cycles a read is refused (failure note "Replica bitline not
restored between reads at ss_cold"). The trim procedure never chooses either code. No clock period has been
characterised for them. Code 7 takes 321.7 ns at ss_cold against the project's own limit of 250 ns
(late_code_sense, missed and pending). The replica bench's column deck reads the word at code 7 at ss_cold
(CI 0fe2dd7), and the model bench's transistor deck gives CLK to Q at code 7 of 509.2 ns there, past the
500 ns cycle.

Rejected dies
~~~~~~~~~~~~~

The trim procedure rejects a die when no code reaches 60 mV, or when the first code that does is 5 or later,
since its guard would then be code 6 or 7. A rejected die is not used. None of the 100 samples of the trim
population was rejected. An ss die whose MIM capacitance lies at the low end of the kit's range (ss, 0.45 V,
0 C, cap_bcs) is rejected, because its weak stand-in first passes at code 5 (crossings record, and failure note
"Slow die with low MIM capacitance rejected by the trim"). How many dies between the two MIM corners are
rejected has not been measured.

Drawn column and replica
------------------------

The column and the replica are drawn from the kit's device generators and standard cells, with the cells
mirrored in pairs and the precharge, sense stage, capture flop, Q driver and write driver at the foot. Both
pass the kit's KLayout DRC deck and LVS (Magic's extraction matched by netgen) in the sign-off. That deck's
check of the space beside lines wider than 10 um (Mn.f) does not see two such lines facing each other, so the
0.6 um between the replica's wide trim capacitor plates rests on a scan by hand of the GDS, outside the
project (failure note "Replica trim capacitors too close for wide Metal5"). The control, the row decoder and
the macro's floorplan are not drawn yet, so the macro has no area of its own.

.. list-table:: Drawn blocks, CI 0fe2dd7
   :header-rows: 1

   * - Block
     - Area (um2)
     - Devices
     - Ports
     - Extracted wiring (fF)
   * - flusram_column (one of 16)
     - 392.3
     - 167
     - 40
     - 105.8
   * - flusram_replica
     - 3290.2
     - 131
     - 8
     - 246.5

.. figure:: column_layout.png
   :alt: layout of one column, turned on its side with the foot at the left

   The column, turned on its side, with the periphery at the left and the 16 cells to the right. Made by
   `make picture`.

.. figure:: replica_layout.png
   :alt: layout of the replica

   The replica. Made by `make picture`.

Plots
-----

doc/column_read.png and doc/trim_codes.png are generated files. They were made by

::

   make plots PLOT_REPLICA_TT=../clean-ci2/build/signoff/flusram/spec/replica/tt \
       PLOT_REPLICA_SS_COLD=../clean-ci2/build/signoff/flusram/spec/replica/ss_cold \
       PLOT_COLUMN_TT=../clean-ci2/build/signoff/flusram_column/spec/column/tt

from the logs and the column deck's record of the CI 0fe2dd7, whose clone lay beside the project. Without these
settings `make plots` reads the folders that `signoff run` leaves under build/signoff/. gnuplot (gnuplot-nox)
draws them, and it is not used in CI.

Runs
----

.. list-table::
   :header-rows: 1
   :widths: 18 50 32

   * - Run
     - Command
     - Netlist
   * - CI 0fe2dd7
     - `.ci/run` on a clean clone of commit 0fe2dd7
     - schematic control, decoder and cell, extracted column and replica; write_margin on the cell schematic
   * - periphery-C
     - `signoff sim signoff/flusram.toml periphery -j 3` on commit 4ce1dc9, which runs C = tt, ss_cold,
       ff_hot, sf_cold and fs_hot
     - schematic control, decoder and two cells, extracted replica, estimated loads of 16 columns
   * - single runs
     - `signoff sim signoff/flusram.toml BENCH --corner C` on the commit named
     - as the CI run
