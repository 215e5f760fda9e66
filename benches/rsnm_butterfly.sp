* rsnm_butterfly: read butterfly of one cell at the read VGND (second run of benches/rsnm.py,
* which sets .param vg_read from the first run and adds the models and this sample's mismatch).
* The cell's two half-cells with the loop broken, the devices of rrs_bitcell
* (benches/snm_halfcells.sp); WL, BL and BLB at VDD; NMOS sources on VHS =
* vg_read. One sweep of the shared input VIN in 2 mV steps writes both transfer curves to
* rsnm_vtc.txt: Q1 = f(QB) of the left half and QB2 = g(Q) of the right; benches/snm.py's
* largest square gives rsnm_mv. VDD_VOLTS is the corner's supply, set by benches/rsnm.py.
vss vss 0 0
* half-cells: snm_half_l and snm_half_r from benches/snm_halfcells.sp
* butterfly: its own supply, which is also the wordline and both bitlines; VHS holds the sources
vdh vdh 0 {vdd}
vhs vhs 0 {vg_read}
vin vin 0 0
xhl vdh vdh q1 vin vhs vdh vss snm_half_l
xhr vdh vdh vin qb2 vhs vdh vss snm_half_r
.control
set num_threads=1
* the read-state run's solver settings
option klu
option reltol=1e-3
save v(q1) v(qb2)
dc vin 0 VDD_VOLTS 0.002
set wr_singlescale
set wr_vecnames
wrdata rsnm_vtc.txt v(q1) v(qb2)
.endc
