* predec: dev bench of rrs_predec (function over all 16 addresses, delays, retention leakage).
* The predecoder drives its real load: four rrs_wlgrp group gates (group j on PBj) and 16 rrs_wldrv
* (row r on NPA(r mod 4) and group r div 4), each NPA/PB line with 15 fF of wire, CLMP low and WLEN
* pulsed in each step (ENDN follows WLEN), so that the bench also decodes the wordlines (120 fF each). A0..A3 come from pulse sources through an inverter pair whose last
* stage matches the flop's Q driver (1.5/3 um).
* Address sequence (1.5 ns steps from 1 ns): 0 1 2 3 7 4 8 15 12 5 10 0 6 9 11 13 14; every step is checked one-hot
* on NPA (one low), PB and WL 1.2 ns after the change. Delays: the worst of the listed transitions.
* Leakage: the predecoder on its own supply, with the last address held.
* Corner: change the .lib section, .temp and vdd together (tt 27 1.8, ss -40 1.62, ff 85 1.98,
* fs -40 1.62, sf 85 1.62).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
* Leakage: the transient runs on to 20 us (gear integration, 20 ns steps once idle) so that
* floating stack nodes settle; the current is averaged over 15-20 us.
.option gmin=1e-15 method=gear
.include ../../cells/rrs_predec.sp
.include ../../cells/rrs_wlgrp.sp
.include ../../cells/rrs_wldrv.sp
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
vss vss 0 0
* WLEN pulses high 0.5-1.25 ns after each address change, as in an access
vwlens wlens 0 pwl(0 0 1.5n 0 1.65n {vdd} 2.25n {vdd} 2.4n 0 3n 0 3.15n {vdd} 3.75n {vdd} 3.9n 0 4.5n 0 4.65n {vdd} 5.25n {vdd} 5.4n 0 6n 0 6.15n {vdd} 6.75n {vdd} 6.9n 0 7.5n 0 7.65n {vdd} 8.25n {vdd} 8.4n 0 9n 0 9.15n {vdd} 9.75n {vdd} 9.9n 0 10.5n 0 10.65n {vdd} 11.25n {vdd} 11.4n 0 12n 0 12.15n {vdd} 12.75n {vdd} 12.9n 0 13.5n 0 13.65n {vdd} 14.25n {vdd} 14.4n 0 15n 0 15.15n {vdd} 15.75n {vdd} 15.9n 0 16.5n 0 16.65n {vdd} 17.25n {vdd} 17.4n 0 18n 0 18.15n {vdd} 18.75n {vdd} 18.9n 0 19.5n 0 19.65n {vdd} 20.25n {vdd} 20.4n 0 21n 0 21.15n {vdd} 21.75n {vdd} 21.9n 0 22.5n 0 22.65n {vdd} 23.25n {vdd} 23.4n 0 24n 0 24.15n {vdd} 24.75n {vdd} 24.9n 0 25.5n 0 25.65n {vdd} 26.25n {vdd} 26.4n 0)
rwlen wlens wlen 100
* ENDN, the control's wordline end, follows WLEN here (the end comes when WLEN falls)
rendn wlen endn 100
vclmp clmp 0 0
va0 as0 0 pwl(0 0 2.425n 0 2.575n {vdd} 3.925n {vdd} 4.075n 0 5.425n 0 5.575n {vdd} 8.425n {vdd} 8.575n 0 11.425n 0 11.575n {vdd} 12.925n {vdd} 13.075n 0 14.425n 0 14.575n {vdd} 15.925n {vdd} 16.075n 0 20.425n 0 20.575n {vdd} 24.925n {vdd} 25.075n 0)
va1 as1 0 pwl(0 0 3.925n 0 4.075n {vdd} 8.425n {vdd} 8.575n 0 11.425n 0 11.575n {vdd} 12.925n {vdd} 13.075n 0 15.925n 0 16.075n {vdd} 17.425n {vdd} 17.575n 0 18.925n 0 19.075n {vdd} 20.425n {vdd} 20.575n 0 21.925n 0 22.075n {vdd} 23.425n {vdd} 23.575n 0 24.925n 0 25.075n {vdd})
va2 as2 0 pwl(0 0 6.925n 0 7.075n {vdd} 9.925n {vdd} 10.075n 0 11.425n 0 11.575n {vdd} 15.925n {vdd} 16.075n 0 18.925n 0 19.075n {vdd} 20.425n {vdd} 20.575n 0 23.425n 0 23.575n {vdd})
va3 as3 0 pwl(0 0 9.925n 0 10.075n {vdd} 14.425n {vdd} 14.575n 0 15.925n 0 16.075n {vdd} 17.425n {vdd} 17.575n 0 20.425n 0 20.575n {vdd})
.subckt drv a y vdd vss
xp1 m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xn1 m a vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xp2 y m vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn2 y m vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends drv
xd0 as0 a0 vdd vss drv
xd1 as1 a1 vdd vss drv
xd2 as2 a2 vdd vss drv
xd3 as3 a3 vdd vss drv
xp a0 a1 a2 a3 npa0 npa1 npa2 npa3 pb0 pb1 pb2 pb3 vddp vss rrs_predec
cpa0 npa0 0 15f
cpa1 npa1 0 15f
cpa2 npa2 0 15f
cpa3 npa3 0 15f
cpb0 pb0 0 15f
cpb1 pb1 0 15f
cpb2 pb2 0 15f
cpb3 pb3 0 15f
xg0 pb0 wlen endn gb0 vg0 vdd vss rrs_wlgrp
cgb0 gb0 0 10f
cvg0 vg0 0 10f
xg1 pb1 wlen endn gb1 vg1 vdd vss rrs_wlgrp
cgb1 gb1 0 10f
cvg1 vg1 0 10f
xg2 pb2 wlen endn gb2 vg2 vdd vss rrs_wlgrp
cgb2 gb2 0 10f
cvg2 vg2 0 10f
xg3 pb3 wlen endn gb3 vg3 vdd vss rrs_wlgrp
cgb3 gb3 0 10f
cvg3 vg3 0 10f
xw0 npa0 vg0 gb0 clmp wl0 vdd vss rrs_wldrv
cw0 wl0 0 120f
xw1 npa1 vg0 gb0 clmp wl1 vdd vss rrs_wldrv
cw1 wl1 0 120f
xw2 npa2 vg0 gb0 clmp wl2 vdd vss rrs_wldrv
cw2 wl2 0 120f
xw3 npa3 vg0 gb0 clmp wl3 vdd vss rrs_wldrv
cw3 wl3 0 120f
xw4 npa0 vg1 gb1 clmp wl4 vdd vss rrs_wldrv
cw4 wl4 0 120f
xw5 npa1 vg1 gb1 clmp wl5 vdd vss rrs_wldrv
cw5 wl5 0 120f
xw6 npa2 vg1 gb1 clmp wl6 vdd vss rrs_wldrv
cw6 wl6 0 120f
xw7 npa3 vg1 gb1 clmp wl7 vdd vss rrs_wldrv
cw7 wl7 0 120f
xw8 npa0 vg2 gb2 clmp wl8 vdd vss rrs_wldrv
cw8 wl8 0 120f
xw9 npa1 vg2 gb2 clmp wl9 vdd vss rrs_wldrv
cw9 wl9 0 120f
xw10 npa2 vg2 gb2 clmp wl10 vdd vss rrs_wldrv
cw10 wl10 0 120f
xw11 npa3 vg2 gb2 clmp wl11 vdd vss rrs_wldrv
cw11 wl11 0 120f
xw12 npa0 vg3 gb3 clmp wl12 vdd vss rrs_wldrv
cw12 wl12 0 120f
xw13 npa1 vg3 gb3 clmp wl13 vdd vss rrs_wldrv
cw13 wl13 0 120f
xw14 npa2 vg3 gb3 clmp wl14 vdd vss rrs_wldrv
cw14 wl14 0 120f
xw15 npa3 vg3 gb3 clmp wl15 vdd vss rrs_wldrv
cw15 wl15 0 120f
.control
set num_threads=1
save v(vdd) v(wlen) v(a0) v(a1) v(a2) v(a3) v(npa0) v(npa1) v(npa2) v(npa3) v(pb0) v(pb1) v(pb2) v(pb3) i(vddp)
+ v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11)
+ v(wl12) v(wl13) v(wl14) v(wl15)
tran 5p 20u 0 20n
let vh = v(vdd)[0]/2
let vt = 0.1*v(vdd)[0]
let vu = 0.9*v(vdd)[0]
* one-hot checks
let nerr = 0
let n = 0
foreach ad 0 1 2 3 7 4 8 15 12 5 10 0 6 9 11 13 14
  let ts = 1n + 1.5n*n + 1.2n
  let ia = $ad % 4
  let ib = floor($ad / 4)
  foreach j 0 1 2 3
    meas tran xa find v(npa$j) at=$&ts
    meas tran xb find v(pb$j) at=$&ts
    if ((ia eq $j) and (xa gt vt)) or ((ia ne $j) and (xa lt vu))
      let nerr = nerr + 1
    end
    if ((ib eq $j) and (xb lt vu)) or ((ib ne $j) and (xb gt vt))
      let nerr = nerr + 1
    end
  end
  foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran xw find v(wl$r) at=$&ts
    if (($ad eq $r) and (xw lt vu)) or (($ad ne $r) and (xw gt vt))
      let nerr = nerr + 1
    end
  end
  let n = n + 1
