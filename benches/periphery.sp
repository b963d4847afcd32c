periphery: control logic and row decoder with column and replica loads

vdd vdd 0 {vdd}
vss vss 0 0

* inputs: write row 15, read row 0, CEN high at row 5, write row 0
* 2 ns edges through 1 kohm, changing 5 ns after each falling edge of CLK
vclk clk_src 0 pwl(0 0 249n 0 251n {vdd} 499n {vdd} 501n 0 749n 0 751n {vdd} 999n {vdd} 1001n 0 1249n 0 1251n {vdd} 1499n {vdd} 1501n 0 1749n 0 1751n {vdd} 1999n {vdd} 2001n 0)
rclk clk_src clk 1k
vcen cen_src 0 pwl(0 0 505n 0 507n 0 1005n 0 1007n {vdd} 1505n {vdd} 1507n 0)
rcen cen_src cen 1k
vwen wen_src 0 pwl(0 0 505n 0 507n {vdd} 1005n {vdd} 1007n 0 1505n 0 1507n 0)
rwen wen_src wen 1k
va0 a0_src 0 pwl(0 {vdd} 505n {vdd} 507n 0 1005n 0 1007n {vdd} 1505n {vdd} 1507n 0)
ra0 a0_src a0 1k
va1 a1_src 0 pwl(0 {vdd} 505n {vdd} 507n 0 1005n 0 1007n 0 1505n 0 1507n 0)
ra1 a1_src a1 1k
va2 a2_src 0 pwl(0 {vdd} 505n {vdd} 507n 0 1005n 0 1007n {vdd} 1505n {vdd} 1507n 0)
ra2 a2_src a2 1k
va3 a3_src 0 pwl(0 {vdd} 505n {vdd} 507n 0 1005n 0 1007n 0 1505n 0 1507n 0)
ra3 a3_src a3 1k
vdeven deven_src 0 pwl(0 {vdd} 505n {vdd} 507n 0 1005n 0 1007n {vdd} 1505n {vdd} 1507n 0)
vdodd dodd_src 0 pwl(0 0 505n 0 507n {vdd} 1005n {vdd} 1007n 0 1505n 0 1507n {vdd})
rd0 deven_src d0 1k
rd1 dodd_src d1 1k
rd2 deven_src d2 1k
rd3 dodd_src d3 1k
rd4 deven_src d4 1k
rd5 dodd_src d5 1k
rd6 deven_src d6 1k
rd7 dodd_src d7 1k
rd8 deven_src d8 1k
rd9 dodd_src d9 1k
rd10 deven_src d10 1k
rd11 dodd_src d11 1k
rd12 deven_src d12 1k
rd13 dodd_src d13 1k
rd14 deven_src d14 1k
rd15 dodd_src d15 1k

* replica stand-in: SAE high at start to clear the read flop, then rising 10 ns after RWLR
* and falling 10 ns after PCHB falls; two earlier passes of the .control section find both times
.param t_sae_rise=10u t_sae_fall=11u
vsae sae_src 0 pwl(0 {vdd} 20n {vdd} 22n 0 {t_sae_rise} 0 {t_sae_rise+2n} {vdd} {t_sae_fall} {vdd} {t_sae_fall+2n} 0)
rsae sae_src sae 1k

* blocks under test
xctrl clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sae we wwlen rwlen ra0 ra1 ra2 ra3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 we wwlen rwlen pchb vdd vss flusram_ctrl
xrowdec ra0 ra1 ra2 ra3 wwlen rwlen wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlr vdd vss flusram_rowdec

* gate loads carry m= on the kit MOS itself

* write wordline loads: 32 access gates and 16 columns of wire
xload_wwl0 vss wwl0 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl0 wwl0 vss 10f
xload_wwl1 vss wwl1 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl1 wwl1 vss 10f
xload_wwl2 vss wwl2 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl2 wwl2 vss 10f
xload_wwl3 vss wwl3 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl3 wwl3 vss 10f
xload_wwl4 vss wwl4 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl4 wwl4 vss 10f
xload_wwl5 vss wwl5 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl5 wwl5 vss 10f
xload_wwl6 vss wwl6 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl6 wwl6 vss 10f
xload_wwl7 vss wwl7 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl7 wwl7 vss 10f
xload_wwl8 vss wwl8 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl8 wwl8 vss 10f
xload_wwl9 vss wwl9 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl9 wwl9 vss 10f
xload_wwl10 vss wwl10 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl10 wwl10 vss 10f
xload_wwl11 vss wwl11 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl11 wwl11 vss 10f
xload_wwl12 vss wwl12 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl12 wwl12 vss 10f
xload_wwl13 vss wwl13 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl13 wwl13 vss 10f
xload_wwl14 vss wwl14 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl14 wwl14 vss 10f
xload_wwl15 vss wwl15 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=32
cw_wwl15 wwl15 vss 10f

