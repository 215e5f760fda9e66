* footer: VGND bounce in a read, the drawn footer (extracted) with one row reading. Sixteen
* rrs_bitcell on one wordline at VDD with both bitlines at VDD, and the six driving rrs_rcell
* with their line at VDD: the read current at its largest, at the start of a read, all through
* the footer's switch (ACT at VDD) into VSS. vg_read_mv is VGND there (budget 50 mV). The
* cells are the drawn ones too; the other rows leak nA against this current and are left out.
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
xr0 bl wl wl vgnd vdd vss rrs_rcell
xr1 bl wl wl vgnd vdd vss rrs_rcell
xr2 bl wl wl vgnd vdd vss rrs_rcell
xr3 bl wl wl vgnd vdd vss rrs_rcell
xr4 bl wl wl vgnd vdd vss rrs_rcell
xr5 bl wl wl vgnd vdd vss rrs_rcell
xf vgnd act vdd vssf rrs_footer
.nodeset v(xc0.q)=1.6 v(xc0.qb)=0.05 v(xc1.q)=0.05 v(xc1.qb)=1.6 v(xc2.q)=1.6 v(xc2.qb)=0.05 v(xc3.q)=0.05 v(xc3.qb)=1.6 v(xc4.q)=1.6 v(xc4.qb)=0.05 v(xc5.q)=0.05 v(xc5.qb)=1.6 v(xc6.q)=1.6 v(xc6.qb)=0.05 v(xc7.q)=0.05 v(xc7.qb)=1.6
+ v(xc8.q)=1.6 v(xc8.qb)=0.05 v(xc9.q)=0.05 v(xc9.qb)=1.6 v(xc10.q)=1.6 v(xc10.qb)=0.05 v(xc11.q)=0.05 v(xc11.qb)=1.6 v(xc12.q)=1.6 v(xc12.qb)=0.05 v(xc13.q)=0.05 v(xc13.qb)=1.6 v(xc14.q)=1.6 v(xc14.qb)=0.05 v(xc15.q)=0.05 v(xc15.qb)=1.6
.control
set num_threads=1
option reltol=1e-3
op
let dq = abs(v(xc0.q) - v(xc0.qb))
if dq < 0.9
  echo "error: the reading row lost its data (xc0 dq = $&dq)"
  quit 1
end
let vg = v(vgnd)*1000
let ir = i(vmf)*1e6
echo "vg_read_mv = $&vg"
echo "i_read_ua = $&ir"
.endc
.end
