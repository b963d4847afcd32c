* flusram_cell: 8T bit cell, latch with write access on WWL and a decoupled read stack on RWL
* a stored 1 (q high) discharges RBL when RWL is high

.subckt flusram_cell WWL RWL WBL WBLB RBL VDD VSS

* latch
* long, narrow pull-ups: weak against the access devices at sf_cold, where write margin is set
xpu_q q qb VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xpu_qb qb q VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* minimum length: lowest off current of the latch, holding the node needs no strength
xpd_q q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpd_qb qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* write access
* l=0.25u: reverse short channel effect, 4x the current of l=0.13u at sf 0 C
xwa_q WBL WWL q VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xwa_qb WBLB WWL qb VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* read stack
* l=0.25u: best on/off ratio of the lengths near the current peak at 0.35u
xrd_q rs q VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl RBL RWL rs VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u

.ends flusram_cell
