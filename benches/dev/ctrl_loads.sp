* ctrl_loads: rrs_ctrl with the replica column, the replica row's and four groups' wordline
* enables, the seven control-side flops on GCLK (A0 from node a0in) and the sixteen data flops on
* DCLK, each output loaded by 10 fF; included by clkgate.sp and hold_edge.sp
.include ../../cells/rrs_ctrl.sp
.include ../../cells/rrs_dff.sp
.include ../../cells/rrs_rcell.sp
.include ../../cells/rrs_rcol.sp
.include ../../cells/rrs_wlgrp.sp
.include ../../cells/rrs_rpch.sp
.include ../../cells/rrs_replica.sp
.include ../../cells/rrs_wldrv.sp
x1 clk ret test tce twe ta0 ta1 ta2 ta3 td0 td1 tmargin ceq weq rbln rwl vgnd we
+ gclk dclk testb tnce tnwe tna0 tna1 tna2 tna3 tnd0 tnd1 tnm pchb wlen kill wen sae lat act clmp rdy vdd vss rrs_ctrl
* control-side flops on GCLK
xfce ce tnce test testb gclk ceq ceqb vdd vss rrs_dff
xfwe we tnwe test testb gclk weq weqb vdd vss rrs_dff
xfa0 a0in tna0 test testb gclk aq0 aqb0 vdd vss rrs_dff
xfa1 0 tna1 test testb gclk aq1 aqb1 vdd vss rrs_dff
xfa2 0 tna2 test testb gclk aq2 aqb2 vdd vss rrs_dff
xfa3 0 tna3 test testb gclk aq3 aqb3 vdd vss rrs_dff
xfm margin tnm test testb gclk ms msb vdd vss rrs_dff
* data flops on DCLK
xfd0 da tnd0 test testb dclk dq0 dqb0 vdd vss rrs_dff
xfd1 db tnd1 test testb dclk dq1 dqb1 vdd vss rrs_dff
xfd2 da tnd0 test testb dclk dq2 dqb2 vdd vss rrs_dff
xfd3 db tnd1 test testb dclk dq3 dqb3 vdd vss rrs_dff
xfd4 da tnd0 test testb dclk dq4 dqb4 vdd vss rrs_dff
xfd5 db tnd1 test testb dclk dq5 dqb5 vdd vss rrs_dff
xfd6 da tnd0 test testb dclk dq6 dqb6 vdd vss rrs_dff
xfd7 db tnd1 test testb dclk dq7 dqb7 vdd vss rrs_dff
xfd8 da tnd0 test testb dclk dq8 dqb8 vdd vss rrs_dff
xfd9 db tnd1 test testb dclk dq9 dqb9 vdd vss rrs_dff
xfd10 da tnd0 test testb dclk dq10 dqb10 vdd vss rrs_dff
xfd11 db tnd1 test testb dclk dq11 dqb11 vdd vss rrs_dff
xfd12 da tnd0 test testb dclk dq12 dqb12 vdd vss rrs_dff
xfd13 db tnd1 test testb dclk dq13 dqb13 vdd vss rrs_dff
xfd14 da tnd0 test testb dclk dq14 dqb14 vdd vss rrs_dff
xfd15 db tnd1 test testb dclk dq15 dqb15 vdd vss rrs_dff
cdq0 dq0 0 10f
cdq1 dq1 0 10f
cdq2 dq2 0 10f
cdq3 dq3 0 10f
cdq4 dq4 0 10f
cdq5 dq5 0 10f
cdq6 dq6 0 10f
cdq7 dq7 0 10f
cdq8 dq8 0 10f
cdq9 dq9 0 10f
cdq10 dq10 0 10f
cdq11 dq11 0 10f
cdq12 dq12 0 10f
cdq13 dq13 0 10f
cdq14 dq14 0 10f
cdq15 dq15 0 10f
* the replica row's group and driver, the selected group (3, row 15) and the other three groups'
* WLEN and ENDN loads
xwgr vdd wlen kill gbr vgr vdd vss rrs_wlgrp
xwlr 0 vgr gbr clmp rwl vdd vss rrs_wldrv
xwg3 vdd wlen kill gb3 vg3 vdd vss rrs_wlgrp
xwl15 0 vg3 gb3 clmp wo15 vdd vss rrs_wldrv
cwo15 wo15 0 250f
xwg0 0 wlen kill gb0 vg0 vdd vss rrs_wlgrp
xwg1 0 wlen kill gb1 vg1 vdd vss rrs_wlgrp
xwg2 0 wlen kill gb2 vg2 vdd vss rrs_wlgrp
xrep rbln rblf rwl pchb ms msb vgnd vdd vss rrs_replica
* fan-out loads of the lines whose blocks are left out, with the macro's wire estimates
cg gclk 0 10f
cdc dclk 0 30f
cp pchb 0 150f
cwe wen 0 80f
csae sae 0 100f
clat lat 0 60f
cact act 0 60f
ccl clmp 0 30f
crdy rdy 0 20f

