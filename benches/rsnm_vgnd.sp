* rsnm_vgnd: the virtual ground in the read (first run of benches/rsnm.py, which adds the models,
* this sample's mismatch and the netlists that the macro simulates: the drawn cell and replica
* column as extracted, rrs_rpch and the footer, then the generated level cells/rrs_replica.sp).
* One row of 16 rrs_bitcell with its wordline and all bitlines at VDD, and the replica column as
* the macro wires it (rrs_replica: rrs_rcol, every cell driving, and rrs_rpch with its segments
* joined and precharge off) with RWL at VDD and RBL held at VDD, on VGND behind rrs_footer with
* ACT=VDD. Holding the lines at VDD takes the read current at its largest, at the start of the
* read. The other 15 rows are left out: they leak nA against about 0.8 mA. VGND is the settled
* read state: the footer switch's drop at one row's and the replica column's read current
* (about 35 mV). Prints vg_read_mv (VGND in the read), i_read_ua (the footer's current) and
* vg_read_v (the level that benches/rsnm.py hands to the butterfly); fails if a cell lost its data.
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vwl wl 0 {vdd}
vact act 0 {vdd}
vmf vssf 0 0
* one row reading
xc0 bl bl wl vgnd vdd vss rrs_bitcell
xc1 bl bl wl vgnd vdd vss rrs_bitcell
xc2 bl bl wl vgnd vdd vss rrs_bitcell
xc3 bl bl wl vgnd vdd vss rrs_bitcell
xc4 bl bl wl vgnd vdd vss rrs_bitcell
xc5 bl bl wl vgnd vdd vss rrs_bitcell
xc6 bl bl wl vgnd vdd vss rrs_bitcell
xc7 bl bl wl vgnd vdd vss rrs_bitcell
xc8 bl bl wl vgnd vdd vss rrs_bitcell
xc9 bl bl wl vgnd vdd vss rrs_bitcell
xc10 bl bl wl vgnd vdd vss rrs_bitcell
xc11 bl bl wl vgnd vdd vss rrs_bitcell
xc12 bl bl wl vgnd vdd vss rrs_bitcell
xc13 bl bl wl vgnd vdd vss rrs_bitcell
xc14 bl bl wl vgnd vdd vss rrs_bitcell
xc15 bl bl wl vgnd vdd vss rrs_bitcell
* the replica column reading: precharge off (PCHB high), margin mode off (MS low, MSB high)
xrep bl rblf wl vdd vss vdd vgnd vdd vss rrs_replica
xf vgnd act vdd vssf rrs_footer
* stored data: alternating, held through the first operating point and then released (every
* cell reads either way)
.ic v(xc0.q)=1.6 v(xc0.qb)=0.05 v(xc1.q)=0.05 v(xc1.qb)=1.6 v(xc2.q)=1.6 v(xc2.qb)=0.05 v(xc3.q)=0.05 v(xc3.qb)=1.6 v(xc4.q)=1.6 v(xc4.qb)=0.05 v(xc5.q)=0.05 v(xc5.qb)=1.6 v(xc6.q)=1.6 v(xc6.qb)=0.05 v(xc7.q)=0.05 v(xc7.qb)=1.6 v(xc8.q)=1.6 v(xc8.qb)=0.05 v(xc9.q)=0.05 v(xc9.qb)=1.6 v(xc10.q)=1.6 v(xc10.qb)=0.05 v(xc11.q)=0.05 v(xc11.qb)=1.6 v(xc12.q)=1.6 v(xc12.qb)=0.05 v(xc13.q)=0.05 v(xc13.qb)=1.6 v(xc14.q)=1.6 v(xc14.qb)=0.05 v(xc15.q)=0.05 v(xc15.qb)=1.6
.control
set num_threads=1
option klu
* the data held by .ic through the first operating point, then a settling transient (an
* operating point alone can fall onto the cells' metastable point when gmin stepping drops the
* node guesses)
option method=gear reltol=1e-3
save v(vdd) v(vgnd) i(vmf) v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q)
+ v(xc3.qb) v(xc4.q) v(xc4.qb) v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q)
+ v(xc8.qb) v(xc9.q) v(xc9.qb) v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb)
+ v(xc13.q) v(xc13.qb) v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
tran 10p 10n
let n = length(v(vgnd)) - 1
let vsup = v(vdd)[n]
let vg = v(vgnd)[n]
let vgm = vg*1000
let ir = i(vmf)[n]*1e6
let dq = abs(v(xc0.q)[n] - v(xc0.qb)[n])
let dq = min(dq, abs(v(xc1.q)[n] - v(xc1.qb)[n]))
let dq = min(dq, abs(v(xc2.q)[n] - v(xc2.qb)[n]))
let dq = min(dq, abs(v(xc3.q)[n] - v(xc3.qb)[n]))
let dq = min(dq, abs(v(xc4.q)[n] - v(xc4.qb)[n]))
let dq = min(dq, abs(v(xc5.q)[n] - v(xc5.qb)[n]))
let dq = min(dq, abs(v(xc6.q)[n] - v(xc6.qb)[n]))
let dq = min(dq, abs(v(xc7.q)[n] - v(xc7.qb)[n]))
let dq = min(dq, abs(v(xc8.q)[n] - v(xc8.qb)[n]))
let dq = min(dq, abs(v(xc9.q)[n] - v(xc9.qb)[n]))
let dq = min(dq, abs(v(xc10.q)[n] - v(xc10.qb)[n]))
let dq = min(dq, abs(v(xc11.q)[n] - v(xc11.qb)[n]))
let dq = min(dq, abs(v(xc12.q)[n] - v(xc12.qb)[n]))
let dq = min(dq, abs(v(xc13.q)[n] - v(xc13.qb)[n]))
let dq = min(dq, abs(v(xc14.q)[n] - v(xc14.qb)[n]))
let dq = min(dq, abs(v(xc15.q)[n] - v(xc15.qb)[n]))
let dmin = vsup/2
if dq < dmin
  echo "error: a reading cell lost its data (smallest dq = $&dq)"
  quit 1
end
echo "vg_read_mv = $&vgm"
echo "i_read_ua = $&ir"
echo "vg_read_v = $&vg"
.endc
