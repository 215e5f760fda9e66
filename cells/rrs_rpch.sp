* rrs_rpch: replica column periphery. Precharges both replica bitline segments every cycle
* (review R6), joins them while margin mode is off, loads the replica bitline like a bitline and
* loads the replica wordline like a wordline (review R1).
* RBLN: near segment (every replica cell drives it, the detector reads it). RBLF: far segment,
* the MIM load alone.
* MS/MSB: margin mode as sampled at CLK (MS=1: far segment cut off, so RBL carries about a third
* of its capacitance and trips sooner; the wordline's end and the detector's own delay do not
* shrink, so the split falls to about two thirds).
* Every PMOS has L >= 0.25 um; in retention PCHB is low, so the precharge devices are on with no
* bias across them and both segments sit at VDD, so the segment switch has none either.
.subckt rrs_rpch RBLN RBLF RWL PCHB MS MSB VDD VSS
* precharge of each segment: 1.5/0.25 like a column's, so RBL is restored as fast as the
* bitlines it times (RDY waits on RBLN)
xpn RBLN PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
xpf RBLF PCHB VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58
* segment switch: a transmission gate, because RBL falls through mid-supply to the trip point,
* where a lone PMOS would turn off at the slow corner. The driving cells sit on the near segment
* and most of the load on the far one, so the far segment's charge reaches the detector through
* this switch: 8/0.15 n and 12/0.25 p keep its RC with the far segment well under the RBL fall
* time. At 2/0.15 and 4/0.25 (a few kOhm near mid-supply) RBLN fell ahead of RBLF and then
* stalled near 0.7 V, which added about 0.2 ns to the trip at tt.
xsn RBLN MSB RBLF VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp RBLN MS RBLF VDD sky130_fd_pr__pfet_01v8 w=12 l=0.25 ad=3.48 as=3.48 pd=24.58 ps=24.58
* replica bitline load: the same kit MIM capacitor as a bitline's, all of it on the far segment,
* so that margin mode cuts most of the load. 5.3 x 5.3 um (about 60 fF) with 16 driving cells
* sets the split at 272 mV at tt and margin mode at 66 % of it (benches/dev/readslice.sp, tt);
* the near segment keeps about 35 fF of cells, detector and RDY gates, switch and precharge
xcf RBLF VSS sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* replica wordline load: each of the 16 replica cells puts a pass gate with a channel (on RBL)
* and one without (both ends at VDD) on RWL, as a row of bitcells puts its '0'-side and '1'-side
* pass gates on a wordline, so RWL needs no dummy gates
.ends rrs_rpch
