* rrs_wldrv: wordline driver of one row. WL rises when its group's supply VG is up (GB low) and
* NPA, the row's predecode line within the group, is low; GB high pulls WL down; CLMP=1 holds WL
* at VSS (retention). The row has no NAND of its own: the group gate rrs_wlgrp switches VG and GB
* for its four rows, so the selected row is an inverter on GB whose pull-up passes through the
* group's header, and the wordline ends one gate after the group line with nothing fighting it.
* Load: 32 pass-gate gates (nfet 0.42 x 2 um) plus about 10 fF of wire, about 0.12 pF.
* Pin loads: NPA about 40 fF, GB about 15 fF, VG one 16 um PMOS source.
* Junction areas: lone diffusion end W x 0.29 um.
.subckt rrs_wldrv NPA VG GB CLMP WL VDD VSS
* pull-up from the group supply, gate on the row's predecode line: in series with the group
* header it sets the WL rise; 16 um keeps the pair near a 9 um single device (WLEN to WL 50 %
* 0.35 ns at tt, benches/dev/wldrv.sp). L 0.25 for the off current of the rows whose NPA is low
* in an idle group
xdp  WL NPA VG  VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
* holds the group's three unselected rows low while VG is up: 1 um (no timing role)
xdn  WL NPA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the end: GB rises as the header turns off, and this pull-down takes WL (and the group supply
* through the row PMOS, down to about |Vtp|) to VSS, and holds the rows of the idle groups low;
* 8 um: ENDN to WL 10 % 0.16 ns at tt (benches/dev/wldrv.sp)
xde  WL GB  VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* retention clamp: always-on NMOS from WL to VSS, gate CLMP; 1 um holds WL against the
* pull-up's off current with a wide margin, and adds only about 1 fF to WL
xcl  WL CLMP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rrs_wldrv
