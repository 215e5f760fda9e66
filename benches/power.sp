* power: whole macro at 1 MHz, writes and reads alternating; mean supply current, energy a cycle
* Plain ngspice deck: the sign-off tool supplies models, temperature, the vdd parameter and the leaf
* cells; the levels are included. Cycle k starts at k us, CLK rises at k us + 20 ns.
*   k    0     1    2     3    4      5     6      7
*   op   W3    R3   W3    R3   W12    R12   W12    R12
*   data 5555       aaaa       5555         aaaa
* Every write moves the sixteen data flops and every read moves the sixteen outputs (the read before
* it holds the inverse word). Cycles 0 and 1 warm up; cycles 2..7 are measured, whole.
* Budget: 8.8 pJ a cycle (5 uA at 1 MHz less 0.1 uA of leakage, at 1.8 V).
.include ../cells/rrs_array.sp
.include ../cells/rrs_replica.sp
.include ../cells/rrs_macro.sp
* supply: 0 to vdd in 5 ns, so the operating point is the one with every node at 0 V, not one
* among the array's and the latches' metastable states (design notes)
vdd vdd 0 pwl(0 0 5n {vdd})
vss vss 0 0

* pins through 1 kOhm with 150 ps edges; inputs move 250 ns after each CLK rise
vclk sclk 0 pulse(0 {vdd} 20n 150p 150p 500n 1u)
vwe swe 0 pulse({vdd} 0 270n 150p 150p 999.85n 2u)
vde sde 0 pulse({vdd} 0 1.27u 150p 150p 1.99985u 4u)
vdo sdo 0 pulse(0 {vdd} 1.27u 150p 150p 1.99985u 4u)
va3 sa3 0 pwl(0 {vdd} 3.27u {vdd} 3.27015u 0)
va12 sa12 0 pwl(0 0 3.27u 0 3.27015u {vdd})
vce sce 0 {vdd}
rclk sclk clk 1k
rwe swe we 1k
rce sce ce 1k
ra0 sa3 a0 1k
ra1 sa3 a1 1k
ra2 sa12 a2 1k
ra3 sa12 a3 1k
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
* retention, margin and the self-test port held low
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
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ rdy ret margin test tce twe ta0 ta1 ta2 ta3 td0 td1 tmargin vdd vss rrs_macro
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

* step bound: a corner every 250 ps from 19.5 to 33.5 ns into each cycle (the access, through the
* restore and RDY), repeated each microsecond; connected to nothing. Elsewhere the step may grow
* to the 50 ns maximum, so an idle microsecond costs a few tens of points.
vstep sstep 0 pwl(0 0
+ 19.5n 0 19.75n 1 20n 0 20.25n 1 20.5n 0 20.75n 1 21n 0 21.25n 1 21.5n 0 21.75n 1
+ 22n 0 22.25n 1 22.5n 0 22.75n 1 23n 0 23.25n 1 23.5n 0 23.75n 1 24n 0 24.25n 1
+ 24.5n 0 24.75n 1 25n 0 25.25n 1 25.5n 0 25.75n 1 26n 0 26.25n 1 26.5n 0 26.75n 1
+ 27n 0 27.25n 1 27.5n 0 27.75n 1 28n 0 28.25n 1 28.5n 0 28.75n 1 29n 0 29.25n 1
+ 29.5n 0 29.75n 1 30n 0 30.25n 1 30.5n 0 30.75n 1 31n 0 31.25n 1 31.5n 0 31.75n 1
+ 32n 0 32.25n 1 32.5n 0 32.75n 1 33n 0 33.25n 1 33.5n 0 1u 0 r=0)

.control
set num_threads=1
option klu
* KLU pivots at 0.1 of the column's largest entry (design notes)
option pivrel=0.1
option reltol=1e-3 method=gear
save v(vdd) v(rdy) v(xm.wen) v(xm.pchb) i(vdd)
save i(v.xm.vparr) i(v.xm.vprep) i(v.xm.vpcol) i(v.xm.vpwl) i(v.xm.vpctl)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
save v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
tran 250p 8u 0 50n
rusage traniter tranpoints
let vs = vecmax(v(vdd))
let vh = vs/2

* errors: reads in cycles 1 3 5 7, sampled 480 ns after CLK
let rdk = vector(4)*2 + 1
let rdw = vector(4)
let rdw[0] = 21845
let rdw[1] = 43690
let rdw[2] = 21845
let rdw[3] = 43690
let err = 0
let n = 0
while n < 4
  let ts = rdk[n]*1u + 500n
  let w = rdw[n]
  let b = 0
  while b < 16
    let qv = -1
    meas tran qv find v(q$&b) at=$&ts
    let want = floor(w/2^b) - 2*floor(w/2^(b+1))
    let err = err + ((qv gt vh) ne want)
    let b = b + 1
  end
  let n = n + 1
end
echo "errors = $&err"

* energy: whole cycles 2..7, total and by supply branch (probes in the macro)
meas tran imean avg i(vdd) from=2u to=8u
let i_ua = -imean*1e6
echo "i_mean_ua = $&i_ua"
let ew = 0
let er = 0
let k = 2
while k < 8
  let t0 = k*1u
  let t1 = t0 + 1u
  let qc = 0
  meas tran qc integ i(vdd) from=$&t0 to=$&t1
  let e = -qc*vs*1e12/3
  if k % 2 = 0
    let ew = ew + e
  else
    let er = er + e
  end
  let k = k + 1
end
echo "e_write_cycle_pj = $&ew"
echo "e_read_cycle_pj = $&er"
let ec = (ew + er)/2
echo "e_cycle_pj = $&ec"
foreach br arr rep col wl ctl
  let bw = 0
  let brd = 0
  let k = 2
  while k < 8
    let t0 = k*1u
    let t1 = t0 + 1u
    let qc = 0
    meas tran qc integ i(v.xm.vp$br) from=$&t0 to=$&t1
    let e = qc*vs*1e12/3
    if k % 2 = 0
      let bw = bw + e
    else
      let brd = brd + e
    end
    let k = k + 1
  end
  let bc = (bw + brd)/2
  echo "e_write_{$br}_pj = $&bw"
  echo "e_read_{$br}_pj = $&brd"
  echo "e_cycle_{$br}_pj = $&bc"
end

* write end: PCHB falls after WEN (both at half supply), and RDY returns after CLK, each cycle
let gapmin = 1e6
let rdyw = 0
let rdyr = 0
let k = 2
while k < 8
  let tc = k*1u + 20n
  let tr = 0
  meas tran tr when v(rdy)=$&vh rise=1 td=$&tc
  let dt = (tr - tc)*1e9
  if k % 2 = 0
    let tw = 0
    let tp = 0
    meas tran tw when v(xm.wen)=$&vh fall=1 td=$&tc
    meas tran tp when v(xm.pchb)=$&vh fall=1 td=$&tc
    let gap = (tp - tw)*1e12
    if gap < gapmin
      let gapmin = gap
    end
    if dt > rdyw
      let rdyw = dt
    end
  else
    if dt > rdyr
      let rdyr = dt
    end
  end
  let k = k + 1
end
echo "pchb_after_wen_ps = $&gapmin"
echo "t_rdy_write_ns = $&rdyw"
echo "t_rdy_read_ns = $&rdyr"
.endc
.end
