periphery: control and row decoder with the replica and column loads

.csparam supply = {vdd}

* supply ramp on the supply node itself; behind 5 ohm and a 1 nF bypass the solver stopped on that node as the
* replica shut its stacks at sf_cold
vsupply vdd 0 pwl(0 0 200n {vdd})
vss vss 0 0

* pins through 2 kohm with 2 ns edges
* write 15, read 0, read 15, deselect 5, write 0, write 15, read 10, write 0, write 5 cut by RSTN, read 10;
* A and D change 5 ns after each falling edge and again, inverted, 100 ns after each rising edge
vclk clk_src 0 pwl(0 0 1000n 0 1002n {vdd} 1200n {vdd} 1202n 0 1500n 0 1502n {vdd} 1700n {vdd} 1702n 0 2000n 0 2002n {vdd} 2200n {vdd} 2202n 0 2500n 0 2502n {vdd} 2700n {vdd} 2702n 0 3000n 0 3002n {vdd} 3200n {vdd} 3202n 0 3500n 0 3502n {vdd} 3700n {vdd} 3702n 0 4000n 0 4002n {vdd} 4200n {vdd} 4202n 0 4500n 0 4502n {vdd} 4700n {vdd} 4702n 0 5000n 0 5002n {vdd} 5200n {vdd} 5202n 0 5500n 0 5502n {vdd} 5700n {vdd} 5702n 0)
rclk clk_src clk 2k
vrstn rstn_src 0 pwl(0 0 700n 0 702n {vdd} 5010n {vdd} 5012n 0 5300n 0 5302n {vdd})
rrstn rstn_src rstn 2k
vcen cen_src 0 pwl(0 0 2205n 0 2207n {vdd} 2705n {vdd} 2707n 0)
rcen cen_src cen 2k
vwen wen_src 0 pwl(0 0 1205n 0 1207n {vdd} 2205n {vdd} 2207n 0 3705n 0 3707n {vdd} 4205n {vdd} 4207n 0 5205n 0 5207n {vdd})
rwen wen_src wen 2k
va0 a0_src 0 pwl(0 {vdd} 1100n {vdd} 1102n 0 1600n 0 1602n {vdd} 2100n {vdd} 2102n 0 2205n 0 2207n {vdd} 2600n {vdd} 2602n 0 3100n 0 3102n {vdd} 3600n {vdd} 3602n 0 4100n 0 4102n {vdd} 4205n {vdd} 4207n 0 4600n 0 4602n {vdd} 5100n {vdd} 5102n 0 5600n 0 5602n {vdd})
ra0 a0_src a0 2k
va1 a1_src 0 pwl(0 {vdd} 1100n {vdd} 1102n 0 1600n 0 1602n {vdd} 2100n {vdd} 2102n 0 2600n 0 2602n {vdd} 2705n {vdd} 2707n 0 3100n 0 3102n {vdd} 3600n {vdd} 3602n 0 3705n 0 3707n {vdd} 4100n {vdd} 4102n 0 4600n 0 4602n {vdd} 4705n {vdd} 4707n 0 5100n 0 5102n {vdd} 5600n {vdd} 5602n 0)
ra1 a1_src a1 2k
va2 a2_src 0 pwl(0 {vdd} 1100n {vdd} 1102n 0 1600n 0 1602n {vdd} 2100n {vdd} 2102n 0 2205n 0 2207n {vdd} 2600n {vdd} 2602n 0 3100n 0 3102n {vdd} 3600n {vdd} 3602n 0 4100n 0 4102n {vdd} 4205n {vdd} 4207n 0 4600n 0 4602n {vdd} 5100n {vdd} 5102n 0 5600n 0 5602n {vdd})
ra2 a2_src a2 2k
va3 a3_src 0 pwl(0 {vdd} 1100n {vdd} 1102n 0 1600n 0 1602n {vdd} 2100n {vdd} 2102n 0 2600n 0 2602n {vdd} 2705n {vdd} 2707n 0 3100n 0 3102n {vdd} 3600n {vdd} 3602n 0 3705n 0 3707n {vdd} 4100n {vdd} 4102n 0 4600n 0 4602n {vdd} 4705n {vdd} 4707n 0 5100n 0 5102n {vdd} 5600n {vdd} 5602n 0)
ra3 a3_src a3 2k
vd0 d0_src 0 pwl(0 {vdd} 1100n {vdd} 1102n 0 1600n 0 1602n {vdd} 1705n {vdd} 1707n 0 2100n 0 2102n {vdd} 2600n {vdd} 2602n 0 3100n 0 3102n {vdd} 3205n {vdd} 3207n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4205n 0 4207n {vdd} 4600n {vdd} 4602n 0 5100n 0 5102n {vdd} 5600n {vdd} 5602n 0)
rd0 d0_src d0 2k
vd1 d1_src 0 pwl(0 0 1100n 0 1102n {vdd} 1600n {vdd} 1602n 0 2100n 0 2102n {vdd} 2205n {vdd} 2207n 0 2600n 0 2602n {vdd} 3100n {vdd} 3102n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4600n 0 4602n {vdd} 5100n {vdd} 5102n 0 5600n 0 5602n {vdd})
rd1 d1_src d1 2k
vd2 d2_src 0 pwl(0 {vdd} 1100n {vdd} 1102n 0 1600n 0 1602n {vdd} 1705n {vdd} 1707n 0 2100n 0 2102n {vdd} 2600n {vdd} 2602n 0 3100n 0 3102n {vdd} 3205n {vdd} 3207n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4205n 0 4207n {vdd} 4600n {vdd} 4602n 0 5100n 0 5102n {vdd} 5600n {vdd} 5602n 0)
rd2 d2_src d2 2k
vd3 d3_src 0 pwl(0 0 1100n 0 1102n {vdd} 1600n {vdd} 1602n 0 2100n 0 2102n {vdd} 2205n {vdd} 2207n 0 2600n 0 2602n {vdd} 3100n {vdd} 3102n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4600n 0 4602n {vdd} 5100n {vdd} 5102n 0 5600n 0 5602n {vdd})
rd3 d3_src d3 2k
vd4 d4_src 0 pwl(0 {vdd} 1100n {vdd} 1102n 0 1600n 0 1602n {vdd} 1705n {vdd} 1707n 0 2100n 0 2102n {vdd} 2600n {vdd} 2602n 0 3100n 0 3102n {vdd} 3205n {vdd} 3207n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4205n 0 4207n {vdd} 4600n {vdd} 4602n 0 5100n 0 5102n {vdd} 5600n {vdd} 5602n 0)
rd4 d4_src d4 2k
vd5 d5_src 0 pwl(0 0 1100n 0 1102n {vdd} 1600n {vdd} 1602n 0 2100n 0 2102n {vdd} 2205n {vdd} 2207n 0 2600n 0 2602n {vdd} 3100n {vdd} 3102n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4600n 0 4602n {vdd} 5100n {vdd} 5102n 0 5600n 0 5602n {vdd})
rd5 d5_src d5 2k
vd6 d6_src 0 pwl(0 {vdd} 1100n {vdd} 1102n 0 1600n 0 1602n {vdd} 1705n {vdd} 1707n 0 2100n 0 2102n {vdd} 2600n {vdd} 2602n 0 3100n 0 3102n {vdd} 3205n {vdd} 3207n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4205n 0 4207n {vdd} 4600n {vdd} 4602n 0 5100n 0 5102n {vdd} 5600n {vdd} 5602n 0)
rd6 d6_src d6 2k
vd7 d7_src 0 pwl(0 0 1100n 0 1102n {vdd} 1600n {vdd} 1602n 0 2100n 0 2102n {vdd} 2205n {vdd} 2207n 0 2600n 0 2602n {vdd} 3100n {vdd} 3102n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4600n 0 4602n {vdd} 5100n {vdd} 5102n 0 5600n 0 5602n {vdd})
rd7 d7_src d7 2k
vd8 d8_src 0 pwl(0 {vdd} 1100n {vdd} 1102n 0 1600n 0 1602n {vdd} 1705n {vdd} 1707n 0 2100n 0 2102n {vdd} 2600n {vdd} 2602n 0 3100n 0 3102n {vdd} 3205n {vdd} 3207n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4205n 0 4207n {vdd} 4600n {vdd} 4602n 0 5100n 0 5102n {vdd} 5600n {vdd} 5602n 0)
rd8 d8_src d8 2k
vd9 d9_src 0 pwl(0 0 1100n 0 1102n {vdd} 1600n {vdd} 1602n 0 2100n 0 2102n {vdd} 2205n {vdd} 2207n 0 2600n 0 2602n {vdd} 3100n {vdd} 3102n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4600n 0 4602n {vdd} 5100n {vdd} 5102n 0 5600n 0 5602n {vdd})
rd9 d9_src d9 2k
vd10 d10_src 0 pwl(0 {vdd} 1100n {vdd} 1102n 0 1600n 0 1602n {vdd} 1705n {vdd} 1707n 0 2100n 0 2102n {vdd} 2600n {vdd} 2602n 0 3100n 0 3102n {vdd} 3205n {vdd} 3207n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4205n 0 4207n {vdd} 4600n {vdd} 4602n 0 5100n 0 5102n {vdd} 5600n {vdd} 5602n 0)
rd10 d10_src d10 2k
vd11 d11_src 0 pwl(0 0 1100n 0 1102n {vdd} 1600n {vdd} 1602n 0 2100n 0 2102n {vdd} 2205n {vdd} 2207n 0 2600n 0 2602n {vdd} 3100n {vdd} 3102n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4600n 0 4602n {vdd} 5100n {vdd} 5102n 0 5600n 0 5602n {vdd})
rd11 d11_src d11 2k
vd12 d12_src 0 pwl(0 {vdd} 1100n {vdd} 1102n 0 1600n 0 1602n {vdd} 1705n {vdd} 1707n 0 2100n 0 2102n {vdd} 2600n {vdd} 2602n 0 3100n 0 3102n {vdd} 3205n {vdd} 3207n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4205n 0 4207n {vdd} 4600n {vdd} 4602n 0 5100n 0 5102n {vdd} 5600n {vdd} 5602n 0)
rd12 d12_src d12 2k
vd13 d13_src 0 pwl(0 0 1100n 0 1102n {vdd} 1600n {vdd} 1602n 0 2100n 0 2102n {vdd} 2205n {vdd} 2207n 0 2600n 0 2602n {vdd} 3100n {vdd} 3102n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4600n 0 4602n {vdd} 5100n {vdd} 5102n 0 5600n 0 5602n {vdd})
rd13 d13_src d13 2k
vd14 d14_src 0 pwl(0 {vdd} 1100n {vdd} 1102n 0 1600n 0 1602n {vdd} 1705n {vdd} 1707n 0 2100n 0 2102n {vdd} 2600n {vdd} 2602n 0 3100n 0 3102n {vdd} 3205n {vdd} 3207n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4205n 0 4207n {vdd} 4600n {vdd} 4602n 0 5100n 0 5102n {vdd} 5600n {vdd} 5602n 0)
rd14 d14_src d14 2k
vd15 d15_src 0 pwl(0 0 1100n 0 1102n {vdd} 1600n {vdd} 1602n 0 2100n 0 2102n {vdd} 2205n {vdd} 2207n 0 2600n 0 2602n {vdd} 3100n {vdd} 3102n 0 3600n 0 3602n {vdd} 4100n {vdd} 4102n 0 4600n 0 4602n {vdd} 5100n {vdd} 5102n 0 5600n 0 5602n {vdd})
rd15 d15_src d15 2k

