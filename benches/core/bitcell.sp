* bitcell: read N-curve of one rrs_bitcell, the drawn cell's extracted netlist under sign-off.
* WL, BL and BLB at VDD, VGND at 0. A source on the cell's node Q sweeps it from 0 to VDD and
* takes the current the cell pushes back; its first two zero crossings are the read-disturbed
* '0' (va) and the cell's trip point (vb). svnm_mv = vb - va is the static voltage noise margin
* of the read: the noise that the '0' node stands before the cell flips (the N-curve's SVNM).
* sina_ua is the largest current the cell draws from the node between them.
vdd vdd 0 {vdd}
vss vss 0 0
vgn vgnd 0 0
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl 0 {vdd}
xc bl blb wl vgnd vdd vss rrs_bitcell
vq xc.q 0 0
.control
set num_threads=1
option reltol=1e-3
op
let vsup = v(vdd)
set vs = "$&vsup"
save i(vq)
dc vq 0 $vs 0.002
* current into the node from the cell is -i(vq): positive above the '0' until the trip point
let icell = -i(vq)
let va = 0
let vb = 0
meas dc va when icell=0 cross=1
meas dc vb when icell=0 cross=2
let svnm = (vb - va)*1000
let vam = va*1000
meas dc sina max icell from=$&va to=$&vb
let sinau = sina*1e6
echo "va_mv = $&vam"
echo "svnm_mv = $&svnm"
echo "sina_ua = $&sinau"
.endc
.end
