* rrs_precharge_wd: column precharge, equaliser, write driver and bitline load.
* PCHB=0: BL and BLB are pulled to VDD and shorted together (equalised).
* WEN=1 with D=1 pulls BLB low (writes 1, Q high); WEN=1 with DB=1 pulls BL low (writes 0).
* Every PMOS has L >= 0.25 um for off current (pfet_01v8 at L 0.15 leaks 57 nA/um at ff 85 C);
* in retention PCHB is low, so the precharge devices are on with no drain-source bias.
* Junction areas: lone diffusion end W x 0.29 um; a diffusion shared by two devices counted once.
.subckt rrs_precharge_wd BL BLB PCHB WEN D DB VDD VSS
* precharge: 1.5/0.25 brings a 71 fF line written to 0 V back within 50 mV of VDD in 1.0 ns at
* ss (0.7 ns tt, 0.93 ns fast n slow p; the target is 2 ns); wider only adds BL junction load
xpc1 BL PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpc2 BLB PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
* equaliser: shorts BL to BLB so a read that follows a write starts with no residual split
* (a residual split is an SA offset); 1.0/0.25 settles the pair to well under 1 mV
xeq BL PCHB BLB VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* write stacks: WEN device on the bitline side, so D and DB toggling during a read never couple
* into a floating bitline; 2.0/0.15 each: the stack takes a 71 fF line from VDD to 10% of VDD
* 0.28 ns after WEN at ss (0.2 ns tt), so the line is nearly down when the wordline rises
xwe1 BLB WEN nb VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0 pd=4.58 ps=0
xwd1 nb D VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwe0 BL WEN na VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0 pd=4.58 ps=0
xwd0 na DB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bitline load (review R1): kit MIM capacitor on each line. The rest of the line (16 cells'
* junctions, 8 fF of wire, this block, the SA) is about 28 fF; the cell's read current spans
* 18 uA (fast n slow p, 85 C, 1.62 V) to 31 uA (ff, 1.98 V, 85 C), a ratio of 1.75 against the
* slope window's 1.8. 4.5 x 4.5 um (43 fF with the kit's 0.15 um edge growth) makes C_BL about
* 71 fF, which keeps the slope within 0.25-0.45 mV/ps at every corner and 200 mV at least
* 0.55 ns in the building (ff). 4 x 4 (61 fF) let ff slew at 0.52 mV/ps (0.49 ns); 4.6 x 4.6
* (73 fF) left fast n slow p at 0.247 mV/ps.
xcb BL VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
xcbb BLB VSS sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5
.ends rrs_precharge_wd
