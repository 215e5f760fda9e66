* hsnm_butterfly: hold butterfly of one cell at the retention VGND (second run of
* benches/hsnm.py, which sets .param vg_ret from the first run and adds models, mismatch, cells).
* WL low, BL and BLB at VDD; NMOS sources on VHS = vg_ret. VDD_VOLTS is the corner's supply,
* set by benches/hsnm.py.
vss vss 0 0
vwl wl 0 0
* half-cells: snm_half_l and snm_half_r from benches/snm_halfcells.sp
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
