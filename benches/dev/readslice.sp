* readslice: the read path of the macro, schematic: rrs_ctrl, nine input flops (CE, WE, A0-A3,
* MARGIN, D0, D1), rrs_predec, the five group gates and seventeen wordline drivers, the replica
* column, the footer, and columns 0 and 1 whole (16 cells, precharge and write driver, sense
* amplifier, output latch, 20 fF on Q). Rows 5 and 10 carry fourteen more cells each (bitlines at
* VDD) so that their wordlines and VGND see a whole row; the other fourteen columns' gates on
* GCLK, PCHB, WEN, SAE and LAT are lumped capacitors. Pins through 1 kOhm, 100 ps edges, 15 ns
* cycle, as the macro benches drive them.
* Sequence: write 5, write 10, read 5, read 10, read 5 and 10 in margin mode, write 5 inverse,
* read 5. Figures: split at SAE and at ENDN's fall (tracked part), the detector trip to WL
* under 10 %, WL rise to SAE, margin split over normal, wrong bits.
* Corner: change the .lib section, .temp and vdd together (tt 27 1.8, ss -40 1.62, ff 85 1.98,
* fs -40 1.62 = slow n fast p, sf 85 1.62 = fast n slow p). Run from benches/dev: ngspice -b readslice.sp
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
.include ../../cells/rrs_replica.sp
vdd vdd 0 {vdd}
vss vss 0 0
vclk sclk 0 pwl(0 0 5.000n 0 5.100n {vdd} 12.500n {vdd} 12.600n 0 20.000n 0 20.100n {vdd} 27.500n {vdd} 27.600n 0 35.000n 0 35.100n {vdd} 42.500n {vdd} 42.600n 0 50.000n 0 50.100n {vdd} 57.500n {vdd} 57.600n 0 65.000n 0 65.100n {vdd} 72.500n {vdd} 72.600n 0 80.000n 0 80.100n {vdd} 87.500n {vdd} 87.600n 0 95.000n 0 95.100n {vdd} 102.500n {vdd} 102.600n 0 110.000n 0 110.100n {vdd} 117.500n {vdd} 117.600n 0)
rclk sclk clk 1k
vce sce 0 pwl(0 {1*vdd})
rce sce ce 1k
vwe swe 0 pwl(0 {1*vdd} 27.500n {1*vdd} 27.600n {0*vdd} 87.500n {0*vdd} 87.600n {1*vdd} 102.500n {1*vdd} 102.600n {0*vdd})
rwe swe we 1k
va0 sa0 0 pwl(0 {1*vdd} 12.500n {1*vdd} 12.600n {0*vdd} 27.500n {0*vdd} 27.600n {1*vdd} 42.500n {1*vdd} 42.600n {0*vdd} 57.500n {0*vdd} 57.600n {1*vdd} 72.500n {1*vdd} 72.600n {0*vdd} 87.500n {0*vdd} 87.600n {1*vdd})
ra0 sa0 a0 1k
va1 sa1 0 pwl(0 {0*vdd} 12.500n {0*vdd} 12.600n {1*vdd} 27.500n {1*vdd} 27.600n {0*vdd} 42.500n {0*vdd} 42.600n {1*vdd} 57.500n {1*vdd} 57.600n {0*vdd} 72.500n {0*vdd} 72.600n {1*vdd} 87.500n {1*vdd} 87.600n {0*vdd})
ra1 sa1 a1 1k
va2 sa2 0 pwl(0 {1*vdd} 12.500n {1*vdd} 12.600n {0*vdd} 27.500n {0*vdd} 27.600n {1*vdd} 42.500n {1*vdd} 42.600n {0*vdd} 57.500n {0*vdd} 57.600n {1*vdd} 72.500n {1*vdd} 72.600n {0*vdd} 87.500n {0*vdd} 87.600n {1*vdd})
ra2 sa2 a2 1k
va3 sa3 0 pwl(0 {0*vdd} 12.500n {0*vdd} 12.600n {1*vdd} 27.500n {1*vdd} 27.600n {0*vdd} 42.500n {0*vdd} 42.600n {1*vdd} 57.500n {1*vdd} 57.600n {0*vdd} 72.500n {0*vdd} 72.600n {1*vdd} 87.500n {1*vdd} 87.600n {0*vdd})
ra3 sa3 a3 1k
vd0 sd0 0 pwl(0 {1*vdd} 12.500n {1*vdd} 12.600n {0*vdd} 27.500n {0*vdd} 27.600n {1*vdd} 42.500n {1*vdd} 42.600n {0*vdd} 57.500n {0*vdd} 57.600n {1*vdd} 72.500n {1*vdd} 72.600n {0*vdd})
rd0 sd0 d0 1k
vd1 sd1 0 pwl(0 {0*vdd} 12.500n {0*vdd} 12.600n {1*vdd} 27.500n {1*vdd} 27.600n {0*vdd} 42.500n {0*vdd} 42.600n {1*vdd} 57.500n {1*vdd} 57.600n {0*vdd} 72.500n {0*vdd} 72.600n {1*vdd})
rd1 sd1 d1 1k
vmargin smargin 0 pwl(0 {0*vdd} 57.500n {0*vdd} 57.600n {1*vdd} 87.500n {1*vdd} 87.600n {0*vdd})
rmargin smargin margin 1k
vret sret 0 pwl(0 {0*vdd})
rret sret ret 1k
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
* control and flops
xc clk ret test tce twe ta0 ta1 ta2 ta3 td0 td1 tmargin ceq weq rbln rwl vgnd
+ gclk testb tnce tnwe tna0 tna1 tna2 tna3 tnd0 tnd1 tnm pchb wlen endn wen sae lat act clmp rdy vdd vss rrs_ctrl
xfce ce tnce test testb gclk ceq ceqb vdd vss rrs_dff
xfwe we tnwe test testb gclk weq weqb vdd vss rrs_dff
xfa0 a0 tna0 test testb gclk aq0 aqb0 vdd vss rrs_dff
xfa1 a1 tna1 test testb gclk aq1 aqb1 vdd vss rrs_dff
xfa2 a2 tna2 test testb gclk aq2 aqb2 vdd vss rrs_dff
xfa3 a3 tna3 test testb gclk aq3 aqb3 vdd vss rrs_dff
xfd0 d0 tnd0 test testb gclk dq0 dqb0 vdd vss rrs_dff
xfd1 d1 tnd1 test testb gclk dq1 dqb1 vdd vss rrs_dff
xfm margin tnm test testb gclk ms msb vdd vss rrs_dff
crdy rdy 0 20f
* predecode, group gates, wordline drivers
xpd aq0 aq1 aq2 aq3 npa0 npa1 npa2 npa3 pb0 pb1 pb2 pb3 vdd vss rrs_predec
xwg0 pb0 wlen endn gb0 vg0 vdd vss rrs_wlgrp
xwg1 pb1 wlen endn gb1 vg1 vdd vss rrs_wlgrp
xwg2 pb2 wlen endn gb2 vg2 vdd vss rrs_wlgrp
xwg3 pb3 wlen endn gb3 vg3 vdd vss rrs_wlgrp
xwgr vdd wlen endn gbr vgr vdd vss rrs_wlgrp
xwl0 npa0 vg0 gb0 clmp wl0 vdd vss rrs_wldrv
xwl1 npa1 vg0 gb0 clmp wl1 vdd vss rrs_wldrv
xwl2 npa2 vg0 gb0 clmp wl2 vdd vss rrs_wldrv
xwl3 npa3 vg0 gb0 clmp wl3 vdd vss rrs_wldrv
xwl4 npa0 vg1 gb1 clmp wl4 vdd vss rrs_wldrv
xwl5 npa1 vg1 gb1 clmp wl5 vdd vss rrs_wldrv
xwl6 npa2 vg1 gb1 clmp wl6 vdd vss rrs_wldrv
xwl7 npa3 vg1 gb1 clmp wl7 vdd vss rrs_wldrv
xwl8 npa0 vg2 gb2 clmp wl8 vdd vss rrs_wldrv
xwl9 npa1 vg2 gb2 clmp wl9 vdd vss rrs_wldrv
xwl10 npa2 vg2 gb2 clmp wl10 vdd vss rrs_wldrv
xwl11 npa3 vg2 gb2 clmp wl11 vdd vss rrs_wldrv
xwl12 npa0 vg3 gb3 clmp wl12 vdd vss rrs_wldrv
xwl13 npa1 vg3 gb3 clmp wl13 vdd vss rrs_wldrv
xwl14 npa2 vg3 gb3 clmp wl14 vdd vss rrs_wldrv
xwl15 npa3 vg3 gb3 clmp wl15 vdd vss rrs_wldrv
xwlr vss vgr gbr clmp rwl vdd vss rrs_wldrv
* replica column and footer
xrep rbln rblf rwl pchb ms msb vgnd vdd vss rrs_replica
xfoot vgnd act vdd vss rrs_footer
* columns 0 and 1 whole
xr0c0 bl0 blb0 wl0 vgnd vdd vss rrs_bitcell
xr1c0 bl0 blb0 wl1 vgnd vdd vss rrs_bitcell
xr2c0 bl0 blb0 wl2 vgnd vdd vss rrs_bitcell
xr3c0 bl0 blb0 wl3 vgnd vdd vss rrs_bitcell
xr4c0 bl0 blb0 wl4 vgnd vdd vss rrs_bitcell
xr5c0 bl0 blb0 wl5 vgnd vdd vss rrs_bitcell
xr6c0 bl0 blb0 wl6 vgnd vdd vss rrs_bitcell
xr7c0 bl0 blb0 wl7 vgnd vdd vss rrs_bitcell
xr8c0 bl0 blb0 wl8 vgnd vdd vss rrs_bitcell
xr9c0 bl0 blb0 wl9 vgnd vdd vss rrs_bitcell
xr10c0 bl0 blb0 wl10 vgnd vdd vss rrs_bitcell
xr11c0 bl0 blb0 wl11 vgnd vdd vss rrs_bitcell
xr12c0 bl0 blb0 wl12 vgnd vdd vss rrs_bitcell
xr13c0 bl0 blb0 wl13 vgnd vdd vss rrs_bitcell
xr14c0 bl0 blb0 wl14 vgnd vdd vss rrs_bitcell
xr15c0 bl0 blb0 wl15 vgnd vdd vss rrs_bitcell
cwbl0 bl0 vss 8f
cwblb0 blb0 vss 8f
xpw0 bl0 blb0 pchb wen dq0 dqb0 vdd vss rrs_precharge_wd
xsa0 bl0 blb0 sae do0 vdd vss rrs_sa
xdo0 do0 lat q0 vdd vss rrs_dout
cq0 q0 0 20f
cwdq0 dq0 vss 5f
cwdqb0 dqb0 vss 5f
xr0c1 bl1 blb1 wl0 vgnd vdd vss rrs_bitcell
xr1c1 bl1 blb1 wl1 vgnd vdd vss rrs_bitcell
xr2c1 bl1 blb1 wl2 vgnd vdd vss rrs_bitcell
xr3c1 bl1 blb1 wl3 vgnd vdd vss rrs_bitcell
xr4c1 bl1 blb1 wl4 vgnd vdd vss rrs_bitcell
xr5c1 bl1 blb1 wl5 vgnd vdd vss rrs_bitcell
xr6c1 bl1 blb1 wl6 vgnd vdd vss rrs_bitcell
xr7c1 bl1 blb1 wl7 vgnd vdd vss rrs_bitcell
xr8c1 bl1 blb1 wl8 vgnd vdd vss rrs_bitcell
xr9c1 bl1 blb1 wl9 vgnd vdd vss rrs_bitcell
xr10c1 bl1 blb1 wl10 vgnd vdd vss rrs_bitcell
xr11c1 bl1 blb1 wl11 vgnd vdd vss rrs_bitcell
xr12c1 bl1 blb1 wl12 vgnd vdd vss rrs_bitcell
xr13c1 bl1 blb1 wl13 vgnd vdd vss rrs_bitcell
xr14c1 bl1 blb1 wl14 vgnd vdd vss rrs_bitcell
xr15c1 bl1 blb1 wl15 vgnd vdd vss rrs_bitcell
cwbl1 bl1 vss 8f
cwblb1 blb1 vss 8f
xpw1 bl1 blb1 pchb wen dq1 dqb1 vdd vss rrs_precharge_wd
xsa1 bl1 blb1 sae do1 vdd vss rrs_sa
xdo1 do1 lat q1 vdd vss rrs_dout
cq1 q1 0 20f
cwdq1 dq1 vss 5f
cwdqb1 dqb1 vss 5f
* rows 5 and 10: fourteen more cells each, bitlines at VDD, holding alternate data
xl5c2 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl5c3 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl5c4 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl5c5 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl5c6 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl5c7 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl5c8 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl5c9 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl5c10 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl5c11 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl5c12 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl5c13 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl5c14 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl5c15 vdd vdd wl5 vgnd vdd vss rrs_bitcell
xl10c2 vdd vdd wl10 vgnd vdd vss rrs_bitcell
xl10c3 vdd vdd wl10 vgnd vdd vss rrs_bitcell
xl10c4 vdd vdd wl10 vgnd vdd vss rrs_bitcell
xl10c5 vdd vdd wl10 vgnd vdd vss rrs_bitcell
xl10c6 vdd vdd wl10 vgnd vdd vss rrs_bitcell
xl10c7 vdd vdd wl10 vgnd vdd vss rrs_bitcell
xl10c8 vdd vdd wl10 vgnd vdd vss rrs_bitcell
xl10c9 vdd vdd wl10 vgnd vdd vss rrs_bitcell
xl10c10 vdd vdd wl10 vgnd vdd vss rrs_bitcell
xl10c11 vdd vdd wl10 vgnd vdd vss rrs_bitcell
xl10c12 vdd vdd wl10 vgnd vdd vss rrs_bitcell
xl10c13 vdd vdd wl10 vgnd vdd vss rrs_bitcell
xl10c14 vdd vdd wl10 vgnd vdd vss rrs_bitcell
xl10c15 vdd vdd wl10 vgnd vdd vss rrs_bitcell
* wordline wire (as rrs_array) and the global wires (as rrs_macro)
cwwl0 wl0 vss 10f
cwwl1 wl1 vss 10f
cwwl2 wl2 vss 10f
cwwl3 wl3 vss 10f
cwwl4 wl4 vss 10f
cwwl5 wl5 vss 10f
cwwl6 wl6 vss 10f
cwwl7 wl7 vss 10f
cwwl8 wl8 vss 10f
cwwl9 wl9 vss 10f
cwwl10 wl10 vss 10f
cwwl11 wl11 vss 10f
cwwl12 wl12 vss 10f
cwwl13 wl13 vss 10f
cwwl14 wl14 vss 10f
cwwl15 wl15 vss 10f
cwgclk gclk vss 30f
cwpchb pchb vss 20f
cwwen wen vss 15f
cwsae sae vss 15f
cwlat lat vss 15f
cwwlen wlen vss 15f
cwendn endn vss 15f
cwclmp clmp vss 10f
cwact act vss 10f
cwvgnd vgnd vss 20f
cwpa0 npa0 vss 15f
cwpb0 pb0 vss 15f
cwpa1 npa1 vss 15f
cwpb1 pb1 vss 15f
cwpa2 npa2 vss 15f
cwpb2 pb2 vss 15f
cwpa3 npa3 vss 15f
cwpb3 pb3 vss 15f
cwgb0 gb0 vss 10f
cwvg0 vg0 vss 10f
cwgb1 gb1 vss 10f
cwvg1 vg1 vss 10f
cwgb2 gb2 vss 10f
cwvg2 vg2 vss 10f
cwgb3 gb3 vss 10f
cwvg3 vg3 vss 10f
cwgbr gbr vss 10f
cwvgr vgr vss 10f
* the fourteen missing columns and flops: gate loads lumped (per column PCHB 10 fF, WEN 7 fF,
* SAE 11 fF, LAT 6 fF; per flop GCLK 6 fF)
cxpchb pchb vss 146f
cxwen wen vss 100f
cxsae sae vss 148f
cxlat lat vss 78f
cxgclk gclk vss 84f
.ic v(xr0c0.q)=0 v(xr0c0.qb)={vdd} v(xr1c0.q)={vdd} v(xr1c0.qb)=0 v(xr2c0.q)=0 v(xr2c0.qb)={vdd} v(xr3c0.q)={vdd} v(xr3c0.qb)=0
.ic v(xr4c0.q)=0 v(xr4c0.qb)={vdd} v(xr5c0.q)={vdd} v(xr5c0.qb)=0 v(xr6c0.q)=0 v(xr6c0.qb)={vdd} v(xr7c0.q)={vdd} v(xr7c0.qb)=0
.ic v(xr8c0.q)=0 v(xr8c0.qb)={vdd} v(xr9c0.q)={vdd} v(xr9c0.qb)=0 v(xr10c0.q)=0 v(xr10c0.qb)={vdd} v(xr11c0.q)={vdd} v(xr11c0.qb)=0
.ic v(xr12c0.q)=0 v(xr12c0.qb)={vdd} v(xr13c0.q)={vdd} v(xr13c0.qb)=0 v(xr14c0.q)=0 v(xr14c0.qb)={vdd} v(xr15c0.q)={vdd} v(xr15c0.qb)=0
.ic v(xr0c1.q)={vdd} v(xr0c1.qb)=0 v(xr1c1.q)=0 v(xr1c1.qb)={vdd} v(xr2c1.q)={vdd} v(xr2c1.qb)=0 v(xr3c1.q)=0 v(xr3c1.qb)={vdd}
.ic v(xr4c1.q)={vdd} v(xr4c1.qb)=0 v(xr5c1.q)=0 v(xr5c1.qb)={vdd} v(xr6c1.q)={vdd} v(xr6c1.qb)=0 v(xr7c1.q)=0 v(xr7c1.qb)={vdd}
.ic v(xr8c1.q)={vdd} v(xr8c1.qb)=0 v(xr9c1.q)=0 v(xr9c1.qb)={vdd} v(xr10c1.q)={vdd} v(xr10c1.qb)=0 v(xr11c1.q)=0 v(xr11c1.qb)={vdd}
.ic v(xr12c1.q)={vdd} v(xr12c1.qb)=0 v(xr13c1.q)=0 v(xr13c1.qb)={vdd} v(xr14c1.q)={vdd} v(xr14c1.qb)=0 v(xr15c1.q)=0 v(xr15c1.qb)={vdd}
.ic v(xl5c2.q)=0 v(xl5c2.qb)={vdd} v(xl5c3.q)={vdd} v(xl5c3.qb)=0 v(xl5c4.q)=0 v(xl5c4.qb)={vdd} v(xl5c5.q)={vdd} v(xl5c5.qb)=0
.ic v(xl5c6.q)=0 v(xl5c6.qb)={vdd} v(xl5c7.q)={vdd} v(xl5c7.qb)=0 v(xl5c8.q)=0 v(xl5c8.qb)={vdd} v(xl5c9.q)={vdd} v(xl5c9.qb)=0
.ic v(xl5c10.q)=0 v(xl5c10.qb)={vdd} v(xl5c11.q)={vdd} v(xl5c11.qb)=0 v(xl5c12.q)=0 v(xl5c12.qb)={vdd} v(xl5c13.q)={vdd} v(xl5c13.qb)=0
.ic v(xl5c14.q)=0 v(xl5c14.qb)={vdd} v(xl5c15.q)={vdd} v(xl5c15.qb)=0 v(xl10c2.q)=0 v(xl10c2.qb)={vdd} v(xl10c3.q)={vdd} v(xl10c3.qb)=0
.ic v(xl10c4.q)=0 v(xl10c4.qb)={vdd} v(xl10c5.q)={vdd} v(xl10c5.qb)=0 v(xl10c6.q)=0 v(xl10c6.qb)={vdd} v(xl10c7.q)={vdd} v(xl10c7.qb)=0
.ic v(xl10c8.q)=0 v(xl10c8.qb)={vdd} v(xl10c9.q)={vdd} v(xl10c9.qb)=0 v(xl10c10.q)=0 v(xl10c10.qb)={vdd} v(xl10c11.q)={vdd} v(xl10c11.qb)=0
.ic v(xl10c12.q)=0 v(xl10c12.qb)={vdd} v(xl10c13.q)={vdd} v(xl10c13.qb)=0 v(xl10c14.q)=0 v(xl10c14.qb)={vdd} v(xl10c15.q)={vdd} v(xl10c15.qb)=0
.control
set num_threads=1
option reltol=1e-3 method=gear
save v(vdd) v(clk) v(gclk) v(rdy) v(pchb) v(wlen) v(endn) v(xc.tripr) v(xc.stop) v(rwl) v(rbln) v(rblf) v(sae) v(lat) v(wen) v(wl5) v(wl10) v(gb1) v(gb2) v(gbr) v(bl0) v(blb0) v(bl1) v(blb1) v(q0) v(q1) v(vgnd) v(ms) v(do0) v(do1)
tran 50p 125.0n 0 500p
let vh = vecmax(v(vdd))/2
let vdd0 = vecmax(v(vdd))
let v10 = 0.1*vdd0
let d0 = v(bl0) - v(blb0)
let d1 = v(bl1) - v(blb1)
let err = 0
let derr = 0
* read 2: word 5, margin 0
let ts2 = 0
let tk2 = 0
let tr2 = 0
let tw2 = 1
let tu2 = 0
meas tran ts2 when v(sae)=vh rise=1 from=35.000n to=49.700n
meas tran tk2 when=vh fall=1 from=35.000n to=49.700n
meas tran tr2 when v(xc.tripr)=vh rise=1 from=35.000n to=49.700n
meas tran tu2 when v(wl5)=vh rise=1 from=35.000n to=49.700n
meas tran tw2 when v(wl5)=v10 fall=1 from=35.000n to=49.700n
meas tran rbl2 find v(rbln) at=tr2
meas tran s2_0 find d0 at=ts2
meas tran r2_0 find d0 at=tk2
meas tran q2_0 find v(q0) at=49.700n
meas tran o2_0 find v(do0) at=ts2+0.3n
meas tran s2_1 find d1 at=ts2
meas tran r2_1 find d1 at=tk2
meas tran q2_1 find v(q1) at=49.700n
meas tran o2_1 find v(do1) at=ts2+0.3n
let err = err + abs((q2_0 gt vh) - 1) + abs((q2_1 gt vh) - 0)
let derr = derr + abs((o2_0 gt vh) - 1) + abs((o2_1 gt vh) - 0)
let smin2 = 1000*min(abs(s2_0), abs(s2_1))
let smax2 = 1000*max(abs(s2_0), abs(s2_1))
let upct2 = 100*max((abs(s2_0)-abs(r2_0))/abs(s2_0), (abs(s2_1)-abs(r2_1))/abs(s2_1))
let endps2 = 1e12*(tw2 - tr2)
let bldps2 = 1e12*(ts2 - tu2)
let clksae2 = 1e9*ts2 - 35.000
echo "read 2 word 5 margin 0: split $&smin2 - $&smax2 mV, untracked $&upct2 %, trip to WL 10 % $&endps2 ps, WL to SAE $&bldps2 ps, CLK to SAE $&clksae2 ns, RBL at trip $&rbl2"
* read 3: word 10, margin 0
let ts3 = 0
let tk3 = 0
let tr3 = 0
let tw3 = 1
let tu3 = 0
meas tran ts3 when v(sae)=vh rise=1 from=50.000n to=64.700n
meas tran tk3 when=vh fall=1 from=50.000n to=64.700n
meas tran tr3 when v(xc.tripr)=vh rise=1 from=50.000n to=64.700n
meas tran tu3 when v(wl10)=vh rise=1 from=50.000n to=64.700n
meas tran tw3 when v(wl10)=v10 fall=1 from=50.000n to=64.700n
meas tran rbl3 find v(rbln) at=tr3
meas tran s3_0 find d0 at=ts3
meas tran r3_0 find d0 at=tk3
meas tran q3_0 find v(q0) at=64.700n
meas tran o3_0 find v(do0) at=ts3+0.3n
meas tran s3_1 find d1 at=ts3
meas tran r3_1 find d1 at=tk3
meas tran q3_1 find v(q1) at=64.700n
meas tran o3_1 find v(do1) at=ts3+0.3n
let err = err + abs((q3_0 gt vh) - 0) + abs((q3_1 gt vh) - 1)
let derr = derr + abs((o3_0 gt vh) - 0) + abs((o3_1 gt vh) - 1)
let smin3 = 1000*min(abs(s3_0), abs(s3_1))
let smax3 = 1000*max(abs(s3_0), abs(s3_1))
let upct3 = 100*max((abs(s3_0)-abs(r3_0))/abs(s3_0), (abs(s3_1)-abs(r3_1))/abs(s3_1))
let endps3 = 1e12*(tw3 - tr3)
let bldps3 = 1e12*(ts3 - tu3)
let clksae3 = 1e9*ts3 - 50.000
echo "read 3 word 10 margin 0: split $&smin3 - $&smax3 mV, untracked $&upct3 %, trip to WL 10 % $&endps3 ps, WL to SAE $&bldps3 ps, CLK to SAE $&clksae3 ns, RBL at trip $&rbl3"
* read 4: word 5, margin 1
let ts4 = 0
let tk4 = 0
let tr4 = 0
let tw4 = 1
let tu4 = 0
meas tran ts4 when v(sae)=vh rise=1 from=65.000n to=79.700n
meas tran tk4 when=vh fall=1 from=65.000n to=79.700n
meas tran tr4 when v(xc.tripr)=vh rise=1 from=65.000n to=79.700n
meas tran tu4 when v(wl5)=vh rise=1 from=65.000n to=79.700n
meas tran tw4 when v(wl5)=v10 fall=1 from=65.000n to=79.700n
meas tran rbl4 find v(rbln) at=tr4
meas tran s4_0 find d0 at=ts4
meas tran r4_0 find d0 at=tk4
meas tran q4_0 find v(q0) at=79.700n
meas tran o4_0 find v(do0) at=ts4+0.3n
meas tran s4_1 find d1 at=ts4
meas tran r4_1 find d1 at=tk4
meas tran q4_1 find v(q1) at=79.700n
meas tran o4_1 find v(do1) at=ts4+0.3n
let err = err + abs((q4_0 gt vh) - 1) + abs((q4_1 gt vh) - 0)
let derr = derr + abs((o4_0 gt vh) - 1) + abs((o4_1 gt vh) - 0)
let smin4 = 1000*min(abs(s4_0), abs(s4_1))
let smax4 = 1000*max(abs(s4_0), abs(s4_1))
let upct4 = 100*max((abs(s4_0)-abs(r4_0))/abs(s4_0), (abs(s4_1)-abs(r4_1))/abs(s4_1))
let endps4 = 1e12*(tw4 - tr4)
let bldps4 = 1e12*(ts4 - tu4)
let clksae4 = 1e9*ts4 - 65.000
echo "read 4 word 5 margin 1: split $&smin4 - $&smax4 mV, untracked $&upct4 %, trip to WL 10 % $&endps4 ps, WL to SAE $&bldps4 ps, CLK to SAE $&clksae4 ns, RBL at trip $&rbl4"
* read 5: word 10, margin 1
let ts5 = 0
let tk5 = 0
let tr5 = 0
let tw5 = 1
let tu5 = 0
meas tran ts5 when v(sae)=vh rise=1 from=80.000n to=94.700n
meas tran tk5 when=vh fall=1 from=80.000n to=94.700n
meas tran tr5 when v(xc.tripr)=vh rise=1 from=80.000n to=94.700n
meas tran tu5 when v(wl10)=vh rise=1 from=80.000n to=94.700n
meas tran tw5 when v(wl10)=v10 fall=1 from=80.000n to=94.700n
meas tran rbl5 find v(rbln) at=tr5
meas tran s5_0 find d0 at=ts5
meas tran r5_0 find d0 at=tk5
meas tran q5_0 find v(q0) at=94.700n
meas tran o5_0 find v(do0) at=ts5+0.3n
meas tran s5_1 find d1 at=ts5
meas tran r5_1 find d1 at=tk5
meas tran q5_1 find v(q1) at=94.700n
meas tran o5_1 find v(do1) at=ts5+0.3n
let err = err + abs((q5_0 gt vh) - 0) + abs((q5_1 gt vh) - 1)
let derr = derr + abs((o5_0 gt vh) - 0) + abs((o5_1 gt vh) - 1)
let smin5 = 1000*min(abs(s5_0), abs(s5_1))
let smax5 = 1000*max(abs(s5_0), abs(s5_1))
let upct5 = 100*max((abs(s5_0)-abs(r5_0))/abs(s5_0), (abs(s5_1)-abs(r5_1))/abs(s5_1))
let endps5 = 1e12*(tw5 - tr5)
let bldps5 = 1e12*(ts5 - tu5)
let clksae5 = 1e9*ts5 - 80.000
echo "read 5 word 10 margin 1: split $&smin5 - $&smax5 mV, untracked $&upct5 %, trip to WL 10 % $&endps5 ps, WL to SAE $&bldps5 ps, CLK to SAE $&clksae5 ns, RBL at trip $&rbl5"
* read 7: word 5, margin 0
let ts7 = 0
let tk7 = 0
let tr7 = 0
let tw7 = 1
let tu7 = 0
meas tran ts7 when v(sae)=vh rise=1 from=110.000n to=124.700n
meas tran tk7 when=vh fall=1 from=110.000n to=124.700n
meas tran tr7 when v(xc.tripr)=vh rise=1 from=110.000n to=124.700n
meas tran tu7 when v(wl5)=vh rise=1 from=110.000n to=124.700n
meas tran tw7 when v(wl5)=v10 fall=1 from=110.000n to=124.700n
meas tran rbl7 find v(rbln) at=tr7
meas tran s7_0 find d0 at=ts7
meas tran r7_0 find d0 at=tk7
meas tran q7_0 find v(q0) at=124.700n
meas tran o7_0 find v(do0) at=ts7+0.3n
meas tran s7_1 find d1 at=ts7
meas tran r7_1 find d1 at=tk7
meas tran q7_1 find v(q1) at=124.700n
meas tran o7_1 find v(do1) at=ts7+0.3n
let err = err + abs((q7_0 gt vh) - 0) + abs((q7_1 gt vh) - 1)
let derr = derr + abs((o7_0 gt vh) - 0) + abs((o7_1 gt vh) - 1)
let smin7 = 1000*min(abs(s7_0), abs(s7_1))
let smax7 = 1000*max(abs(s7_0), abs(s7_1))
let upct7 = 100*max((abs(s7_0)-abs(r7_0))/abs(s7_0), (abs(s7_1)-abs(r7_1))/abs(s7_1))
let endps7 = 1e12*(tw7 - tr7)
let bldps7 = 1e12*(ts7 - tu7)
let clksae7 = 1e9*ts7 - 110.000
echo "read 7 word 5 margin 0: split $&smin7 - $&smax7 mV, untracked $&upct7 %, trip to WL 10 % $&endps7 ps, WL to SAE $&bldps7 ps, CLK to SAE $&clksae7 ns, RBL at trip $&rbl7"
let mr4 = 100*min(abs(s4_0)/abs(s2_0), abs(s4_1)/abs(s2_1))
let mrx4 = 100*max(abs(s4_0)/abs(s2_0), abs(s4_1)/abs(s2_1))
echo "margin/normal, read 4 over 2: $&mr4 - $&mrx4 %"
let mr5 = 100*min(abs(s5_0)/abs(s3_0), abs(s5_1)/abs(s3_1))
let mrx5 = 100*max(abs(s5_0)/abs(s3_0), abs(s5_1)/abs(s3_1))
echo "margin/normal, read 5 over 3: $&mr5 - $&mrx5 %"
echo "wrong bits at Q: $&err, at the sense amplifier output: $&derr"
rusage totiter traniter tranpoints
wrdata readslice_waves.txt v(vdd) v(clk) v(gclk) v(rdy) v(pchb) v(wlen) v(endn) v(xc.tripr) v(xc.stop) v(rwl) v(rbln) v(rblf) v(sae) v(lat) v(wen) v(wl5) v(wl10) v(gb1) v(gb2) v(gbr) v(bl0) v(blb0) v(bl1) v(blb1) v(q0) v(q1) v(vgnd) v(ms) v(do0) v(do1)
.endc
.end
