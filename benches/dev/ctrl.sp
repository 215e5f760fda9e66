* ctrl: rrs_ctrl with the replica column (schematic), tt. CEQ/WEQ/MS stand in for the flops
* (driven through 1 kOhm); RWL is driven from WLEN by a two-inverter buffer standing in for the
* wordline driver; VGND returns through 20 Ohm standing in for the footer. Fan-out loads as caps.
* Sequence: read, write, read with margin, RET in and out, second CLK edge during an access.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/rrs_ctrl.sp
.include ../../cells/rrs_rcell.sp
.include ../../cells/rrs_rpch.sp
.include ../../cells/rrs_replica.sp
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
x1 clk ret test 0 0 0 0 0 0 0 0 ce weq rbln rwl vgnd weq
+ gclk dclk testb tnce tnwe tna0 tna1 tna2 tna3 tnd0 tnd1 pchb wlen kill wen sae lat act clmp rdy vdd vss rrs_ctrl
* the replica wordline driver, and 16 more drivers' WLEN load (their rows unselected)
xrwl vdd vdd wlen kill clmp rwl vdd vss rrs_wldrv
xo0 0 vdd wlen kill clmp wo0 vdd vss rrs_wldrv
xo1 0 vdd wlen kill clmp wo1 vdd vss rrs_wldrv
xo2 0 vdd wlen kill clmp wo2 vdd vss rrs_wldrv
xo3 0 vdd wlen kill clmp wo3 vdd vss rrs_wldrv
xo4 0 vdd wlen kill clmp wo4 vdd vss rrs_wldrv
xo5 0 vdd wlen kill clmp wo5 vdd vss rrs_wldrv
xo6 0 vdd wlen kill clmp wo6 vdd vss rrs_wldrv
xo7 0 vdd wlen kill clmp wo7 vdd vss rrs_wldrv
xo8 0 vdd wlen kill clmp wo8 vdd vss rrs_wldrv
xo9 0 vdd wlen kill clmp wo9 vdd vss rrs_wldrv
xo10 0 vdd wlen kill clmp wo10 vdd vss rrs_wldrv
xo11 0 vdd wlen kill clmp wo11 vdd vss rrs_wldrv
xo12 0 vdd wlen kill clmp wo12 vdd vss rrs_wldrv
xo13 0 vdd wlen kill clmp wo13 vdd vss rrs_wldrv
xo14 0 vdd wlen kill clmp wo14 vdd vss rrs_wldrv
xo15 vdd vdd wlen kill clmp wo15 vdd vss rrs_wldrv
cwo15 wo15 0 250f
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
save v(x1.tripr) v(x1.wleni) v(x1.wlenb) v(x1.gob) v(x1.go) v(kill) v(clk) v(gclk) v(rdy) v(pchb) v(wlen) v(rwl) v(rbln) v(rblf) v(sae) v(lat) v(wen) v(act) v(ret) v(x1.busy) v(x1.stop) v(x1.go) v(x1.vlow) v(x1.retg) v(x1.x)
tran 5p 80n
wrdata ctrl_waves.txt v(x1.tripr) v(x1.wleni) v(x1.wlenb) v(x1.gob) v(x1.go) v(kill) v(clk) v(gclk) v(rdy) v(pchb) v(wlen) v(rwl) v(rbln) v(rblf) v(sae) v(lat) v(wen) v(act) v(x1.busy) v(x1.stop) v(x1.vlow) v(x1.retg)
.endc
.end
