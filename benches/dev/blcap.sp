* blcap: total capacitance of one bitline in the read state (schematic).
* One column: 16 rrs_bitcell (WL low), the estimated 8 fF wire, rrs_precharge_wd (PCHB high,
* WEN low) and rrs_sa (SAE low, so its latch node rides on the line as it does in a read).
* BL is ramped from VDD down by 300 mV in 1 ns; C = I / (dV/dt), read at VDD - 100 mV and
* VDD - 200 mV (the read swing). Change the .lib section for another corner.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/rrs_bitcell.sp
.include ../../cells/rrs_precharge_wd.sp
.include ../../cells/rrs_sa.sp
.param vdd=1.8
.temp 27
vdd vdd 0 {vdd}
vss vss 0 0
rvg vgnd 0 1
vwl wl 0 0
x0 bl blb wl vgnd vdd vss rrs_bitcell
x1 bl blb wl vgnd vdd vss rrs_bitcell
x2 bl blb wl vgnd vdd vss rrs_bitcell
x3 bl blb wl vgnd vdd vss rrs_bitcell
x4 bl blb wl vgnd vdd vss rrs_bitcell
x5 bl blb wl vgnd vdd vss rrs_bitcell
x6 bl blb wl vgnd vdd vss rrs_bitcell
x7 bl blb wl vgnd vdd vss rrs_bitcell
x8 bl blb wl vgnd vdd vss rrs_bitcell
x9 bl blb wl vgnd vdd vss rrs_bitcell
x10 bl blb wl vgnd vdd vss rrs_bitcell
x11 bl blb wl vgnd vdd vss rrs_bitcell
x12 bl blb wl vgnd vdd vss rrs_bitcell
x13 bl blb wl vgnd vdd vss rrs_bitcell
x14 bl blb wl vgnd vdd vss rrs_bitcell
x15 bl blb wl vgnd vdd vss rrs_bitcell
* estimated bitline wire: about 8 fF over 16 rows
cwbl bl 0 8f
cwblb blb 0 8f
xpw bl blb vdd 0 0 0 vdd vss rrs_precharge_wd
xsa bl blb 0 dout vdd vss rrs_sa
vbl bl 0 pwl(0 {vdd} 1n {vdd} 2n {vdd-0.3})
vblb blb 0 {vdd}
.control
set num_threads=1
save v(bl) i(vbl)
tran 2p 2n
let c = i(vbl)/0.3e9
meas tran c1 find c when v(bl)={vdd-0.1}
meas tran c2 find c when v(bl)={vdd-0.2}
if (c1 > 0) & (c2 > 0)
  echo "blcap_ff_at_vdd_minus_100mv: $&c1" | sed 's/e-15//'
  print c1*1e15 c2*1e15
else
  echo "blcap: measure failed"
end
.endc
.end
