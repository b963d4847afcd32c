flusram standby current, clock stopped low after a checkerboard was written

.include cells/flusram_column.spice
.include cells/flusram.spice

* whole macro: logic levels and a settled current need no more than reltol 1e-3, and the default abstol
* and vntol stop the solver where all four address latches flip together
.option reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-15 klu

* supply ramp through its source resistance, with the decoupling beside the macro
vsupply vdd_src 0 pwl(0 0 200n {vdd})
rsupply vdd_src vdd 5
cbypass vdd 0 1n

* 16 write cycles from 1 us, then the clock stops low
vclk clk_src 0 pwl(0 0
+ 1000n 0 1002n {vdd} 1250n {vdd} 1252n 0
+ 1500n 0 1502n {vdd} 1750n {vdd} 1752n 0
+ 2000n 0 2002n {vdd} 2250n {vdd} 2252n 0
+ 2500n 0 2502n {vdd} 2750n {vdd} 2752n 0
+ 3000n 0 3002n {vdd} 3250n {vdd} 3252n 0
+ 3500n 0 3502n {vdd} 3750n {vdd} 3752n 0
+ 4000n 0 4002n {vdd} 4250n {vdd} 4252n 0
+ 4500n 0 4502n {vdd} 4750n {vdd} 4752n 0
+ 5000n 0 5002n {vdd} 5250n {vdd} 5252n 0
+ 5500n 0 5502n {vdd} 5750n {vdd} 5752n 0
+ 6000n 0 6002n {vdd} 6250n {vdd} 6252n 0
+ 6500n 0 6502n {vdd} 6750n {vdd} 6752n 0
+ 7000n 0 7002n {vdd} 7250n {vdd} 7252n 0
+ 7500n 0 7502n {vdd} 7750n {vdd} 7752n 0
+ 8000n 0 8002n {vdd} 8250n {vdd} 8252n 0
+ 8500n 0 8502n {vdd} 8750n {vdd} 8752n 0
+ )
rclk clk_src clk 2k

* chip enabled for the 16 writes only
vcen cen_src 0 pwl(0 0 8.755u 0 8.757u {vdd})
rcen cen_src cen 2k
vwen wen_src 0 0
rwen wen_src wen 2k

* address counts rows 0 to 15, changing just after each falling edge
va0 a0_src 0 pulse(0 {vdd} 1.255u 2n 2n 498n 1u)
va1 a1_src 0 pulse(0 {vdd} 1.755u 2n 2n 998n 2u)
va2 a2_src 0 pulse(0 {vdd} 2.755u 2n 2n 1998n 4u)
va3 a3_src 0 pulse(0 {vdd} 4.755u 2n 2n 3998n 8u)
ra0 a0_src a0 2k
ra1 a1_src a1 2k
ra2 a2_src a2 2k
ra3 a3_src a3 2k

* checkerboard: even bits follow the row's parity, odd bits its inverse
vdeven deven_src 0 pulse(0 {vdd} 1.255u 2n 2n 498n 1u)
vdodd dodd_src 0 pulse({vdd} 0 1.255u 2n 2n 498n 1u)
rd0 deven_src d0 2k
rd1 dodd_src d1 2k
rd2 deven_src d2 2k
rd3 dodd_src d3 2k
rd4 deven_src d4 2k
rd5 dodd_src d5 2k
rd6 deven_src d6 2k
rd7 dodd_src d7 2k
rd8 deven_src d8 2k
rd9 dodd_src d9 2k
rd10 deven_src d10 2k
rd11 dodd_src d11 2k
rd12 deven_src d12 2k
rd13 dodd_src d13 2k
rd14 deven_src d14 2k
rd15 dodd_src d15 2k

* trim code 3, static
vtrim0 trim0 0 {vdd}
vtrim1 trim1 0 {vdd}
vtrim2 trim2 0 0

* 5 fF on every output
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f
cq10 q10 0 5f
cq11 q11 0 5f
cq12 q12 0 5f
cq13 q13 0 5f
cq14 q14 0 5f
cq15 q15 0 5f

xdut clk cen wen a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ trim0 trim1 trim2 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 vdd 0 flusram

.control
save i(vsupply) v(vdd) v(xdut.xcol0.xcell0.q) v(xdut.xcol0.xcell1.q)
tran 5n 12u
* idle current after 1.7 us of settling, over 1 us
meas tran iavg avg i(vsupply) from=10.5u to=11.5u
meas tran row0 find v(xdut.xcol0.xcell0.q) at=11.5u
meas tran row1 find v(xdut.xcol0.xcell1.q) at=11.5u
meas tran vsup find v(vdd) at=11.5u
let idd_ua = -iavg * 1e6
* the written pattern must still stand: column 0 holds 0 in row 0 and 1 in row 1
let written = 0
if row0 < 0.1 * vsup
  let written = written + 1
end
if row1 > 0.9 * vsup
  let written = written + 1
end
echo "idd_ua = $&idd_ua"
echo "written_rows = $&written"
.endc
.end
