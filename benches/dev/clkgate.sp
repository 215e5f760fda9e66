* clkgate: the data-flop clock gate of rrs_ctrl (DCLK) with its real loads, tt, schematic.
* rrs_ctrl with the replica column and 17 wordline drivers (as benches/dev/ctrl.sp), the seven
* control-side flops on GCLK and the sixteen data flops on DCLK, each output loaded by 10 fF.
* 20 ns cycles, CLK edge k at 2 + 20k ns; D toggles 5 ns after each edge (even bits D, odd bits
* not D), so a flop that is clocked takes k mod 2.
*   k  0 W, 1 R, 2 R, 3 W, 4 R
*   k  5..12 WE moved 400, 200, 120, 60 ps before the edge: up (W) then down (R)
*   k  13, 14 RET high, WE high: edges refused, DCLK must stay low
*   k  15 W, 16 R; 17 TEST=1 with TWE=1 and WE=0 (W by the test port, TD0=0, TD1=1); 18 TEST=1,
*      TWE=0, WE=1 (R)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
vdd vdd 0 {vdd}
vss vss 0 0
rvg vgnd 0 20
vclk sclk 0 pulse(0 {vdd} 2n 100p 100p 9.9n 20n)
rclk sclk clk 1k
vce sce 0 {vdd}
rce sce ce 1k
vwe swe 0 pwl(0 {vdd} 7n {vdd} 7.1n 0 47n 0 47.1n {vdd} 67n {vdd} 67.1n 0
+ 101.5n 0 101.6n {vdd} 121.5n {vdd} 121.6n 0
+ 141.7n 0 141.8n {vdd} 161.7n {vdd} 161.8n 0
+ 181.78n 0 181.88n {vdd} 201.78n {vdd} 201.88n 0
+ 221.84n 0 221.94n {vdd} 241.84n {vdd} 241.94n 0
+ 254n 0 254.1n {vdd} 307n {vdd} 307.1n 0 347n 0 347.1n {vdd})
rwe swe we 1k
vda sda 0 pulse(0 {vdd} 7n 100p 100p 19.9n 40n)
vdb sdb 0 pulse({vdd} 0 7n 100p 100p 19.9n 40n)
rda sda da 1k
rdb sdb db 1k
vret sret 0 pwl(0 0 254n 0 254.1n {vdd} 294n {vdd} 294.1n 0)
rret sret ret 1k
vtst stst 0 pwl(0 0 327n 0 327.1n {vdd})
rtst stst test 1k
vtwe stwe 0 pwl(0 0 327n 0 327.1n {vdd} 347n {vdd} 347.1n 0)
rtwe stwe twe 1k
vtce stce 0 {vdd}
rtce stce tce 1k
rtd0 td0 0 1k
rtd1 td1 vdd 1k
rta0 ta0 0 1k
rta1 ta1 0 1k
rta2 ta2 0 1k
rta3 ta3 0 1k
rmg margin 0 1k
rtmg tmargin 0 1k

va0 a0in 0 0
.include ctrl_loads.sp
.control
set num_threads=1
option reltol=1e-3 method=gear
save v(clk) v(gclk) v(dclk) v(rdy) v(we) v(weq) v(wen) v(pchb) v(dq0) v(dq1) v(ret) v(test)
tran 5p 375n 0 50p
let vs = vecmax(v(clk))
* expected: 1 = DCLK pulses at edge k, 0 = it stays low; 2 = either (setup sweep, printed only)
let want = vector(19)*0
let want[0] = 1
let want[3] = 1
let want[5] = 1
let want[7] = 1
let want[9] = 2
let want[10] = 2
let want[11] = 2
let want[12] = 2
let want[15] = 1
let want[17] = 1
let runts = 0
let wrong = 0
let dqerr = 0
let dqw = 0
let k = 0
while k < 19
  let te = 2n + k*20n
  let t1 = te + 3n
  let pk = 0
  meas tran pk max v(dclk) from=$&te to=$&t1
  let tq = te + 4.5n
  let q0 = 0
  let q1 = 0
  meas tran q0 find v(dq0) at=$&tq
  meas tran q1 find v(dq1) at=$&tq
  let on = pk gt 0.9*vs
  let off = pk lt 0.1*vs
  let rn = (1 - on)*(1 - off)
  if rn > 0
    let runts = runts + 1
  end
  if want[k] < 2
    if on ne want[k]
      let wrong = wrong + 1
    end
  end
  if on
    let dqw = k - 2*floor(k/2)
    if k = 17
      let dqw = 0
    end
  end
  let dqerr = dqerr + ((q0 gt vs/2) ne dqw) + ((q1 gt vs/2) eq dqw)
  echo "edge $&k: dclk peak $&pk V, dq0 $&q0 V, dq1 $&q1 V"
  let k = k + 1
end
echo "dclk_runts = $&runts"
echo "dclk_wrong_edges = $&wrong"
echo "dq_errors = $&dqerr"
* DCLK after GCLK at a write edge, both at half supply
meas tran tg when v(gclk)=0.9 rise=1 td=1n
meas tran td when v(dclk)=0.9 rise=1 td=1n
let dd = (td - tg)*1e12
echo "dclk_after_gclk_ps = $&dd"
* write end: WEN and PCHB at half supply, and the overlap of a stack still on (WEN above 0.45 V)
* with a precharge device turning on (PCHB below 1.3 V)
foreach kk 0 3 15
  let te = 2n + $kk*20n
  meas tran tw when v(wen)=0.9 fall=1 td=$&te
  meas tran tp when v(pchb)=0.9 fall=1 td=$&te
  meas tran two when v(wen)=0.45 fall=1 td=$&te
  meas tran tpo when v(pchb)=1.3 fall=1 td=$&te
  let gap = (tp - tw)*1e12
  let ovl = (two - tpo)*1e12
  echo "write at edge $kk: pchb_after_wen_ps = $&gap, overlap_ps = $&ovl"
end
.endc
.end
