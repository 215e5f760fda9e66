# Design notes

Each design failure met while building the macro, with its cause and its fix. Figures name the
run that made them (bench or dev deck, corner, schematic).

## Control (rrs_ctrl)

1. **A gate parameter named `ln` broke every instance.** ngspice reads `ln` in an expression as
   the natural-log function, so `l={ln}` failed to parse. Fix: the primitives' length
   parameters are named `lenn` and `lenp`.
2. **The precharge was off while idle.** PCHB was buffered from BUSYB instead of BUSY, so the
   lines floated low between accesses and RDY (which waits for RBL) never rose (dev deck
   benches/dev/ctrl.sp, tt). Fix: PCHB follows BUSY through two inverters.
3. **The start pulse did not set BUSY.** Three minimum inverters gave a pulse of about 60 ps, too
   short for the weak NAND latch driving about 20 fF (dev deck, tt: BUSY peaked at 0.34 V). Fix:
   the pulse comes from three delay stages (about 0.3 ns) and the set NAND is 1.26/2.52 um.
4. **The delay stage was ten times slower than its comment.** L 0.8 um devices into a 1 um2 gate
   load gave about 1 ns a stage, so GO came 3.9 ns after BUSY (dev deck, tt). Fix: the stage is
   0.84/0.25 p, 0.42/0.25 n into a 0.84/0.5 gate: 95 ps at tt, 145 ps at ss, 75 ps at ff
   (8-stage chain, standalone deck).
