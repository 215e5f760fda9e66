* rrs_dout: static output latch. LAT=1: transparent, Q follows DIN; LAT=0: Q holds.
* Q = DIN (non-inverting). Q drives 20 fF plus wiring.
* Every PMOS has L >= 0.25 um (off current); junction areas W x 0.29 um a lone diffusion end,
* shared diffusions counted once.
.subckt rrs_dout DIN LAT Q VDD VSS
* local LAT inverter for the pass gate's PMOS and the feedback enable. Its fall opens the PMOS
* that carries a rising bit and cuts the feedback NMOS that holds X low, so the NMOS is 0.84 um
* (at 0.42 a rising X trailed a falling one by 0.12 ns at ss)
xlp LATB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26
xln LATB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* input pass gate: full CMOS so both levels pass fully; it has to overpower nothing (the
* feedback is cut while LAT=1). 0.84 n / 1.26 p: X follows DIN about 30 ps sooner at ss than
* the minimum pair; wider only loads DIN (the SA's output inverter) and LAT and gains nothing
xtn DIN LAT X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xtp DIN LATB X VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.25 ad=0.365 as=0.365 pd=3.1 ps=3.1
* forward inverter X -> XB: 2 p / 1 n drives the output inverter's gates (about 12 fF) at a
* fanout near 2.5
xfp XB X VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfn XB X VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clocked feedback XB -> X, enabled only while LAT=0 (PMOS stack gate LAT, NMOS stack gate LATB),
* so the pass gate never fights it; minimum widths, stacks share their middle diffusion
xbp1 pa XB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.061 as=0.122 pd=0.71 ps=1.42
xbp2 X LAT pa VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.061 pd=1.42 ps=0.71
xbn2 X LATB na VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.061 pd=1.42 ps=0.71
xbn1 na XB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.061 as=0.122 pd=0.71 ps=1.42
* output inverter XB -> Q: 5/0.25 p and 2.5/0.15 n swing 20 fF and their own 4 fF; 3/1.5 took
* 0.19 ns from XB to Q's rise at ss, 2.0/1.0 about 0.3 ns
xqp Q XB VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 ad=1.45 as=1.45 pd=10.58 ps=10.58
xqn Q XB VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends rrs_dout