* trim code 5, the latest code that completes back-to-back reads at ss_cold
vtrim0 trim0_src 0 {vdd}
rtrim0 trim0_src trim0 2k
vtrim1 trim1_src 0 0
rtrim1 trim1_src trim1 2k
vtrim2 trim2_src 0 {vdd}
rtrim2 trim2_src trim2 2k

* blocks
* the far-end returns of WE, WWLEN and RWLEN are the same nets, as in the macro; the control and the
* decoder take their supply through ammeters
vmeter_ctrl vdd vdd_ctrl 0
vmeter_rowdec vdd vdd_rowdec 0
xctrl clk rstn cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 sae we wwlen rwlen pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 we wwlen rwlen pchb vdd_ctrl vss flusram_ctrl
xrowdec pa0 pa1 pa2 pa3 pb0 pb1 pb2 pb3 wwlen rwlen wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlr vdd_rowdec vss flusram_rowdec
xreplica rwlr trim0 trim1 trim2 pchb sae vdd vss flusram_replica

* write wordlines: 32 access gates and 50 um of wire each; rows 0 and 15 have two in real cells
xload_wwl0 vss wwl0 vss vss sg13_lv_nmos w=9u l=0.25u ad=3.06p as=3.06p pd=18.68u ps=18.68u
cw_wwl0 wwl0 vss 10f
xload_wwl1 vss wwl1 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl1 wwl1 vss 10f
xload_wwl2 vss wwl2 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl2 wwl2 vss 10f
xload_wwl3 vss wwl3 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl3 wwl3 vss 10f
xload_wwl4 vss wwl4 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl4 wwl4 vss 10f
xload_wwl5 vss wwl5 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl5 wwl5 vss 10f
xload_wwl6 vss wwl6 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl6 wwl6 vss 10f
xload_wwl7 vss wwl7 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl7 wwl7 vss 10f
xload_wwl8 vss wwl8 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl8 wwl8 vss 10f
xload_wwl9 vss wwl9 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl9 wwl9 vss 10f
xload_wwl10 vss wwl10 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl10 wwl10 vss 10f
xload_wwl11 vss wwl11 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl11 wwl11 vss 10f
xload_wwl12 vss wwl12 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl12 wwl12 vss 10f
xload_wwl13 vss wwl13 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl13 wwl13 vss 10f
xload_wwl14 vss wwl14 vss vss sg13_lv_nmos w=9.6u l=0.25u ad=3.264p as=3.264p pd=19.88u ps=19.88u
cw_wwl14 wwl14 vss 10f
xload_wwl15 vss wwl15 vss vss sg13_lv_nmos w=9u l=0.25u ad=3.06p as=3.06p pd=18.68u ps=18.68u
cw_wwl15 wwl15 vss 10f