* read wordline loads: 16 read-stack gates and 16 columns of wire
xload_rwl0 vss rwl0 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl0 rwl0 vss 10f
xload_rwl1 vss rwl1 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl1 rwl1 vss 10f
xload_rwl2 vss rwl2 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl2 rwl2 vss 10f
xload_rwl3 vss rwl3 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl3 rwl3 vss 10f
xload_rwl4 vss rwl4 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl4 rwl4 vss 10f
xload_rwl5 vss rwl5 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl5 rwl5 vss 10f
xload_rwl6 vss rwl6 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl6 rwl6 vss 10f
xload_rwl7 vss rwl7 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl7 rwl7 vss 10f
xload_rwl8 vss rwl8 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl8 rwl8 vss 10f
xload_rwl9 vss rwl9 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl9 rwl9 vss 10f
xload_rwl10 vss rwl10 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl10 rwl10 vss 10f
xload_rwl11 vss rwl11 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl11 rwl11 vss 10f
xload_rwl12 vss rwl12 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl12 rwl12 vss 10f
xload_rwl13 vss rwl13 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl13 rwl13 vss 10f
xload_rwl14 vss rwl14 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl14 rwl14 vss 10f
xload_rwl15 vss rwl15 vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwl15 rwl15 vss 10f

* replica wordline load, equal to a row
xload_rwlr vss rwlr vss vss sg13_lv_nmos w=0.3u l=0.25u ad=0.102p as=0.102p pd=1.28u ps=1.28u m=16
cw_rwlr rwlr vss 10f

* precharge gates of 16 columns and the replica
xload_pchb vdd pchb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u m=17
cw_pchb pchb vss 10.2f

* write driver gates, two in each of 16 columns
xload_we vss we vss vss sg13_lv_nmos w=1u l=0.25u ad=0.34p as=0.34p pd=2.68u ps=2.68u m=32
cw_we we vss 9.6f

* column data inputs
xload_dq0 dqb0 dq0 vdd vss sg13g2_inv_1
xload_dq1 dqb1 dq1 vdd vss sg13g2_inv_1
xload_dq2 dqb2 dq2 vdd vss sg13g2_inv_1
xload_dq3 dqb3 dq3 vdd vss sg13g2_inv_1
xload_dq4 dqb4 dq4 vdd vss sg13g2_inv_1
xload_dq5 dqb5 dq5 vdd vss sg13g2_inv_1
xload_dq6 dqb6 dq6 vdd vss sg13g2_inv_1
xload_dq7 dqb7 dq7 vdd vss sg13g2_inv_1
xload_dq8 dqb8 dq8 vdd vss sg13g2_inv_1
xload_dq9 dqb9 dq9 vdd vss sg13g2_inv_1
xload_dq10 dqb10 dq10 vdd vss sg13g2_inv_1
xload_dq11 dqb11 dq11 vdd vss sg13g2_inv_1
xload_dq12 dqb12 dq12 vdd vss sg13g2_inv_1
xload_dq13 dqb13 dq13 vdd vss sg13g2_inv_1
xload_dq14 dqb14 dq14 vdd vss sg13g2_inv_1
xload_dq15 dqb15 dq15 vdd vss sg13g2_inv_1

.save v(vdd) v(clk) v(we) v(pchb) v(rwlr) v(xctrl.xlat_cen.gate_bb)
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7)
.save v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7)
.save v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)

.control
set measured = 1

* pass 1: RWLR rising in the read cycle
tran 0.1n 1250n 0 2n
let half = v(vdd)[0]/2
set half = "$&half"
let t_rwlr = -1
meas tran t_rwlr when v(rwlr)=$half rise=1 td=700n > /dev/null
if t_rwlr < 0
  echo "periphery: RWLR never rose in the read cycle"
  let t_rwlr = 1200n
  set measured = 0
