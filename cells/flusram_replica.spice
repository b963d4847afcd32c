* flusram_replica: replica read bitline, trimmed load and sense-enable driver

.subckt flusram_replica RWLR TRIM0 TRIM1 TRIM2 PCHB SAE VDD VSS

* replica stacks
* four copies of the cell's read stack with the storage gate high discharge RBLR, so r at a given load
* is a quarter of the load ratio; twelve more with the storage gate low give RBLR and RWLR the
* junctions and gates of a real column and row
xrd_q0 rs0 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ copy of the cell
xrd_wl0 RBLR RWLR rs0 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q1 rs1 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl1 RBLR RWLR rs1 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q2 rs2 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl2 RBLR RWLR rs2 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q3 rs3 VDD VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl3 RBLR RWLR rs3 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_q4 ds4 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ dummies: off copies
xdm_wl4 RBLR RWLR ds4 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_q5 ds5 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_wl5 RBLR RWLR ds5 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_q6 ds6 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_wl6 RBLR RWLR ds6 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_q7 ds7 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_wl7 RBLR RWLR ds7 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_q8 ds8 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_wl8 RBLR RWLR ds8 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_q9 ds9 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_wl9 RBLR RWLR ds9 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_q10 ds10 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_wl10 RBLR RWLR ds10 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_q11 ds11 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_wl11 RBLR RWLR ds11 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_q12 ds12 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_wl12 RBLR RWLR ds12 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_q13 ds13 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_wl13 RBLR RWLR ds13 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_q14 ds14 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_wl14 RBLR RWLR ds14 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_q15 ds15 VSS VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdm_wl15 RBLR RWLR ds15 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* precharge
xpre RBLR PCHB VDD VDD sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ l=0.3u for ss_cold, where it restores 0.5 pF at code 7 between reads

* trim decode, thermometer t1 to t7
xor01 t01 TRIM0 TRIM1 VDD VSS sg13g2_or2_1
xt1 t1 TRIM2 t01 VDD VSS sg13g2_or2_1
xt2 t2 TRIM1 TRIM2 VDD VSS sg13g2_or2_1
xt3 t3 TRIM1 TRIM0 TRIM2 VDD VSS sg13g2_a21o_1
xt4 t4 TRIM2 VDD VSS sg13g2_buf_1
xt5 t5 TRIM2 t01 VDD VSS sg13g2_and2_1
xt6 t6 TRIM1 TRIM2 VDD VSS sg13g2_and2_1
xt7 t7 TRIM0 TRIM1 TRIM2 VDD VSS sg13g2_and3_1

* trimmed load
* steps sized from the trip times of the replica bench at tt so that each code is 1.33x the one before;
* a plain geometric load would leave the low steps short, because the RWLR rise and RBLR's own junctions
* add a fixed part; the base cap puts code 0 near r = 0.9
* the switch to VSS sits at the cap's foot, where its gate sees the full supply at any RBLR level; an
* unused cap has its foot tied to RBLR instead, since a floating foot is driven below VSS by the fall of
* RBLR and turns its switch on backwards
xcb RBLR VSS cap_cmim w=2.53u l=2.53u  $ 10 fF base
xc1 RBLR f1 cap_cmim w=4.10u l=4.10u  $ 25.8 fF
xc2 RBLR f2 cap_cmim w=4.65u l=4.65u  $ 33.2 fF
xc3 RBLR f3 cap_cmim w=5.28u l=5.28u  $ 42.7 fF
xc4 RBLR f4 cap_cmim w=5.96u l=5.96u  $ 54.3 fF
xc5 RBLR f5 cap_cmim w=6.88u l=6.88u  $ 72.0 fF
xc6 RBLR f6 cap_cmim w=7.91u l=7.91u  $ 95.1 fF
xc7 RBLR f7 cap_cmim w=9.08u l=9.08u  $ 125.1 fF
* minimum length for the lowest off current, wide enough that R times C stays near 3 ns at ss_cold
xsw1 f1 t1 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsw2 f2 t2 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsw3 f3 t3 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsw4 f4 t4 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw5 f5 t5 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsw6 f6 t6 VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xsw7 f7 t7 VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* minimum size: only sets the foot's level between reads, the cap itself carries the foot along
xsh1 f1 t1 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsh2 f2 t2 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsh3 f3 t3 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsh4 f4 t4 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsh5 f5 t5 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsh6 f6 t6 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsh7 f7 t7 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* detector
* twice the column's sense inverter at the same ratio, so it trips at the same point with twice the drive
xdet_p det RBLR VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdet_n det RBLR VSS VSS sg13_lv_nmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* sense-enable driver into 16 columns and the control
* custom stages near the current peak in length: they slow about 7x to ss_cold, kit cells 24x
xsae1_n detb det VSS VSS sg13_lv_nmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ fall of detb starts SAE
xsae1_p detb det VDD VDD sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ restores detb after the read, off the critical edge
xsae2_p SAE detb VDD VDD sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ the rising edge of SAE into 16 columns and the control
xsae2_n SAE detb VSS VSS sg13_lv_nmos w=1.2u l=0.25u ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ release only

* estimated wire
cw_rblr RBLR VSS 8f
cw_rwlr RWLR VSS 9.6f
cw_det det VSS 0.5f

.ends flusram_replica
