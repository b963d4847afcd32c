Device facts at 0.5 V
=====================

Every device of the macro runs near threshold, so the sizes of its custom paths rest on a few figures of the
kit's sg13_lv devices at the supply. They come from schematic-level simulation of single devices and of the
kit's inverter netlist by ``make devices``, with corner models and no mismatch, not from the macro.

The NMOS and PMOS (W = 1 um) were swept in length from 0.13 um to 2 um at tt, ss_cold and ff_hot. On current
is taken with gate-source and drain-source voltages of VDD, off current with zero gate-source voltage
(magnitudes for the PMOS). The threshold is the gate-source voltage for a drain current of 100 nA times W/L
with VDD across the channel, so it includes drain-induced barrier lowering. The FO4 delay is that of
sg13g2_inv_1 driving four copies of itself, averaged over both edges. The read current is that of the cell's
read stack, two NMOS of w=0.3u l=0.25u in series with both gates and the drain at VDD.

Results
-------

Currents are per um of width. The whole sweep at ten lengths is in build/devices/devices.txt.

======  ======  =====  =======  ======  =====  ======  =====  =======  ======
\               On current (uA/um)      Off (pA/um)    Threshold (V)
------  ------  ----------------------  -------------  ----------------------
Device  L (um)  tt     ss_cold  ff_hot  tt     ff_hot  tt     ss_cold  ff_hot
======  ======  =====  =======  ======  =====  ======  =====  =======  ======
NMOS    0.13    4.81   0.227    24.6    13.7   595     0.405  0.492    0.306
NMOS    0.25    13.9   2.24     38.6    68.1   2720    0.294  0.380    0.195
NMOS    0.35    15.2   3.34     36.2    113    4060    0.260  0.344    0.163
NMOS    1.00    9.96   3.43     18.6    188    4950    0.203  0.279    0.113
NMOS    2.00    5.98   2.38     10.3    171    3750    0.182  0.254    0.097
PMOS    0.13    3.78   0.156    18.2    23.7   1380    0.410  0.509    0.297
PMOS    0.25    2.84   0.355    9.47    8.0    333     0.385  0.455    0.297
PMOS    0.35    2.44   0.363    7.51    5.6    230     0.373  0.440    0.287
PMOS    1.00    1.19   0.219    3.23    2.2    93.6    0.351  0.417    0.267
PMOS    2.00    0.639  0.124    1.69    1.2    51.3    0.345  0.411    0.261
======  ======  =====  =======  ======  =====  ======  =====  =======  ======

==========================  =====  =======  ======  =================
Figure                      tt     ss_cold  ff_hot  ss_cold over tt
==========================  =====  =======  ======  =================
FO4 of sg13g2_inv_1 (ns)    2.59   62.4     0.533   24.1 times slower
Read stack current (uA)     1.86   0.196    5.96    9.5 times weaker
==========================  =====  =======  ======  =================

.. figure:: devices.png
   :alt: on and off current per um of width against length, sg13_lv NMOS and PMOS at tt, ss_cold and ff_hot

   On and off current against length.

Consequences for sizing
-----------------------

The NMOS has a strong reverse short channel effect. At tt its threshold falls from 0.405 V at 0.13 um to
0.260 V at 0.35 um. Its on current peaks near 0.35 um at 3.2 times the minimum-length value at tt and 15 times
at ss_cold, where the minimum-length threshold (0.492 V) lies above the 0.45 V supply. The custom paths (cell
access, read stack, sense stage and write driver) therefore use NMOS of 0.25 um to 0.35 um. The price is
leakage, which at ff_hot rises from 0.6 nA/um at 0.13 um to 2.7 nA/um at 0.25 um and 4.1 nA/um at 0.35 um.
The PMOS has no such peak at tt, and at ss_cold its on current is flat from 0.25 um to 0.35 um.

The kit cells are drawn at minimum length, so a kit gate slows about 24 times from tt to ss_cold, while
the read stack at l=0.25u slows only 9.5 times. The budgets of the read path scale the kit-cell delays
(decoder and control) and the bitline discharge by these two separate factors.