* read wordlines: 16 read-stack gates and 50 um of wire each; rows 0 and 15 have one in a real cell
xload_rwl0 vss rwl0 vss vss sg13_lv_nmos w=4.5u l=0.25u ad=1.53p as=1.53p pd=9.68u ps=9.68u
cw_rwl0 rwl0 vss 10f
xload_rwl1 vss rwl1 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl1 rwl1 vss 10f
xload_rwl2 vss rwl2 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl2 rwl2 vss 10f
xload_rwl3 vss rwl3 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl3 rwl3 vss 10f
xload_rwl4 vss rwl4 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl4 rwl4 vss 10f
xload_rwl5 vss rwl5 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl5 rwl5 vss 10f
xload_rwl6 vss rwl6 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl6 rwl6 vss 10f
xload_rwl7 vss rwl7 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl7 rwl7 vss 10f
xload_rwl8 vss rwl8 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl8 rwl8 vss 10f
xload_rwl9 vss rwl9 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl9 rwl9 vss 10f
xload_rwl10 vss rwl10 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl10 rwl10 vss 10f
xload_rwl11 vss rwl11 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl11 rwl11 vss 10f
xload_rwl12 vss rwl12 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl12 rwl12 vss 10f
xload_rwl13 vss rwl13 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl13 rwl13 vss 10f
xload_rwl14 vss rwl14 vss vss sg13_lv_nmos w=4.8u l=0.25u ad=1.632p as=1.632p pd=10.28u ps=10.28u
cw_rwl14 rwl14 vss 10f
xload_rwl15 vss rwl15 vss vss sg13_lv_nmos w=4.5u l=0.25u ad=1.53p as=1.53p pd=9.68u ps=9.68u
cw_rwl15 rwl15 vss 10f

