* rrs_wldrv: wordline driver. WL = PA & PB & WLEN; CLMP=1 holds WL at VSS (retention).
* NAND3 (WLEN on the device nearest the output) then one skewed inverter into the wordline.
* Load: 32 pass-gate gates (nfet 0.42 x 2 um) plus about 10 fF of wire, about 0.25 pF in all.
* The fall after WLEN falls is on the replica's untracked path (review R1), so both devices on
* that path (NAND3 WLEN pull-up, driver pull-down) are wide; the other edge only meets its budget.
* Junction areas: lone diffusion end W x 0.29 um; the NAND3 stack's inner nodes are shared.
.subckt rrs_wldrv PA PB WLEN CLMP WL VDD VSS
* NAND3 pull-ups. WLEN's pull-up sets the critical WL fall: it charges the driver gate (about
* 50 fF); L 0.25 per the macro's PMOS rule. It is on whenever WLEN is low, so it never sits off
* with bias across it. PA and PB pull-ups are off only while this row is selected; minimum width.
xpw  NB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=WPW l=0.25 ad=ADPW as=ADPW pd=PDPW ps=PDPW
xpa  NB PA   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb  NB PB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NAND3 stack: WLEN on top (nearest NB), so PA and PB have already discharged the inner nodes
* when WLEN rises; the stack only has to meet the WL rise budget (250 ps at ss).
xnw  NB WLEN N1 VSS sky130_fd_pr__nfet_01v8 w=WNS l=0.15 ad=ADNS as=0 pd=PDNS ps=0
xna  N1 PA   N2 VSS sky130_fd_pr__nfet_01v8 w=WNS l=0.15 ad=0 as=0 pd=0 ps=0
xnb  N2 PB   VSS VSS sky130_fd_pr__nfet_01v8 w=WNS l=0.15 ad=0 as=ADNS pd=0 ps=PDNS
* driver: wide NMOS for the critical fall; the PMOS only meets the 250 ps ss rise, and is off in
* retention with WL low and VDD across it, so L 0.25 (2 pA/um at ff 85 C)
xdp  WL NB VDD VDD sky130_fd_pr__pfet_01v8 w=WDP l=0.25 ad=ADDP as=ADDP pd=PDDP ps=PDDP
xdn  WL NB VSS VSS sky130_fd_pr__nfet_01v8 w=WDN l=0.15 ad=ADDN as=ADDN pd=PDDN ps=PDDN
* retention clamp: always-on NMOS from WL to VSS, gate CLMP; 1 um holds WL against the driver
* PMOS's off current with a wide margin, and adds only about 1 fF to WL
xcl  WL CLMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rrs_wldrv
