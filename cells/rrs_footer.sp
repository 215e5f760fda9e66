* rrs_footer: footer of the array's virtual ground VGND (every cell's and replica cell's NMOS sources).
* ACT=1 (active): the switch holds VGND near VSS; one row of 16 cells and the replica column's
* 16 driving cells reading (0.55-0.96 mA over the corners) lift it by 28-41 mV.
* ACT=0 (retention): the switch is off and VGND rises until the array's leakage into it equals
* what leaves it. Left alone that level reaches about 0.5 V at the warm corners (only the array's
* own junctions sink current), so a diode-connected NMOS clamp bounds it: it takes the array's
* leakage at about 0.25-0.3 V at every corner (review R8); at the cold corners the array's own
* junction leakage balances near the same level. The clamp draws no current from VDD.
* Junction areas: lone diffusion end W x 0.29 um; a diffusion shared by two fingers counted once,
* split half and half between them.
.subckt rrs_footer VGND ACT VDD VSS
* switch: 18 um in six 3 um fingers (S D S D S D S). A read draws one row and all 16 driving
* replica cells at once, 0.65 mA at ss to 0.96 mA at ff with the lines at VDD, and ff (1.98 V,
* 85 C) is the worst corner: about 43 Ohm at 18 um lifts VGND by 41 mV there, under the 50 mV
* budget with 9 mV to spare (12 um gave 61 mV). Its off current at 85 C and 0.27 V, about
* 9 pA/um, is 0.17 nA against the clamp's 1 nA, and moves the retention level by about 2 mV.
xsw1 VGND ACT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsw2 VGND ACT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29
xsw3 VGND ACT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29
xsw4 VGND ACT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29
xsw5 VGND ACT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29
xsw6 VGND ACT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58
* retention clamp: diode-connected NMOS VGND -> VSS. Its subthreshold current rises about a
* decade per 90 mV of VGND, so it bounds VGND near 0.25 V at tt and at the hot corners whatever
* the array leaks (0.3 nA tt, about 1 nA at 85 C). 1/1 rather than minimum length: the level
* moves with this one device's Vth, and L 1 keeps its mismatch near 5 mV; W 1 puts the warm
* corners at 0.25-0.27 V, under the hold-SNM ceiling with margin and above 0.2 V for the saving.
xcl VGND VGND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rrs_footer
