* readchain_macro: the whole macro (schematic), ten accesses on a 15 ns cycle, for the read
* chain's figures: wrong bits, CLK to Q of the slowest toggling bit, the stage times of each
* toggling read, and LAT's swing and width on its real load.
* Writes: word 0 = 0x5555, word 15 = 0xAAAA, word 5 = 0x0000, word 10 = 0xFFFF.
* Reads: 15, 0, 15, 0 (every bit toggles from the second on), 5, then 10 (every bit rises).
* Consecutive addresses differ in every bit, so an old wordline that glitches shows.
* Pins as the locked benches drive them: a PWL through 1 kOhm with 100 ps edges, inputs changed
* half a cycle before their CLK rise, 20 fF on every Q and on RDY, the test port held low.
* Corner: the .lib section, vdd and .temp below (ss 1.62 V -40 C; tt 1.8 V 27 C; ff 1.98 V 85 C;
* slow_n_fast_p = fs 1.62 V -40 C; fast_n_slow_p = sf 1.62 V 85 C).
* Run from a folder two levels under the project root (build/dev): ngspice -b readchain_macro.sp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.param vdd=1.62
.temp -40
.include ../../cells/rrs_bitcell.sp
.include ../../cells/rrs_rcell.sp
.include ../../cells/rrs_rpch.sp
.include ../../cells/rrs_footer.sp
.include ../../cells/rrs_precharge_wd.sp
.include ../../cells/rrs_sa.sp
.include ../../cells/rrs_dout.sp
.include ../../cells/rrs_predec.sp
.include ../../cells/rrs_wldrv.sp
.include ../../cells/rrs_dff.sp
.include ../../cells/rrs_ctrl.sp
.include ../../cells/rrs_array.sp
.include ../../cells/rrs_replica.sp
.include ../../cells/rrs_macro.sp

vdd vdd 0 {vdd}
vss vss 0 0

* every input but CE waits tst: at slow_n_fast_p the operating point leaves BUSY and the cells
* near mid-supply, CE's rise at 2.5 ns sets off one access of the sequencer's own, and RDY rises
* about 12 ns later, so a CLK edge at 10 ns is refused
.param tst=15n
* cycle k starts at tst + 10 + 15 k ns; addresses 0 15 5 10 15 0 15 0 5 10, so A0 = A2, A1 = A3
vclk sclk 0 pwl(0 0 10n 0 10.1n {vdd} 17.5n {vdd} 17.6n 0 25n 0 25.1n {vdd} 32.5n {vdd} 32.6n 0
+ 40n 0 40.1n {vdd} 47.5n {vdd} 47.6n 0 55n 0 55.1n {vdd} 62.5n {vdd} 62.6n 0 70n 0 70.1n {vdd}
+ 77.5n {vdd} 77.6n 0 85n 0 85.1n {vdd} 92.5n {vdd} 92.6n 0 100n 0 100.1n {vdd} 107.5n {vdd}
+ 107.6n 0 115n 0 115.1n {vdd} 122.5n {vdd} 122.6n 0 130n 0 130.1n {vdd} 137.5n {vdd} 137.6n 0
+ 145n 0 145.1n {vdd} 152.5n {vdd} 152.6n 0) td={tst}
rclk sclk clk 1k
vce sce 0 pwl(0 0 2.5n 0 2.6n {vdd})
rce sce ce 1k
vwe swe 0 pwl(0 0 2.5n 0 2.6n {vdd} 62.5n {vdd} 62.6n 0) td={tst}
rwe swe we 1k
va0 sa0 0 pwl(0 0 17.5n 0 17.6n {vdd} 47.5n {vdd} 47.6n 0 62.5n 0 62.6n {vdd} 77.5n {vdd} 77.6n 0
+ 92.5n 0 92.6n {vdd} 107.5n {vdd} 107.6n 0 122.5n 0 122.6n {vdd} 137.5n {vdd} 137.6n 0) td={tst}
ra0 sa0 a0 1k
ra2 sa0 a2 1k
va1 sa1 0 pwl(0 0 17.5n 0 17.6n {vdd} 32.5n {vdd} 32.6n 0 47.5n 0 47.6n {vdd} 77.5n {vdd} 77.6n 0
+ 92.5n 0 92.6n {vdd} 107.5n {vdd} 107.6n 0 137.5n 0 137.6n {vdd}) td={tst}
ra1 sa1 a1 1k
ra3 sa1 a3 1k
* data written: 0x5555, 0xAAAA, 0x0000, 0xFFFF (even bits from sde, odd bits from sdo)
vde sde 0 pwl(0 0 2.5n 0 2.6n {vdd} 17.5n {vdd} 17.6n 0 47.5n 0 47.6n {vdd}) td={tst}
vdo sdo 0 pwl(0 0 17.5n 0 17.6n {vdd} 32.5n {vdd} 32.6n 0 47.5n 0 47.6n {vdd}) td={tst}
rd0 sde d0 1k
rd1 sdo d1 1k
rd2 sde d2 1k
rd3 sdo d3 1k
rd4 sde d4 1k
rd5 sdo d5 1k
rd6 sde d6 1k
rd7 sdo d7 1k
rd8 sde d8 1k
rd9 sdo d9 1k
rd10 sde d10 1k
rd11 sdo d11 1k
rd12 sde d12 1k
rd13 sdo d13 1k
rd14 sde d14 1k
rd15 sdo d15 1k
rret ret 0 1k
rmargin margin 0 1k
rtest test 0 1k
rtce tce 0 1k
rtwe twe 0 1k
rta0 ta0 0 1k
rta1 ta1 0 1k
rta2 ta2 0 1k
rta3 ta3 0 1k
rtd0 td0 0 1k
rtd1 td1 0 1k
rtmargin tmargin 0 1k

