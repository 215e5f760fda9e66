* rrs_dff: positive-edge master-slave static flop with a test mux in front.
* Effective data DE = NAND(NAND(TESTB, D), TN): TEST=0 (TESTB=1, TN=1) takes D, TEST=1 (TESTB=0)
* takes not TN. TEST itself is not needed by this mux; the pin is kept so that every flop has the
* same test pins, and it has no load here.
* Transmission-gate latches with clocked-inverter feedback. The cell makes one local CKB; CK itself
* drives the other half of each TG, so the slave opens with no inverter delay (a second local
* inverter, CKI, left clock-to-Q at 0.39 ns at ss). CK pin load about 6 fF.
* CK sits low in retention: master transparent, slave holding through its feedback inverter.
* Every PMOS is L 0.25 (about 2 pA/um off at ff 85 C; L 0.15 would leak about 57 nA/um).
* Junction areas: lone diffusion end W x 0.29 um, inner node of a series stack W x 0.15 um.
.subckt rrs_dff D TN TEST TESTB CK Q QB VDD VSS
* ---- test mux: X = NAND(TESTB, D), DE = NAND(X, TN) ----
* the mux is on the setup path (two gate delays, most of the setup time): DE drives the input TG
* into the 3.5 um master inverter (about 15 fF), so its pull-ups are 3 um (at 1.26 um DE took
* 117 ps to rise at tt); X drives the 5 um DE gate, 1.26 um. D pin about 4 fF
xp1  X  D     VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xp2  X  TESTB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xn1  X  D     n1  VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.189 pd=3.1 ps=1.26
xn2  n1 TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.189 as=0.365 pd=1.26 ps=3.1
xp3  DE X     VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp4  DE TN    VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xn3  DE X     n2  VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.3 pd=4.58 ps=2
xn4  n2 TN    VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.3 as=0.58 pd=2 ps=4.58
* ---- local clock: CKB = not CK ----
* drives four gates (two TGs, two feedback devices, about 5 fF); sized for a short CK-CKB skew,
* which sets how long both latches are half open after the rising edge (hold)
xcp  CKB CK  VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xcn  CKB CK  VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* ---- master latch, transparent while CK=0 ----
* input TG: flips M (the 3.5 um master inverter, about 8 fF) before the edge; at minimum width a
* rising D needed over 160 ps more setup at tt, as the 0.42 um PMOS alone pulls M past VDD - Vtn
xt1n DE CKB M   VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xt1p DE CK  M   VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
* forward inverter: drives the slave node through the slave TG, on the clock-to-Q path; the PMOS
* is wide as it sets the Q fall (S rising)
xm1p MB M   VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62
xm1n MB M   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* feedback clocked inverter MB -> M, on while CK=1 (clock devices nearest M); minimum, weak
* against the input TG; the PMOS pair is a stack, so it leaks little while off
xf1p a1  MB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.122 pd=0.42 ps=1.42
xf1q M   CKB a1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.42
xf1m M   CK  b1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.42
xf1n b1  MB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.42 ps=1.42
* ---- slave latch, transparent while CK=1 ----
* slave TG: NMOS on CK opens at the edge itself (Q rise), PMOS on CKB one inverter later (Q fall,
* wider for the weaker PMOS)
xt2n MB CK  S   VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1
xt2p MB CKB S   VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94
* slave forward inverter S -> SB: drives the QB inverter (QB is one stage behind Q) and feedback
xs1p SB S   VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94
xs1n SB S   VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* feedback clocked inverter SB -> S, on while CK=0 (holds the data in retention); minimum
xf2p a2  SB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.122 pd=0.42 ps=1.42
xf2q S   CK  a2  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.42
xf2m S   CKB b2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.42
xf2n b2  SB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.42 ps=1.42
* ---- outputs: S = not DE, SB = DE ----
* Q = not S: one stage after the slave node; 10 fF (four gates and wire)
xqp  Q  S   VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqn  Q  S   VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* QB = not SB: feeds predecoder and control gates, about 10 fF
xbp  QB SB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn  QB SB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rrs_dff
