* rrs_footer: footer of the array's virtual ground VGND (every cell's and replica cell's NMOS sources).
* ACT=1 (active): the switch holds VGND near VSS; one row of 16 cells plus the replica reading
* (about 20 x 21 uA = 0.43 mA at ss, 1.62 V, -40 C) lifts it by about 30 mV.
* ACT=0 (retention): the switch is off and VGND rises until the array's leakage into it equals
* what leaves it. Left alone that level reaches about 0.5 V at the warm corners (only the array's
* own junctions sink current), so a diode-connected NMOS clamp bounds it: it takes the array's
* leakage at about 0.25-0.3 V at every corner (review R8); at the cold corners the array's own
* junction leakage balances near the same level. The clamp draws no current from VDD.
* Junction areas: lone diffusion end W x 0.29 um; a diffusion shared by two fingers counted once,
* split half and half between them.
.subckt rrs_footer VGND ACT VDD VSS
* switch: 12 um in four 3 um fingers (S D S D S). nfet_01v8 at ss, -40 C, Vgs 1.62 V has about
* 0.88 kOhm um in the linear region, so 12 um is about 73 Ohm: a read of one row (0.43 mA) lifts
* VGND by about 30 mV, inside the 50 mV budget with room for strap resistance. Its off current
* (about 5 pA/um at 85 C, 0.3 V) is small against the clamp's, so it does not set VGND.
xsw1 VGND ACT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58
xsw2 VGND ACT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29
xsw3 VGND ACT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.435 pd=3.29 ps=3.29
xsw4 VGND ACT VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.435 as=0.87 pd=3.29 ps=6.58
* retention clamp: diode-connected NMOS VGND -> VSS. Its subthreshold current rises about a
* decade per 90 mV of VGND, so it bounds VGND near 0.25 V at tt and at the hot corners whatever
* the array leaks (0.3 nA tt, about 1 nA at 85 C). 1/1 rather than minimum length: the level
* moves with this one device's Vth, and L 1 keeps its mismatch near 5 mV; W 1 puts the warm
* corners at 0.25-0.27 V, under the hold-SNM ceiling with margin and above 0.2 V for the saving.
xcl VGND VGND VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rrs_footer
