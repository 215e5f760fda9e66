* rrs_predec: two 2-to-4 predecoders. NPAi = 0 when {A1,A0} == i (active low: the row pull-ups'
* gates), PBj = 1 when {A3,A2} == j (the group gates' select).
* A0..A3 come from flop Q outputs; local inverters make the complements. An NPA output is a NOR2
* of the address literals and a wide inverter: it drives four rrs_wldrv rows (a 16 um pull-up and a
* 1 um pull-down each, about 40 fF) and about 15 fF of wire: about 175 fF. A PB output is a NAND2
* and an inverter; it drives one rrs_wlgrp PB input (about 12 fF) and about 15 fF of wire.
* Every PMOS is L 0.25 (any of them sits off in retention, with the address held in the flops).
* Junction areas: lone diffusion end W x 0.29 um, inner node of a series stack W x 0.15 um.
.subckt rrs_predec A0 A1 A2 A3 NPA0 NPA1 NPA2 NPA3 PB0 PB1 PB2 PB3 VDD VSS
* ---- input inverters: each complement drives two NOR2 or NAND2 inputs (about 16 fF); 1/2 um.
* The flop's Q sees two gate inputs and this inverter, about 25 fF ----
xip0  AB0 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin0  AB0 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip1  AB1 A1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin1  AB1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip2  AB2 A2 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2  AB2 A2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xip3  AB3 A3 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin3  AB3 A3 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- A side: NOR2 per output (PAi, internal), 6 um series pull-ups and 1.5 um pull-downs
* drive the 12/6 um output inverter (about 40 fF); the second-listed input sits nearest VDD ----
* PA0 = not (A1 or A0)
xqa0a PA0 A1 MPA0 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=0.9 pd=12.58 ps=6
xqa0b MPA0 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=0.9 as=1.74 pd=6 ps=12.58
xna0a PA0 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xna0b PA0 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PA1 = not (A1 or AB0)
xqa1a PA1 A1 MPA1 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=0.9 pd=12.58 ps=6
xqa1b MPA1 AB0 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=0.9 as=1.74 pd=6 ps=12.58
xna1a PA1 A1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xna1b PA1 AB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PA2 = not (AB1 or A0)
xqa2a PA2 AB1 MPA2 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=0.9 pd=12.58 ps=6
xqa2b MPA2 A0 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=0.9 as=1.74 pd=6 ps=12.58
xna2a PA2 AB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xna2b PA2 A0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* PA3 = not (AB1 or AB0)
xqa3a PA3 AB1 MPA3 VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=1.74 as=0.9 pd=12.58 ps=6
xqa3b MPA3 AB0 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.25 ad=0.9 as=1.74 pd=6 ps=12.58
xna3a PA3 AB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xna3b PA3 AB0 VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ---- B side: NAND2 per output, 2.5 um stack and pull-ups; the second-listed input sits
* nearest VSS ----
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
* ---- output inverters. NPA: 12 um PMOS (L 0.25) and 6 um NMOS drive about 175 fF in about
* 0.1 ns at ss. PB: 4/2 um drive about 27 fF. An off PMOS leaks about 2 pA/um at ff 85 C ----
xoa0p NPA0 PA0 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xoa0n NPA0 PA0 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoa1p NPA1 PA1 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xoa1n NPA1 PA1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoa2p NPA2 PA2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xoa2n NPA2 PA2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoa3p NPA3 PA3 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
xoa3n NPA3 PA3 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xob0p PB0 NPB0 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xob0n PB0 NPB0 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob1p PB1 NPB1 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xob1n PB1 NPB1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob2p PB2 NPB2 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xob2n PB2 NPB2 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xob3p PB3 NPB3 VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
xob3n PB3 NPB3 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rrs_predec
