* ctrl: rrs_ctrl with the replica column (schematic), tt. CEQ/WEQ/MS stand in for the flops
* (driven through 1 kOhm); RWL is driven from WLEN by a two-inverter buffer standing in for the
* wordline driver; VGND returns through 20 Ohm standing in for the footer. Fan-out loads as caps.
* Sequence: read, write, read with margin, RET in and out, second CLK edge during an access.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/rrs_ctrl.sp
.include ../../cells/rrs_rcell.sp
.include ../../cells/rrs_rpch.sp
.include ../../cells/rrs_replica.sp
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
x1 clk ret test 0 0 0 0 0 0 0 0 ce weq rbln rwl vgnd
+ gclk testb tnce tnwe tna0 tna1 tna2 tna3 tnd0 tnd1 pchb wlen wen sae lat act clmp rdy vdd vss rrs_ctrl
* RWL driver stand-in
xi1 wlen wlb vdd vss inv1
xi2 wlb rwl vdd vss inv2
.subckt inv1 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
.subckt inv2 a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends
xrep rbln rblf rwl pchb ms msb vgnd vdd vss rrs_replica
* fan-out loads
cg gclk 0 60f
cp pchb 0 150f
cwl wlen 0 100f
cwe wen 0 80f
csae sae 0 100f
clat lat 0 60f
cact act 0 60f
ccl clmp 0 30f
crdy rdy 0 20f
.control
set num_threads=1
save v(clk) v(gclk) v(rdy) v(pchb) v(wlen) v(rwl) v(rbln) v(rblf) v(sae) v(lat) v(wen) v(act) v(ret) v(x1.busy) v(x1.stop) v(x1.go) v(x1.vlow) v(x1.retg) v(x1.x)
tran 5p 80n
wrdata /tmp/lead/ctrl.txt v(clk) v(gclk) v(rdy) v(pchb) v(wlen) v(rwl) v(rbln) v(rblf) v(sae) v(lat) v(wen) v(act) v(x1.busy) v(x1.stop) v(x1.vlow) v(x1.retg)
.endc
.end
