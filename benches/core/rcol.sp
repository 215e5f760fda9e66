* rcol: the drawn replica column (extracted) discharging its near segment. RBLN starts at
* VDD, RWL rises from 0 to VDD in 100 ps through 1 kOhm; the driving cells (all sixteen) pull
* RBLN down. t_rbl_ns is RWL at VDD/2 to RBLN at VDD/2, the column's part of the wordline-to-trip
* time (the segment switch, precharge and detector of rrs_rpch add their load in the macro).
vdd vdd 0 {vdd}
vss vss 0 0
vgn vgnd 0 0
vrw rwd 0 dc 0 pwl(0 0 0.2n 0 0.3n {vdd})
rrw rwd rwl 1k
crn rbln 0 1a
xr rbln rwl vgnd vdd vss rrs_rcol
.ic v(rbln)={vdd}
.control
set num_threads=1
option reltol=1e-3 method=gear
op
let half = v(vdd)/2
set vh = "$&half"
tran 2p 4n 0 20p uic
meas tran tw when v(rwl)=$vh rise=1
meas tran tb when v(rbln)=$vh fall=1
let t = (tb - tw)*1e9
echo "t_rbl_ns = $&t"
.endc
.end