5. **A second wordline pulse after every write.** STOP was cleared when BUSY fell, while GO (BUSY
   delayed) was still high, so WLEN rose again during the restore (found by reading the logic
   against the dev deck's waveforms). Fix: STOP is cleared by GO, and GOB includes BUSY.
6. **The VGND-low detector would have run in retention.** Its enable was NOR(RETG, VLOW) taken as
   active low, so it drew its bias current whenever RETG was set. Fix: DEN = NOR(RETG, VLOW) is
   the active-high enable; the current sources' gates take DENB.
7. **The replica detector tripped late and slowly.** A NOR2 with 2/0.25 series PMOS and a 0.42/0.15
   NMOS switched near 0.45 V, where RBL has slowed, so WLEN fell 0.65 ns after RBL crossed VDD/2
   (dev deck, tt). Fix: 6/0.25 series PMOS and a 0.42/1 NMOS on RBL; the threshold cannot pass
   about VDD - |Vtp|, so the remaining delay is set by the buffers after it.
8. **WLEN rose over 3 ns.** The wordline drivers load WLEN with about 25 um of gate each (0.6 pF
   over 17 drivers), and the NOR3 drove it directly (macro, probe run, tt: WLEN 0.08 V to 1.06 V
   in 3 ns; access 8 ns). Fix: a two-stage buffer (6/12 then 24/48 um) after the NOR3; GCLK's
   driver doubled; LAT now opens two delay stages after SAE instead of four.

## Column (rrs_precharge_wd, rrs_sa, rrs_dout)

9. **The 4 x 4 um MIM bitline load broke the slow-bitline rule at ff.** 61 fF gave 0.52 mV/ps and
   a 200 mV split in 0.49 ns at ff (benches/dev/column.sp). Fix: 4.5 x 4.5 um, C_BL about 71 fF:
   0.25 to 0.44 mV/ps over the five corners.
10. **LAT to Q was 0.53 ns at ss.** The output latch's input shares charge with the sense
    amplifier's weak output inverter when LAT opens. Fix: SA output inverter 2/1 um, output latch
    pass gate 0.84/1.26 um and output inverter 3/1.5 um: 0.40 ns at ss, 0.26 ns at tt (column.sp).
11. **The write is limited hot, not cold.** The shortest wordline that flips the cell, by bisection
    in column.sp: tt 0.49, ss 0.47, ff 0.54, slow_n_fast_p 0.45, fast_n_slow_p 0.63 ns; the pass
    gate loses current hot. The control's minimum write width (eight delay stages) is checked
    against it at every corner by rw's write_flip_before_wl_fall_ns.

## Simulation

12. **A 10 ps step limit made the macro unsimulable in CI.** With `tran 10p` and no maximum step,
    ngspice kept the step at 10 ps: 4038 timepoints and 508 s for 40 ns of the macro (probe run,
    tt, KLU). With the maximum step at 500 ps the truncation-error control sets the step: 297
    timepoints and 48 s for the same 40 ns.

## Footer and noise-margin benches (rrs_footer, hsnm, rsnm)

13. **An operating point of the array lands on the metastable point.** Without nodesets all 256
    cells settle at mid-supply (ff, gmin 1e-12: VGND 796 mV, 7.2 uA). Fix: hsnm finds the
    retention VGND by continuation, a DC sweep of ACT from 0.6 V (footer still on) down to 0 in
    5 mV steps from checkerboard nodesets; 50 mV steps let VGND jump 0.25 V at ff and the solver
    restarted onto the metastable point. The bench fails if VGND ends above VDD/4.
14. **Without the clamp VGND reaches about 0.5 V hot.** Only the array's own junctions sink its
    leakage. Fix: a 1/1 um diode-connected NMOS bounds VGND at 0.25-0.30 V at every corner
    (hsnm nominal, gmin 1e-15: tt 251, ss 302, ff 266, slow_n_fast_p 300, fast_n_slow_p 251 mV).
15. **The default gmin is most of the standby at tt.** gmin 1e-12 gives the array and footer
    2.40 nA at tt against 0.049 nA at 1e-15, and lifts VGND by 40 mV; 1e-16 moves VGND by
    under 0.5 mV (hsnm deck, tt). The benches that measure leakage set 1e-15.
16. **ngspice's echo drops the spaces around '=' in any name holding "gnd".** Such a figure
    would not be read. Fix: figures are named vg_*.
17. **A subcircuit instance's m= is not applied under the kit's compatibility mode.** An
    rrs_bitcell with m=16 drew the current of one cell (standalone op, tt), so an array cannot be
    shortened to 16 instances with m=16; the benches keep 256 instances.

## Wordline drivers and flops (rrs_wldrv, rrs_dff, rrs_predec)

18. **The wordline fall took 300 ps at ss** through the NAND3 and the 14 um driver PMOS's gate
    (benches/dev/wldrv.sp). Fix: a separate wide pull-down on WL (12 um), first from a local
    inverter on WLEN, now from the control's KILL; it overpowers the driver PMOS about 6:1 for
    the short overlap.
19. **The flop's clock-to-Q was 0.39 ns at ss** with two local clock inverters. Fix: CK drives
    half of each transmission gate directly (benches/dev/dff.sp).
20. **Short transients gave leakage wrong by 1000 to 10000 times** (stack-node tails and
    trapezoidal ringing at large steps). Fix: the dev benches take leakage from a 20 us gear
    transient averaged over its last 5 us.

## Bench measurements

21. **A measure that found nothing was skipped silently.** Each figure was folded in with
    `let x = max(x, m)`; when a meas fails ngspice keeps no vector, the let fails, and the deck
    goes on, so a Q that never crosses, a missing SAE or KILLB edge or a cell that never flips
    left a passing figure (tests/test_bench_measures.py, stand-in macro of ideal sources). Fix:
    every measured vector is first set to a value that fails its row.
22. **Eight parallel macro runs ran out of memory.** Each ngspice run of the macro holds about
    2.8 GB (the kit's models and the expanded netlist), and eight of them on the 23 GB machine
    had the kernel kill one (rw at tt, exit code -9). Fix: the sign-off runs on seven cores
    (`signoff run -j 7`).

## Open: reads that leave Q unchanged

23. **Some reads leave Q at the previous word (rw, every corner; startup at tt, ss and
    slow_n_fast_p).** rw at tt: 48 wrong bits, all in three reads (word 6 of the checkerboard
    pass, word 12 in both passes), each returning the previous read's word; the access time is
    then not measured (printed as 1e9 ns). A waveform run of the first 360 ns of rw at tt (same
    deck and options) shows the read of word 6 correct up to the sense amplifier: the right
    wordline, KILL, SAE; LAT opens 0.64 ns after SAE but for only 0.22 ns, against 0.33 ns in
    the read before, and Q does not move. Cause, as far as that run shows: the LAT pulse (three
    delay stages between SAED1 and SAED2B) is too short for the output latch to flip into 20 fF
    before its feedback closes, and it varies with the simulator's step (reltol 2e-3, steps of
    up to 0.3 ns in that window). Fix, not yet applied or simulated: seven delay stages between
    SAED1 and SAED2B (about 0.65 ns at tt); DONE follows SAED2B, so the cycle grows by about
    0.35 ns. Until it is run, function_tt, function, access and startup stay on the pending list
    with these figures.
24. **The retention bench measured after the wake.** Its window ended at the start of the cycle
    after retention, but RET falls half a cycle earlier, so VGND was read after the footer had
    closed again (vg_ret_mv about 0 at every corner) and the standby average held the wake's
    charge (control branch 11 nA at tt). Fix: the window ends 1 ns before RET falls.
