* rrs_dout: static output latch. LAT=1: transparent, Q follows DIN; LAT=0: Q holds.
* Q = DIN (non-inverting). Q drives 20 fF plus wiring.
* Every PMOS has L >= 0.25 um (off current); junction areas W x 0.29 um a lone diffusion end,
* shared diffusions counted once.
.subckt rrs_dout DIN LAT Q VDD VSS
* local LAT inverter for the pass gate's PMOS and the feedback enable; minimum widths
xlp LATB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln LATB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* input pass gate: full CMOS so both levels pass fully; it has to overpower nothing (the
* feedback is cut while LAT=1). 0.84 n / 1.26 p: X follows DIN about 30 ps sooner at ss than
* the minimum pair; wider only loads DIN (the SA's output inverter) and LAT and gains nothing
xtn DIN LAT X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtp DIN LATB X VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
* forward inverter X -> XB: 1.26 p / 0.64 n drives the output inverter's gates (about 8 fF) at
* a fanout near 2.5
xfp XB X VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
xfn XB X VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* clocked feedback XB -> X, enabled only while LAT=0 (PMOS stack gate LAT, NMOS stack gate LATB),
* so the pass gate never fights it; minimum widths, stacks share their middle diffusion
xbp1 pa XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.061 as=0.122 pd=0.71 ps=1.42
xbp2 X LAT pa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.061 pd=1.42 ps=0.71
xbn2 X LATB na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xbn1 na XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
* output inverter XB -> Q: 3.0/0.25 p and 1.5/0.15 n swing 20 fF in about 0.17 ns at ss
* (LAT to Q about 0.4 ns at ss, 0.25 ns at tt); 2.0/1.0 left Q's rise at 0.53 ns at ss
xqp Q XB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xqn Q XB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends rrs_dout
