* macro_split: the whole macro (schematic), five accesses: write word 5 (0x5555), write word 10
* (0xAAAA), read 5, read 10, read 5 in margin mode. Pins driven as the sign-off benches drive
* them (PWL through 1 kOhm, 100 ps edges, 20 fF on Q, 15 ns cycle). Figures: wrong bits, access,
* split at SAE over all sixteen columns and its untracked part (after ENDN falls), the margin
* split over the normal split of the same word, the replica trip to WL under 10 %.
* Corner: change the .lib section, .temp and vdd together (tt 27 1.8, ss -40 1.62, ff 85 1.98,
* fs -40 1.62 = slow n fast p, sf 85 1.62 = fast n slow p). Run from benches/dev: ngspice -b macro_split.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.include ../../cells/rrs_bitcell.sp
.include ../../cells/rrs_rcell.sp
.include ../../cells/rrs_rpch.sp
.include ../../cells/rrs_footer.sp
.include ../../cells/rrs_precharge_wd.sp
.include ../../cells/rrs_sa.sp
.include ../../cells/rrs_dout.sp
.include ../../cells/rrs_predec.sp
.include ../../cells/rrs_wlgrp.sp
.include ../../cells/rrs_wldrv.sp
.include ../../cells/rrs_dff.sp
.include ../../cells/rrs_ctrl.sp
.include ../../cells/rrs_array.sp
.include ../../cells/rrs_replica.sp
.include ../../cells/rrs_macro.sp
vdd vdd 0 {vdd}
vss vss 0 0
vce sce 0 pwl(0 {0*vdd} 2.500n {0*vdd} 2.600n {1*vdd} 77.500n {1*vdd} 77.600n {0*vdd})
rce sce ce 1k
vwe swe 0 pwl(0 {0*vdd} 2.500n {0*vdd} 2.600n {1*vdd} 32.500n {1*vdd} 32.600n {0*vdd})
rwe swe we 1k
va0 sa0 0 pwl(0 {0*vdd} 2.500n {0*vdd} 2.600n {1*vdd} 17.500n {1*vdd} 17.600n {0*vdd} 32.500n {0*vdd} 32.600n {1*vdd} 47.500n {1*vdd} 47.600n {0*vdd} 62.500n {0*vdd} 62.600n {1*vdd})
ra0 sa0 a0 1k
va1 sa1 0 pwl(0 {0*vdd} 17.500n {0*vdd} 17.600n {1*vdd} 32.500n {1*vdd} 32.600n {0*vdd} 47.500n {0*vdd} 47.600n {1*vdd} 62.500n {1*vdd} 62.600n {0*vdd})
ra1 sa1 a1 1k
va2 sa2 0 pwl(0 {0*vdd} 2.500n {0*vdd} 2.600n {1*vdd} 17.500n {1*vdd} 17.600n {0*vdd} 32.500n {0*vdd} 32.600n {1*vdd} 47.500n {1*vdd} 47.600n {0*vdd} 62.500n {0*vdd} 62.600n {1*vdd})
ra2 sa2 a2 1k
va3 sa3 0 pwl(0 {0*vdd} 17.500n {0*vdd} 17.600n {1*vdd} 32.500n {1*vdd} 32.600n {0*vdd} 47.500n {0*vdd} 47.600n {1*vdd} 62.500n {1*vdd} 62.600n {0*vdd})
ra3 sa3 a3 1k
vd0 sd0 0 pwl(0 {0*vdd} 2.500n {0*vdd} 2.600n {1*vdd} 17.500n {1*vdd} 17.600n {0*vdd})
rd0 sd0 d0 1k
vd1 sd1 0 pwl(0 {0*vdd} 17.500n {0*vdd} 17.600n {1*vdd})
rd1 sd1 d1 1k
vd2 sd2 0 pwl(0 {0*vdd} 2.500n {0*vdd} 2.600n {1*vdd} 17.500n {1*vdd} 17.600n {0*vdd})
rd2 sd2 d2 1k
vd3 sd3 0 pwl(0 {0*vdd} 17.500n {0*vdd} 17.600n {1*vdd})
rd3 sd3 d3 1k
vd4 sd4 0 pwl(0 {0*vdd} 2.500n {0*vdd} 2.600n {1*vdd} 17.500n {1*vdd} 17.600n {0*vdd})
rd4 sd4 d4 1k
vd5 sd5 0 pwl(0 {0*vdd} 17.500n {0*vdd} 17.600n {1*vdd})
rd5 sd5 d5 1k
vd6 sd6 0 pwl(0 {0*vdd} 2.500n {0*vdd} 2.600n {1*vdd} 17.500n {1*vdd} 17.600n {0*vdd})
rd6 sd6 d6 1k
vd7 sd7 0 pwl(0 {0*vdd} 17.500n {0*vdd} 17.600n {1*vdd})
rd7 sd7 d7 1k
vd8 sd8 0 pwl(0 {0*vdd} 2.500n {0*vdd} 2.600n {1*vdd} 17.500n {1*vdd} 17.600n {0*vdd})
rd8 sd8 d8 1k
vd9 sd9 0 pwl(0 {0*vdd} 17.500n {0*vdd} 17.600n {1*vdd})
rd9 sd9 d9 1k
vd10 sd10 0 pwl(0 {0*vdd} 2.500n {0*vdd} 2.600n {1*vdd} 17.500n {1*vdd} 17.600n {0*vdd})
rd10 sd10 d10 1k
vd11 sd11 0 pwl(0 {0*vdd} 17.500n {0*vdd} 17.600n {1*vdd})
rd11 sd11 d11 1k
vd12 sd12 0 pwl(0 {0*vdd} 2.500n {0*vdd} 2.600n {1*vdd} 17.500n {1*vdd} 17.600n {0*vdd})
rd12 sd12 d12 1k
vd13 sd13 0 pwl(0 {0*vdd} 17.500n {0*vdd} 17.600n {1*vdd})
rd13 sd13 d13 1k
vd14 sd14 0 pwl(0 {0*vdd} 2.500n {0*vdd} 2.600n {1*vdd} 17.500n {1*vdd} 17.600n {0*vdd})
rd14 sd14 d14 1k
vd15 sd15 0 pwl(0 {0*vdd} 17.500n {0*vdd} 17.600n {1*vdd})
rd15 sd15 d15 1k
vret sret 0 pwl(0 {0*vdd})
rret sret ret 1k
vmargin smargin 0 pwl(0 {0*vdd} 62.500n {0*vdd} 62.600n {1*vdd} 77.500n {1*vdd} 77.600n {0*vdd})
rmargin smargin margin 1k
vclk sclk 0 pwl(0 {0*vdd} 10.000n {0*vdd} 10.100n {1*vdd} 17.500n {1*vdd} 17.600n {0*vdd} 25.000n {0*vdd} 25.100n {1*vdd} 32.500n {1*vdd} 32.600n {0*vdd} 40.000n {0*vdd} 40.100n {1*vdd} 47.500n {1*vdd} 47.600n {0*vdd} 55.000n {0*vdd} 55.100n {1*vdd} 62.500n {1*vdd} 62.600n {0*vdd} 70.000n {0*vdd} 70.100n {1*vdd} 77.500n {1*vdd} 77.600n {0*vdd})
rclk sclk clk 1k
xm clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 rdy ret margin test tce twe ta0 ta1 ta2 ta3 td0 td1 tmargin vdd vss rrs_macro
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f
crdy rdy 0 20f
rtest test 0 1k
rtce tce 0 1k
rtwe twe 0 1k
rta0 ta0 0 1k
rta1 ta1 0 1k
rta2 ta2 0 1k
rta3 ta3 0 1k
rtd0 td0 0 1k
rtd1 td1 0 1k
rtmargin tmargin 0 1k
.control
set num_threads=1
option reltol=1e-3
option method=gear
save v(clk) v(rdy) v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xm.sae) v(xm.endn) v(xm.bl0) v(xm.bl1) v(xm.bl2) v(xm.bl3) v(xm.bl4) v(xm.bl5) v(xm.bl6) v(xm.bl7) v(xm.bl8) v(xm.bl9) v(xm.bl10) v(xm.bl11) v(xm.bl12) v(xm.bl13) v(xm.bl14) v(xm.bl15) v(xm.blb0) v(xm.blb1) v(xm.blb2) v(xm.blb3) v(xm.blb4) v(xm.blb5) v(xm.blb6) v(xm.blb7) v(xm.blb8) v(xm.blb9) v(xm.blb10) v(xm.blb11) v(xm.blb12) v(xm.blb13) v(xm.blb14) v(xm.blb15) v(xm.rwl) v(xm.wl5) v(xm.wl10) v(xm.xctrl.tripr) v(xm.rbln)
tran 50p 107.5n 0 500p
let vh = vecmax(v(vdd))/2
let err = 0
let tacc = 0
let smin = 10
let smax = 0
let umax = 0
let upct = 0
let d0 = v(xm.bl0) - v(xm.blb0)
let d1 = v(xm.bl1) - v(xm.blb1)
let d2 = v(xm.bl2) - v(xm.blb2)
let d3 = v(xm.bl3) - v(xm.blb3)
let d4 = v(xm.bl4) - v(xm.blb4)
let d5 = v(xm.bl5) - v(xm.blb5)
let d6 = v(xm.bl6) - v(xm.blb6)
let d7 = v(xm.bl7) - v(xm.blb7)
let d8 = v(xm.bl8) - v(xm.blb8)
let d9 = v(xm.bl9) - v(xm.blb9)
let d10 = v(xm.bl10) - v(xm.blb10)
let d11 = v(xm.bl11) - v(xm.blb11)
let d12 = v(xm.bl12) - v(xm.blb12)
let d13 = v(xm.bl13) - v(xm.blb13)
let d14 = v(xm.bl14) - v(xm.blb14)
let d15 = v(xm.bl15) - v(xm.blb15)
* read 2: word 5, expected 0x5555
meas tran q2_0 find v(q0) at=54.700n
let err = err + abs((q2_0 gt vh) - 1)
meas tran q2_1 find v(q1) at=54.700n
let err = err + abs((q2_1 gt vh) - 0)
meas tran q2_2 find v(q2) at=54.700n
let err = err + abs((q2_2 gt vh) - 1)
meas tran q2_3 find v(q3) at=54.700n
let err = err + abs((q2_3 gt vh) - 0)
meas tran q2_4 find v(q4) at=54.700n
let err = err + abs((q2_4 gt vh) - 1)
meas tran q2_5 find v(q5) at=54.700n
let err = err + abs((q2_5 gt vh) - 0)
meas tran q2_6 find v(q6) at=54.700n
let err = err + abs((q2_6 gt vh) - 1)
meas tran q2_7 find v(q7) at=54.700n
let err = err + abs((q2_7 gt vh) - 0)
meas tran q2_8 find v(q8) at=54.700n
let err = err + abs((q2_8 gt vh) - 1)
meas tran q2_9 find v(q9) at=54.700n
let err = err + abs((q2_9 gt vh) - 0)
meas tran q2_10 find v(q10) at=54.700n
let err = err + abs((q2_10 gt vh) - 1)
meas tran q2_11 find v(q11) at=54.700n
let err = err + abs((q2_11 gt vh) - 0)
meas tran q2_12 find v(q12) at=54.700n
let err = err + abs((q2_12 gt vh) - 1)
meas tran q2_13 find v(q13) at=54.700n
let err = err + abs((q2_13 gt vh) - 0)
meas tran q2_14 find v(q14) at=54.700n
let err = err + abs((q2_14 gt vh) - 1)
meas tran q2_15 find v(q15) at=54.700n
let err = err + abs((q2_15 gt vh) - 0)
let a2_0 = 40.050e-9
meas tran a2_0 when v(q0)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_0 - 40.050e-9)
let a2_1 = 40.050e-9
meas tran a2_1 when v(q1)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_1 - 40.050e-9)
let a2_2 = 40.050e-9
meas tran a2_2 when v(q2)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_2 - 40.050e-9)
let a2_3 = 40.050e-9
meas tran a2_3 when v(q3)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_3 - 40.050e-9)
let a2_4 = 40.050e-9
meas tran a2_4 when v(q4)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_4 - 40.050e-9)
let a2_5 = 40.050e-9
meas tran a2_5 when v(q5)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_5 - 40.050e-9)
let a2_6 = 40.050e-9
meas tran a2_6 when v(q6)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_6 - 40.050e-9)
let a2_7 = 40.050e-9
meas tran a2_7 when v(q7)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_7 - 40.050e-9)
let a2_8 = 40.050e-9
meas tran a2_8 when v(q8)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_8 - 40.050e-9)
let a2_9 = 40.050e-9
meas tran a2_9 when v(q9)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_9 - 40.050e-9)
let a2_10 = 40.050e-9
meas tran a2_10 when v(q10)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_10 - 40.050e-9)
let a2_11 = 40.050e-9
meas tran a2_11 when v(q11)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_11 - 40.050e-9)
let a2_12 = 40.050e-9
meas tran a2_12 when v(q12)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_12 - 40.050e-9)
let a2_13 = 40.050e-9
meas tran a2_13 when v(q13)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_13 - 40.050e-9)
let a2_14 = 40.050e-9
meas tran a2_14 when v(q14)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_14 - 40.050e-9)
let a2_15 = 40.050e-9
meas tran a2_15 when v(q15)=$&vh cross=LAST from=40.050n to=54.700n
let tacc = max(tacc, a2_15 - 40.050e-9)
let ts2 = 0
let tt2 = 0
meas tran ts2 when v(xm.sae)=$&vh rise=1 from=40.000n to=54.700n
meas tran tt2 when v(xm.endn)=$&vh fall=1 from=40.000n to=54.700n
meas tran s2_0 find d0 at=ts2
meas tran r2_0 find d0 at=tt2
let smin = min(smin, abs(s2_0))
let smax = max(smax, abs(s2_0))
let umax = max(umax, abs(s2_0) - abs(r2_0))
let upct = max(upct, 100*(abs(s2_0) - abs(r2_0) + 1e-6)/(abs(s2_0) + 1e-6))
meas tran s2_1 find d1 at=ts2
meas tran r2_1 find d1 at=tt2
let smin = min(smin, abs(s2_1))
let smax = max(smax, abs(s2_1))
let umax = max(umax, abs(s2_1) - abs(r2_1))
let upct = max(upct, 100*(abs(s2_1) - abs(r2_1) + 1e-6)/(abs(s2_1) + 1e-6))
meas tran s2_2 find d2 at=ts2
meas tran r2_2 find d2 at=tt2
let smin = min(smin, abs(s2_2))
let smax = max(smax, abs(s2_2))
let umax = max(umax, abs(s2_2) - abs(r2_2))
let upct = max(upct, 100*(abs(s2_2) - abs(r2_2) + 1e-6)/(abs(s2_2) + 1e-6))
meas tran s2_3 find d3 at=ts2
meas tran r2_3 find d3 at=tt2
let smin = min(smin, abs(s2_3))
let smax = max(smax, abs(s2_3))
let umax = max(umax, abs(s2_3) - abs(r2_3))
let upct = max(upct, 100*(abs(s2_3) - abs(r2_3) + 1e-6)/(abs(s2_3) + 1e-6))
meas tran s2_4 find d4 at=ts2
meas tran r2_4 find d4 at=tt2
let smin = min(smin, abs(s2_4))
let smax = max(smax, abs(s2_4))
let umax = max(umax, abs(s2_4) - abs(r2_4))
let upct = max(upct, 100*(abs(s2_4) - abs(r2_4) + 1e-6)/(abs(s2_4) + 1e-6))
meas tran s2_5 find d5 at=ts2
meas tran r2_5 find d5 at=tt2
let smin = min(smin, abs(s2_5))
let smax = max(smax, abs(s2_5))
let umax = max(umax, abs(s2_5) - abs(r2_5))
let upct = max(upct, 100*(abs(s2_5) - abs(r2_5) + 1e-6)/(abs(s2_5) + 1e-6))
meas tran s2_6 find d6 at=ts2
meas tran r2_6 find d6 at=tt2
let smin = min(smin, abs(s2_6))
let smax = max(smax, abs(s2_6))
let umax = max(umax, abs(s2_6) - abs(r2_6))
let upct = max(upct, 100*(abs(s2_6) - abs(r2_6) + 1e-6)/(abs(s2_6) + 1e-6))
meas tran s2_7 find d7 at=ts2
meas tran r2_7 find d7 at=tt2
let smin = min(smin, abs(s2_7))
let smax = max(smax, abs(s2_7))
let umax = max(umax, abs(s2_7) - abs(r2_7))
let upct = max(upct, 100*(abs(s2_7) - abs(r2_7) + 1e-6)/(abs(s2_7) + 1e-6))
meas tran s2_8 find d8 at=ts2
meas tran r2_8 find d8 at=tt2
let smin = min(smin, abs(s2_8))
let smax = max(smax, abs(s2_8))
let umax = max(umax, abs(s2_8) - abs(r2_8))
let upct = max(upct, 100*(abs(s2_8) - abs(r2_8) + 1e-6)/(abs(s2_8) + 1e-6))
meas tran s2_9 find d9 at=ts2
meas tran r2_9 find d9 at=tt2
let smin = min(smin, abs(s2_9))
let smax = max(smax, abs(s2_9))
let umax = max(umax, abs(s2_9) - abs(r2_9))
let upct = max(upct, 100*(abs(s2_9) - abs(r2_9) + 1e-6)/(abs(s2_9) + 1e-6))
meas tran s2_10 find d10 at=ts2
meas tran r2_10 find d10 at=tt2
let smin = min(smin, abs(s2_10))
let smax = max(smax, abs(s2_10))
let umax = max(umax, abs(s2_10) - abs(r2_10))
let upct = max(upct, 100*(abs(s2_10) - abs(r2_10) + 1e-6)/(abs(s2_10) + 1e-6))
meas tran s2_11 find d11 at=ts2
meas tran r2_11 find d11 at=tt2
let smin = min(smin, abs(s2_11))
let smax = max(smax, abs(s2_11))
let umax = max(umax, abs(s2_11) - abs(r2_11))
let upct = max(upct, 100*(abs(s2_11) - abs(r2_11) + 1e-6)/(abs(s2_11) + 1e-6))
meas tran s2_12 find d12 at=ts2
meas tran r2_12 find d12 at=tt2
let smin = min(smin, abs(s2_12))
let smax = max(smax, abs(s2_12))
let umax = max(umax, abs(s2_12) - abs(r2_12))
let upct = max(upct, 100*(abs(s2_12) - abs(r2_12) + 1e-6)/(abs(s2_12) + 1e-6))
meas tran s2_13 find d13 at=ts2
meas tran r2_13 find d13 at=tt2
let smin = min(smin, abs(s2_13))
let smax = max(smax, abs(s2_13))
let umax = max(umax, abs(s2_13) - abs(r2_13))
let upct = max(upct, 100*(abs(s2_13) - abs(r2_13) + 1e-6)/(abs(s2_13) + 1e-6))
meas tran s2_14 find d14 at=ts2
meas tran r2_14 find d14 at=tt2
let smin = min(smin, abs(s2_14))
let smax = max(smax, abs(s2_14))
let umax = max(umax, abs(s2_14) - abs(r2_14))
let upct = max(upct, 100*(abs(s2_14) - abs(r2_14) + 1e-6)/(abs(s2_14) + 1e-6))
meas tran s2_15 find d15 at=ts2
meas tran r2_15 find d15 at=tt2
let smin = min(smin, abs(s2_15))
let smax = max(smax, abs(s2_15))
let umax = max(umax, abs(s2_15) - abs(r2_15))
let upct = max(upct, 100*(abs(s2_15) - abs(r2_15) + 1e-6)/(abs(s2_15) + 1e-6))
* read 3: word 10, expected 0xaaaa
meas tran q3_0 find v(q0) at=69.700n
let err = err + abs((q3_0 gt vh) - 0)
meas tran q3_1 find v(q1) at=69.700n
let err = err + abs((q3_1 gt vh) - 1)
meas tran q3_2 find v(q2) at=69.700n
let err = err + abs((q3_2 gt vh) - 0)
meas tran q3_3 find v(q3) at=69.700n
let err = err + abs((q3_3 gt vh) - 1)
meas tran q3_4 find v(q4) at=69.700n
let err = err + abs((q3_4 gt vh) - 0)
meas tran q3_5 find v(q5) at=69.700n
let err = err + abs((q3_5 gt vh) - 1)
meas tran q3_6 find v(q6) at=69.700n
let err = err + abs((q3_6 gt vh) - 0)
meas tran q3_7 find v(q7) at=69.700n
let err = err + abs((q3_7 gt vh) - 1)
meas tran q3_8 find v(q8) at=69.700n
let err = err + abs((q3_8 gt vh) - 0)
meas tran q3_9 find v(q9) at=69.700n
let err = err + abs((q3_9 gt vh) - 1)
meas tran q3_10 find v(q10) at=69.700n
let err = err + abs((q3_10 gt vh) - 0)
meas tran q3_11 find v(q11) at=69.700n
let err = err + abs((q3_11 gt vh) - 1)
meas tran q3_12 find v(q12) at=69.700n
let err = err + abs((q3_12 gt vh) - 0)
meas tran q3_13 find v(q13) at=69.700n
let err = err + abs((q3_13 gt vh) - 1)
meas tran q3_14 find v(q14) at=69.700n
let err = err + abs((q3_14 gt vh) - 0)
meas tran q3_15 find v(q15) at=69.700n
let err = err + abs((q3_15 gt vh) - 1)
let a3_0 = 1
meas tran a3_0 when v(q0)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_0 - 55.050e-9)
let a3_1 = 1
meas tran a3_1 when v(q1)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_1 - 55.050e-9)
let a3_2 = 1
meas tran a3_2 when v(q2)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_2 - 55.050e-9)
let a3_3 = 1
meas tran a3_3 when v(q3)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_3 - 55.050e-9)
let a3_4 = 1
meas tran a3_4 when v(q4)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_4 - 55.050e-9)
let a3_5 = 1
meas tran a3_5 when v(q5)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_5 - 55.050e-9)
let a3_6 = 1
meas tran a3_6 when v(q6)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_6 - 55.050e-9)
let a3_7 = 1
meas tran a3_7 when v(q7)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_7 - 55.050e-9)
let a3_8 = 1
meas tran a3_8 when v(q8)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_8 - 55.050e-9)
let a3_9 = 1
meas tran a3_9 when v(q9)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_9 - 55.050e-9)
let a3_10 = 1
meas tran a3_10 when v(q10)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_10 - 55.050e-9)
let a3_11 = 1
meas tran a3_11 when v(q11)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_11 - 55.050e-9)
let a3_12 = 1
meas tran a3_12 when v(q12)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_12 - 55.050e-9)
let a3_13 = 1
meas tran a3_13 when v(q13)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_13 - 55.050e-9)
let a3_14 = 1
meas tran a3_14 when v(q14)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_14 - 55.050e-9)
let a3_15 = 1
meas tran a3_15 when v(q15)=$&vh cross=LAST from=55.050n to=69.700n
let tacc = max(tacc, a3_15 - 55.050e-9)
let ts3 = 0
let tt3 = 0
meas tran ts3 when v(xm.sae)=$&vh rise=1 from=55.000n to=69.700n
meas tran tt3 when v(xm.endn)=$&vh fall=1 from=55.000n to=69.700n
meas tran s3_0 find d0 at=ts3
meas tran r3_0 find d0 at=tt3
let smin = min(smin, abs(s3_0))
let smax = max(smax, abs(s3_0))
let umax = max(umax, abs(s3_0) - abs(r3_0))
let upct = max(upct, 100*(abs(s3_0) - abs(r3_0) + 1e-6)/(abs(s3_0) + 1e-6))
meas tran s3_1 find d1 at=ts3
meas tran r3_1 find d1 at=tt3
let smin = min(smin, abs(s3_1))
let smax = max(smax, abs(s3_1))
let umax = max(umax, abs(s3_1) - abs(r3_1))
let upct = max(upct, 100*(abs(s3_1) - abs(r3_1) + 1e-6)/(abs(s3_1) + 1e-6))
meas tran s3_2 find d2 at=ts3
meas tran r3_2 find d2 at=tt3
let smin = min(smin, abs(s3_2))
let smax = max(smax, abs(s3_2))
let umax = max(umax, abs(s3_2) - abs(r3_2))
let upct = max(upct, 100*(abs(s3_2) - abs(r3_2) + 1e-6)/(abs(s3_2) + 1e-6))
meas tran s3_3 find d3 at=ts3
meas tran r3_3 find d3 at=tt3
let smin = min(smin, abs(s3_3))
let smax = max(smax, abs(s3_3))
let umax = max(umax, abs(s3_3) - abs(r3_3))
let upct = max(upct, 100*(abs(s3_3) - abs(r3_3) + 1e-6)/(abs(s3_3) + 1e-6))
meas tran s3_4 find d4 at=ts3
meas tran r3_4 find d4 at=tt3
let smin = min(smin, abs(s3_4))
let smax = max(smax, abs(s3_4))
let umax = max(umax, abs(s3_4) - abs(r3_4))
let upct = max(upct, 100*(abs(s3_4) - abs(r3_4) + 1e-6)/(abs(s3_4) + 1e-6))
meas tran s3_5 find d5 at=ts3
meas tran r3_5 find d5 at=tt3
let smin = min(smin, abs(s3_5))
let smax = max(smax, abs(s3_5))
let umax = max(umax, abs(s3_5) - abs(r3_5))
let upct = max(upct, 100*(abs(s3_5) - abs(r3_5) + 1e-6)/(abs(s3_5) + 1e-6))
meas tran s3_6 find d6 at=ts3
meas tran r3_6 find d6 at=tt3
let smin = min(smin, abs(s3_6))
let smax = max(smax, abs(s3_6))
let umax = max(umax, abs(s3_6) - abs(r3_6))
let upct = max(upct, 100*(abs(s3_6) - abs(r3_6) + 1e-6)/(abs(s3_6) + 1e-6))
meas tran s3_7 find d7 at=ts3
meas tran r3_7 find d7 at=tt3
let smin = min(smin, abs(s3_7))
let smax = max(smax, abs(s3_7))
let umax = max(umax, abs(s3_7) - abs(r3_7))
let upct = max(upct, 100*(abs(s3_7) - abs(r3_7) + 1e-6)/(abs(s3_7) + 1e-6))
meas tran s3_8 find d8 at=ts3
meas tran r3_8 find d8 at=tt3
let smin = min(smin, abs(s3_8))
let smax = max(smax, abs(s3_8))
let umax = max(umax, abs(s3_8) - abs(r3_8))
let upct = max(upct, 100*(abs(s3_8) - abs(r3_8) + 1e-6)/(abs(s3_8) + 1e-6))
meas tran s3_9 find d9 at=ts3
meas tran r3_9 find d9 at=tt3
let smin = min(smin, abs(s3_9))
let smax = max(smax, abs(s3_9))
let umax = max(umax, abs(s3_9) - abs(r3_9))
let upct = max(upct, 100*(abs(s3_9) - abs(r3_9) + 1e-6)/(abs(s3_9) + 1e-6))
meas tran s3_10 find d10 at=ts3
meas tran r3_10 find d10 at=tt3
let smin = min(smin, abs(s3_10))
let smax = max(smax, abs(s3_10))
let umax = max(umax, abs(s3_10) - abs(r3_10))
let upct = max(upct, 100*(abs(s3_10) - abs(r3_10) + 1e-6)/(abs(s3_10) + 1e-6))
meas tran s3_11 find d11 at=ts3
meas tran r3_11 find d11 at=tt3
let smin = min(smin, abs(s3_11))
let smax = max(smax, abs(s3_11))
let umax = max(umax, abs(s3_11) - abs(r3_11))
let upct = max(upct, 100*(abs(s3_11) - abs(r3_11) + 1e-6)/(abs(s3_11) + 1e-6))
meas tran s3_12 find d12 at=ts3
meas tran r3_12 find d12 at=tt3
let smin = min(smin, abs(s3_12))
let smax = max(smax, abs(s3_12))
let umax = max(umax, abs(s3_12) - abs(r3_12))
let upct = max(upct, 100*(abs(s3_12) - abs(r3_12) + 1e-6)/(abs(s3_12) + 1e-6))
meas tran s3_13 find d13 at=ts3
meas tran r3_13 find d13 at=tt3
let smin = min(smin, abs(s3_13))
let smax = max(smax, abs(s3_13))
let umax = max(umax, abs(s3_13) - abs(r3_13))
let upct = max(upct, 100*(abs(s3_13) - abs(r3_13) + 1e-6)/(abs(s3_13) + 1e-6))
meas tran s3_14 find d14 at=ts3
meas tran r3_14 find d14 at=tt3
let smin = min(smin, abs(s3_14))
let smax = max(smax, abs(s3_14))
let umax = max(umax, abs(s3_14) - abs(r3_14))
let upct = max(upct, 100*(abs(s3_14) - abs(r3_14) + 1e-6)/(abs(s3_14) + 1e-6))
meas tran s3_15 find d15 at=ts3
meas tran r3_15 find d15 at=tt3
let smin = min(smin, abs(s3_15))
let smax = max(smax, abs(s3_15))
let umax = max(umax, abs(s3_15) - abs(r3_15))
let upct = max(upct, 100*(abs(s3_15) - abs(r3_15) + 1e-6)/(abs(s3_15) + 1e-6))
let merr = 0
let mrat = 0
let tend = 0
let v10 = 0.2*vh
let tr2 = 0
let tw2 = 1
meas tran tr2 when v(xm.xctrl.tripr)=$&vh rise=1 from=40.000n to=54.700n
meas tran tw2 when v(xm.wl5)=$&v10 fall=1 from=40.000n to=54.700n
let tend = max(tend, tw2 - tr2)
let tr3 = 0
let tw3 = 1
meas tran tr3 when v(xm.xctrl.tripr)=$&vh rise=1 from=55.000n to=69.700n
meas tran tw3 when v(xm.wl10)=$&v10 fall=1 from=55.000n to=69.700n
let tend = max(tend, tw3 - tr3)
let ts4 = 0
meas tran ts4 when v(xm.sae)=$&vh rise=1 from=70.000n to=84.700n
meas tran q4_0 find v(q0) at=84.700n
let merr = merr + abs((q4_0 gt vh) - 1)
meas tran q4_1 find v(q1) at=84.700n
let merr = merr + abs((q4_1 gt vh) - 0)
meas tran q4_2 find v(q2) at=84.700n
let merr = merr + abs((q4_2 gt vh) - 1)
meas tran q4_3 find v(q3) at=84.700n
let merr = merr + abs((q4_3 gt vh) - 0)
meas tran q4_4 find v(q4) at=84.700n
let merr = merr + abs((q4_4 gt vh) - 1)
meas tran q4_5 find v(q5) at=84.700n
let merr = merr + abs((q4_5 gt vh) - 0)
meas tran q4_6 find v(q6) at=84.700n
let merr = merr + abs((q4_6 gt vh) - 1)
meas tran q4_7 find v(q7) at=84.700n
let merr = merr + abs((q4_7 gt vh) - 0)
meas tran q4_8 find v(q8) at=84.700n
let merr = merr + abs((q4_8 gt vh) - 1)
meas tran q4_9 find v(q9) at=84.700n
let merr = merr + abs((q4_9 gt vh) - 0)
meas tran q4_10 find v(q10) at=84.700n
let merr = merr + abs((q4_10 gt vh) - 1)
meas tran q4_11 find v(q11) at=84.700n
let merr = merr + abs((q4_11 gt vh) - 0)
meas tran q4_12 find v(q12) at=84.700n
let merr = merr + abs((q4_12 gt vh) - 1)
meas tran q4_13 find v(q13) at=84.700n
let merr = merr + abs((q4_13 gt vh) - 0)
meas tran q4_14 find v(q14) at=84.700n
let merr = merr + abs((q4_14 gt vh) - 1)
meas tran q4_15 find v(q15) at=84.700n
let merr = merr + abs((q4_15 gt vh) - 0)
let s4_0 = 10
meas tran s4_0 find d0 at=ts4
let mrat = max(mrat, 100*abs(s4_0)/abs(s2_0))
let s4_1 = 10
meas tran s4_1 find d1 at=ts4
let mrat = max(mrat, 100*abs(s4_1)/abs(s2_1))
let s4_2 = 10
meas tran s4_2 find d2 at=ts4
let mrat = max(mrat, 100*abs(s4_2)/abs(s2_2))
let s4_3 = 10
meas tran s4_3 find d3 at=ts4
let mrat = max(mrat, 100*abs(s4_3)/abs(s2_3))
let s4_4 = 10
meas tran s4_4 find d4 at=ts4
let mrat = max(mrat, 100*abs(s4_4)/abs(s2_4))
let s4_5 = 10
meas tran s4_5 find d5 at=ts4
let mrat = max(mrat, 100*abs(s4_5)/abs(s2_5))
let s4_6 = 10
meas tran s4_6 find d6 at=ts4
let mrat = max(mrat, 100*abs(s4_6)/abs(s2_6))
let s4_7 = 10
meas tran s4_7 find d7 at=ts4
let mrat = max(mrat, 100*abs(s4_7)/abs(s2_7))
let s4_8 = 10
meas tran s4_8 find d8 at=ts4
let mrat = max(mrat, 100*abs(s4_8)/abs(s2_8))
let s4_9 = 10
meas tran s4_9 find d9 at=ts4
let mrat = max(mrat, 100*abs(s4_9)/abs(s2_9))
let s4_10 = 10
meas tran s4_10 find d10 at=ts4
let mrat = max(mrat, 100*abs(s4_10)/abs(s2_10))
let s4_11 = 10
meas tran s4_11 find d11 at=ts4
let mrat = max(mrat, 100*abs(s4_11)/abs(s2_11))
let s4_12 = 10
meas tran s4_12 find d12 at=ts4
let mrat = max(mrat, 100*abs(s4_12)/abs(s2_12))
let s4_13 = 10
meas tran s4_13 find d13 at=ts4
let mrat = max(mrat, 100*abs(s4_13)/abs(s2_13))
let s4_14 = 10
meas tran s4_14 find d14 at=ts4
let mrat = max(mrat, 100*abs(s4_14)/abs(s2_14))
let s4_15 = 10
meas tran s4_15 find d15 at=ts4
let mrat = max(mrat, 100*abs(s4_15)/abs(s2_15))
echo "errors = $&err"
let tacc_ns = tacc*1e9
echo "t_access_ns = $&tacc_ns"
let smin_mv = smin*1000
let smax_mv = smax*1000
echo "split_mv = $&smin_mv .. $&smax_mv"
let umax_mv = umax*1000
echo "split_untracked_mv = $&umax_mv"
echo "split_untracked_pct = $&upct"
echo "margin_errors = $&merr"
echo "margin_split_pct = $&mrat"
let tend_ps = tend*1e12
echo "trip_to_wl_10pct_ps = $&tend_ps"
rusage totiter traniter tranpoints
.endc
.end
