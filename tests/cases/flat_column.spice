* flat flusram_column as extraction writes it: x1/n named x1_n, only a few devices kept
.subckt flusram_column WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 PCHB WE D SAE RSTN Q VDD VSS
Xxcell0_xpu_q xcell0_q xcell0_qb VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
Xxcell0_xpd_q xcell0_q xcell0_qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xxcell0_xrd_q xcell0_rs xcell0_q VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xxcell0_xrd_wl RBL RWL0 xcell0_rs VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Xxsense_n SO RBL VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
C0 RBL VSS 9.1f
.ends flusram_column
