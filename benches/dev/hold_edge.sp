* hold_edge: the clock gate and the flops against short CLK pulses, second edges, a runt, and
* inputs moved soon after the edge (reviews R4, R5); rrs_ctrl with the loads of ctrl_loads.sp, tt.
* Other corners: the .lib section, vdd, .temp and the 0.9 V thresholds changed by hand.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
vdd vdd 0 {vdd}
vss vss 0 0
rvg vgnd 0 20
vclk sclk 0 pwl(0 0 2.000n {0*vdd} 2.100n {1*vdd} 12.000n {1*vdd} 12.100n {0*vdd} 22.000n {0*vdd} 22.100n {1*vdd} 22.500n {1*vdd} 22.600n {0*vdd} 23.000n {0*vdd} 23.100n {1*vdd} 32.000n {1*vdd} 32.100n {0*vdd} 42.000n {0*vdd} 42.100n {1*vdd} 43.000n {1*vdd} 43.100n {0*vdd} 44.000n {0*vdd} 44.100n {1*vdd} 52.000n {1*vdd} 52.100n {0*vdd} 62.000n {0*vdd} 62.100n {1*vdd} 64.000n {1*vdd} 64.100n {0*vdd} 66.000n {0*vdd} 66.100n {1*vdd} 72.000n {1*vdd} 72.100n {0*vdd} 82.000n {0*vdd} 82.100n {1*vdd} 83.000n {1*vdd} 83.100n {0*vdd} 84.000n {0*vdd} 84.100n {1*vdd} 84.200n {0*vdd} 102.000n {0*vdd} 102.100n {1*vdd} 112.000n {1*vdd} 112.100n {0*vdd} 122.000n {0*vdd} 122.100n {1*vdd} 132.000n {1*vdd} 132.100n {0*vdd} 142.000n {0*vdd} 142.100n {1*vdd} 152.000n {1*vdd} 152.100n {0*vdd})
rclk sclk clk 1k
vce sce 0 {vdd}
rce sce ce 1k
vwe swe 0 {vdd}
rwe swe we 1k
vd sd 0 pwl(0 0 22.300n {0*vdd} 22.400n {1*vdd} 42.800n {1*vdd} 42.900n {0*vdd} 63.800n {0*vdd} 63.900n {1*vdd} 83.500n {1*vdd} 83.600n {0*vdd} 102.150n {0*vdd} 102.250n {1*vdd} 122.300n {1*vdd} 122.400n {0*vdd} 142.450n {0*vdd} 142.550n {1*vdd})
rda sd da 1k
rdb sd db 1k
vret ret 0 0
vtst test 0 0
rtwe twe 0 1k
rtce tce 0 1k
rtd0 td0 0 1k
rtd1 td1 vdd 1k
rta0 ta0 0 1k
rta1 ta1 0 1k
rta2 ta2 0 1k
rta3 ta3 0 1k
rmg margin 0 1k
rtmg tmargin 0 1k
va0 a0in da 0
.include ctrl_loads.sp
.control
set num_threads=1
option reltol=1e-3 method=gear
save v(vdd) v(x1.go) v(x1.startb) v(clk) v(gclk) v(dclk) v(rdy) v(dq0) v(aq0) v(da) v(x1.enl) v(x1.busy) v(x1.rdyi) v(wlen)
tran 5p 162n 0 20p
let vs = vecmax(v(vdd))
let bad = 0
* edges at 2 + 20k ns, all writes; D and A0 flip at each move, so a flop must keep its level
* from before the move.
*   k 0: CLK high 10 ns, no move
*   k 1: high 0.5 ns, second rise at +1 ns, move at +0.3 ns
*   k 2: high 1 ns, second rise at +2 ns, move at +0.8 ns
*   k 3: high 2 ns, second rise at +4 ns, move at +1.8 ns
*   k 4: high 1 ns, a runt (100 ps edges, no flat top) at +2 ns, move at +1.5 ns
*   k 5, 6, 7: high 10 ns, move at +0.15, +0.3 and +0.45 ns (hold)
* the second edge or runt after edge k, ns (0: none); GCLK must not pulse again there
compose sec values 0 1 2 4 2 0 0 0
* edge 5 (D moved 0.15 ns after the edge) is printed, not judged: it probes the hold time
compose judged values 1 1 1 1 1 0 1 1
let lv = 0
foreach k 0 1 2 3 4 5 6 7
  let tk = 2n + $k*20n
  let t9 = tk + 15n
  meas tran dq find v(dq0) at=$&t9
  meas tran aq find v(aq0) at=$&t9
  let t2 = tk + sec[$k]*1n + 0.05n
  let t3 = tk + sec[$k]*1n + 0.6n
  meas tran g2 max v(gclk) from=$&t2 to=$&t3
  let t4 = tk + 3n
  meas tran dk max v(dclk) from=tk to=$&t4
  let gok = (g2 lt vs/2) + (sec[$k] eq 0)
  let ok = ((dq gt vs/2) eq lv) * ((aq gt vs/2) eq lv) * (gok gt 0)
  echo "edge $k: dq0 $&dq aq0 $&aq (want $&lv), dclk peak $&dk, gclk peak at the second edge $&g2"
  let bad = bad + (1 - ok)*judged[$k]
  if $k > 0
    let lv = 1 - lv
  end
end
meas tran tg when v(gclk)=0.9 rise=1
meas tran tdk when v(dclk)=0.9 rise=1
meas tran tc when v(clk)=0.9 rise=1
let a1 = (tg - tc)*1e12
let a2 = (tdk - tc)*1e12
echo "gclk_after_clk_ps = $&a1 dclk_after_clk_ps = $&a2"
echo "wrong_captures = $&bad"
.endc
.end