* precharge gates of 16 columns; the replica's own is in the replica
xload_pchb vdd pchb vdd vdd sg13_lv_pmos w=8u l=0.3u ad=2.72p as=2.72p pd=16.68u ps=16.68u
cw_pchb pchb vss 10f

* capture clock gates of 16 columns, with the 4.3 fF of SAE wiring of the extracted column in each
xload_sae_p vdd sae vdd vdd sg13_lv_pmos w=18.4u l=0.13u ad=6.256p as=6.256p pd=37.48u ps=37.48u
xload_sae_n vss sae vss vss sg13_lv_nmos w=12u l=0.25u ad=4.08p as=4.08p pd=24.68u ps=24.68u
cw_sae sae vss 79f

* write-driver gates of 15 columns, and column 0's write driver below
xload_we_n vss we vss vss sg13_lv_nmos w=18u l=0.35u ad=6.12p as=6.12p pd=36.68u ps=36.68u
xload_we_p vdd we vdd vdd sg13_lv_pmos w=9u l=0.13u ad=3.06p as=3.06p pd=18.68u ps=18.68u
cw_we we vss 10f

* data inputs of columns 1 to 15, 30 um of wire each
xload_dq1_p vdd dq1 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq1_n vss dq1 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq1_pd vss dq1 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq1 dq1 vss 6f
xload_dq2_p vdd dq2 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq2_n vss dq2 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq2_pd vss dq2 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq2 dq2 vss 6f
xload_dq3_p vdd dq3 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq3_n vss dq3 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq3_pd vss dq3 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq3 dq3 vss 6f
xload_dq4_p vdd dq4 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq4_n vss dq4 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq4_pd vss dq4 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq4 dq4 vss 6f
xload_dq5_p vdd dq5 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq5_n vss dq5 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq5_pd vss dq5 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq5 dq5 vss 6f
xload_dq6_p vdd dq6 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq6_n vss dq6 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq6_pd vss dq6 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq6 dq6 vss 6f
xload_dq7_p vdd dq7 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq7_n vss dq7 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq7_pd vss dq7 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq7 dq7 vss 6f
xload_dq8_p vdd dq8 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq8_n vss dq8 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq8_pd vss dq8 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq8 dq8 vss 6f
xload_dq9_p vdd dq9 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq9_n vss dq9 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq9_pd vss dq9 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq9 dq9 vss 6f
xload_dq10_p vdd dq10 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq10_n vss dq10 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq10_pd vss dq10 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq10 dq10 vss 6f
xload_dq11_p vdd dq11 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq11_n vss dq11 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq11_pd vss dq11 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq11 dq11 vss 6f
xload_dq12_p vdd dq12 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq12_n vss dq12 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq12_pd vss dq12 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq12 dq12 vss 6f
xload_dq13_p vdd dq13 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq13_n vss dq13 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq13_pd vss dq13 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq13 dq13 vss 6f
xload_dq14_p vdd dq14 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq14_n vss dq14 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq14_pd vss dq14 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq14 dq14 vss 6f
xload_dq15_p vdd dq15 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xload_dq15_n vss dq15 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xload_dq15_pd vss dq15 vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
cw_dq15 dq15 vss 6f

* column 0's write driver and the cells of rows 0 and 15, with the drains of 14 more access devices and
* the extracted wiring on each line
xdata_p db dq0 vdd vdd sg13_lv_pmos w=0.6u l=0.3u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdata_n db dq0 vss vss sg13_lv_nmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xpd_bl wbl db nbl vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xen_bl nbl we vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xpd_blb wblb dq0 nblb vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xen_blb nblb we vss vss sg13_lv_nmos w=0.6u l=0.35u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xcc_bl wbl wblb vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcc_blb wblb wbl vdd vdd sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xidle_bl wbl we vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xidle_blb wblb we vdd vdd sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcell0 wwl0 rwl0 wbl wblb vdd vdd vss flusram_cell
xcell15 wwl15 rwl15 wbl wblb vdd vdd vss flusram_cell
xaccess_bl wbl vss vss vss sg13_lv_nmos w=4.2u l=0.25u ad=1.428p as=1.428p pd=9.08u ps=9.08u
xaccess_blb wblb vss vss vss sg13_lv_nmos w=4.2u l=0.25u ad=1.428p as=1.428p pd=9.08u ps=9.08u
cw_wbl wbl vss 12.9f
cw_wblb wblb vss 13.9f
cw_dq0 dq0 vss 6f

.save i(vmeter_ctrl) i(vmeter_rowdec) v(clk) v(rstn) v(we) v(wwlen) v(rwlen) v(pchb) v(sae) v(rwlr) v(dq0) v(dq1) v(wbl) v(wblb) v(xctrl.latch_en)
.save v(xcell0.q) v(xcell15.q) v(xreplica.rblr)
.save v(wwl0) v(wwl1) v(wwl2) v(wwl3) v(wwl4) v(wwl5) v(wwl6) v(wwl7) v(wwl8) v(wwl9) v(wwl10) v(wwl11) v(wwl12) v(wwl13) v(wwl14) v(wwl15)
.save v(rwl0) v(rwl1) v(rwl2) v(rwl3) v(rwl4) v(rwl5) v(rwl6) v(rwl7) v(rwl8) v(rwl9) v(rwl10) v(rwl11) v(rwl12) v(rwl13) v(rwl14) v(rwl15)
.save v(xrowdec.sel0) v(xrowdec.sel1) v(xrowdec.sel2) v(xrowdec.sel3) v(xrowdec.sel4) v(xrowdec.sel5) v(xrowdec.sel6) v(xrowdec.sel7) v(xrowdec.sel8) v(xrowdec.sel9) v(xrowdec.sel10) v(xrowdec.sel11) v(xrowdec.sel12) v(xrowdec.sel13) v(xrowdec.sel14) v(xrowdec.sel15)

