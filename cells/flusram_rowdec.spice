.subckt flusram_rowdec PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 WWLEN RWLEN
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ RWLR VDD VSS

* predecode and enable wires, 16 rows of 2 um (enables 18 rows with the replica and the control's copy)
cw_pa0 PA0 VSS 6.4f
cw_pa1 PA1 VSS 6.4f
cw_pa2 PA2 VSS 6.4f
cw_pa3 PA3 VSS 6.4f
cw_pb0 PB0 VSS 6.4f
cw_pb1 PB1 VSS 6.4f
cw_pb2 PB2 VSS 6.4f
cw_pb3 PB3 VSS 6.4f
cw_wwlen WWLEN VSS 6.8f
cw_rwlen RWLEN VSS 6.8f

* row selects
* nor2_2 into the two row gates beside it: settles while CLK is low, off the enable path
xsel0 sel0 PA0 PB0 VDD VSS sg13g2_nor2_2
xsel1 sel1 PA1 PB0 VDD VSS sg13g2_nor2_2
xsel2 sel2 PA2 PB0 VDD VSS sg13g2_nor2_2
xsel3 sel3 PA3 PB0 VDD VSS sg13g2_nor2_2
xsel4 sel4 PA0 PB1 VDD VSS sg13g2_nor2_2
xsel5 sel5 PA1 PB1 VDD VSS sg13g2_nor2_2
xsel6 sel6 PA2 PB1 VDD VSS sg13g2_nor2_2
xsel7 sel7 PA3 PB1 VDD VSS sg13g2_nor2_2
xsel8 sel8 PA0 PB2 VDD VSS sg13g2_nor2_2
xsel9 sel9 PA1 PB2 VDD VSS sg13g2_nor2_2
xsel10 sel10 PA2 PB2 VDD VSS sg13g2_nor2_2
xsel11 sel11 PA3 PB2 VDD VSS sg13g2_nor2_2
xsel12 sel12 PA0 PB3 VDD VSS sg13g2_nor2_2
xsel13 sel13 PA1 PB3 VDD VSS sg13g2_nor2_2
xsel14 sel14 PA2 PB3 VDD VSS sg13g2_nor2_2
xsel15 sel15 PA3 PB3 VDD VSS sg13g2_nor2_2

* row gates
* nand2_2 with the enable on A, next to the output, since it arrives last; the rise of a wordline
* is this gate's series NMOS at minimum length, and a nand2_1 took 120 ns there at ss_cold
xgate_wwl0 wwlb0 WWLEN sel0 VDD VSS sg13g2_nand2_2
xgate_wwl1 wwlb1 WWLEN sel1 VDD VSS sg13g2_nand2_2
xgate_wwl2 wwlb2 WWLEN sel2 VDD VSS sg13g2_nand2_2
xgate_wwl3 wwlb3 WWLEN sel3 VDD VSS sg13g2_nand2_2
xgate_wwl4 wwlb4 WWLEN sel4 VDD VSS sg13g2_nand2_2
xgate_wwl5 wwlb5 WWLEN sel5 VDD VSS sg13g2_nand2_2
xgate_wwl6 wwlb6 WWLEN sel6 VDD VSS sg13g2_nand2_2
xgate_wwl7 wwlb7 WWLEN sel7 VDD VSS sg13g2_nand2_2
xgate_wwl8 wwlb8 WWLEN sel8 VDD VSS sg13g2_nand2_2
xgate_wwl9 wwlb9 WWLEN sel9 VDD VSS sg13g2_nand2_2
xgate_wwl10 wwlb10 WWLEN sel10 VDD VSS sg13g2_nand2_2
xgate_wwl11 wwlb11 WWLEN sel11 VDD VSS sg13g2_nand2_2
xgate_wwl12 wwlb12 WWLEN sel12 VDD VSS sg13g2_nand2_2
xgate_wwl13 wwlb13 WWLEN sel13 VDD VSS sg13g2_nand2_2
xgate_wwl14 wwlb14 WWLEN sel14 VDD VSS sg13g2_nand2_2
xgate_wwl15 wwlb15 WWLEN sel15 VDD VSS sg13g2_nand2_2
xgate_rwl0 rwlb0 RWLEN sel0 VDD VSS sg13g2_nand2_2
xgate_rwl1 rwlb1 RWLEN sel1 VDD VSS sg13g2_nand2_2
xgate_rwl2 rwlb2 RWLEN sel2 VDD VSS sg13g2_nand2_2
xgate_rwl3 rwlb3 RWLEN sel3 VDD VSS sg13g2_nand2_2
xgate_rwl4 rwlb4 RWLEN sel4 VDD VSS sg13g2_nand2_2
xgate_rwl5 rwlb5 RWLEN sel5 VDD VSS sg13g2_nand2_2
xgate_rwl6 rwlb6 RWLEN sel6 VDD VSS sg13g2_nand2_2
xgate_rwl7 rwlb7 RWLEN sel7 VDD VSS sg13g2_nand2_2
xgate_rwl8 rwlb8 RWLEN sel8 VDD VSS sg13g2_nand2_2
xgate_rwl9 rwlb9 RWLEN sel9 VDD VSS sg13g2_nand2_2
xgate_rwl10 rwlb10 RWLEN sel10 VDD VSS sg13g2_nand2_2
xgate_rwl11 rwlb11 RWLEN sel11 VDD VSS sg13g2_nand2_2
xgate_rwl12 rwlb12 RWLEN sel12 VDD VSS sg13g2_nand2_2
xgate_rwl13 rwlb13 RWLEN sel13 VDD VSS sg13g2_nand2_2
xgate_rwl14 rwlb14 RWLEN sel14 VDD VSS sg13g2_nand2_2
xgate_rwl15 rwlb15 RWLEN sel15 VDD VSS sg13g2_nand2_2

* write wordline drivers
* inv_2 into 32 access gates and 10 fF: 91 ns up and 53 ns down from WWLEN at ss_cold, where an
* inv_4 took 108 ns up because it loads the row gate twice as much, and would double the idle PMOS leakage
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
* inv_2 into 16 read-stack gates and 10 fF: 86 ns up and 44 ns down from RWLEN at ss_cold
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
* the gate and driver of a read row with its select tied to VDD, so RWLR follows every RWL; a tie
* cell in its place reached 90% of the supply only 2.7 us after the ramp at ss_cold
xgate_rwlr rwlrb RWLEN VDD VDD VSS sg13g2_nand2_2
xdrv_rwlr RWLR rwlrb VDD VSS sg13g2_inv_2

.ends flusram_rowdec
