* rrs_ctrl: the macro's control, always-on. Every PMOS has L >= 0.25 um: pfet_01v8 at L 0.15
* leaks about 57 nA/um at ff 85 C (review R9). The gate primitives are local; their sizes are
* set per instance, with reasons.

.subckt rrs_ctrl CLK RET TEST TCE TWE TA0 TA1 TA2 TA3 TD0 TD1 TMARGIN CEQ WEQ RBL RWL VGND WE
+ GCLK DCLK TESTB TNCE TNWE TNA0 TNA1 TNA2 TNA3 TND0 TND1 TNM PCHB WLEN ENDN WEN SAE LAT ACT CLMP RDY VDD VSS

* primitives; junctions W x 0.29 um a lone diffusion end
.subckt c_inv a y vdd vss wn=0.42 wp=0.84 lenn=0.15 lenp=0.25
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends c_inv
.subckt c_nand2 a b y vdd vss wn=0.84 wp=0.84
* a is the input nearest the output
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a m vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn}
xnb m b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn} ps={2*wn+0.58}
.ends c_nand2
.subckt c_nand3 a b c y vdd vss wn=1.26 wp=0.84
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
xna y a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.15} pd={2*wn+0.58} ps={wn}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.15} pd={wn} ps={wn}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.15} as={wn*0.29} pd={wn} ps={2*wn+0.58}
.ends c_nand3
.subckt c_nor2 a b y vdd vss wn=0.42 wp=1.68
* a is the input nearest the output
xpa y a m vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.15} pd={2*wp+0.58} ps={wp}
xpb m b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.15} as={wp*0.29} pd={wp} ps={2*wp+0.58}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends c_nor2
.subckt c_nor3 a b c y vdd vss wn=0.42 wp=2.52
xpa y a m1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.29} as={wp*0.15} pd={2*wp+0.58} ps={wp}
xpb m1 b m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.15} as={wp*0.15} pd={wp} ps={wp}
xpc m2 c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 ad={wp*0.15} as={wp*0.29} pd={wp} ps={2*wp+0.58}
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
.ends c_nor3
* delay stage: an inverter slowed by L 0.25 on its NMOS and a gate load; one stage is about
* 95 ps at tt, 145 ps at ss, 75 ps at ff (8-stage chain, dev bench)
.subckt c_dly a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xc vss y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends c_dly
* static latch: transparent while en=1 (enb=0), output q; feedback by a clocked inverter
.subckt c_lat d en enb q vdd vss
xtn d en x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtp d enb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xi x qb vdd vss c_inv
xo qb q vdd vss c_inv
* clocked feedback inverter qb -> x, on while en=0
xfp1 f1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.061 pd=1.42 ps=0.42
xfp2 x en f1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.061 as=0.122 pd=0.42 ps=1.42
xfn2 x enb f2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.42
xfn1 f2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.42 ps=1.42
.ends c_lat

