* rrs_predec: two 2-to-4 predecoders. PAi = 1 when {A1,A0} == i, PBj = 1 when {A3,A2} == j.
* A0..A3 come from flop Q outputs; local inverters make the complements. Each output is a NAND2
* and an inverter; it drives four rrs_wldrv PA (PB) inputs (0.42 um PMOS and a 6 um NMOS stack
* device each, about 11 fF) and about 15 fF of wire: about 60 fF.
* Every PMOS is L 0.25 (any of them sits off in retention, with the address held in the flops).
* Junction areas: lone diffusion end W x 0.29 um, inner node of the NAND2 stack W x 0.15 um.
.subckt rrs_predec A0 A1 A2 A3 PA0 PA1 PA2 PA3 PB0 PB1 PB2 PB3 VDD VSS
* ---- input inverters: each complement drives two NAND2 inputs (about 12 fF); 1/2 um. The flop's
* Q sees two NAND2 inputs and this inverter, about 20 fF ----
xip0  AB0 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin0  AB0 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip1  AB1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1  AB1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip2  AB2 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2  AB2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip3  AB3 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin3  AB3 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- NAND2 per output: 2.5 um stack and pull-ups drive the 3/8 um output inverter (about 25 fF);
* at 1.5 um an output fell 0.34 ns after its address bit at tt; the second-listed input sits
* nearest VSS ----
* PA0 = AB1 & AB0
xqa0a NPA0 AB1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xqa0b NPA0 AB0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xna0a NPA0 AB1 MPA0 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.375 pd=5.58 ps=2.5
xna0b MPA0 AB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.375 as=0.725 pd=2.5 ps=5.58
* PA1 = AB1 & A0
xqa1a NPA1 AB1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xqa1b NPA1 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xna1a NPA1 AB1 MPA1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.375 pd=5.58 ps=2.5
xna1b MPA1 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.375 as=0.725 pd=2.5 ps=5.58
* PA2 = A1 & AB0
xqa2a NPA2 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xqa2b NPA2 AB0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xna2a NPA2 A1 MPA2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.375 pd=5.58 ps=2.5
xna2b MPA2 AB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.375 as=0.725 pd=2.5 ps=5.58
* PA3 = A1 & A0
xqa3a NPA3 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xqa3b NPA3 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xna3a NPA3 A1 MPA3 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.375 pd=5.58 ps=2.5
xna3b MPA3 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.375 as=0.725 pd=2.5 ps=5.58
* PB0 = AB3 & AB2
xqb0a NPB0 AB3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xqb0b NPB0 AB2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnb0a NPB0 AB3 MPB0 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.375 pd=5.58 ps=2.5
xnb0b MPB0 AB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.375 as=0.725 pd=2.5 ps=5.58
* PB1 = AB3 & A2
xqb1a NPB1 AB3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xqb1b NPB1 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnb1a NPB1 AB3 MPB1 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.375 pd=5.58 ps=2.5
xnb1b MPB1 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.375 as=0.725 pd=2.5 ps=5.58
* PB2 = A3 & AB2
xqb2a NPB2 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xqb2b NPB2 AB2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnb2a NPB2 A3 MPB2 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.375 pd=5.58 ps=2.5
xnb2b MPB2 AB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.375 as=0.725 pd=2.5 ps=5.58
* PB3 = A3 & A2
xqb3a NPB3 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xqb3b NPB3 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.25 ad=0.725 as=0.725 pd=5.58 ps=5.58
xnb3a NPB3 A3 MPB3 VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.375 pd=5.58 ps=2.5
xnb3b MPB3 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.375 as=0.725 pd=2.5 ps=5.58
* ---- output inverters: 8 um PMOS (L 0.25) and 3 um NMOS drive about 60 fF in about 120 ps at ss;
* the PMOS is off with VDD across it in three of the four outputs in retention: 8 x 2 pA at ff 85 C ----
xoa0p PA0 NPA0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoa0n PA0 NPA0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoa1p PA1 NPA1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoa1n PA1 NPA1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoa2p PA2 NPA2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoa2n PA2 NPA2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xoa3p PA3 NPA3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoa3n PA3 NPA3 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xob0p PB0 NPB0 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xob0n PB0 NPB0 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xob1p PB1 NPB1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xob1n PB1 NPB1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xob2p PB2 NPB2 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xob2n PB2 NPB2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xob3p PB3 NPB3 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
xob3n PB3 NPB3 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends rrs_predec
