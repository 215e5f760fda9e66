* rrs_rcell: replica cell. The bitcell's six devices in the bitcell's sizes, with its storage
* forced: QB is tied to VDD, so the pull-down PD1 is fully on and Q sits at VGND. With WLR high,
* RBL discharges through PG1 and PD1 into VGND exactly as a bitcell reading a 0 discharges BL,
* so the replica tracks the cell over process, supply and temperature (review R1).
* No node goes to VSS: the low node returns through the series pull-down to VGND, so the footer
* still sees the replica as a cell and is not shorted in retention (review R7).
* WLD drives the second pass gate, whose both ends sit at VDD: it is only a gate load, so the
* replica wordline sees each replica cell like a wordline sees a bitcell.
* Junction areas as in rrs_bitcell.
.subckt rrs_rcell RBL WLR WLD VGND VDD VSS
* pass gate onto the replica bitline: the bitcell's 0.42/2
xpg1 RBL WLR Q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0 pd=1.42 ps=0
* second pass gate, a wordline load only (both ends at VDD)
xpg2 VDD WLD VDD VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0 pd=1.42 ps=0
* pull-downs: the bitcell's 0.64/0.15; PD1 is held on by QB = VDD; PD2 (QB to VGND) is off
* and leaks as a holding cell's off pull-down does
xpd1 Q VDD VGND VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xpd2 VDD Q VGND VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
* pull-ups: the bitcell's 0.42/1; PU2 sits with every end at VDD, PU1 is off (gate at VDD)
xpu1 Q VDD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpu2 VDD Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rrs_rcell
