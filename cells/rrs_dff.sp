* rrs_dff: positive-edge master-slave static flop with a test mux in front.
* Effective data DE = NAND(NAND(TESTB, D), TN): TEST=0 (TESTB=1, TN=1) takes D, TEST=1 (TESTB=0)
* takes not TN. TEST itself is not needed by this mux; the pin is kept so that every flop has the
* same test pins, and it has no load here.
* Transmission-gate latches with clocked-inverter feedback; CK drives one small local inverter
* (about 2 fF on the shared clock) and the cell makes its own CKB and CKI.
* CK sits low in retention: master transparent, slave holding through its feedback inverter.
* Every PMOS is L 0.25 (about 2 pA/um off at ff 85 C; L 0.15 would leak about 57 nA/um).
* Junction areas: lone diffusion end W x 0.29 um, inner node of a series stack W x 0.15 um.
.subckt rrs_dff D TN TEST TESTB CK Q QB VDD VSS
* ---- test mux: X = NAND(TESTB, D), DE = NAND(X, TN) ----
* 0.64 um stacks and pull-ups: the mux sits on the setup path, about two gate delays
xp1  X  D     VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.186 as=0.186 pd=1.86 ps=1.86
xp2  X  TESTB VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.186 as=0.186 pd=1.86 ps=1.86
xn1  X  D     n1  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.096 pd=1.86 ps=0.64
xn2  n1 TESTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.186 pd=0.64 ps=1.86
xp3  DE X     VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.186 as=0.186 pd=1.86 ps=1.86
xp4  DE TN    VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.25 ad=0.186 as=0.186 pd=1.86 ps=1.86
xn3  DE X     n2  VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.096 pd=1.86 ps=0.64
xn4  n2 TN    VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.096 as=0.186 pd=0.64 ps=1.86
* ---- local clocks: CKB = not CK, CKI = CK buffered ----
* first inverter small to keep the CK pin light (23 flops share one clock buffer)
xcp  CKB CK  VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcn  CKB CK  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* CKB drives 5 gates (two TGs, two feedback devices, this inverter); CKI drives 4: a bit wider
xip  CKI CKB VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xin  CKI CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* ---- master latch, transparent while CK=0 ----
* input TG: minimum; it only has to flip M before the edge (setup)
xt1n DE CKB M   VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xt1p DE CKI M   VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
* forward inverter: drives the slave TG and slave node on the clock-to-Q path
xm1p MB M   VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xm1n MB M   VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* feedback clocked inverter MB -> M, on while CK=1 (clock devices nearest M); minimum, weak
* against the input TG; the PMOS pair is a stack, so it leaks little while off
xf1p a1  MB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.122 pd=0.42 ps=1.42
xf1q M   CKB a1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.42
xf1m M   CKI b1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.42
xf1n b1  MB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.42 ps=1.42
* ---- slave latch, transparent while CK=1 ----
* slave TG: on the clock-to-Q path, drives S (the Q inverter and the slave loop): wider
xt2n MB CKI S   VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xt2p MB CKB S   VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
* slave forward inverter S -> SB: drives the QB inverter and the feedback gates
xs1p SB S   VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xs1n SB S   VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* feedback clocked inverter SB -> S, on while CK=0 (holds the data in retention); minimum
xf2p a2  SB  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.063 as=0.122 pd=0.42 ps=1.42
xf2q S   CKI a2  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.063 pd=1.42 ps=0.42
xf2m S   CKB b2  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.063 pd=1.42 ps=0.42
xf2n b2  SB  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.122 pd=0.42 ps=1.42
* ---- outputs: S = not DE, SB = DE ----
* Q = not S: one stage after the slave node, 10 fF (four gates and wire) in about 60 ps at ss
xqp  Q  S   VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xqn  Q  S   VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* QB = not SB: same drive as Q (it feeds predecoder and control gates)
xbp  QB SB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn  QB SB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rrs_dff