xm clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 rdy ret margin test tce twe
+ ta0 ta1 ta2 ta3 td0 td1 tmargin vdd vss rrs_macro
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f
cq8 q8 0 20f
cq9 q9 0 20f
cq10 q10 0 20f
cq11 q11 0 20f
cq12 q12 0 20f
cq13 q13 0 20f
cq14 q14 0 20f
cq15 q15 0 20f
crdy rdy 0 20f

.control
set num_threads=1
option reltol=1e-3
option method=gear
save v(vdd) v(clk) v(xm.gclk) v(xm.aq0) v(xm.aq1) v(xm.aq2) v(xm.aq3)
+ v(xm.pa0) v(xm.pa1) v(xm.pa2) v(xm.pa3) v(xm.pb0) v(xm.pb1) v(xm.pb2) v(xm.pb3)
+ v(xm.xctrl.busy) v(xm.xctrl.go) v(xm.wlen) v(xm.rwl) v(xm.rbln) v(xm.xctrl.tripr) v(xm.kill)
+ v(xm.xctrl.stop) v(xm.sae) v(xm.lat) v(xm.xdo0.latb) v(xm.xctrl.done) v(rdy)
+ v(xm.wl0) v(xm.wl1) v(xm.wl2) v(xm.wl3) v(xm.wl4) v(xm.wl5) v(xm.wl6) v(xm.wl7)
+ v(xm.wl8) v(xm.wl9) v(xm.wl10) v(xm.wl11) v(xm.wl12) v(xm.wl13) v(xm.wl14) v(xm.wl15)
+ v(xm.bl0) v(xm.blb0) v(xm.bl1) v(xm.blb1) v(xm.do0) v(xm.do1)
+ v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 50p 175n 0 500p
let vd = vecmax(v(vdd))
let vh = vd/2
let v10 = vd/10
let v90 = vd*0.9
let err = 0
let tq = 0
* reads: cycle, word, pattern (1: 0x5555, 2: 0xAAAA, 0: 0x0000, 3: 0xFFFF), whether every bit
* toggles, and the selected row's predecode lines
set rk = ( 4 5 6 7 8 9 )
set rw = ( 15 0 15 0 5 10 )
set rp = ( 2 1 2 1 0 3 )
set rt = ( 0 1 1 1 0 1 )
set rpa = ( 3 0 3 0 1 2 )
set rpb = ( 3 0 3 0 1 2 )
let j = 0
foreach k 4 5 6 7 8 9
  let j = j + 1
  set w = $rw[$&j]
  set p = $rp[$&j]
  set tg = $rt[$&j]
  let tk = 25e-9 + 15e-9*$k
  let te = tk + 14.7e-9
  let nb = 0
  * every bit sampled at the end of its cycle
  foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let odd = $i - 2*floor($i/2)
    let b = ($p eq 3) + (($p eq 1)*(1-odd)) + (($p eq 2)*odd)
    let qv = (1 - b)*vd
    meas tran qv find v(q$i) at=$&te
    let e = abs((qv gt vh) - b)
    let nb = nb + e
  end
  let err = err + nb
  echo "read $k word $w: wrong bits $&nb"
  if $tg eq 1
    * stage edges, each preset to a value that shows as a failure
    let t_clk = 1
    let t_gclk = 1
    let t_busy = 1
    let t_go = 1
    let t_wlen = 1
    let t_wl = 1
    let t_trip = 1
    let t_sae = 1
    let t_lat = 1
    let t_latf = 1
    let t_bf = 0
    let t_aq = 0
    let t_pd = 0
    let t_q = 0
    let tf = tk + 9e-9
    meas tran t_clk when v(clk)=$&vh rise=1 from=$&tk to=$&tf
    meas tran t_gclk when v(xm.gclk)=$&vh rise=1 from=$&tk to=$&tf
    meas tran t_busy when v(xm.xctrl.busy)=$&vh rise=1 from=$&tk to=$&tf
    meas tran t_go when v(xm.xctrl.go)=$&vh rise=1 from=$&tk to=$&tf
    meas tran t_wlen when v(xm.wlen)=$&vh rise=1 from=$&tk to=$&tf
    meas tran t_wl when v(xm.wl$w)=$&vh rise=1 from=$&tk to=$&tf
    meas tran t_trip when v(xm.xctrl.tripr)=$&vh rise=1 from=$&tk to=$&tf
    meas tran t_sae when v(xm.sae)=$&vh rise=1 from=$&tk to=$&tf
    meas tran t_lat when v(xm.lat)=$&vh rise=1 from=$&tk to=$&tf
    meas tran t_latf when v(xm.lat)=$&vh fall=1 from=$&tk to=$&tf
    meas tran t_bf when v(xm.xctrl.busy)=$&vh fall=1 from=$&tk to=$&te
    meas tran lat_pk max v(xm.lat) from=$&tk to=$&tf
    meas tran latb_min min v(xm.xdo0.latb) from=$&tk to=$&tf
    * the last address flop output and the last predecode line of the new row to settle
    foreach a 0 1 2 3
      let x = 1
      meas tran x when v(xm.aq$a)=$&vh cross=1 from=$&tk to=$&tf
      let t_aq = max(t_aq, x)
    end
    set pa = $rpa[$&j]
    set pb = $rpb[$&j]
    let x = 1
    meas tran x when v(xm.pa$pa)=$&vh rise=1 from=$&tk to=$&tf
    let t_pd = max(t_pd, x)
    let x = 1
    meas tran x when v(xm.pb$pb)=$&vh rise=1 from=$&tk to=$&tf
    let t_pd = max(t_pd, x)
    * the highest any other wordline reaches in this access
    let wlo = 0
    foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      if $r ne $w
        meas tran x max v(xm.wl$r) from=$&tk to=$&tf
        let wlo = max(wlo, x)
      end
    end
    * the last Q crossing (every bit must cross)
    foreach i 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      let x = 1
      meas tran x when v(q$i)=$&vh cross=LAST from=$&tk to=$&te
      let t_q = max(t_q, x)
    end
    let tq = max(tq, t_q - t_clk)
    let ns = 1e9
    let s1 = (t_gclk - t_clk)*ns
    let s2 = (t_aq - t_gclk)*ns
    let s3 = (t_pd - t_aq)*ns
    let s4 = (t_wl - t_pd)*ns
    let s5 = (t_trip - t_wl)*ns
    let s6 = (t_sae - t_trip)*ns
    let s7 = (t_lat - t_sae)*ns
    let s8 = (t_q - t_lat)*ns
    let s9 = (t_q - t_clk)*ns
    echo "  CLK->GCLK $&s1  GCLK->flopQ $&s2  predecode $&s3  ->WL rise $&s4  WL->trip $&s5"
    echo "  trip->SAE $&s6  SAE->LAT $&s7  LAT->Q(last) $&s8  CLK->Q $&s9 ns"
    let x1 = (t_busy - t_gclk)*ns
    let x2 = (t_go - t_busy)*ns
    let x3 = (t_wlen - t_go)*ns
    let x4 = (t_wl - t_wlen)*ns
    let x5 = (t_latf - t_lat)*ns
    let x6 = (t_bf - t_latf)*ns
    echo "  GCLK->BUSY $&x1  BUSY->GO $&x2  GO->WLEN $&x3  WLEN->WL $&x4  LAT width $&x5 ns"
    echo "  LAT peak $&lat_pk V  local LATB min $&latb_min V  highest other WL $&wlo V"
    echo "  BUSY falls $&x6 ns after LAT"
  end
end
echo "wrong_bits $&err"
let x = tq*1e9
echo "clk_to_q_slowest_toggling_ns $&x"
let x = 0
echo "timepoints and iterations:"
rusage totiter traniter tranpoints
.endc
.end
