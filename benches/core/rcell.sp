* rcell: the drawn replica cell against the drawn bitcell (both extracted). Each reads with its
* line at VDD and VGND at 0: the replica through its pass gate on WLR (WLD also high), the cell
* storing a '0' on Q with BL and BLB at VDD. The replica times the read only if it draws the
* cell's read current: track_pct = 100 (i_rcell / i_cell - 1).
vdd vdd 0 {vdd}
vss vss 0 0
vgn vgnd 0 0
vwl wl 0 {vdd}
vrbl rbl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xr rbl wl wl vgnd vdd vss rrs_rcell
xc bl blb wl vgnd vdd vss rrs_bitcell
.nodeset v(xc.q)=0.05 v(xc.qb)=1.6
.control
set num_threads=1
option reltol=1e-3
op
let dq = v(xc.qb) - v(xc.q)
if dq < 0.9
  echo "error: the reference cell does not hold its '0' (dq = $&dq)"
  quit 1
end
let ir = -i(vrbl)*1e6
let ic = -i(vbl)*1e6
let tr = 100*(ir/ic - 1)
echo "i_rcell_ua = $&ir"
echo "i_cell_ua = $&ic"
echo "track_pct = $&tr"
.endc
.end
