* snm_halfcells: the bitcell's two half-cells with the loop broken, included by both SNM
* butterflies (benches/hsnm_butterfly.sp, benches/rsnm_butterfly.sp; benches/hsnm.py and
* benches/rsnm.py add the .include). The devices of rrs_bitcell, line for line
* (tests/test_snm.py holds them equal); the left half drives Q, the right half QB.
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
