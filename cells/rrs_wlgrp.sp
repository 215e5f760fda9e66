* rrs_wlgrp: wordline enable of one predecode group (four rows, or the replica row alone).
* GB = not (WLEN and ENDN and PB); a PMOS header switches the group supply VG from VDD while GB
* is low. Only the selected group's GB and VG move in an access, with the replica's; the other
* groups keep GB high, so their rows stay held low by each row's GB pull-down.
* WLEN (from the control) starts the wordline; ENDN (active low) ends it at the replica trip in a
* read and at STOP in a write.
* Pin loads: WLEN about 12 fF, ENDN about 45 fF, PB about 12 fF.
* Every PMOS has L 0.25 (off current); junction areas W x 0.29 um a lone diffusion end, W x 0.15
* um an inner node of the stack.
.subckt rrs_wlgrp PB WLEN ENDN GB VG VDD VSS
* ENDN pull-up carries the wordline's end (review R1, untracked part): 16 um lifts GB's 0.13 pF
* (header gate, four row pull-downs, wire). L 0.15 for drive: it only has VDD across it while its
* own group runs an access (GB high otherwise), so its off current costs no standby
xpe  GB ENDN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* WLEN and PB pull-ups act only between accesses (WLEN falls after the end): small
xpw  GB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb  GB PB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
* stack: WLEN nearest GB (PB and ENDN are settled before WLEN rises); 6 um each pulls GB down,
* the start of the wordline
xnw  GB WLEN n1  VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=0.9 pd=12.58 ps=6
xne  n1 ENDN n2  VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.9 as=0.9 pd=6 ps=6
xnb  n2 PB   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.9 as=1.74 pd=6 ps=12.58
* header: in series with the selected row's 16 um pull-up; 20 um so the pair is near a 9 um
* single device. Off in retention (WLEN low) with VDD across it: about 2 pA/um at ff 85 C
xhd  VG GB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.25 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends rrs_wlgrp
