* flat flusram_column whose ports are in another order than the schematic's
.subckt flusram_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PCHB WE D SAE Q RSTN VDD VSS
Xxsense_n SO RBL VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
.ends flusram_column