.control
let half = supply/2
let low = supply/10
let high = supply*0.9
set half = "$&half"
set low = "$&low"
set high = "$&high"

* a 20 ns largest step stopped at sf_cold with a timestep too small at 1.58 us; at tt a 10 ns step gives
* the edges of a 1 ns step within 0.1 ns in half the time
tran 10n 7u

* clock edges
foreach k 1 2 3 4 5 6 7 8 9 10
  let tc$k = -1
  meas tran tc$k when v(clk)=$half rise=$k > /dev/null
end
let tc11 = 7e-6
set tc1 = "$&tc1"
set tc2 = "$&tc2"
set tc3 = "$&tc3"
set tc4 = "$&tc4"
set tc5 = "$&tc5"
set tc6 = "$&tc6"
set tc7 = "$&tc7"
set tc8 = "$&tc8"
set tc9 = "$&tc9"
set tc10 = "$&tc10"
set tc11 = "$&tc11"

* every edge of a cycle is measured only once its wordline has risen, so that a refused cycle leaves
* its edges at -1 and shows in sequence_ok instead of a failed measure
foreach edge we_rise wwl_rise wwl_fall we_fall bitline select_new select_old data flip pchb_rise rwl_rise sae_rise sae_fall rwl_fall pchb_fall
  foreach k 1 2 3 5 6 7 8 10
    let $edge$k = -1
  end
end
foreach k 1 2 3 4 5 6 7 8 9 10
  let latch_close$k = -1
  let from = tc$k
  meas tran latch_close$k when v(xctrl.latch_en)=$low fall=1 from=$&from > /dev/null
end

* write of row 15, then row 0
meas tran peak max v(wwl15) from=$tc1 to=$tc2 > /dev/null
if peak > $high
  meas tran we_rise1 when v(we)=$half rise=1 from=$tc1 to=$tc2 > /dev/null
  meas tran wwl_rise1 when v(wwl15)=$half rise=1 from=$tc1 to=$tc2 > /dev/null
  meas tran wwl_fall1 when v(wwl15)=$half fall=1 from=$tc1 to=$tc2 > /dev/null
  meas tran we_fall1 when v(we)=$half fall=1 from=$tc1 to=$tc2 > /dev/null
  meas tran bitline1 when v(wblb)=$low fall=1 from=$tc1 to=$tc2 > /dev/null
  meas tran select_new1 when v(xrowdec.sel0)=$high rise=1 from=$tc1 to=$tc2 > /dev/null
  meas tran select_old1 when v(xrowdec.sel15)=$low fall=1 from=$tc1 to=$tc2 > /dev/null
  meas tran data1 when v(dq0)=$low fall=1 from=$tc1 to=$tc2 > /dev/null
end

* read of row 0, then row 15
meas tran peak max v(rwl0) from=$tc2 to=$tc3 > /dev/null
if peak > $high
  meas tran pchb_rise2 when v(pchb)=$half rise=1 from=$tc2 to=$tc3 > /dev/null
  meas tran rwl_rise2 when v(rwl0)=$half rise=1 from=$tc2 to=$tc3 > /dev/null
  meas tran sae_rise2 when v(sae)=$half rise=1 from=$tc2 > /dev/null
  meas tran sae_fall2 when v(sae)=$half fall=1 from=$tc2 > /dev/null
  meas tran rwl_fall2 when v(rwl0)=$half fall=1 from=$tc2 to=$tc3 > /dev/null
  meas tran pchb_fall2 when v(pchb)=$half fall=1 from=$tc2 > /dev/null
  meas tran select_new2 when v(xrowdec.sel15)=$high rise=1 from=$tc2 to=$tc3 > /dev/null
  meas tran select_old2 when v(xrowdec.sel0)=$low fall=1 from=$tc2 to=$tc3 > /dev/null
end

* read of row 15, then row 5
meas tran peak max v(rwl15) from=$tc3 to=$tc4 > /dev/null
if peak > $high
  meas tran pchb_rise3 when v(pchb)=$half rise=1 from=$tc3 to=$tc4 > /dev/null
  meas tran rwl_rise3 when v(rwl15)=$half rise=1 from=$tc3 to=$tc4 > /dev/null
  meas tran sae_rise3 when v(sae)=$half rise=1 from=$tc3 > /dev/null
  meas tran sae_fall3 when v(sae)=$half fall=1 from=$tc3 > /dev/null
  meas tran rwl_fall3 when v(rwl15)=$half fall=1 from=$tc3 to=$tc4 > /dev/null
  meas tran pchb_fall3 when v(pchb)=$half fall=1 from=$tc3 > /dev/null
  meas tran select_new3 when v(xrowdec.sel5)=$high rise=1 from=$tc3 to=$tc4 > /dev/null
  meas tran select_old3 when v(xrowdec.sel15)=$low fall=1 from=$tc3 to=$tc4 > /dev/null
end

