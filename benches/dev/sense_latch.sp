* sense_latch: the read's end on its real loads (schematic). rrs_ctrl with the replica column and
* its wordline driver, the 16 other drivers' WLEN and KILL load, 16 rrs_sa and 16 rrs_dout with
* 20 fF on each Q, and the macro's wire estimates on SAE and LAT (15 fF each).
* CEQ and WEQ stand in for the flops (through 1 kOhm); VGND returns through 20 Ohm for the footer.
* The bitlines come from PWL sources through 1 kOhm: a split of 150 mV from 1 ns after CLK to the
* cycle's end, even columns reading 1 in reads 0 and 2 and 0 in reads 1 and 3 (odd columns the
* inverse), so every read has rising and falling outputs at once and every output toggles.
* Figures per read: SAE to LAT, LAT peak, width and local LATB low level, SAE to the last Q
* crossing, wrong bits, and whether BUSY falls after LAT has closed.
* Corner: the .lib section, vdd and .temp (ss 1.62 V -40 C; tt 1.8 V 27 C; ff 1.98 V 85 C;
* slow_n_fast_p = fs 1.62 V -40 C; fast_n_slow_p = sf 1.62 V 85 C).
* Run from build/dev: ngspice -b sense_latch.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.62
.temp -40
.include ../../cells/rrs_ctrl.sp
.include ../../cells/rrs_rcell.sp
.include ../../cells/rrs_rpch.sp
.include ../../cells/rrs_replica.sp
.include ../../cells/rrs_wldrv.sp
.include ../../cells/rrs_sa.sp
.include ../../cells/rrs_dout.sp
.param tc=15n spl=0.15 t0=12n
vdd vdd 0 {vdd}
vss vss 0 0
rvg vgnd 0 20
* four read cycles, CLK high for half a cycle
* the first edge waits 12 ns for RDY: at slow_n_fast_p the operating point leaves BUSY at
* mid-supply, and the sequencer falls idle with RDY high only about 10 ns later
vclk clki 0 pulse(0 {vdd} {t0} 100p 100p {tc/2-0.1n} {tc})
rclk clki clk 1k
vce cei 0 {vdd}
rce cei ceq 1k
rwe weq 0 1k
vms msi 0 0
rms msi ms 1k
vmsb msbi 0 {vdd}
rmsb msbi msb 1k
rtest test 0 1k
x1 clk 0 test 0 0 0 0 0 0 0 0 0 ceq weq rbln rwl vgnd
+ gclk testb tnce tnwe tna0 tna1 tna2 tna3 tnd0 tnd1 tnm pchb wlen kill wen sae lat act clmp rdy vdd vss rrs_ctrl
xrwl vdd vdd wlen kill clmp rwl vdd vss rrs_wldrv
xo0 0 vdd wlen kill clmp wo0 vdd vss rrs_wldrv
xo1 0 vdd wlen kill clmp wo1 vdd vss rrs_wldrv
xo2 0 vdd wlen kill clmp wo2 vdd vss rrs_wldrv
xo3 0 vdd wlen kill clmp wo3 vdd vss rrs_wldrv
xo4 0 vdd wlen kill clmp wo4 vdd vss rrs_wldrv
xo5 0 vdd wlen kill clmp wo5 vdd vss rrs_wldrv
xo6 0 vdd wlen kill clmp wo6 vdd vss rrs_wldrv
xo7 0 vdd wlen kill clmp wo7 vdd vss rrs_wldrv
xo8 0 vdd wlen kill clmp wo8 vdd vss rrs_wldrv
xo9 0 vdd wlen kill clmp wo9 vdd vss rrs_wldrv
xo10 0 vdd wlen kill clmp wo10 vdd vss rrs_wldrv
xo11 0 vdd wlen kill clmp wo11 vdd vss rrs_wldrv
xo12 0 vdd wlen kill clmp wo12 vdd vss rrs_wldrv
xo13 0 vdd wlen kill clmp wo13 vdd vss rrs_wldrv
xo14 0 vdd wlen kill clmp wo14 vdd vss rrs_wldrv
* the selected row: its wordline loaded like the array's (about 0.12 pF)
xo15 vdd vdd wlen kill clmp wo15 vdd vss rrs_wldrv
cwo15 wo15 0 120f
xrep rbln rblf rwl pchb ms msb vgnd vdd vss rrs_replica
* fan-out of the control's other outputs (flop clocks, precharge, write stacks, footer, clamps)
cg gclk 0 100f
cp pchb 0 150f
cwe wen 0 80f
cact act 0 60f
ccl clmp 0 30f
crdy rdy 0 20f
cwsae sae 0 15f
cwlat lat 0 15f
cwwlen wlen 0 15f
cwkill kill 0 15f