* test gating (R3)
* weak pull-down: nfet 0.42/8 sinks about 4 uA when TEST is driven high, and holds TEST low when
* nothing drives it (long L keeps the pin's drive fight small)
xtpd TEST VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtinv TEST TESTB VDD VSS c_inv wn=0.84 wp=1.68
* NAND(TEST, Tx): TEST on the lower NMOS cuts the stack while TEST=0; each output drives one flop
* test input (TND0/TND1 drive eight flops each: wider)
xg0 TCE TEST TNCE VDD VSS c_nand2
xg1 TWE TEST TNWE VDD VSS c_nand2
xg2 TA0 TEST TNA0 VDD VSS c_nand2
xg3 TA1 TEST TNA1 VDD VSS c_nand2
xg4 TA2 TEST TNA2 VDD VSS c_nand2
xg5 TA3 TEST TNA3 VDD VSS c_nand2
xg6 TD0 TEST TND0 VDD VSS c_nand2 wn=1.68 wp=1.68
xg7 TD1 TEST TND1 VDD VSS c_nand2 wn=1.68 wp=1.68
* the self-test's margin, into the MARGIN flop's test input: gated like the others, so that a
* floating TMARGIN draws nothing while TEST is low
xg8 TMARGIN TEST TNM VDD VSS c_nand2

* clock gate (R5)
xcki CLK CLKB VDD VSS c_inv
* GEN = RDY and not BUSY: BUSY rises four gates after an accepted edge, so the gate shuts for a
* second edge 1 ns later even at ss; RDY alone falls about 0.9 ns after the edge at tt, and a
* second edge at 1 ns got through at ss
xcge RDYNB BUSY GEN VDD VSS c_nor2
* GEN is latched while CLK is low (enable = CLKB) and held while CLK is high
xcgl GEN CLKB CLK ENL VDD VSS c_lat
xcgn CLK ENL GCLKB VDD VSS c_nand2 wn=2.5 wp=2.5
* GCLK drives the seven control-side flops (CE, WE, A, MARGIN; about 6 fF each), the control's
* own gates and about 10 fF of wire: about 80 fF
xcgd GCLKB GCLK VDD VSS c_inv wn=4 wp=8
* data clock: the sixteen data flops are clocked in writes only. WEX is WE as the flops' test mux
* picks it, NAND(NAND(TESTB, WE), TNWE), with the flop's mux sizes; a latch clocked like a flop
* (GCLK and a local inverter) samples it when the WE flop does, into a lighter node, so any WE
* that the WE flop takes as a write is taken here too. DCLK = GCLK and WEL: WEL is settled
* before GCLK rises (WE meets the flops' setup), so DCLK follows GCLK by two gates. GCLK ends it
* before the latch reopens, and holds it off in retention and while an access runs. Waiting for
* the latch through a delay stage put DCLK 0.72 ns after CLK at tt and 0.93 ns at
* fast_n_slow_p: D had to be held that long, and a 0.5 ns CLK pulse left DCLK a runt
xdw1 TESTB WE WEX1 VDD VSS c_nand2 wn=1.26 wp=1.26
xdw2 WEX1 TNWE WEX VDD VSS c_nand2 wn=2 wp=3
xdcn GCLK GCLKN VDD VSS c_inv
xdwl WEX GCLKN GCLK WEL VDD VSS c_lat
* GCLK nearest the output, as it comes last; 8 um stack into the 32 um DCLK driver
xdca GCLK WEL DCLKB VDD VSS c_nand2 wn=8 wp=4
* DCLK drives 16 flop clocks (about 6 fF each) and about 30 fF of wire along the columns. The
* flops' hold on D is DCLK's delay: at 4/8 um DCLK came 0.47 ns after CLK at tt and a D that
* fell 0.3 ns after the edge was taken; at 8/24 um it comes 0.36 ns after at tt, 0.54 ns at ss,
* and D held 0.3 ns is taken right at tt, ss and fast_n_slow_p (benches/dev/hold_edge.sp)
xdcb DCLKB DCLK VDD VSS c_inv wn=8 wp=24

* start pulse and BUSY
* START: a pulse (three long-L stages, about 0.25 ns at tt) on each accepted GCLK rise; it sets
* BUSY at once, so RDY falls within a few gates of the edge and the clock gate refuses any later
* edge (R5)
xsd1 GCLK gs1 VDD VSS c_dly
xsd2 gs1 gs2 VDD VSS c_dly
xsd3 gs2 gs3 VDD VSS c_dly
* STARTB drives the 7 um set NAND
xst GCLK gs3 STARTB VDD VSS c_nand2 wn=1.26 wp=1.68
* BUSY set by STARTB (active low), reset by DONEB (active low). BUSY drives about 17 um of gates
* and their wire, about 35 fF, and is on the access path: 5 um of PMOS (2.52 um took 0.38 ns
* from GCLK at ss)
xbs1 STARTB NB BUSY VDD VSS c_nand2 wn=2 wp=5
xbs2 BUSY DONEB NB VDD VSS c_nand2
xbi BUSY BUSYB VDD VSS c_inv
* PCHB = BUSY or WEN (precharge off while high): at the end of a write it falls two gates after
* WEN, so the precharge never meets a write stack still on. WEN, the later input, is nearest the
* output; 5 um series PMOS rise like the former 2.52 um inverter
xpc1 WEN BUSY PCHBB VDD VSS c_nor2 wn=1.26 wp=5
xpc2 PCHBB PCHB VDD VSS c_inv wn=4 wp=8
* GO: BUSY delayed by two long-L stages (0.39 ns at ss). With GO's gates and WLEN's buffer after
* it, WLEN reaches the drivers 1.49 ns after GCLK at ss, 0.6 ns after the flops and predecoders
* have settled (0.89 ns), so no wordline glitches on an old address (the others stay under
* 16 mV; benches/dev/readchain_macro.sp, ss); four stages took 0.3 ns more
xd1 BUSY g1 VDD VSS c_dly
xd2 g1 GO VDD VSS c_dly
* GOB = not (GO and CEQ and BUSY): a cycle with CE low runs no wordline and no write, and no
* wordline can rise once BUSY has fallen while GO is still high. GO nearest the output, as it
* comes last; 1.68 um stack for GOB's fall into the WLEN gate
xgo GO CEQ BUSY GOB VDD VSS c_nand3 wn=1.68 wp=0.84

* wordline enable and its end (R1, R2)
* Read detector (R1): an inverter on RBL, TRIP1, whose pull-up is enabled only in a read access
* (RDAB low) and whose output is reset low otherwise, then two inverters of rising size to TRIPR.
* The threshold is set by the ratio of the first inverter's two sides, near half supply, not by
* VDD - |Vtp|. It is static: before the trip its own NMOS holds TRIP1 low, outside a read the
* RDAB NMOS does, so no keeper holds it against the detector.
* RBL PMOS 1.6/0.15 against a 0.84/0.15 NMOS: this ratio (DC sweep at 4/0.15 and 2/0.15) trips
* at 0.83 V at tt, 0.72 V at ss, 0.92 V at ff, 0.73 V at fast n slow p, 0.79 V at slow n fast p:
* 44-49 % of the supply. L 0.15: near the threshold a 0.25 um PMOS is barely on. The 3.2/0.25
* header in series keeps the short PMOS's off current out of standby (RDAB is high while idle and
* in retention). The first inverter drives only the second (about 6 fF); when the detector drove
* the ENDN gate itself, TRIPR took 0.4-0.5 ns to swing at tt. In a read RBL has fallen to about
* 0.4 V at tt (0.18 V at ss) when TRIPR crosses half supply: the three stages' delay is part of
* the tracked time (benches/dev/readslice.sp).
xtrp TRIP1 RBL trs VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.24 pd=3.78 ps=1.6
xtrw trs RDAB VDD VDD sky130_fd_pr__pfet_01v8 w=3.2 l=0.25 ad=0.48 as=0.928 pd=3.2 ps=6.98
xtrn TRIP1 RBL VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtrx TRIP1 RDAB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* feedback pull-up from the enabled supply, gate TRIP2: off until TRIP1 has started to rise, then
* it completes the swing and holds TRIP1 high for the rest of the read (it never opposes the
* detector; outside a read its source is cut by the header)
xtrf TRIP1 TRIP2 trs VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtr2 TRIP1 TRIP2 VDD VSS c_inv wn=1 wp=2
* TRIPR drives the ENDN gate (about 40 fF)
xtr3 TRIP2 TRIPR VDD VSS c_inv wn=3 wp=8
* RDAB = not (WLEN and read): low from the start of a read's wordline to the end of its cycle
xrde WEQ RDE VDD VSS c_inv
xrda WLEN RDE RDAB VDD VSS c_nand2
* trip for the STOP latch (reads and writes): a minimum inverter of about the same threshold
xta RBL TRIPA VDD VSS c_inv wn=0.42 wp=1 lenn=0.15
* ENDN = NOR(TRIPR, STOP): reads end at the trip, writes at STOP (R2). It drives five rrs_wlgrp
* ENDN inputs and their wire (about 0.4 pF), one gate after the detector; its fall ends the
* wordline and marks the trip for the split's tracked part. Its rise must be done by the time
* RDY rises, or an edge taken at RDY starts the next wordline through a half-high ENDN: with
* 3 um series PMOS it reached 94 % of VDD 1.6 ns after RDY at tt and 2.3 ns after at ss; with
* 10 um, as RDY rises at tt and before it at ss (benches/dev/hold_edge.sp, writes)
xkl2 TRIPR STOP ENDN VDD VSS c_nor2 wn=16 wp=10
* WLEN = GO and CE and BUSY: starts the selected group's wordline; it drives five rrs_wlgrp
* WLEN inputs and its wire (about 75 fF)
xwl GOB WLEN VDD VSS c_inv wn=2 wp=4
* minimum write width (R2): WLEN delayed by eight long-L stages (about 0.7 ns at tt, 1.3 ns at
* ss); MARGIN does not touch it
xm1 WLEN m1 VDD VSS c_dly
xm2 m1 m2 VDD VSS c_dly
xm3 m2 m3 VDD VSS c_dly
xm4 m3 m4 VDD VSS c_dly
xm5 m4 m5 VDD VSS c_dly
xm6 m5 m6 VDD VSS c_dly
xm7 m6 m7 VDD VSS c_dly
xm8 m7 MINWD VDD VSS c_dly
xm9 MINWD MINWDB VDD VSS c_inv
* ENDOK = read, or minimum write width elapsed
xeo WEQ MINWDB ENDOK VDD VSS c_nand2
xss TRIPA ENDOK SETSB VDD VSS c_nand2
* STOP latch: set by SETSB, cleared once GO is low (so it outlives BUSY and the wordline cannot
* rise again while the lines are being restored)
* STOP drives the 16 um ENDN pull-down and its 10 um series PMOS, and SAE's and DONE's gates
* (about 40 fF): 2/2.5 um, so a write ends 0.2 ns sooner than at the minimum gate
xsl1 SETSB STOPN STOP VDD VSS c_nand2 wn=2 wp=2.5
xsl2 STOP GO STOPN VDD VSS c_nand2

* write enable
* WEN = GO and CE and WE (not before the address has settled) and BUSY: it falls two gates after
* BUSY, and PCHB waits for it
xwe0 GOB GOQ VDD VSS c_inv
xwe1 GOQ WEQ BUSY WENB VDD VSS c_nand3 wn=0.84 wp=0.84
* WEN drives 32 write-stack gates (16 columns x 2)
xwe2 WENB WEN VDD VSS c_inv wn=2 wp=4

* sense and latch timing (reads)
* the replica wordline, loaded like a wordline, tells when every wordline has fallen. RWLB's rise
* is on the access path: 2 um PMOS into the 4 um SAE NAND
xrw RWL RWLB VDD VSS c_inv wn=0.42 wp=2
xwei WEQ RDQ VDD VSS c_inv
* RB = read and BUSY, settled long before the wordline ends
xsr RDQ BUSY RBN VDD VSS c_nand2
xsri RBN RB VDD VSS c_inv
* SAE = RWL low and STOP and RB, in two stages after RWLB: RWLB nearest the output, as it comes
* last. 4 um stack: SAEA falls into the SAE driver's 32 um of gate (the first cut's NAND3, NOR2
* and two inverters took 0.63 ns from RWL's fall to SAE at ss)
xsa1 RWLB STOP RB SAEA VDD VSS c_nand3 wn=4 wp=1.5
* SAE drives 16 sense amplifier tails and isolation gates and 15 fF of wire (about 0.25 pF): 24 um
* of PMOS (8 um took 0.32 ns at ss, 16 um 0.2 ns)
xsa4 SAEA SAE VDD VSS c_inv wn=8 wp=24
* LAT: SAE's own driver input through a minimum inverter, so LAT opens about 0.25 ns after SAE
* at ss, once the sense amplifier has resolved (80 mV in 0.15 ns at ss), and stays open three
* delay stages (a delay stage here put LAT 0.38 ns after DOUT)
xl1 SAEA SAED1 VDD VSS c_inv
xl3 SAED1 s3 VDD VSS c_dly
xl4 s3 s4 VDD VSS c_dly
xl5 s4 SAED2B VDD VSS c_dly
* LATB drives the 6/16 LAT driver (about 35 fF of gate)
xla1 SAED1 SAED2B LATB VDD VSS c_nand2 wn=3 wp=3
* LAT drives 16 output latches and 15 fF of wire: 16 um of PMOS rises in about 0.12 ns at ss
* (2/4 um peaked at 1.04 V of 1.62 at ss; 4/10 um took 0.2 ns)
xla2 LATB LAT VDD VSS c_inv wn=6 wp=16
* DONE ends BUSY: a read after the LAT pulse (SAED2B low); a write once STOP is set and the
* wordline is down; a cycle with CE low once GO has risen
xdw STOP WEQ RWLB DWB VDD VSS c_nand3
xce CEQ CEB VDD VSS c_inv
xdc GO CEB DCB VDD VSS c_nand2
* DONE = 1 when any of the three ends is reached
xdn SAED2B DWB DCB DONE VDD VSS c_nand3
xdi DONE DONEB VDD VSS c_inv
* BSY2 = BUSY or DONE: the sequencer is not idle until DONE has cleared too, so no new start can
* meet a reset still held
xbs3 BUSYB DONEB BSY2 VDD VSS c_nand2

* RET arbiter (R4)
* RETG follows RET only while no access runs and GCLK is low
xra GCLK BUSY RETEN VDD VSS c_nor2
xrai RETEN RETENB VDD VSS c_inv
xrl RET RETEN RETENB RETG VDD VSS c_lat
xrgi RETG RETGB VDD VSS c_inv
* ACT = not (RETG and idle and GCLK low); drives the footer switch gate (about 60 fF)
xac1 RETG BUSYB GCLKB ACTB VDD VSS c_nand3
xac2 ACTB ACTI VDD VSS c_inv wn=1 wp=2
xac3 ACTI ACT VDD VSS c_inv wn=3 wp=6
* CLMP = not ACT: holds every wordline low in retention (17 clamp gates)
xcl ACT CLMP VDD VSS c_inv wn=1 wp=2

* VGND-low detector (R4)
* enabled (DEN=1) from wake until VLOW is latched. A bias NMOS (diode) and a sense NMOS of twice
* its width, the sense one with its source on VGND, each fed 10 uA by equal PMOS: with VGND at
* 0 the sense device wins and X falls; VGND above about 40-60 mV leaves X high.
xdn1 RETG VLOW DEN VDD VSS c_nor2
xdni DEN DENB VDD VSS c_inv
* current sources: pfet 1/2 um, gate on DENB (low = on): about 10 uA each at tt
xmp1 NBIAS DENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp2 X DENB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bias diode and sense device: long and wide for matching (offset well under the 50 mV window)
xmb NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xms X NBIAS VGND VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* disabled: NBIAS held at VSS, X held high ("VGND high"), no current
xmd1 NBIAS DENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2 X DEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42
xxi X XB VDD VSS c_inv wn=0.42 wp=0.42
* VLOW latch: set when enabled and X low, reset by RETG
xvs DEN XB VSETB VDD VSS c_nand2
xvl1 VSETB VLOWN VLOW VDD VSS c_nand2
xvl2 VLOW RETGB VLOWN VDD VSS c_nand2

* RDY (R4, R5)
* RBL restored: skewed inverter (strong PMOS, weak NMOS) whose output falls only above about 1.2 V
xrh RBL RBLHB VDD VSS c_inv wn=0.42 wp=4 lenn=1
* RDY = idle (neither BUSY nor DONE) and not RETG and VLOW and RBL restored
xry1 RBLHB BSY2 RETG RDYA VDD VSS c_nor3
xry2 RDYA VLOW RDYNB VDD VSS c_nand2
xry3 RDYNB RDYI VDD VSS c_inv
* pin driver: RDY drives 20 fF off the macro
xry4 RDYI RDYB2 VDD VSS c_inv
xry5 RDYB2 RDY VDD VSS c_inv wn=1 wp=2
.ends rrs_ctrl
