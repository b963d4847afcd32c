* flusram_rowdec: 2+2 predecode, a select gate per row, and one nand2 and inverter driver per wordline

.subckt flusram_rowdec RA0 RA1 RA2 RA3 WWLEN RWLEN
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLR VDD VSS

* address complements
xinv_ra0 ra0b RA0 VDD VSS sg13g2_inv_1
xinv_ra1 ra1b RA1 VDD VSS sg13g2_inv_1
xinv_ra2 ra2b RA2 VDD VSS sg13g2_inv_1
xinv_ra3 ra3b RA3 VDD VSS sg13g2_inv_1

* predecode, active low
* nand2_1 into four row selects and 32 um of wire; the lines settle during CLK low
xpre_a0 pa0b ra0b ra1b VDD VSS sg13g2_nand2_1
xpre_a1 pa1b RA0 ra1b VDD VSS sg13g2_nand2_1
xpre_a2 pa2b ra0b RA1 VDD VSS sg13g2_nand2_1
xpre_a3 pa3b RA0 RA1 VDD VSS sg13g2_nand2_1
xpre_b0 pb0b ra2b ra3b VDD VSS sg13g2_nand2_1
xpre_b1 pb1b RA2 ra3b VDD VSS sg13g2_nand2_1
xpre_b2 pb2b ra2b RA3 VDD VSS sg13g2_nand2_1
xpre_b3 pb3b RA2 RA3 VDD VSS sg13g2_nand2_1

* predecode and enable wires, 16 rows of 2 um (enables 17 rows with the replica)
cw_pa0b pa0b VSS 6.4f
cw_pa1b pa1b VSS 6.4f
cw_pa2b pa2b VSS 6.4f
cw_pa3b pa3b VSS 6.4f
cw_pb0b pb0b VSS 6.4f
cw_pb1b pb1b VSS 6.4f
cw_pb2b pb2b VSS 6.4f
cw_pb3b pb3b VSS 6.4f
cw_wwlen WWLEN VSS 6.8f
cw_rwlen RWLEN VSS 6.8f

* row selects
* nor2_1 into the two row gates beside it, off the enable path
xsel0 sel0 pa0b pb0b VDD VSS sg13g2_nor2_1
xsel1 sel1 pa1b pb0b VDD VSS sg13g2_nor2_1
xsel2 sel2 pa2b pb0b VDD VSS sg13g2_nor2_1
xsel3 sel3 pa3b pb0b VDD VSS sg13g2_nor2_1
xsel4 sel4 pa0b pb1b VDD VSS sg13g2_nor2_1
xsel5 sel5 pa1b pb1b VDD VSS sg13g2_nor2_1
xsel6 sel6 pa2b pb1b VDD VSS sg13g2_nor2_1
xsel7 sel7 pa3b pb1b VDD VSS sg13g2_nor2_1
xsel8 sel8 pa0b pb2b VDD VSS sg13g2_nor2_1
xsel9 sel9 pa1b pb2b VDD VSS sg13g2_nor2_1
xsel10 sel10 pa2b pb2b VDD VSS sg13g2_nor2_1
xsel11 sel11 pa3b pb2b VDD VSS sg13g2_nor2_1
xsel12 sel12 pa0b pb3b VDD VSS sg13g2_nor2_1
xsel13 sel13 pa1b pb3b VDD VSS sg13g2_nor2_1
xsel14 sel14 pa2b pb3b VDD VSS sg13g2_nor2_1
xsel15 sel15 pa3b pb3b VDD VSS sg13g2_nor2_1

* row gates
* nand2_1 with the enable on A, next to the output, since the enable arrives last;
* a nand3 here was 1.5 times slower at sf_cold
xgate_wwl0 wwlb0 WWLEN sel0 VDD VSS sg13g2_nand2_1
xgate_wwl1 wwlb1 WWLEN sel1 VDD VSS sg13g2_nand2_1
xgate_wwl2 wwlb2 WWLEN sel2 VDD VSS sg13g2_nand2_1
xgate_wwl3 wwlb3 WWLEN sel3 VDD VSS sg13g2_nand2_1
xgate_wwl4 wwlb4 WWLEN sel4 VDD VSS sg13g2_nand2_1
xgate_wwl5 wwlb5 WWLEN sel5 VDD VSS sg13g2_nand2_1
xgate_wwl6 wwlb6 WWLEN sel6 VDD VSS sg13g2_nand2_1
xgate_wwl7 wwlb7 WWLEN sel7 VDD VSS sg13g2_nand2_1
xgate_wwl8 wwlb8 WWLEN sel8 VDD VSS sg13g2_nand2_1
xgate_wwl9 wwlb9 WWLEN sel9 VDD VSS sg13g2_nand2_1
xgate_wwl10 wwlb10 WWLEN sel10 VDD VSS sg13g2_nand2_1
xgate_wwl11 wwlb11 WWLEN sel11 VDD VSS sg13g2_nand2_1
xgate_wwl12 wwlb12 WWLEN sel12 VDD VSS sg13g2_nand2_1
xgate_wwl13 wwlb13 WWLEN sel13 VDD VSS sg13g2_nand2_1
xgate_wwl14 wwlb14 WWLEN sel14 VDD VSS sg13g2_nand2_1
xgate_wwl15 wwlb15 WWLEN sel15 VDD VSS sg13g2_nand2_1
xgate_rwl0 rwlb0 RWLEN sel0 VDD VSS sg13g2_nand2_1
xgate_rwl1 rwlb1 RWLEN sel1 VDD VSS sg13g2_nand2_1
xgate_rwl2 rwlb2 RWLEN sel2 VDD VSS sg13g2_nand2_1
xgate_rwl3 rwlb3 RWLEN sel3 VDD VSS sg13g2_nand2_1
xgate_rwl4 rwlb4 RWLEN sel4 VDD VSS sg13g2_nand2_1
xgate_rwl5 rwlb5 RWLEN sel5 VDD VSS sg13g2_nand2_1
xgate_rwl6 rwlb6 RWLEN sel6 VDD VSS sg13g2_nand2_1
xgate_rwl7 rwlb7 RWLEN sel7 VDD VSS sg13g2_nand2_1
xgate_rwl8 rwlb8 RWLEN sel8 VDD VSS sg13g2_nand2_1
xgate_rwl9 rwlb9 RWLEN sel9 VDD VSS sg13g2_nand2_1
xgate_rwl10 rwlb10 RWLEN sel10 VDD VSS sg13g2_nand2_1
xgate_rwl11 rwlb11 RWLEN sel11 VDD VSS sg13g2_nand2_1
xgate_rwl12 rwlb12 RWLEN sel12 VDD VSS sg13g2_nand2_1
xgate_rwl13 rwlb13 RWLEN sel13 VDD VSS sg13g2_nand2_1
xgate_rwl14 rwlb14 RWLEN sel14 VDD VSS sg13g2_nand2_1
xgate_rwl15 rwlb15 RWLEN sel15 VDD VSS sg13g2_nand2_1