end
let sae_rise = t_rwlr + 10n
set sae_rise = "$&sae_rise"
alterparam t_sae_rise = $sae_rise
reset

* pass 2: PCHB falling after SAE
tran 0.1n 1250n 0 2n
let t_pchb = -1
meas tran t_pchb when v(pchb)=$half fall=1 from=$sae_rise > /dev/null
if t_pchb < 0
  echo "periphery: PCHB never fell after SAE"
  let t_pchb = 1240n
  set measured = 0
end
let sae_fall = t_pchb + 10n
set sae_fall = "$&sae_fall"
alterparam t_sae_rise = $sae_rise
alterparam t_sae_fall = $sae_fall
reset

* pass 3: the whole sequence
tran 0.1n 2250n 0 2n

* clock edges
let tc1 = -1
let tc2 = -1
let tc3 = -1
let tc4 = -1
let tf1 = -1
let tf4 = -1
meas tran tc1 when v(clk)=$half rise=1 > /dev/null
meas tran tc2 when v(clk)=$half rise=2 > /dev/null
meas tran tc3 when v(clk)=$half rise=3 > /dev/null
meas tran tc4 when v(clk)=$half rise=4 > /dev/null
meas tran tf1 when v(clk)=$half fall=1 > /dev/null
meas tran tf4 when v(clk)=$half fall=4 > /dev/null
set tc1 = "$&tc1"
set tc2 = "$&tc2"
set tc3 = "$&tc3"
set tc4 = "$&tc4"

* writes of row 15 and row 0
let twe_r1 = -1
let twe_f1 = -1
let twwl15_r = -1
let twwl15_f = -1
let twe_r4 = -1
let twe_f4 = -1
let twwl0_r = -1
let twwl0_f = -1
meas tran twe_r1 when v(we)=$half rise=1 from=$tc1 > /dev/null
meas tran twe_f1 when v(we)=$half fall=1 from=$tc1 > /dev/null
meas tran twwl15_r when v(wwl15)=$half rise=1 from=$tc1 > /dev/null
meas tran twwl15_f when v(wwl15)=$half fall=1 from=$tc1 > /dev/null
meas tran twe_r4 when v(we)=$half rise=1 from=$tc4 > /dev/null
meas tran twe_f4 when v(we)=$half fall=1 from=$tc4 > /dev/null
meas tran twwl0_r when v(wwl0)=$half rise=1 from=$tc4 > /dev/null
meas tran twwl0_f when v(wwl0)=$half fall=1 from=$tc4 > /dev/null

* read of row 0
let trwl0_r = -1
let trwl0_f = -1
let trwlr_r = -1
let tpchb_r = -1
let tpchb_f = -1
meas tran trwl0_r when v(rwl0)=$half rise=1 from=$tc2 > /dev/null
meas tran trwl0_f when v(rwl0)=$half fall=1 from=$tc2 > /dev/null
meas tran trwlr_r when v(rwlr)=$half rise=1 from=$tc2 > /dev/null
meas tran tpchb_r when v(pchb)=$half rise=1 from=$tc2 > /dev/null
meas tran tpchb_f when v(pchb)=$half fall=1 from=$tc2 > /dev/null

* input latches closing after each write edge and opening after the write
let tlc1 = -1
let tlc4 = -1
let tlo1 = -1
let tlo4 = -1
meas tran tlc1 when v(xctrl.xlat_cen.gate_bb)=$half fall=1 from=$tc1 > /dev/null
meas tran tlc4 when v(xctrl.xlat_cen.gate_bb)=$half fall=1 from=$tc4 > /dev/null
meas tran tlo1 when v(xctrl.xlat_cen.gate_bb)=$half rise=1 from=$tc1 > /dev/null
meas tran tlo4 when v(xctrl.xlat_cen.gate_bb)=$half rise=1 from=$tc4 > /dev/null

