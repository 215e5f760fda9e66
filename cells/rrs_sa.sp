* rrs_sa: latch-type sense amplifier with PMOS isolation.
* SAE=0: isolation PMOS on, tail off; the latch nodes SL/SLB follow BL/BLB (precharged to VDD).
* SAE=1: isolation off, tail on; the cross-coupled pair regenerates the split it holds.
* The side holding the higher voltage stays high: BL > BLB gives SLB low, DOUT = 1.
* DOUT is valid and stable while SAE=1; it reads 0 while SAE=0.
* Every PMOS has L >= 0.25 um (off current); junction areas W x 0.29 um a lone diffusion end.
.subckt rrs_sa BL BLB SAE DOUT VDD VSS
* isolation: 1.0/0.25 lets the latch nodes (about 10 fF) track the bitlines within a few ps
* while adding only about 1 fF of junction to each bitline; off while SAE=1 so the latch never
* kicks back into the array
xis1 SL SAE BL VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xis2 SLB SAE BLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* latch NMOS pair: sets the input offset (kit Vt mismatch 3.356 mV um / sqrt(WL) times its
* small-device factors): 2.0/0.3 gives 6.2 mV a device, 8.8 mV for the pair, and the pair's Vt
* shift refers to the input one for one, so the offset sigma is about 9 mV (6 sigma 54 mV, under
* the 80 mV minimum split); short enough to resolve 80 mV in 0.17 ns at ss
xn1 SL SLB T VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0 pd=4.58 ps=0
xn2 SLB SL T VSS sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0 pd=4.58 ps=0
* latch PMOS pair: they start off (gates at VDD) and only restore the high side: a Vt shift on one
* refers to the input at about 2%, so their 9.9 mV a device adds nothing to the offset;
* 1.0/0.35 is larger than the 0.25 floor for standby leakage
xp1 SL SLB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2 SLB SL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail: 3.0/0.15, wider than the pair so it does not limit the regeneration current; its source
* and the pair's shared source are one diffusion (T) counted once above
xtl T SAE VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* output inverter from SLB and an equal dummy on SL, so both latch nodes see the same load;
* 2.0/0.25 p and 1.0/0.15 n: DOUT feeds the output latch's pass gate, and the latch node X
* shares its charge with DOUT when LAT opens; at 1.0/0.5 that sharing held X back about 35 ps
* at ss. The extra gate load on SL/SLB costs the latch about 5 ps.
xop DOUT SLB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon DOUT SLB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdp DUM SL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn DUM SL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rrs_sa