* write wordline drivers
* inv_2 into 32 access gates and 10 fF: WWL rises well after WE on purpose, and inv_4
* would double the PMOS leakage of 16 idle drivers
xdrv_wwl0 WWL0 wwlb0 VDD VSS sg13g2_inv_2
xdrv_wwl1 WWL1 wwlb1 VDD VSS sg13g2_inv_2
xdrv_wwl2 WWL2 wwlb2 VDD VSS sg13g2_inv_2
xdrv_wwl3 WWL3 wwlb3 VDD VSS sg13g2_inv_2
xdrv_wwl4 WWL4 wwlb4 VDD VSS sg13g2_inv_2
xdrv_wwl5 WWL5 wwlb5 VDD VSS sg13g2_inv_2
xdrv_wwl6 WWL6 wwlb6 VDD VSS sg13g2_inv_2
xdrv_wwl7 WWL7 wwlb7 VDD VSS sg13g2_inv_2
xdrv_wwl8 WWL8 wwlb8 VDD VSS sg13g2_inv_2
xdrv_wwl9 WWL9 wwlb9 VDD VSS sg13g2_inv_2
xdrv_wwl10 WWL10 wwlb10 VDD VSS sg13g2_inv_2
xdrv_wwl11 WWL11 wwlb11 VDD VSS sg13g2_inv_2
xdrv_wwl12 WWL12 wwlb12 VDD VSS sg13g2_inv_2
xdrv_wwl13 WWL13 wwlb13 VDD VSS sg13g2_inv_2
xdrv_wwl14 WWL14 wwlb14 VDD VSS sg13g2_inv_2
xdrv_wwl15 WWL15 wwlb15 VDD VSS sg13g2_inv_2

* read wordline drivers
* inv_2 into 16 read-stack gates and 10 fF, a fanout of about 4 from the nand2_1
xdrv_rwl0 RWL0 rwlb0 VDD VSS sg13g2_inv_2
xdrv_rwl1 RWL1 rwlb1 VDD VSS sg13g2_inv_2
xdrv_rwl2 RWL2 rwlb2 VDD VSS sg13g2_inv_2
xdrv_rwl3 RWL3 rwlb3 VDD VSS sg13g2_inv_2
xdrv_rwl4 RWL4 rwlb4 VDD VSS sg13g2_inv_2
xdrv_rwl5 RWL5 rwlb5 VDD VSS sg13g2_inv_2
xdrv_rwl6 RWL6 rwlb6 VDD VSS sg13g2_inv_2
xdrv_rwl7 RWL7 rwlb7 VDD VSS sg13g2_inv_2
xdrv_rwl8 RWL8 rwlb8 VDD VSS sg13g2_inv_2
xdrv_rwl9 RWL9 rwlb9 VDD VSS sg13g2_inv_2
xdrv_rwl10 RWL10 rwlb10 VDD VSS sg13g2_inv_2
xdrv_rwl11 RWL11 rwlb11 VDD VSS sg13g2_inv_2
xdrv_rwl12 RWL12 rwlb12 VDD VSS sg13g2_inv_2
xdrv_rwl13 RWL13 rwlb13 VDD VSS sg13g2_inv_2
xdrv_rwl14 RWL14 rwlb14 VDD VSS sg13g2_inv_2
xdrv_rwl15 RWL15 rwlb15 VDD VSS sg13g2_inv_2

* replica wordline
* the gate and driver of a read row with its select tied high, so RWLR follows every RWL
xtie_rwlr sel_rwlr VDD VSS sg13g2_tiehi
xgate_rwlr rwlrb RWLEN sel_rwlr VDD VSS sg13g2_nand2_1
xdrv_rwlr RWLR rwlrb VDD VSS sg13g2_inv_2

.ends flusram_rowdec