* write of row 0, then row 15
meas tran peak max v(wwl0) from=$tc5 to=$tc6 > /dev/null
if peak > $high
  meas tran we_rise5 when v(we)=$half rise=1 from=$tc5 to=$tc6 > /dev/null
  meas tran wwl_rise5 when v(wwl0)=$half rise=1 from=$tc5 to=$tc6 > /dev/null
  meas tran wwl_fall5 when v(wwl0)=$half fall=1 from=$tc5 to=$tc6 > /dev/null
  meas tran we_fall5 when v(we)=$half fall=1 from=$tc5 to=$tc6 > /dev/null
  meas tran bitline5 when v(wbl)=$low fall=1 from=$tc5 to=$tc6 > /dev/null
  meas tran select_new5 when v(xrowdec.sel15)=$high rise=1 from=$tc5 to=$tc6 > /dev/null
  meas tran select_old5 when v(xrowdec.sel0)=$low fall=1 from=$tc5 to=$tc6 > /dev/null
  meas tran data5 when v(dq1)=$low fall=1 from=$tc5 to=$tc6 > /dev/null
end

* write of row 15, then row 10; the cell flips from the word of the first write
meas tran peak max v(wwl15) from=$tc6 to=$tc7 > /dev/null
if peak > $high
  meas tran we_rise6 when v(we)=$half rise=1 from=$tc6 to=$tc7 > /dev/null
  meas tran wwl_rise6 when v(wwl15)=$half rise=1 from=$tc6 to=$tc7 > /dev/null
  meas tran wwl_fall6 when v(wwl15)=$half fall=1 from=$tc6 to=$tc7 > /dev/null
  meas tran we_fall6 when v(we)=$half fall=1 from=$tc6 to=$tc7 > /dev/null
  meas tran bitline6 when v(wbl)=$low fall=1 from=$tc6 to=$tc7 > /dev/null
  meas tran select_new6 when v(xrowdec.sel10)=$high rise=1 from=$tc6 to=$tc7 > /dev/null
  meas tran select_old6 when v(xrowdec.sel15)=$low fall=1 from=$tc6 to=$tc7 > /dev/null
  meas tran data6 when v(dq0)=$high rise=1 from=$tc6 to=$tc7 > /dev/null
  meas tran flip6 when v(xcell15.q)=$half fall=1 from=$tc6 to=$tc7 > /dev/null
end

* read of row 10, then row 0
meas tran peak max v(rwl10) from=$tc7 to=$tc8 > /dev/null
if peak > $high
  meas tran pchb_rise7 when v(pchb)=$half rise=1 from=$tc7 to=$tc8 > /dev/null
  meas tran rwl_rise7 when v(rwl10)=$half rise=1 from=$tc7 to=$tc8 > /dev/null
  meas tran sae_rise7 when v(sae)=$half rise=1 from=$tc7 > /dev/null
  meas tran sae_fall7 when v(sae)=$half fall=1 from=$tc7 > /dev/null
  meas tran rwl_fall7 when v(rwl10)=$half fall=1 from=$tc7 to=$tc8 > /dev/null
  meas tran pchb_fall7 when v(pchb)=$half fall=1 from=$tc7 > /dev/null
  meas tran select_new7 when v(xrowdec.sel0)=$high rise=1 from=$tc7 to=$tc8 > /dev/null
  meas tran select_old7 when v(xrowdec.sel10)=$low fall=1 from=$tc7 to=$tc8 > /dev/null
end

* write of row 0, then row 5; the cell flips from the word of cycle 5
meas tran peak max v(wwl0) from=$tc8 to=$tc9 > /dev/null
if peak > $high
  meas tran we_rise8 when v(we)=$half rise=1 from=$tc8 to=$tc9 > /dev/null
  meas tran wwl_rise8 when v(wwl0)=$half rise=1 from=$tc8 to=$tc9 > /dev/null
  meas tran wwl_fall8 when v(wwl0)=$half fall=1 from=$tc8 to=$tc9 > /dev/null
  meas tran we_fall8 when v(we)=$half fall=1 from=$tc8 to=$tc9 > /dev/null
  meas tran bitline8 when v(wblb)=$low fall=1 from=$tc8 to=$tc9 > /dev/null
  meas tran select_new8 when v(xrowdec.sel5)=$high rise=1 from=$tc8 to=$tc9 > /dev/null
  meas tran select_old8 when v(xrowdec.sel0)=$low fall=1 from=$tc8 to=$tc9 > /dev/null
  meas tran data8 when v(dq0)=$low fall=1 from=$tc8 to=$tc9 > /dev/null
  meas tran flip8 when v(xcell0.q)=$half rise=1 from=$tc8 to=$tc9 > /dev/null
end

* read of row 10 after the reset; the latches then take the address of 5 set after the hold time
meas tran peak max v(rwl10) from=$tc10 to=$tc11 > /dev/null
if peak > $high
  meas tran pchb_rise10 when v(pchb)=$half rise=1 from=$tc10 > /dev/null
  meas tran rwl_rise10 when v(rwl10)=$half rise=1 from=$tc10 > /dev/null
  meas tran sae_rise10 when v(sae)=$half rise=1 from=$tc10 > /dev/null
  meas tran sae_fall10 when v(sae)=$half fall=1 from=$tc10 > /dev/null
  meas tran rwl_fall10 when v(rwl10)=$half fall=1 from=$tc10 > /dev/null
  meas tran pchb_fall10 when v(pchb)=$half fall=1 from=$tc10 > /dev/null
  meas tran select_new10 when v(xrowdec.sel5)=$high rise=1 from=$tc10 > /dev/null
  meas tran select_old10 when v(xrowdec.sel10)=$low fall=1 from=$tc10 > /dev/null
