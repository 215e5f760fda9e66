* clkgate_setup: WE moved a short time before one CLK edge; does the data clock DCLK give a whole
* pulse or none, and does it agree with the WE flop? tt, schematic. rrs_ctrl with the seven
* control-side flops and the sixteen data flops; no array, so RBL is held high through 1 kOhm and
* the access never ends: each case is a fresh run with one edge, at 12 ns.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/rrs_ctrl.sp
.include ../../cells/rrs_dff.sp
.param vdd=1.8 dl=0.3n w0=0
.temp 27
vdd vdd 0 {vdd}
vss vss 0 0
rvg vgnd 0 20
rrbl rbl vdd 1k
rrwl rwl 0 1k
vclk sclk 0 pwl(0 0 12n 0 12.1n {vdd})
rclk sclk clk 1k
* WE starts at w0 and moves so that its ramp ends dl before the CLK ramp starts
vwe swe 0 pwl(0 {w0*vdd} {12n-dl-0.1n} {w0*vdd} {12n-dl} {(1-w0)*vdd})
rwe swe we 1k
vce sce 0 {vdd}
rce sce ce 1k
rret ret 0 1k
rtest test 0 1k
x1 clk ret test 0 0 0 0 0 0 0 0 0 ceq weq rbl rwl vgnd we
+ gclk dclk testb tnce tnwe tna0 tna1 tna2 tna3 tnd0 tnd1 tnm pchb wlen kill wen sae lat act clmp rdy vdd vss rrs_ctrl
xfce ce tnce test testb gclk ceq ceqb vdd vss rrs_dff
xfwe we tnwe test testb gclk weq weqb vdd vss rrs_dff
xfa0 0 tna0 test testb gclk aq0 aqb0 vdd vss rrs_dff
xfa1 0 tna1 test testb gclk aq1 aqb1 vdd vss rrs_dff
xfa2 0 tna2 test testb gclk aq2 aqb2 vdd vss rrs_dff
xfa3 0 tna3 test testb gclk aq3 aqb3 vdd vss rrs_dff
xfm 0 tnm test testb gclk ms msb vdd vss rrs_dff
xfd0 0 tnd0 test testb dclk dq0 dqb0 vdd vss rrs_dff
xfd1 0 tnd1 test testb dclk dq1 dqb1 vdd vss rrs_dff
xfd2 0 tnd0 test testb dclk dq2 dqb2 vdd vss rrs_dff
xfd3 0 tnd1 test testb dclk dq3 dqb3 vdd vss rrs_dff
xfd4 0 tnd0 test testb dclk dq4 dqb4 vdd vss rrs_dff
xfd5 0 tnd1 test testb dclk dq5 dqb5 vdd vss rrs_dff
xfd6 0 tnd0 test testb dclk dq6 dqb6 vdd vss rrs_dff
xfd7 0 tnd1 test testb dclk dq7 dqb7 vdd vss rrs_dff
xfd8 0 tnd0 test testb dclk dq8 dqb8 vdd vss rrs_dff
xfd9 0 tnd1 test testb dclk dq9 dqb9 vdd vss rrs_dff
xfd10 0 tnd0 test testb dclk dq10 dqb10 vdd vss rrs_dff
xfd11 0 tnd1 test testb dclk dq11 dqb11 vdd vss rrs_dff
xfd12 0 tnd0 test testb dclk dq12 dqb12 vdd vss rrs_dff
xfd13 0 tnd1 test testb dclk dq13 dqb13 vdd vss rrs_dff
xfd14 0 tnd0 test testb dclk dq14 dqb14 vdd vss rrs_dff
xfd15 0 tnd1 test testb dclk dq15 dqb15 vdd vss rrs_dff
cg gclk 0 10f
cdc dclk 0 30f
cp pchb 0 150f
cwl wlen 0 200f
cwe wen 0 80f
.control
set num_threads=1
option reltol=1e-3 method=gear
save v(clk) v(dclk) v(weq) v(rdy)
let dls = (vector(17) - 15)*20p
let runts = 0
let disagree = 0
foreach w 0 1
  let i = 0
  while i < 17
    let d = dls[i]
    alterparam dl = $&d
    alterparam w0 = $w
    reset
    tran 5p 14n 0 20p
    meas tran pk max v(dclk) from=12n to=14n
    meas tran rd find v(rdy) at=11.9n
    meas tran wq find v(weq) at=13.9n
    let on = pk gt 1.62
    let off = pk lt 0.18
    let fl = wq gt 0.9
    let rn = (1 - on)*(1 - off)
    let runts = runts + rn
    let disagree = disagree + (fl*(1 - on))
    let dps = d*1e12
    echo "we from $w, ramp ends $&dps ps before CLK: rdy $&rd V, dclk peak $&pk V, weq $&wq V"
    let i = i + 1
  end
end
echo "dclk_runts = $&runts"
echo "writes_without_dclk = $&disagree"
.endc
.end
