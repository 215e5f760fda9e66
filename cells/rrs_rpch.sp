* rrs_rpch: replica column periphery. Precharges both replica bitline segments every cycle
* (review R6), joins them while margin mode is off, loads the replica bitline like a bitline and
* loads the replica wordline like a wordline (review R1).
* RBLN: near segment (its cells drive, the detector reads it). RBLF: far segment.
* MS/MSB: margin mode as sampled at CLK (MS=1: far segment cut off, so RBL carries about half the
* capacitance and trips in about half the time: about half the split).
* Every PMOS has L >= 0.25 um; in retention PCHB is low, so the precharge devices are on with no
* bias across them and both segments sit at VDD, so the segment switch has none either.
.subckt rrs_rpch RBLN RBLF RWL PCHB MS MSB VDD VSS
* precharge of each segment: 1.5/0.25 like a column's, so RBL is restored as fast as the
* bitlines it times (RDY waits on RBLN)
xpn RBLN PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpf RBLF PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
* segment switch: a transmission gate, because RBL falls through mid-supply to the trip point,
* where a lone PMOS would turn off at the slow corner; 2/0.15 n and 4/0.25 p keep its resistance
* (about 1 kOhm) small against the segment's discharge (30 fF at 25 uA a cell)
xsn RBLN MSB RBLF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp RBLN MS RBLF VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
* replica bitline load: the same kit MIM capacitor as a bitline's, split half and half between
* the segments, so the joined line carries a bitline's capacitance (the tracked split is then
* set by the number of driving replica cells alone)
xcn RBLN VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=2
xcf RBLF VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=2
* replica wordline load: 16 replica cells and their driving pass gates give RWL fewer gates than
* a wordline's 32; ten pass-gate-sized dummies (0.42/2, ends on VSS) bring it to a wordline's
xdw0 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdw1 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdw2 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdw3 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdw4 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdw5 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdw6 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdw7 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdw8 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
xdw9 VSS RWL VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends rrs_rpch