end

* read of row 15 right after the read of row 0: RBLR when RWLR rises against the read after the write,
* and the change of RWLR to SAE that the shortfall makes
let rblr_short_mv = -1
let repeat_sae_pct = -100
if rwl_rise2 > 0
  if rwl_rise3 > 0
    let rwlr_rise2 = -1
    let rwlr_rise3 = -1
    meas tran rwlr_rise2 when v(rwlr)=$half rise=1 from=$tc2 to=$tc3 > /dev/null
    meas tran rwlr_rise3 when v(rwlr)=$half rise=1 from=$tc3 to=$tc4 > /dev/null
    if rwlr_rise2 > 0
      if rwlr_rise3 > 0
        let at = rwlr_rise2
        meas tran rblr_first find v(xreplica.rblr) at=$&at > /dev/null
        let at = rwlr_rise3
        meas tran rblr_second find v(xreplica.rblr) at=$&at > /dev/null
        let rblr_short_mv = (rblr_first - rblr_second)*1e3
        let repeat_sae_pct = ((sae_rise3 - rwlr_rise3)/(sae_rise2 - rwlr_rise2) - 1)*100
      end
    end
  end
end

* reset during the write of row 5
* every enable and the wordline must be low before RSTN rises; reset_ns counts from RSTN falling to
* the last of them falling, and a line that never rose counts as low at once
let reset_fall = -1
let reset_rise = -1
meas tran reset_fall when v(rstn)=$half fall=1 from=$tc9 to=$tc10 > /dev/null
meas tran reset_rise when v(rstn)=$half rise=1 from=$tc9 to=$tc10 > /dev/null
set reset_fall = "$&reset_fall"
set reset_rise = "$&reset_rise"
let reset_ok = 1
let idle = reset_fall
foreach node we wwlen rwlen pchb wwl5 rwlr
  meas tran level find v($node) at=$reset_rise > /dev/null
  if level > $low
    let reset_ok = 0
  else
    meas tran peak max v($node) from=$reset_fall to=$reset_rise > /dev/null
    if peak > $low
      meas tran settled when v($node)=$low fall=last from=$reset_fall to=$reset_rise > /dev/null
      let idle = max(idle, settled)
    end
  end
end

* sequence
* each addressed line rises in its own cycle, and every line stays below a tenth of the supply
* outside its cycles from the end of the supply ramp; the write cut by RSTN is left out
let sequence_ok = 1
let excursion = 0
foreach row 1 2 3 4 6 7 8 9 10 11 12 13 14
  meas tran peak max v(wwl$row) from=300n to=$tc11 > /dev/null
  let excursion = max(excursion, peak)
end
foreach row 1 2 3 4 5 6 7 8 9 11 12 13 14
  meas tran peak max v(rwl$row) from=300n to=$tc11 > /dev/null
  let excursion = max(excursion, peak)
end
meas tran peak max v(wwl15) from=300n to=$tc1 > /dev/null
let excursion = max(excursion, peak)
meas tran peak max v(wwl15) from=$tc2 to=$tc6 > /dev/null
let excursion = max(excursion, peak)
meas tran peak max v(wwl15) from=$tc7 to=$tc11 > /dev/null
let excursion = max(excursion, peak)
meas tran peak max v(wwl0) from=300n to=$tc5 > /dev/null
let excursion = max(excursion, peak)
meas tran peak max v(wwl0) from=$tc6 to=$tc8 > /dev/null
let excursion = max(excursion, peak)
meas tran peak max v(wwl0) from=$tc9 to=$tc11 > /dev/null
let excursion = max(excursion, peak)
meas tran peak max v(wwl5) from=300n to=$tc9 > /dev/null
let excursion = max(excursion, peak)
meas tran peak max v(wwl5) from=$tc10 to=$tc11 > /dev/null
let excursion = max(excursion, peak)
meas tran peak max v(rwl0) from=300n to=$tc2 > /dev/null
let excursion = max(excursion, peak)
meas tran peak max v(rwl0) from=$tc3 to=$tc11 > /dev/null
let excursion = max(excursion, peak)
meas tran peak max v(rwl15) from=300n to=$tc3 > /dev/null
let excursion = max(excursion, peak)
meas tran peak max v(rwl15) from=$tc4 to=$tc11 > /dev/null
let excursion = max(excursion, peak)
meas tran peak max v(rwl10) from=300n to=$tc7 > /dev/null
let excursion = max(excursion, peak)
meas tran peak max v(rwl10) from=$tc8 to=$tc10 > /dev/null
let excursion = max(excursion, peak)
foreach node rwlen rwlr pchb
  meas tran peak max v($node) from=300n to=$tc2 > /dev/null
  let excursion = max(excursion, peak)
  meas tran peak max v($node) from=$tc4 to=$tc7 > /dev/null
  let excursion = max(excursion, peak)
  meas tran peak max v($node) from=$tc8 to=$tc10 > /dev/null
  let excursion = max(excursion, peak)
end
foreach node wwlen we
  meas tran peak max v($node) from=300n to=$tc1 > /dev/null
  let excursion = max(excursion, peak)
  meas tran peak max v($node) from=$tc2 to=$tc5 > /dev/null
  let excursion = max(excursion, peak)
  meas tran peak max v($node) from=$tc7 to=$tc8 > /dev/null
  let excursion = max(excursion, peak)
  meas tran peak max v($node) from=$tc10 to=$tc11 > /dev/null
  let excursion = max(excursion, peak)
