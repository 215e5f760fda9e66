* hsnm_butterfly: hold butterfly of one cell at the retention VGND (second run of
* benches/hsnm.py, which sets .param vg_ret from the first run and adds models, mismatch, cells).
* WL low, BL and BLB at VDD; NMOS sources on VHS = vg_ret. VDD_VOLTS is the corner's supply,
* set by benches/hsnm.py.
vss vss 0 0
vwl wl 0 0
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
* butterfly: its own supply, so the array's current is read apart; VHS holds the sources
vdh vdh 0 {vdd}
vhs vhs 0 {vg_ret}
vin vin 0 0
xhl vdh wl q1 vin vhs vdh vss snm_half_l
xhr vdh wl vin qb2 vhs vdh vss snm_half_r
.control
set num_threads=1
save v(q1) v(qb2)
dc vin 0 VDD_VOLTS 0.005
set wr_singlescale
set wr_vecnames
wrdata hsnm_vtc.txt v(q1) v(qb2)
.endc
