* bist: the March C- self-test (rtl/rrs_bist.sv in Icarus, through d_cosim) against the macro on transistors
* Plain ngspice deck: the sign-off tool supplies models, temperature, vdd, vdd_bist and the leaf
* cells; the levels are included. The Verilog and the clock's edge list are written in .control
* before the transient, which is when d_cosim and d_source read them.
.include ../cells/rrs_array.sp
.include ../cells/rrs_replica.sp
.include ../cells/rrs_macro.sp
* supply: 0 to vdd in 5 ns, so the operating point is the one with every node at 0 V, not one
* among the array's and the latches' metastable states (design notes)
vdd vdd 0 pwl(0 0 5n {vdd})
vss vss 0 0

* the tester's clock, 8.5 ns: the self-test launches an operation at every falling edge and
* samples Q and RDY at the rising edge, 1 ns before the macro's own, where RDY must be high; RDY
* rises about 6 ns after the macro's edge at tt. High 7 ns, low 1.5 ns (the macro's setup). The
* first rise at 10 ns: the self-test's reset and start take four cycles with TCE low, which
* overlap the macro's settling from its operating point, and its last read's Q is sampled at one
* more rise. Edge list bist_clock.txt, written in .control: 175 cycles, 165 needed and 10 spare.
aclk [tclk] clksrc
.model clksrc d_source input_file="bist_clock.txt"
* the clock reaches the macro's pin 1 ns after the self-test's flops see it, as their outputs
* do (clock to output 1 ns, the d_cosim delay below): CLK's falling edge and the test inputs'
* edges coincide, so the solver meets one pair of breakpoints a cycle there, not two
abuf tclk mclk clktree
.model clktree d_buffer rise_delay=1n fall_delay=1n
aclkd [mclk] [sclk] brg_out
rclk sclk clk 1k