let edges = vector(23)
let edges[0] = tc1
let edges[1] = tc2
let edges[2] = tc3
let edges[3] = tc4
let edges[4] = tf1
let edges[5] = tf4
let edges[6] = twe_r1
let edges[7] = twe_f1
let edges[8] = twwl15_r
let edges[9] = twwl15_f
let edges[10] = twe_r4
let edges[11] = twe_f4
let edges[12] = twwl0_r
let edges[13] = twwl0_f
let edges[14] = trwl0_r
let edges[15] = trwl0_f
let edges[16] = trwlr_r
let edges[17] = tpchb_r
let edges[18] = tpchb_f
let edges[19] = tlc1
let edges[20] = tlc4
let edges[21] = tlo1
let edges[22] = tlo4
if vecmin(edges) < 0
  echo "periphery: an expected edge is missing"
  set measured = 0
end

* wordlines: unselected lines stay low, addressed lines fire in their own cycle
let rows_ok = 1
let excursion = 0
foreach line wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
  meas tran vhigh max v($line) from=30n > /dev/null
  meas tran vlow min v($line) from=30n > /dev/null
  let excursion = max(excursion, max(vhigh, -vlow))
end

meas tran vhigh max v(wwl15) from=30n to=$tc1 > /dev/null
let excursion = max(excursion, vhigh)
meas tran vhigh max v(wwl15) from=$tc1 to=$tc2 > /dev/null
if vhigh < $half
  let rows_ok = 0
end
meas tran vhigh max v(wwl15) from=$tc2 > /dev/null
let excursion = max(excursion, vhigh)

meas tran vhigh max v(wwl0) from=30n to=$tc4 > /dev/null
let excursion = max(excursion, vhigh)
meas tran vhigh max v(wwl0) from=$tc4 > /dev/null
if vhigh < $half
  let rows_ok = 0
end

foreach line rwl0 rwlr
  meas tran vhigh max v($line) from=30n to=$tc2 > /dev/null
  let excursion = max(excursion, vhigh)
  meas tran vhigh max v($line) from=$tc2 to=$tc3 > /dev/null
  if vhigh < $half
    let rows_ok = 0
  end
  meas tran vhigh max v($line) from=$tc3 > /dev/null
  let excursion = max(excursion, vhigh)
end

if excursion > $half
  let rows_ok = 0
end
if $measured = 0
  let rows_ok = 0
end

* WE and PCHB inactive outside their own cycles, and in the CEN-high cycle
let idle_ok = 1
meas tran vhigh max v(we) from=$tc2 to=$tc4 > /dev/null
if vhigh > $half
  let idle_ok = 0
end
meas tran vhigh max v(pchb) from=30n to=$tc2 > /dev/null
if vhigh > $half
  let idle_ok = 0
end
meas tran vhigh max v(pchb) from=$tc3 > /dev/null
if vhigh > $half
  let idle_ok = 0
end

* figures
let glitch_mv = excursion*1e3
echo "rows_ok = $&rows_ok"
echo "idle_ok = $&idle_ok"
echo "glitch_mv = $&glitch_mv"
if $measured = 1
  let clk_rwl_ns = (trwl0_r - tc2)*1e9
  let clk_we_ns = max(twe_r1 - tc1, twe_r4 - tc4)*1e9
  let we_lead_ns = min(twwl15_r - twe_r1, twwl0_r - twe_r4)*1e9
  let wwl_fall_to_we_fall_ns = min(twe_f1 - twwl15_f, twe_f4 - twwl0_f)*1e9
  let pchb_lead_ns = (trwl0_r - tpchb_r)*1e9
  let pchb_lag_ns = (tpchb_f - trwl0_f)*1e9
  let rwlr_skew_ns = abs(trwlr_r - trwl0_r)*1e9
  let hold_ns = max(tlc1 - tc1, tlc4 - tc4)*1e9
  let latch_open_ns = max(tlo1 - tf1, tlo4 - tf4)*1e9
  echo "clk_rwl_ns = $&clk_rwl_ns"
  echo "clk_we_ns = $&clk_we_ns"
  echo "we_lead_ns = $&we_lead_ns"
  echo "wwl_fall_to_we_fall_ns = $&wwl_fall_to_we_fall_ns"
  echo "pchb_lead_ns = $&pchb_lead_ns"
  echo "pchb_lag_ns = $&pchb_lag_ns"
  echo "rwlr_skew_ns = $&rwlr_skew_ns"
  echo "hold_ns = $&hold_ns"
  echo "latch_open_ns = $&latch_open_ns"
end
.endc

.end