end
if nerr eq 0
  echo "function = pass"
else
  echo "function = FAIL"
  print nerr
end
* delays (A 50% to output 50%):
* 0 -> 1 at 2.5 ns: A0 rises; NPA1 falls through the inverter, NPA0 rises on the true input
meas tran d_pa_rise_true trig v(a0) val=$&vh rise=1 targ v(npa1) val=$&vh fall=1
meas tran d_pa_fall_inv trig v(a0) val=$&vh rise=1 targ v(npa0) val=$&vh rise=1
* 1 -> 2 at 4 ns: A0 falls; NPA2 falls on the true input, NPA1 rises through the inverter
meas tran d_pa_rise_inv trig v(a0) val=$&vh fall=1 targ v(npa2) val=$&vh fall=1
meas tran d_pa_fall_true trig v(a0) val=$&vh fall=1 targ v(npa1) val=$&vh rise=1
* 3 -> 7 at 7 ns: A2 rises; PB1 rises, PB0 falls
meas tran d_pb_rise_true trig v(a2) val=$&vh rise=1 targ v(pb1) val=$&vh rise=1
meas tran d_pb_fall_inv trig v(a2) val=$&vh rise=1 targ v(pb0) val=$&vh fall=1
meas tran ileak avg i(vddp) from=15u to=20u
let d_pa_rise_true_ps = d_pa_rise_true*1e12
let d_pa_fall_inv_ps = d_pa_fall_inv*1e12
let d_pa_rise_inv_ps = d_pa_rise_inv*1e12
let d_pa_fall_true_ps = d_pa_fall_true*1e12
let d_pb_rise_true_ps = d_pb_rise_true*1e12
let d_pb_fall_inv_ps = d_pb_fall_inv*1e12
let leak_na = -ileak*1e9
print d_pa_rise_true_ps d_pa_rise_inv_ps d_pa_fall_true_ps d_pa_fall_inv_ps
print d_pb_rise_true_ps d_pb_fall_inv_ps leak_na
.endc
.end
