* flusram_replica: replica read bitline, trimmed load and sense-enable driver

.subckt flusram_replica RWLR TRIM0 TRIM1 TRIM2 PCHB SAE VDD VSS

* replica stacks
* sixteen copies of the cell's read stack: RWLR carries the sixteen read gates of a row, and sixteen cell
* currents make RBLR's own junctions, wire and detector a short code 0. The storage gates sit on stop,
* which is high like a stored 1 until the detector trips and then shuts the stacks, so RBLR is not pulled
* on to ground while SAE ends the read
xrd_q0 rs0 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ copy of the cell
xrd_wl0 RBLR RWLR rs0 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q1 rs1 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl1 RBLR RWLR rs1 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q2 rs2 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl2 RBLR RWLR rs2 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q3 rs3 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl3 RBLR RWLR rs3 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q4 rs4 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl4 RBLR RWLR rs4 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q5 rs5 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl5 RBLR RWLR rs5 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q6 rs6 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl6 RBLR RWLR rs6 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q7 rs7 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl7 RBLR RWLR rs7 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q8 rs8 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl8 RBLR RWLR rs8 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q9 rs9 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl9 RBLR RWLR rs9 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q10 rs10 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl10 RBLR RWLR rs10 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q11 rs11 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl11 RBLR RWLR rs11 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q12 rs12 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl12 RBLR RWLR rs12 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q13 rs13 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl13 RBLR RWLR rs13 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q14 rs14 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl14 RBLR RWLR rs14 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_q15 rs15 stop VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xrd_wl15 RBLR RWLR rs15 VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* precharge
* the control releases PCHB 24 ns after the next rising edge at ss_cold, which left RBLR 20 to 43 mV short
* of the supply at code 5 in back-to-back reads; a second PMOS on pgl, which follows PCHB through two
* inverters 20 ns late at ss_cold, carries the restore into the next cycle, 50 ns ahead of RWLR there
xpre RBLR PCHB VDD VDD sg13_lv_pmos w=12u l=0.3u ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ l=0.3u: PMOS current peaks near this length at ss_cold
xpre_late1 RBLR pgl VDD VDD sg13_lv_pmos w=9u l=0.3u ad=3.06p as=3.06p pd=18.68u ps=18.68u  $ with xpre, RBLR back within 3 mV for a read that follows a read at code 5 at ss_cold
xpre_late2 RBLR pgl VDD VDD sg13_lv_pmos w=9u l=0.3u ad=3.06p as=3.06p pd=18.68u ps=18.68u  $ as xpre_late1; two halves, since the model loses current above 14 um in one finger
xpgl_n pgl pchbb VSS VSS sg13_lv_nmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ turns the restore on 8 ns after pchbb at ss_cold
xpgl_p pgl pchbb VDD VDD sg13_lv_pmos w=6u l=0.3u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ at ff_hot xpre_late lets go as RWLR starts to rise, and SAE moves by under 0.01 ns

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
* sized on the extracted column and replica so that the weak stand-in of a nominal die at every corner
* first passes at code 4 in the search, and code 5 still completes back-to-back reads at ss_cold
* (last_code in scripts/trim.tcl); each code lengthens the whole time from RWLR to SAE by at least 1.3
* the switch to VSS sits at the cap's foot, where its gate sees the full supply at any RBLR level; an
* unused cap has its foot tied to RBLR instead, since a floating foot is driven below VSS by the fall of
* RBLR and turns its switch on backwards
xc1 RBLR f1 cap_cmim w=7.69u l=7.69u  $ 90.0 fF
xc2 RBLR f2 cap_cmim w=8.78u l=8.78u  $ 117.1 fF
xc3 RBLR f3 cap_cmim w=10.2u l=10.2u  $ 157.8 fF
xc4 RBLR f4 cap_cmim w=11.59u l=11.59u  $ 203.5 fF
xc5 RBLR f5 cap_cmim w=13.48u l=13.48u  $ 274.9 fF
xc6 RBLR f6 cap_cmim w=15.66u l=15.66u  $ 370.6 fF
xc7 RBLR f7 cap_cmim w=18.25u l=18.25u  $ 502.8 fF
* l=0.25u like the stacks, so that R times C slows with the discharge over corners; about 1 um of width for each 175 fF
xsw1 f1 t1 VSS VSS sg13_lv_nmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xsw2 f2 t2 VSS VSS sg13_lv_nmos w=0.7u l=0.25u ad=0.238p as=0.238p pd=2.08u ps=2.08u
xsw3 f3 t3 VSS VSS sg13_lv_nmos w=0.8u l=0.25u ad=0.272p as=0.272p pd=2.28u ps=2.28u
xsw4 f4 t4 VSS VSS sg13_lv_nmos w=1.15u l=0.25u ad=0.391p as=0.391p pd=2.98u ps=2.98u
xsw5 f5 t5 VSS VSS sg13_lv_nmos w=1.5u l=0.25u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xsw6 f6 t6 VSS VSS sg13_lv_nmos w=2.05u l=0.25u ad=0.697p as=0.697p pd=4.78u ps=4.78u
xsw7 f7 t7 VSS VSS sg13_lv_nmos w=2.75u l=0.25u ad=0.935p as=0.935p pd=6.18u ps=6.18u
* minimum size: only sets the foot's level between reads, the cap itself carries the foot along
xsh1 f1 t1 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsh2 f2 t2 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsh3 f3 t3 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsh4 f4 t4 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsh5 f5 t5 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsh6 f6 t6 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsh7 f7 t7 RBLR VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* detector
* six copies of the column's sense inverter as drawn, so it trips at the same point and, like the
* column's, waits at ss_cold until RBLR is near ground; six give the drive for the first driver stage
xdet_p0 det RBLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdet_n0 det RBLR VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdet_p1 det RBLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdet_n1 det RBLR VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdet_p2 det RBLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdet_n2 det RBLR VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdet_p3 det RBLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdet_n3 det RBLR VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdet_p4 det RBLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdet_n4 det RBLR VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdet_p5 det RBLR VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xdet_n5 det RBLR VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* stack cut-off
* stop falls about as SAE rises; a small gate, since every 0.1 ns on det moves code 7 at ss_cold (below)
xstop_n stop det VSS VSS sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ sixteen storage gates
xstop_p stop det VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ back high once precharge clears det

