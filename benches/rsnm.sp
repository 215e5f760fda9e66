* rsnm: read static noise margin of one cell, wordline and both bitlines at VDD.
* 1. Read-state VGND: one row of 16 rrs_bitcell with its wordline and all bitlines at VDD, and
*    four rrs_rcell reading onto the replica bitline (at VDD), on VGND behind rrs_footer with
*    ACT=VDD. Holding the bitlines at VDD takes the cells' read current at its largest, at the
*    start of the read. The other 15 rows and the idle replica cells are left out: they leak nA
*    against about 0.4 mA. VGND is this operating point: the footer switch's drop at one row's
*    read current (about 30 mV).
* 2. Butterfly: the cell's two half-cells with the loop broken, built with exactly the
*    devices of rrs_bitcell (tests/test_snm.py holds the lines equal), WL, BL and BLB at VDD,
*    NMOS sources on VHS, a source set to the found VGND. One sweep of the shared input VIN
*    writes both transfer curves: Q1 = f(QB) of the left half and QB2 = g(Q) of the right.
*    benches/snm.py rsnm (run as post) reads rsnm_vtc.txt and prints rsnm_mv (max square).
* Figures: vg_read_mv (VGND in the read), i_read_ua (the footer's current).
* rsnm_mv is printed by the post script.
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vwl wl 0 {vdd}
vact act 0 {vdd}
vmf vssf 0 0
* one row reading
xc0 bl bl wl vgnd vdd vss rrs_bitcell
xc1 bl bl wl vgnd vdd vss rrs_bitcell
xc2 bl bl wl vgnd vdd vss rrs_bitcell
xc3 bl bl wl vgnd vdd vss rrs_bitcell
xc4 bl bl wl vgnd vdd vss rrs_bitcell
xc5 bl bl wl vgnd vdd vss rrs_bitcell
xc6 bl bl wl vgnd vdd vss rrs_bitcell
xc7 bl bl wl vgnd vdd vss rrs_bitcell
xc8 bl bl wl vgnd vdd vss rrs_bitcell
xc9 bl bl wl vgnd vdd vss rrs_bitcell
xc10 bl bl wl vgnd vdd vss rrs_bitcell
xc11 bl bl wl vgnd vdd vss rrs_bitcell
xc12 bl bl wl vgnd vdd vss rrs_bitcell
xc13 bl bl wl vgnd vdd vss rrs_bitcell
xc14 bl bl wl vgnd vdd vss rrs_bitcell
xc15 bl bl wl vgnd vdd vss rrs_bitcell
* replica cells reading
xr0 bl wl wl vgnd vdd vss rrs_rcell
xr1 bl wl wl vgnd vdd vss rrs_rcell
xr2 bl wl wl vgnd vdd vss rrs_rcell
xr3 bl wl wl vgnd vdd vss rrs_rcell
xf vgnd act vdd vssf rrs_footer
* stored data: alternating (a guess for the operating point only; every cell reads either way)
.nodeset v(xc0.q)=1.6 v(xc0.qb)=0.05 v(xc1.q)=0.05 v(xc1.qb)=1.6 v(xc2.q)=1.6 v(xc2.qb)=0.05 v(xc3.q)=0.05 v(xc3.qb)=1.6 v(xc4.q)=1.6 v(xc4.qb)=0.05 v(xc5.q)=0.05 v(xc5.qb)=1.6 v(xc6.q)=1.6 v(xc6.qb)=0.05 v(xc7.q)=0.05 v(xc7.qb)=1.6 v(xc8.q)=1.6 v(xc8.qb)=0.05 v(xc9.q)=0.05 v(xc9.qb)=1.6 v(xc10.q)=1.6 v(xc10.qb)=0.05 v(xc11.q)=0.05 v(xc11.qb)=1.6 v(xc12.q)=1.6 v(xc12.qb)=0.05 v(xc13.q)=0.05 v(xc13.qb)=1.6 v(xc14.q)=1.6 v(xc14.qb)=0.05 v(xc15.q)=0.05 v(xc15.qb)=1.6
* half-cells: the devices of rrs_bitcell, line for line
.subckt snm_half_l BL WL Q QB VGND VDD VSS
xpg1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0 pd=1.42 ps=0
xpd1 Q QB VGND VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xpu1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends snm_half_l
.subckt snm_half_r BLB WL Q QB VGND VDD VSS
xpg2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0 pd=1.42 ps=0
xpd2 QB Q VGND VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xpu2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends snm_half_r
* butterfly: own supply and wordline; VHS holds the sources
vdh vdh 0 {vdd}
vhs vhs 0 0
vin vin 0 0
xhl vdh vdh q1 vin vhs vdh vss snm_half_l
xhr vdh vdh vin qb2 vhs vdh vss snm_half_r
.control
set num_threads=1
option klu
* 1. VGND in the read
op
let vsup = v(vdd)
set vs = "$&vsup"
let vg = v(vgnd)
let vgm = vg*1000
let ir = i(vmf)*1e6
let dq = abs(v(xc0.q) - v(xc0.qb))
let dmin = vsup/2
if dq < dmin
  echo "error: the reading row lost its data (xc0 dq = $&dq)"
  quit 1
end
echo "vg_read_mv = $&vgm"
echo "i_read_ua = $&ir"
* 2. read butterfly at that VGND
alter vhs dc = $&vg
save v(q1) v(qb2)
dc vin 0 $vs 0.002
set wr_singlescale
set wr_vecnames
wrdata rsnm_vtc.txt v(q1) v(qb2)
.endc
.end
