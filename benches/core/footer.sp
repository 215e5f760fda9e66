* footer: VGND bounce in a read, the drawn footer (extracted) with one row reading. Sixteen
* rrs_bitcell on one wordline at VDD with both bitlines at VDD, and the replica column's cells
* as generated and drawn (rrs_rcol, every driving cell on RWL) with RBL at VDD: the read current
* at its largest, at the start of a read, all through the footer's switch (ACT at VDD) into VSS.
* vg_read_mv is VGND there (budget 50 mV). The cells are the drawn ones too; the other rows
* leak nA against this current and are left out.
vdd vdd 0 {vdd}
vss vss 0 0
vbl bl 0 {vdd}
vwl wl 0 {vdd}
vact act 0 {vdd}
vmf vssf 0 0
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
* the replica column as the macro wires it (RBLN, RWL, VGND)
xcol bl wl vgnd vdd vss rrs_rcol
xf vgnd act vdd vssf rrs_footer
.ic v(xc0.q)=1.6 v(xc0.qb)=0.05 v(xc1.q)=0.05 v(xc1.qb)=1.6 v(xc2.q)=1.6 v(xc2.qb)=0.05 v(xc3.q)=0.05 v(xc3.qb)=1.6 v(xc4.q)=1.6 v(xc4.qb)=0.05 v(xc5.q)=0.05 v(xc5.qb)=1.6 v(xc6.q)=1.6 v(xc6.qb)=0.05 v(xc7.q)=0.05 v(xc7.qb)=1.6
+ v(xc8.q)=1.6 v(xc8.qb)=0.05 v(xc9.q)=0.05 v(xc9.qb)=1.6 v(xc10.q)=1.6 v(xc10.qb)=0.05 v(xc11.q)=0.05 v(xc11.qb)=1.6 v(xc12.q)=1.6 v(xc12.qb)=0.05 v(xc13.q)=0.05 v(xc13.qb)=1.6 v(xc14.q)=1.6 v(xc14.qb)=0.05 v(xc15.q)=0.05 v(xc15.qb)=1.6
.control
set num_threads=1
option reltol=1e-3 method=gear
* the stored data held by .ic through the first operating point, then released: an operating
* point alone fell onto the cells' metastable point at slow_n_fast_p with the whole replica
* column reading (gmin stepping drops the node guesses)
save v(vgnd) i(vmf) v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb)
+ v(xc4.q) v(xc4.qb) v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb)
+ v(xc9.q) v(xc9.qb) v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb)
+ v(xc13.q) v(xc13.qb) v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb)
tran 10p 10n
let n = length(v(vgnd)) - 1
* a cell that lost its data reads no current on one side and lowers the bounce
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
if dq < 0.9
  echo "error: a reading cell lost its data (smallest dq = $&dq)"
  quit 1
end
let vg = v(vgnd)[n]*1000
let ir = i(vmf)[n]*1e6
echo "vg_read_mv = $&vg"
echo "i_read_ua = $&ir"
.endc
.end
