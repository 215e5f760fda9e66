* wldrv: dev bench of rrs_wldrv (function, delays, retention leakage).
* KILL is driven as the complement of WLEN (node w1), standing in for the control's KILL.
* One selected driver loaded by a real row (16 rrs_bitcell, bitlines at VDD, each cell holding
* data so that its '0'-side pass gate forms a channel) plus 10 fF of wire, and 16 unselected
* drivers on the same WLEN. WLEN comes from an inverter sized for about 80 ps edges at tt.
* Sequence: access (PA=PB=1, WLEN pulse), unselected access (PA=0, WL must stay low), then
* retention (CLMP=1, WLEN=0) where the leakage of one selected and one unselected driver is read.
* Corner: change the .lib section, .temp and vdd together (tt 27 1.8, ss -40 1.62, ff 85 1.98,
* fs -40 1.62, sf 85 1.62).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
* Leakage: the transient runs on to 20 us (gear integration, 20 ns steps once idle) so that
* floating stack nodes settle; the current is averaged over 15-20 us.
.option gmin=1e-15 method=gear
.include ../../cells/rrs_bitcell.sp
.include ../../cells/rrs_wldrv.sp
vdd vdd 0 {vdd}
* separate supplies for the selected driver, the 16 unselected ones, and the row
vddd vddd 0 {vdd}
vddu vddu 0 {vdd}
vss vss 0 0
* inputs through 1 kOhm, 150 ps edges
vpa pas 0 pwl(0 {vdd} 4n {vdd} 4.15n 0 8n 0 8.15n {vdd})
rpa pas pa 1k
rpb vdd pb 1k
vcl cls 0 pwl(0 0 9n 0 9.15n {vdd})
rcl cls clmp 1k
* WLEN: pulse -> inverter -> inverter (pmos 4x the nmos: L 0.25 against 0.15)
vin in 0 pulse(0 {vdd} 1n 150p 150p 2n 4n 2)
xp1 w1 in vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.25 ad=11.6 as=11.6 pd=80.6 ps=80.6
xn1 w1 in vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xp2 wlen w1 vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.25 ad=46.4 as=46.4 pd=320.6 ps=320.6
xn2 wlen w1 vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.6 ps=80.6
* device under test
xd pa pb wlen w1 clmp wl vddd vss rrs_wldrv
* the other 16 drivers (one stands for the replica row), unselected, their WLs on 0.12 pF
xu1 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu2 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu3 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu4 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu5 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu6 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu7 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu8 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu9 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu10 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu11 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu12 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu13 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu14 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu15 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
xu16 0 pb wlen w1 clmp wu vddu vss rrs_wldrv
cwu wu 0 2p
* the selected row: 16 cells (32 pass gates) and 10 fF of wire
.subckt row8 wl vdd vss
xb0 vdd vdd wl vss vdd vss rrs_bitcell
xb1 vdd vdd wl vss vdd vss rrs_bitcell
xb2 vdd vdd wl vss vdd vss rrs_bitcell
xb3 vdd vdd wl vss vdd vss rrs_bitcell
xb4 vdd vdd wl vss vdd vss rrs_bitcell
xb5 vdd vdd wl vss vdd vss rrs_bitcell
xb6 vdd vdd wl vss vdd vss rrs_bitcell
xb7 vdd vdd wl vss vdd vss rrs_bitcell
.ends row8
xl1 wl vdd vss row8
xl2 wl vdd vss row8
cw wl 0 10f
.ic v(xl1.xb0.q)=0 v(xl1.xb0.qb)={vdd} v(xl1.xb1.q)=0 v(xl1.xb1.qb)={vdd} v(xl1.xb2.q)=0 v(xl1.xb2.qb)={vdd} v(xl1.xb3.q)=0 v(xl1.xb3.qb)={vdd} v(xl1.xb4.q)=0 v(xl1.xb4.qb)={vdd} v(xl1.xb5.q)=0 v(xl1.xb5.qb)={vdd} v(xl1.xb6.q)=0 v(xl1.xb6.qb)={vdd} v(xl1.xb7.q)=0 v(xl1.xb7.qb)={vdd} v(xl2.xb0.q)=0 v(xl2.xb0.qb)={vdd} v(xl2.xb1.q)=0 v(xl2.xb1.qb)={vdd} v(xl2.xb2.q)=0 v(xl2.xb2.qb)={vdd} v(xl2.xb3.q)=0 v(xl2.xb3.qb)={vdd} v(xl2.xb4.q)=0 v(xl2.xb4.qb)={vdd} v(xl2.xb5.q)=0 v(xl2.xb5.qb)={vdd} v(xl2.xb6.q)=0 v(xl2.xb6.qb)={vdd} v(xl2.xb7.q)=0 v(xl2.xb7.qb)={vdd}
.control
set num_threads=1
save v(vdd) v(wlen) v(wl) v(pa) i(vddd) i(vddu)
tran 2p 20u 0 20n
let vh = v(vdd)[0]/2
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]
meas tran wlen_rise trig v(wlen) val=$&vlo rise=1 targ v(wlen) val=$&vhi rise=1
meas tran wlen_fall trig v(wlen) val=$&vhi fall=1 targ v(wlen) val=$&vlo fall=1
meas tran wl_rise trig v(wlen) val=$&vh rise=1 targ v(wl) val=$&vh rise=1
meas tran wl_fall trig v(wlen) val=$&vh fall=1 targ v(wl) val=$&vh fall=1
meas tran wl_fall_10 trig v(wlen) val=$&vh fall=1 targ v(wl) val=$&vlo fall=1
meas tran wl_high max v(wl) from=2n to=3n
meas tran wl_unsel max v(wl) from=4.5n to=8n
meas tran wl_ret max v(wl) from=9.5n to=20u
meas tran i_sel avg i(vddd) from=15u to=20u
meas tran i_unsel avg i(vddu) from=15u to=20u
let ok = (wl_high gt 0.95*v(vdd)[0]) and (wl_unsel lt 0.1) and (wl_ret lt 0.01)
if ok
  echo "function = pass"
else
  echo "function = FAIL"
end
let wl_rise_ps = wl_rise*1e12
let wl_fall_ps = wl_fall*1e12
let leak_sel_na = -i_sel*1e9
let leak_unsel_na = -i_unsel*1e9/16
print wl_rise_ps wl_fall_ps leak_sel_na leak_unsel_na
.endc
.end