end
if excursion > $low
  let sequence_ok = 0
end
foreach k 1 5 6 8
  if wwl_rise$k < 0
    echo "periphery: the write of cycle $k raised no wordline"
    let sequence_ok = 0
  end
end
foreach k 2 3 7 10
  if rwl_rise$k < 0
    echo "periphery: the read of cycle $k raised no wordline"
    let sequence_ok = 0
  end
end

* figures
* each is the worst of the cycles that ran
let clk_rwl_ns = 0
let clk_sae_ns = 0
let read_recovery_ns = 0
let read_cycle_ns = 0
let pchb_lead_ns = 1
let pchb_trail_ns = 1
foreach k 2 3 7 10
  if rwl_rise$k > 0
    let clk_rwl_ns = max(clk_rwl_ns, rwl_rise$k - tc$k)
    let clk_sae_ns = max(clk_sae_ns, sae_rise$k - tc$k)
    let read_recovery_ns = max(read_recovery_ns, sae_fall$k - tc$k)
    let read_cycle_ns = max(read_cycle_ns, max(select_new$k, select_old$k) - tc$k)
    let pchb_lead_ns = min(pchb_lead_ns, rwl_rise$k - pchb_rise$k)
    let pchb_trail_ns = min(pchb_trail_ns, pchb_fall$k - rwl_fall$k)
  end
end
let clk_wwl_ns = 0
let clk_we_low_ns = 0
let write_cycle_ns = 0
let we_lead_ns = 1
let bitline_lead_ns = 1
let we_trail_ns = 1
foreach k 1 5 6 8
  if wwl_rise$k > 0
    let clk_wwl_ns = max(clk_wwl_ns, wwl_rise$k - tc$k)
    let clk_we_low_ns = max(clk_we_low_ns, we_fall$k - tc$k)
    let write_cycle_ns = max(write_cycle_ns, max(max(select_new$k, select_old$k), data$k) - tc$k)
    let we_lead_ns = min(we_lead_ns, wwl_rise$k - we_rise$k)
    let bitline_lead_ns = min(bitline_lead_ns, wwl_rise$k - bitline$k)
    let we_trail_ns = min(we_trail_ns, we_fall$k - wwl_fall$k)
  end
end
let flip_ns = 0
let write_time_ratio = 1e3
foreach k 6 8
  if flip$k > 0
    let flip_ns = max(flip_ns, flip$k - wwl_rise$k)
    let write_time_ratio = min(write_time_ratio, (wwl_fall$k - wwl_rise$k)/(flip$k - wwl_rise$k))
  end
end
let hold_ns = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let hold_ns = max(hold_ns, latch_close$k - tc$k)
end
* idle current of the control and the decoder, clock stopped low after the last read
meas tran ctrl_idle avg i(vmeter_ctrl) from=6.8u to=7u > /dev/null
meas tran rowdec_idle avg i(vmeter_rowdec) from=6.8u to=7u > /dev/null
let ctrl_idle_na = abs(ctrl_idle)*1e9
let rowdec_idle_na = abs(rowdec_idle)*1e9

let glitch_mv = excursion*1e3
let reset_ns = (idle - reset_fall)*1e9
let clk_rwl_ns = clk_rwl_ns*1e9
let clk_sae_ns = clk_sae_ns*1e9
let read_recovery_ns = read_recovery_ns*1e9
let read_cycle_ns = read_cycle_ns*1e9
let pchb_lead_ns = pchb_lead_ns*1e9
let pchb_trail_ns = pchb_trail_ns*1e9
let clk_wwl_ns = clk_wwl_ns*1e9
let clk_we_low_ns = clk_we_low_ns*1e9
let write_cycle_ns = write_cycle_ns*1e9
let we_lead_ns = we_lead_ns*1e9
let bitline_lead_ns = bitline_lead_ns*1e9
let we_trail_ns = we_trail_ns*1e9
let flip_ns = flip_ns*1e9
let hold_ns = hold_ns*1e9
echo "sequence_ok = $&sequence_ok"
echo "glitch_mv = $&glitch_mv"
echo "reset_ok = $&reset_ok"
if reset_ok = 1
  echo "reset_ns = $&reset_ns"
end
echo "clk_rwl_ns = $&clk_rwl_ns"
echo "clk_sae_ns = $&clk_sae_ns"
echo "read_recovery_ns = $&read_recovery_ns"
echo "read_cycle_ns = $&read_cycle_ns"
echo "pchb_lead_ns = $&pchb_lead_ns"
echo "pchb_trail_ns = $&pchb_trail_ns"
echo "clk_wwl_ns = $&clk_wwl_ns"
echo "clk_we_low_ns = $&clk_we_low_ns"
echo "write_cycle_ns = $&write_cycle_ns"
echo "we_lead_ns = $&we_lead_ns"
echo "bitline_lead_ns = $&bitline_lead_ns"
echo "we_trail_ns = $&we_trail_ns"
echo "flip_ns = $&flip_ns"
echo "write_time_ratio = $&write_time_ratio"
echo "hold_ns = $&hold_ns"
echo "rblr_short_mv = $&rblr_short_mv"
echo "repeat_sae_pct = $&repeat_sae_pct"
echo "ctrl_idle_na = $&ctrl_idle_na"
echo "rowdec_idle_na = $&rowdec_idle_na"
.endc

.end
