* ctrl: rrs_ctrl with the replica column (schematic), tt. CEQ/WEQ/MS stand in for the flops
* (driven through 1 kOhm); RWL comes from the replica's own group gate and wordline driver, and
* the four row groups' gates load WLEN and ENDN (unselected); VGND returns through 20 Ohm standing in for the footer. Fan-out loads as caps.
* Sequence: read, write, read with margin, RET in and out, second CLK edge during an access.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/rrs_ctrl.sp
.include ../../cells/rrs_rcell.sp
.include ../../cells/rrs_rpch.sp
.include ../../cells/rrs_replica.sp
.include ../../cells/rrs_wlgrp.sp
.include ../../cells/rrs_wldrv.sp
.param vdd=1.8
.temp 27
.option gmin=1e-15
vdd vdd 0 {vdd}
vss vss 0 0
rvg vgnd 0 20
* stimuli: 10 ns cycle; CLK high 5 ns
vclk clki 0 pulse(0 {vdd} 2n 100p 100p 4.9n 10n)
rclk clki clk 1k
vret reti 0 pwl(0 0 40.0n 0 40.1n {vdd} 60n {vdd} 60.1n 0)
rret reti ret 1k
vce ce 0 {vdd}
* WE: read, write, read, read, ...
vwe wei 0 pwl(0 0 10n 0 10.1n {vdd} 19n {vdd} 19.1n 0)
rwe wei weq 1k
vms msi 0 pwl(0 0 20n 0 20.1n {vdd} 29n {vdd} 29.1n 0)
rms msi ms 1k
emsb msb 0 vdd ms 1
vtest test 0 0
x1 clk ret test 0 0 0 0 0 0 0 0 0 ce weq rbln rwl vgnd weq
+ gclk dclk testb tnce tnwe tna0 tna1 tna2 tna3 tnd0 tnd1 tnm pchb wlen endn wen sae lat act clmp rdy vdd vss rrs_ctrl
* the replica row's group gate and driver, and the four row groups (unselected: PB low) as loads
xgr vdd wlen endn gbr vgr vdd vss rrs_wlgrp
xrwl vss vgr gbr clmp rwl vdd vss rrs_wldrv
xg0 0 wlen endn gb0 vg0 vdd vss rrs_wlgrp
cgb0 gb0 0 70f
xg1 0 wlen endn gb1 vg1 vdd vss rrs_wlgrp
cgb1 gb1 0 70f
xg2 0 wlen endn gb2 vg2 vdd vss rrs_wlgrp
cgb2 gb2 0 70f
xg3 0 wlen endn gb3 vg3 vdd vss rrs_wlgrp
cgb3 gb3 0 70f
xrep rbln rblf rwl pchb ms msb vgnd vdd vss rrs_replica
* fan-out loads
cg gclk 0 60f
cdc dclk 0 130f
cp pchb 0 150f
cwl wlen 0 15f
cwe wen 0 80f
csae sae 0 100f
clat lat 0 60f
cact act 0 60f
ccl clmp 0 30f
crdy rdy 0 20f
.control
set num_threads=1
save v(x1.tripr) v(x1.rdab) v(x1.gob) v(x1.go) v(endn) v(clk) v(gclk) v(rdy) v(pchb) v(wlen) v(rwl) v(rbln) v(rblf) v(sae) v(lat) v(wen) v(act) v(ret) v(x1.busy) v(x1.stop) v(x1.go) v(x1.vlow) v(x1.retg) v(x1.x)
tran 5p 80n
wrdata ctrl_waves.txt v(x1.tripr) v(x1.rdab) v(x1.gob) v(x1.go) v(endn) v(clk) v(gclk) v(rdy) v(pchb) v(wlen) v(rwl) v(rbln) v(rblf) v(sae) v(lat) v(wen) v(act) v(x1.busy) v(x1.stop) v(x1.vlow) v(x1.retg)
.endc
.end
