* wiring capacitance of a column, as extraction writes it
.subckt flusram_column RWL0 RWL1 PCHB SAE Q VDD VSS
X0 Q SAE VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
Cw0 Q VSS 1.25e-16
Cw1 sae Q 2.5e-16
Cw2 SAE VDD 4e-16
Cw3 RWL0 VSS 1e-15
Cw4 RWL1 RWL0 5e-16
Cw5 PCHB VSS 3e-16
.ends flusram_column
