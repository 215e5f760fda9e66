* rrs_bitcell: plain 6T SRAM cell. Q is the BL-side storage node; a stored 1 is Q high.
* NMOS sources sit on VGND (the footer's virtual ground), NMOS bodies on VSS, PMOS bodies on VDD.
* Junction areas: a lone diffusion end is W x 0.29 um; the Q and QB nodes share one diffusion
* between pass gate and pull-down, counted once on the pull-down.
.subckt rrs_bitcell BL BLB WL VGND VDD VSS
* pass gates: long L slows the bitline so that the replica tracks most of the split (review R1)
* and keeps the cell ratio high; 0.42 um is the narrowest nfet_01v8 bin
xpg1 BL WL Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0 pd=1.42 ps=0
xpg2 BLB WL QB VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0 pd=1.42 ps=0
* pull-downs: wide and short for read stability (cell ratio about 17) and a firm '0'
xpd1 Q QB VGND VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xpd2 QB Q VGND VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* pull-ups: long L cuts pfet_01v8 off current (about 57 nA/um at L 0.15, ff 85 C) and keeps the
* pull-up weaker than the pass gate so that writes win (review R9)
xpu1 Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu2 QB Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rrs_bitcell
