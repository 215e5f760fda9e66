* wldrv: dev bench of a wordline group: rrs_wlgrp and its four rrs_wldrv rows (function, delays,
* retention leakage), with a second, unselected group on the same WLEN and ENDN.
* Row 0 (NPA0 low) is selected and loaded by a real row (16 rrs_bitcell, bitlines at VDD, each cell
* holding data so that its '0'-side pass gate forms a channel) plus 10 fF of wire; rows 1-3
* (NPA high) and the other group's rows carry 0.12 pF each. WLEN and ENDN come from inverters
* sized for about 80 ps edges at tt; ENDN falls 1.5 ns after WLEN rises and ends the wordline.
* Sequence: access (PB0 high), access with PB0 low (every WL must stay low), then retention
* (CLMP=1, WLEN=0) where the groups' supply current is read.
* Corner: change the .lib section, .temp and vdd together (tt 27 1.8, ss -40 1.62, ff 85 1.98,
* fs -40 1.62, sf 85 1.62).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
* Leakage: the transient runs on to 20 us (gear integration, 20 ns steps once idle) so that
* floating nodes (the group supplies) settle; the current is averaged over 15-20 us.
.option gmin=1e-15 method=gear
.include ../../cells/rrs_bitcell.sp
.include ../../cells/rrs_wlgrp.sp
.include ../../cells/rrs_wldrv.sp
vdd vdd 0 {vdd}
* separate supplies for the selected group and the unselected one
vddd vddd 0 {vdd}
vddu vddu 0 {vdd}
vss vss 0 0
* inputs through 1 kOhm, 150 ps edges
vpb pbs 0 pwl(0 {vdd} 4n {vdd} 4.15n 0)
rpb pbs pb0 1k
rna0 vss npa0 1k
rna1 vdd npa1 1k
vcl cls 0 pwl(0 0 9n 0 9.15n {vdd})
rcl cls clmp 1k
* WLEN: pulse -> two inverters; ENDN: a pulse falling 1.5 ns after WLEN rises -> two inverters
vin in 0 pulse(0 {vdd} 1n 150p 150p 2n 4n 2)
xp1 w1 in vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn1 w1 in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 wlen w1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn2 wlen w1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
vie ie 0 pulse({vdd} 0 2.5n 150p 150p 1.5n 4n 2)
xp3 e1 ie vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 e1 ie vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp4 endn e1 vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xn4 endn e1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* devices under test: group 0 (selected while PB0 is high) and group 1 (PB1 low)
xg0 pb0 wlen endn gb0 vg0 vddd vss rrs_wlgrp
xr0 npa0 vg0 gb0 clmp wl vddd vss rrs_wldrv
xr1 npa1 vg0 gb0 clmp wu1 vddd vss rrs_wldrv
xr2 npa1 vg0 gb0 clmp wu2 vddd vss rrs_wldrv
xr3 npa1 vg0 gb0 clmp wu3 vddd vss rrs_wldrv
cwu1 wu1 0 120f
cwu2 wu2 0 120f
cwu3 wu3 0 120f
xg1 0 wlen endn gb1 vg1 vddu vss rrs_wlgrp
xs0 npa0 vg1 gb1 clmp wv0 vddu vss rrs_wldrv
xs1 npa1 vg1 gb1 clmp wv1 vddu vss rrs_wldrv
xs2 npa1 vg1 gb1 clmp wv2 vddu vss rrs_wldrv
xs3 npa1 vg1 gb1 clmp wv3 vddu vss rrs_wldrv
cwv0 wv0 0 120f
cwv1 wv1 0 120f
cwv2 wv2 0 120f
cwv3 wv3 0 120f
* group wires
cgb0 gb0 0 10f
cvg0 vg0 0 10f
cgb1 gb1 0 10f
cvg1 vg1 0 10f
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
save v(vdd) v(wlen) v(endn) v(wl) v(wu1) v(wv0) v(gb0) i(vddd) i(vddu)
tran 2p 20u 0 20n
let vh = v(vdd)[0]/2
let vlo = 0.1*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]
meas tran wlen_rise trig v(wlen) val=$&vlo rise=1 targ v(wlen) val=$&vhi rise=1
meas tran wlen_fall trig v(wlen) val=$&vhi fall=1 targ v(wlen) val=$&vlo fall=1
meas tran wl_rise trig v(wlen) val=$&vh rise=1 targ v(wl) val=$&vh rise=1
meas tran wl_fall trig v(endn) val=$&vh fall=1 targ v(wl) val=$&vh fall=1
meas tran wl_fall_10 trig v(endn) val=$&vh fall=1 targ v(wl) val=$&vlo fall=1
meas tran wl_high max v(wl) from=2n to=3n
meas tran wl_unsel max v(wl) from=4.5n to=8n
meas tran wl_other max v(wu1) from=0 to=8n
meas tran wl_grp1 max v(wv0) from=0 to=8n
meas tran wl_ret max v(wl) from=9.5n to=20u
meas tran i_sel avg i(vddd) from=15u to=20u
meas tran i_unsel avg i(vddu) from=15u to=20u
let ok = (wl_high gt 0.95*v(vdd)[0]) and (wl_unsel lt 0.1) and (wl_other lt 0.1) and (wl_grp1 lt 0.1) and (wl_ret lt 0.01)
if ok
  echo "function = pass"
else
  echo "function = FAIL"
end
let wl_rise_ps = wl_rise*1e12
let wl_fall_ps = wl_fall*1e12
let wl_fall_10_ps = wl_fall_10*1e12
let leak_sel_na = -i_sel*1e9
let leak_unsel_na = -i_unsel*1e9
print wl_rise_ps wl_fall_ps wl_fall_10_ps leak_sel_na leak_unsel_na
.endc
.end
