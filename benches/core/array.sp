* array: line capacitances of the drawn 16 x 16 array (extracted), every wordline at 0, the
* lines at VDD and VGND at 0. An AC source on BL0, BLB0 and WL0 in turn gives each line's
* capacitance as Im(I) / (2 pi f V) at 10 MHz, where the off cells are capacitors.
vdd vdd 0 {vdd}
vss vss 0 0
vgn vgnd 0 0
vbl0 bl0 0 dc {vdd} ac 0
vblb0 blb0 0 dc {vdd} ac 0
vwl0 wl0 0 dc 0 ac 0
vbl1 bl1 0 {vdd}
vbl2 bl2 0 {vdd}
vbl3 bl3 0 {vdd}
vbl4 bl4 0 {vdd}
vbl5 bl5 0 {vdd}
vbl6 bl6 0 {vdd}
vbl7 bl7 0 {vdd}
vbl8 bl8 0 {vdd}
vbl9 bl9 0 {vdd}
vbl10 bl10 0 {vdd}
vbl11 bl11 0 {vdd}
vbl12 bl12 0 {vdd}
vbl13 bl13 0 {vdd}
vbl14 bl14 0 {vdd}
vbl15 bl15 0 {vdd}
vblb1 blb1 0 {vdd}
vblb2 blb2 0 {vdd}
vblb3 blb3 0 {vdd}
vblb4 blb4 0 {vdd}
vblb5 blb5 0 {vdd}
vblb6 blb6 0 {vdd}
vblb7 blb7 0 {vdd}
vblb8 blb8 0 {vdd}
vblb9 blb9 0 {vdd}
vblb10 blb10 0 {vdd}
vblb11 blb11 0 {vdd}
vblb12 blb12 0 {vdd}
vblb13 blb13 0 {vdd}
vblb14 blb14 0 {vdd}
vblb15 blb15 0 {vdd}
vwl1 wl1 0 0
vwl2 wl2 0 0
vwl3 wl3 0 0
vwl4 wl4 0 0
vwl5 wl5 0 0
vwl6 wl6 0 0
vwl7 wl7 0 0
vwl8 wl8 0 0
vwl9 wl9 0 0
vwl10 wl10 0 0
vwl11 wl11 0 0
vwl12 wl12 0 0
vwl13 wl13 0 0
vwl14 wl14 0 0
vwl15 wl15 0 0
xa bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vgnd vdd vss rrs_array
.control
set num_threads=1
option reltol=1e-3
alter vbl0 acmag = 1
ac lin 1 1e7 1e7
let cbl = abs(imag(i(vbl0)))/(2*pi*1e7)*1e15
echo "c_bl_ff = $&cbl"
alter vbl0 acmag = 0
alter vblb0 acmag = 1
ac lin 1 1e7 1e7
let cblb = abs(imag(i(vblb0)))/(2*pi*1e7)*1e15
echo "c_blb_ff = $&cblb"
alter vblb0 acmag = 0
alter vwl0 acmag = 1
ac lin 1 1e7 1e7
let cwl = abs(imag(i(vwl0)))/(2*pi*1e7)*1e15
echo "c_wl_ff = $&cwl"
.endc
.end
