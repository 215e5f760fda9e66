* rrs_bitcell as Magic extracted it (devices only, parasitic capacitors left out), for tests/test_model.py
.subckt rrs_bitcell BL BLB WL VGND VDD VSS
X0 VGND qb q VSS sky130_fd_pr__nfet_01v8 ad=0.0928 pd=0.93 as=0.1856 ps=1.86 w=0.64 l=0.15
X1 BLB WL qb VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X2 qb q VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=1
X3 q WL BL VSS sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=2
X4 VDD qb q VDD sky130_fd_pr__pfet_01v8 ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=1
X5 qb q VGND VSS sky130_fd_pr__nfet_01v8 ad=0.1856 pd=1.86 as=0.0928 ps=0.93 w=0.64 l=0.15
.ends rrs_bitcell
