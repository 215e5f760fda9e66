* margin_entry: which of MARGIN and TMARGIN the MARGIN flop takes, tt, schematic. The control's
* test gating (TEST, TESTB, TNM) into rrs_dff as the macro wires xfm; the flop's clock is a
* source here. Four edges, each taking the other input opposite to the one that must win:
*   edge 1 TEST=0 MARGIN=1 TMARGIN=0 -> MS=1   edge 2 TEST=0 MARGIN=0 TMARGIN=1 -> MS=0
*   edge 3 TEST=1 MARGIN=0 TMARGIN=1 -> MS=1   edge 4 TEST=1 MARGIN=1 TMARGIN=0 -> MS=0
* Run from benches/dev: ngspice -b margin_entry.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/rrs_ctrl.sp
.include ../../cells/rrs_dff.sp
.param vdd=1.8
.temp 27
vdd vdd 0 {vdd}
vss vss 0 0
* control idle: CLK low, RET low, RBL at VDD, VGND at VSS; the other test inputs low
vclk clk 0 0
vret ret 0 0
vrbl rbl 0 {vdd}
vvg vgnd 0 0
* inputs change 5 ns before each edge (edges at 10, 20, 30, 40 ns)
vtest stest 0 pwl(0 0 25n 0 25.1n {vdd})
rtest stest test 1k
vmg smg 0 pwl(0 {vdd} 15n {vdd} 15.1n 0 35n 0 35.1n {vdd})
rmg smg margin 1k
vtmg stmg 0 pwl(0 0 15n 0 15.1n {vdd} 35n {vdd} 35.1n 0)
rtmg stmg tmargin 1k
vck ck 0 pwl(0 0 10n 0 10.1n {vdd} 12n {vdd} 12.1n 0 20n 0 20.1n {vdd} 22n {vdd} 22.1n 0
+ 30n 0 30.1n {vdd} 32n {vdd} 32.1n 0 40n 0 40.1n {vdd} 42n {vdd} 42.1n 0)
x1 clk ret test 0 0 0 0 0 0 0 0 tmargin 0 0 rbl 0 vgnd 0
+ gclk dclk testb tnce tnwe tna0 tna1 tna2 tna3 tnd0 tnd1 tnm pchb wlen endn wen sae lat act clmp rdy vdd vss rrs_ctrl
xfm margin tnm test testb ck ms msb vdd vss rrs_dff
cms ms 0 10f
.control
set num_threads=1
option method=gear reltol=1e-4
tran 10p 50n 0 50p
let vh = 0.9
let bad = 0
let k = 0
compose want values 1 0 1 0
foreach t 19n 29n 39n 49n
  meas tran m find v(ms) at=$t
  let bad = bad + abs((m gt vh) - want[k])
  let k = k + 1
end
echo "margin_entry_wrong = $&bad"
.endc
.end
