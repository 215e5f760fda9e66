* rrs_wldrv: wordline driver. WL = PA & PB & WLEN; CLMP=1 holds WL at VSS (retention).
* Load: 32 pass-gate gates (nfet 0.42 x 2 um) plus about 10 fF of wire. Only the 16 pass gates on
* the cells' '0' side form a channel, so the line is about 0.12 pF (0.25 pF if all 32 did).
* The WL fall after WLEN falls is on the replica's untracked path (review R1). Any falling WL has
* to pass a PMOS pull-up (L >= 0.25) and then an NMOS, so the end takes another path: KILL, from
* the control, drives only a wide pull-down XX on WL. The NAND3 -> driver-inverter path carries
* the rise and turns the driver PMOS off a little later; XX overpowers the driver PMOS for that
* short overlap (about 6:1 in drive at ss).
* Pin loads: WLEN about 12 fF, KILL about 18 fF, PA and PB about 10 fF each.
* Junction areas: lone diffusion end W x 0.29 um; inner nodes of the NAND3 stack W x 0.15 um.
.subckt rrs_wldrv PA PB WLEN KILL CLMP WL VDD VSS
* ---- NAND3 NB = not(PA & PB & WLEN); NB drives the driver PMOS gate ----
* WLEN pull-up: only ends the driver-PMOS overlap after WLEN falls (XX has already pulled WL down);
* 3 um keeps WLEN's load small and the overlap under about 0.25 ns at ss
xpw  NB WLEN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
* PA and PB pull-ups hold NB high in unselected rows: minimum width (no timing role)
xpa  NB PA   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb  NB PB   VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* stack: WLEN nearest NB (PA and PB have settled first and discharged the inner nodes); 6 um each
* pulls the 14 um driver PMOS gate down in about 45 ps at ss (4 um left the ss rise at 244 ps)
xnw  NB WLEN N1  VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=0.9 pd=12.58 ps=6
xna  N1 PA   N2  VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.9 as=0.9 pd=6 ps=6
xnb  N2 PB   VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=0.9 as=1.74 pd=6 ps=12.58
* ---- driver inverter on NB ----
* PMOS: sets the WL rise (<= 250 ps at ss from WLEN); off in retention with VDD across it, so L 0.25
* (about 2 pA/um at ff 85 C, 28 pA)
xdp  WL NB VDD VDD sky130_fd_pr__pfet_01v8 w=14 l=0.25 ad=4.06 as=4.06 pd=28.58 ps=28.58
* NMOS: only holds unselected WLs low while WLEN is high (XX does the fast fall): 1 um
xdn  WL NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- fast end of the wordline: KILL pulls WL down ----
* KILL comes from the control two gates after the replica detector (review R1), so the
* wordline's end does not wait for WLEN's buffered edge and this driver's NAND3
* pull-down: 12 um discharges the 0.12 pF line in about 60 ps at ss against the 14 um PMOS still on
* (4.3 mA against 0.75 mA) until NB rises
xxx  WL KILL VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
* retention clamp: always-on NMOS from WL to VSS, gate CLMP; 1 um holds WL against the driver
* PMOS's off current with a wide margin, and adds only about 1 fF to WL
xcl  WL CLMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rrs_wldrv
