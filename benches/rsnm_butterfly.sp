* rsnm_butterfly: read butterfly of one cell at the read VGND (second run of benches/rsnm.py,
* which sets .param vg_read from the first run and adds the models and this sample's mismatch).
* The cell's two half-cells with the loop broken, built with exactly the devices of rrs_bitcell
* (tests/test_snm.py holds the lines equal); WL, BL and BLB at VDD; NMOS sources on VHS =
* vg_read. One sweep of the shared input VIN in 2 mV steps writes both transfer curves to
* rsnm_vtc.txt: Q1 = f(QB) of the left half and QB2 = g(Q) of the right; benches/snm.py's
* largest square gives rsnm_mv. VDD_VOLTS is the corner's supply, set by benches/rsnm.py.
vss vss 0 0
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