* bitlines: a line that reads high stays at VDD, the other falls by spl; "e" lines read high in
* reads 0 and 2, "o" lines in reads 1 and 3
.param t1={t0+tc} t2={t0+2*tc} t3={t0+3*tc}
vbe ble 0 pwl(0 {vdd} {t1+1n} {vdd} {t1+1.5n} {vdd-spl} {t2} {vdd-spl} {t2+0.1n} {vdd}
+ {t3+1n} {vdd} {t3+1.5n} {vdd-spl})
vbo blo 0 pwl(0 {vdd} {t0+1n} {vdd} {t0+1.5n} {vdd-spl} {t1} {vdd-spl} {t1+0.1n} {vdd}
+ {t2+1n} {vdd} {t2+1.5n} {vdd-spl} {t3} {vdd-spl} {t3+0.1n} {vdd})
.subckt col ble blo sae lat q vdd vss
rb ble bl 1k
rbb blo blb 1k
xsa bl blb sae dout vdd vss rrs_sa
xdo dout lat q vdd vss rrs_dout
cq q vss 20f
.ends col
* even columns: BL from ble (reads 1 in reads 0 and 2); odd columns swapped
xc0 ble blo sae lat q0 vdd vss col
xc1 blo ble sae lat q1 vdd vss col
xc2 ble blo sae lat q2 vdd vss col
xc3 blo ble sae lat q3 vdd vss col
xc4 ble blo sae lat q4 vdd vss col
xc5 blo ble sae lat q5 vdd vss col
xc6 ble blo sae lat q6 vdd vss col
xc7 blo ble sae lat q7 vdd vss col
xc8 ble blo sae lat q8 vdd vss col
xc9 blo ble sae lat q9 vdd vss col
xc10 ble blo sae lat q10 vdd vss col
xc11 blo ble sae lat q11 vdd vss col
xc12 ble blo sae lat q12 vdd vss col
xc13 blo ble sae lat q13 vdd vss col
xc14 ble blo sae lat q14 vdd vss col
xc15 blo ble sae lat q15 vdd vss col
* outputs start holding the inverse of read 0's word
.ic v(xc0.xdo.x)=0 v(xc2.xdo.x)=0 v(xc4.xdo.x)=0 v(xc6.xdo.x)=0 v(xc8.xdo.x)=0 v(xc10.xdo.x)=0
+ v(xc12.xdo.x)=0 v(xc14.xdo.x)=0 v(xc1.xdo.x)={vdd} v(xc3.xdo.x)={vdd} v(xc5.xdo.x)={vdd}
+ v(xc7.xdo.x)={vdd} v(xc9.xdo.x)={vdd} v(xc11.xdo.x)={vdd} v(xc13.xdo.x)={vdd} v(xc15.xdo.x)={vdd}

.control
set num_threads=1
option reltol=1e-3
option method=gear
save v(vdd) v(clk) v(sae) v(lat) v(x1.busy) v(x1.done) v(rwl) v(rbln) v(kill) v(xc0.xdo.latb)
+ v(xc15.xdo.latb) v(xc0.dout) v(xc1.dout)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 5p 72n 0 100p
let vd = vecmax(v(vdd))
let vh = vd/2
let err = 0
let worst = 0
let minw = 1
let minpk = 10
let minh = 10
foreach k 0 1 2 3
  let tk = 12e-9 + 15e-9*$k
  let te = tk + 14.8e-9
  let ts = 1
  let tl = 1
  let tlf = 1
  let tb = 0
  let tq = 0
  meas tran ts when v(sae)=$&vh rise=1 from=$&tk to=$&te
  meas tran tl when v(lat)=$&vh rise=1 from=$&tk to=$&te
  meas tran tlf when v(lat)=$&vh fall=1 from=$&tk to=$&te
  meas tran tb when v(x1.busy)=$&vh fall=1 from=$&tk to=$&te
  meas tran pk max v(lat) from=$&tk to=$&te
  meas tran lbm min v(xc0.xdo.latb) from=$&tk to=$&te
  * hold: the column reading 1 loses its DOUT once SAE falls; that must come after LAT closes
  let tdf = 0
  if $k eq 1
    meas tran tdf when v(xc1.dout)=$&vh fall=1 from=$&tl to=$&te
  end
  if $k eq 3
    meas tran tdf when v(xc1.dout)=$&vh fall=1 from=$&tl to=$&te
  end
  if $k eq 0
    meas tran tdf when v(xc0.dout)=$&vh fall=1 from=$&tl to=$&te
  end
  if $k eq 2
    meas tran tdf when v(xc0.dout)=$&vh fall=1 from=$&tl to=$&te
  end
  let nb = 0
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let odd = $i - 2*floor($i/2)
    let b = (1 - odd)*(1 - $k + 2*floor($k/2)) + odd*($k - 2*floor($k/2))
    let qv = (1 - b)*vd
    meas tran qv find v(q$i) at=$&te
    let nb = nb + abs((qv gt vh) - b)
    let x = 1
    meas tran x when v(q$i)=$&vh cross=LAST from=$&tk to=$&te
    let tq = max(tq, x)
  end
  let err = err + nb
  let ns = 1e9
  let a1 = (tl - ts)*ns
  let a2 = (tlf - tl)*ns
  let a3 = (tq - ts)*ns
  let a4 = (tq - tl)*ns
  let a5 = (tb - tlf)*ns
  let a6 = (tdf - tlf)*ns
  echo "read $k: SAE->LAT $&a1 ns, LAT width $&a2 ns, peak $&pk V, LATB min $&lbm V"
  echo "        SAE->Q last $&a3 ns, LAT->Q last $&a4 ns, BUSY falls $&a5 ns after LAT, DOUT $&a6 ns after LAT, wrong $&nb"
  let worst = max(worst, a3)
  let minw = min(minw, a2)
  let minpk = min(minpk, pk)
  let minh = min(minh, a6)
end
echo "wrong_bits $&err"
echo "sae_to_q_worst_ns $&worst"
echo "lat_width_min_ns $&minw"
echo "lat_peak_min_v $&minpk"
echo "hold_min_ns $&minh"
rusage totiter tranpoints
.endc
.end