* the always-on pins held still, each through 1 kOhm (MARGIN too: the user holds it low; the
* self-test's margin enters through TMARGIN); TEST rises once the self-test's domain is up and
* out of reset (review R3)
vlo slo 0 0
rce slo ce 1k
rwe slo we 1k
ra0 slo a0 1k
ra1 slo a1 1k
ra2 slo a2 1k
ra3 slo a3 1k
rd0 slo d0 1k
rd1 slo d1 1k
rd2 slo d2 1k
rd3 slo d3 1k
rd4 slo d4 1k
rd5 slo d5 1k
rd6 slo d6 1k
rd7 slo d7 1k
rd8 slo d8 1k
rd9 slo d9 1k
rd10 slo d10 1k
rd11 slo d11 1k
rd12 slo d12 1k
rd13 slo d13 1k
rd14 slo d14 1k
rd15 slo d15 1k
rret slo ret 1k
rmargin slo margin 1k
vtest stest 0 pwl(0 0 4n 0 4.1n {vdd})
rtest stest test 1k

* the self-test's own inputs from the tester: reset released at 2 ns; start high over the third
* falling edge (27 + 7 ns), when the self-test has left reset; checker 0 is the solid background,
* 1 the checkerboard (make bist-checkerboard: --at checker=1)
.param checker=0
vrst srst 0 pwl(0 0 2n 0 2.1n {vdd_bist})
vstart sstart 0 pwl(0 0 6n 0 6.1n {vdd_bist} 34.75n {vdd_bist} 34.85n 0)
vchk schk 0 {checker*vdd_bist}

xm clk ce we a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 rdy ret margin test
+ tce twe ta0 ta1 ta2 ta3 td0 td1 tmargin vdd vss rrs_macro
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

* into the self-test, at half supply: its reset, start and checker, RDY and Q
abin [srst sstart schk rdy q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15]
+ [d_rst_n d_start d_chk d_rdy d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9 d_q10
+ d_q11 d_q12 d_q13 d_q14 d_q15] brg_in
.model brg_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* the self-test (rtl/rrs_bist_cosim.sv: one input and one output vector)
abist [tclk d_rst_n d_start d_chk d_rdy d_q0 d_q1 d_q2 d_q3 d_q4 d_q5 d_q6 d_q7 d_q8 d_q9
+ d_q10 d_q11 d_q12 d_q13 d_q14 d_q15]
+ [d_tce d_twe d_ta0 d_ta1 d_ta2 d_ta3 d_td0 d_td1 d_margin d_done d_pass d_fail] bist
* delay 1 ns, above the 500 ps largest step: d_cosim then sends every output change the
* simulation makes within an accepted step straight out, 1 ns after it. With a delay shorter
* than a step it cuts the step back to the change instead, and when the solver then rejects
* the shortened step too, Icarus is asked to go back in time, which it cannot ("time reversal"
* at 1,088 ns in a checkerboard run with delay 100p, design note 88)
.model bist d_cosim simulation="ivlng" sim_args=["rrs_bist.vvp"] delay=1n

* out of the self-test at its domain's level with the macro's own 100 ps edges, each through
* 1 kOhm into the macro's test port (TMARGIN too: the self-test holds it high while it runs)
about [d_tce d_twe d_ta0 d_ta1 d_ta2 d_ta3 d_td0 d_td1 d_margin]
+ [btce btwe bta0 bta1 bta2 bta3 btd0 btd1 btmargin] brg_out
rtce btce tce 1k
rtwe btwe twe 1k
rta0 bta0 ta0 1k
rta1 bta1 ta1 1k
rta2 bta2 ta2 1k
rta3 bta3 ta3 1k
rtd0 btd0 td0 1k
rtd1 btd1 td1 1k
rtmargin btmargin tmargin 1k
* the result pins, for the checks only
aflags [d_done d_pass d_fail] [done pass fail] brg_out
.model brg_out dac_bridge out_low=0 out_high={vdd_bist} out_undef={vdd_bist/2}
+ t_rise=100p t_fall=100p

.control
set num_threads=1
option klu
* KLU pivots at 0.1 of the column's largest entry (design notes)
option pivrel=0.1
* XSPICE lowers trtol to 1 when an A device is present; 7, its default, is what the other macro
* benches run and were shown converged at
set xtrtol=7
option method=gear reltol=1e-3
* device bypass: a device whose voltages and current moved less than the Newton tolerances
* since its last evaluation keeps it (about a fifth of the run; make converge holds it, design notes)
option bypass=1
shell iverilog -g2012 -o rrs_bist.vvp $ROOT/rtl/rrs_bist_cosim.sv $ROOT/rtl/rrs_bist.sv
shell python3 -c "open('bist_clock.txt', 'w').write(chr(10).join(['0 0s'] + ['%.4fe-9 %ds' % (10 + (k // 2) * 8.5 + (k % 2) * 7, 1 - k % 2) for k in range(350)]) + chr(10))"
save v(sclk) v(tce) v(done) v(pass) v(fail) v(vdd)
* the run ends when DONE rises, or at once when FAIL does; 175 cycles bound it. At the stop
* ngspice prints its last solver message, the operating point's failed dynamic gmin stepping
* ("Too many iterations without convergence"): the run paused there, it did not fail.
stop when v(done) > 0.9
stop when v(fail) > 0.9
tran 50p 1497.5n 0 500p
rusage traniter tranpoints
let n = length(time)
echo "tran_points = $&n"
let vh = vecmax(v(vdd))/2
let tend = time[n-1]*1e9
echo "t_end_ns = $&tend"
* operations: CLK rises with TCE high; clock_rises: all of them
let ck = v(sclk) gt vh
let tc = v(tce) gt vh
let ops = 0
let cyc = 0
let i = 1
while i < n
  if (ck[i] > 0) & (ck[i-1] < 1)
    let cyc = cyc + 1
    if tc[i] > 0
      let ops = ops + 1
    end
  end
  let i = i + 1
end
echo "operations = $&ops"
echo "clock_rises = $&cyc"
let dn = v(done)[n-1] gt vh
let ps = v(pass)[n-1] gt vh
let fl = v(fail)[n-1] gt vh
* a pass counts only with every one of March C-'s 160 operations offered (10 a word)
let ok = dn * ps * (1 - fl) * (ops eq 160)
echo "done = $&dn"
echo "fail = $&fl"
echo "pass = $&ok"
.endc
.end
