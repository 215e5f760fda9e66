* test_port: supply current of the control and the MARGIN flop against the self-test inputs swept
* from 0 to VDD with TEST low, as when the switched domain is off and its outputs float (review
* R3). Only the NAND gates of the test port see these inputs, and TEST low cuts their pull-down
* stacks, so no level of a floating input should draw crowbar current; the gates' outputs stay
* high, so the flops' test inputs see no mid-level either. Corner: the .lib section, vdd, .temp
* and the sweep's end below (ff 1.98 V 85 C leaks most). Run from benches/dev: ngspice -b test_port.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff
.include ../../cells/rrs_ctrl.sp
.include ../../cells/rrs_dff.sp
.param vdd=1.98
.temp 85
.option gmin=1e-15
vdd vdd 0 {vdd}
vss vss 0 0
* control idle: CLK low, RET low, RBL at VDD, VGND at VSS; TEST held low by its own pull-down
vclk clk 0 0
vret ret 0 0
vrbl rbl 0 {vdd}
vvg vgnd 0 0
vin tin 0 0
x1 clk ret test tin tin tin tin tin tin tin tin tin 0 0 rbl 0 vgnd 0
+ gclk dclk testb tnce tnwe tna0 tna1 tna2 tna3 tnd0 tnd1 tnm pchb wlen endn wen sae lat act clmp rdy vdd vss rrs_ctrl
* the MARGIN flop on TNM as in the macro, MARGIN low: a TNM off its rail would show here
xfm 0 tnm test testb gclk ms msb vdd vss rrs_dff
.control
set num_threads=1
* every self-test input together on one node: TCE TWE TA0-3 TD0 TD1 TMARGIN
dc vin 0 1.98 0.01
let idd = -i(vdd)*1e9
let base = idd[0]
let rise = vecmax(idd) - base
echo "idd_at_0_na = $&base"
echo "idd_rise_na = $&rise"
.endc
.end