* sense-enable driver into 16 columns and the control
* every 0.1 ns that this driver takes at tt costs about 7 ns at code 7 at ss_cold, because the trim caps
* must make up for it to keep the steps at tt
xsae1_n detb det VSS VSS sg13_lv_nmos w=3u l=0.35u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ l=0.35u: lower threshold than the detector, so detb falls early on the slow rise of det
xsae1_p detb det VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u  $ keeps detb high between reads; narrow, so it hardly fights the fall
xsae2_p SAE detb VDD VDD sg13_lv_pmos w=14u l=0.25u ad=4.76p as=4.76p pd=28.68u ps=28.68u  $ the rising edge of SAE into 16 columns and the control
xsae2_n SAE detb VSS VSS sg13_lv_nmos w=0.6u l=0.25u ad=0.204p as=0.204p pd=1.88u ps=1.88u  $ small, so it hardly fights the rise

* end of read
* precharge clears det, detb and SAE directly, since RBLR is still near ground when PCHB falls; SAE, which
* holds the control's read flop in reset, must be low about 35 ns before the next edge at ss_cold, or the
* next read starts late
xpchb_p pchbb PCHB VDD VDD sg13_lv_pmos w=3u l=0.3u ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ the clear gates and the pgl inverter, 12 ns after PCHB at ss_cold
xpchb_n pchbb PCHB VSS VSS sg13_lv_nmos w=1u l=0.3u ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ drops pchbb within 1 ns of PCHB at ff_hot, ahead of RWLR
xdet_clr det pchbb VSS VSS sg13_lv_nmos w=2u l=0.25u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ outdrives six detector PMOS at once
xsae1_r detb PCHB VDD VDD sg13_lv_pmos w=2u l=0.3u ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ charges the gate of the 14 um output PMOS
xsae_clr SAE pchbb VSS VSS sg13_lv_nmos w=6u l=0.25u ad=2.04p as=2.04p pd=12.68u ps=12.68u  $ outdrives the 14 um output PMOS, so SAE falls before detb has risen

* the wire loads of RBLR, RWLR and det come from the extracted layout

.ends flusram_replica
