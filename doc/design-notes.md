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

23. **Some reads left Q at the previous word (rw, every corner; startup at tt, ss and
    slow_n_fast_p), and the cause first given here was wrong.** rw at tt, reltol 2e-3 with
    steps of up to 500 ps: 48 wrong bits in three reads, each returning the previous read's
    word. A waveform run showed a short LAT pulse in the read of word 6, and this note blamed
    it. The review of the first cut (F1) ran the same accesses at several settings: with the
    trapezoidal rule and a step several times the sense amplifier's regeneration time, SL and
    SLB both fell between two time points 220 ps apart and the latch resolved against a
    450 mV split; at reltol 1e-3 with gear, or with trtol 1, or at a 20 ps maximum step, the
    same reads were right. The wrong reads were the integrator's, not the circuit's. Fix: every
    macro deck runs at reltol 1e-3 with gear and a bounded step, and `make converge` holds the
    benches' settings against reltol 1e-4 at half the step (note 25). The LAT pulse is a real
    runt at the cold corners all the same (review F3): see the read chain's notes.
24. **The retention bench measured after the wake.** Its window ended at the start of the cycle
    after retention, but RET falls half a cycle earlier, so VGND was read after the footer had
    closed again (vg_ret_mv about 0 at every corner) and the standby average held the wake's
    charge (control branch 11 nA at tt). Fix: the window ends 1 ns before RET falls.

## Converged and affordable benches

25. **The macro's figures need settings that resolve the latch, and the first choice of step
    bound cost more than it bought.** On the converge deck (two writes, four reads that toggle
    every bit) at tt, schematic, against a reference at reltol 1e-4 (5,161 time points, split
    514.8-516.2 mV, access 4.796 ns): gear at reltol 1e-3 with a 500 ps maximum step took 1,339
    time points (split 510.4-513.0 mV, access 4.819 ns), with 250 ps 1,492 (510.4-512.4 mV,
    4.818 ns); a bench-only source with a corner every 250 ps over each access and a 2 ns
    maximum step took 2,198 (513.0-515.0 mV, 4.812 ns), and with a corner every 1 ns, 1,488
    (510.8-512.2 mV, 4.805 ns). ngspice cuts the step to a tenth of the corners' spacing after
    every breakpoint and restarts at first order, so corners every 250 ps cost about four time
    points each. Fix: decks that are accesses end to end (rw, converge, walk, race) run gear at
    reltol 1e-3 with a 500 ps maximum step and no guard; decks with long idle stretches
    (retention, startup, margin) bound the step only inside accesses with a guard source
    cornered every 1 ns and let it grow elsewhere. `make converge` holds the setting against
    reltol 1e-4 at half the step, at tt and ss.
26. **rw's access figure was voided by measures on bits that did not move.** A read that
    returns the word Q already holds leaves those bits still, so their crossing measures found
    nothing and the sign-off voided every figure resting on them (review F7). Presetting a
    failing value did not help: the failed measure itself voids. Fix: the access is taken only
    on reads whose previous read returned the inverse word, so every bit must cross; rw's
    sequence makes every read but the first of each pass such a read, and a bit is measured only
    if it reads right after a right read of the inverse, so a wrong bit counts as an error and
    sets the access to 1 s without a failed measure (which would void the error count too). The
    checks now run in control-language loops over vectors of the reads' times and words (rw.sp
    from 6,215 generated lines to about 200).
27. **Retention was judged before the footer had acted** (review F6): after 200 us VGND was 24 mV
    at tt and 1-3 mV at the cold corners, against a settled 250-300 mV. The footer-and-array
    deck (benches/dev/footer.sp, gear, from VGND at VSS) at slow_n_fast_p, the slowest to settle:
    222 mV at 20 ms, 279 at 50, 298 at 100, 299.8 at 150 and 299.9 at 240 ms, in 65 time points.
    Fix: retention holds 150 ms with no clock edge (gear grows the step to milliseconds), prints
    the drift over the last fifth (the settling criterion is under 2 mV) and the time VGND comes
    within 2 mV of its end value, averages IDD over that last fifth, and takes leak_ratio against
    an idle hold of the same length with the footer switch on.
28. **hsnm's continuation failed on some samples at ff** (6 of 150 runs in the first stage's
    sign-off, DC sweep of ACT in 10 mV steps). Fix: the retention level comes from a gear
    transient of 240 ms after ACT falls, from the active operating point; it prints the drift
    over the last fifth. hsnm at ff, 30 samples, schematic: every run completed, VGND 266-281 mV,
    drift under 1 uV, hold SNM mean - 3 sigma 526.7 mV.
99. **A macro run spent four fifths of its time evaluating devices that had not moved** (cost;
    a deck of rw's first 137.5 ns, seven writes, tt, array extracted, one thread, ngspice's
    `rusage all`). Of 200.9 s of transient, 158.8 s was the device load, 20.0 s the KLU
    factorisation and 3.9 s the solve, for 9,304 Newton iterations on 17,979 equations; in an
    access fifteen of the sixteen rows and most of the periphery sit still. The earlier finding
    that `option bypass=1` changed nothing measurable (the tool notes, section ngspice) does not
    hold on these netlists with KLU: with it a device whose voltages moved less than reltol of their
    value plus vntol, and whose current less than reltol plus abstol, since its last evaluation
    keeps that evaluation. The same deck, two runs of each side by side with two other macro
    runs: 225.0 and 229.6 s of transient without it, 170.0 and 179.8 s with it (load 179.5 and
    181.9 against 125.3 and 133.1 s), 9,381 iterations against 9,304. No other setting helped:
    itl4 30 gave the same 9,304 iterations (no step ran out of iterations; the 24 % rejected
    time points are the truncation-error test's), newtrunc the same, gear of order 3 and 4
    2.6 % and 5.6 % more iterations. Fix: rw, the co-simulation, margin, the model's macro deck
    and the make-target decks (walk, race, cycle, read_wave, converge) run with device bypass.
    Not where leakage sets a figure: its current test is abstol, 1 pA a device, against a
    standby of 24 pA at ss. Retention at ss with bypass and abstol 1e-16 printed standby 0.02405
    against 0.02427 nA, leak_ratio 11.81 against 11.41 and VGND within 2 mV after 100.9 against
    78.3 ms, and startup at tt a VGND before the wake of 549.7 against 546.4 mV, so retention,
    startup, power, the SNM benches' VGND runs and the converge reference keep evaluating every
    device. ngspice's `option` between a `stop` and a `resume` did not change bypass (the run's
    iterations were those of a run with bypass throughout), so it cannot be kept to accesses.
    Held by `make converge`'s comparison and by rw at the five corners against the sign-off run
    of commit 3b0dc8d (signoff sim, array extracted): 0 wrong bits at each, the access within
    0.005 ns (0.11 %), the split within 1.1 mV, the untracked share and the margin split within
    0.15 points, the write width within 0.002 ns and RBL's extremes within 1.2 mV; rw took
    26.6-31.6 minutes a corner beside up to six other runs, against 32.1-35.8 in that run.
    With bypass, the co-simulation passed with its 160 operations (203,480 iterations against
    204,988; 69.3 minutes beside up to six other runs, against 72.3), the model's split error
    moved by at most 0.24 points (7.79-10.50 %), margin read 0 bits wrong (smallest split
    269.86 against 269.80 mV), and `make converge` stayed converged: access 3.3386 against
    3.3293 ns at tt and 5.0191 against 5.0108 at ss, the split within 1.6 and 2.3 mV. These
    runs' minutes are of a host slower than that of commit 3b0dc8d's sign-off: the seven-write
    deck without bypass took 24.4 ms an iteration beside five others, where rw at tt took
    22.9 in that sign-off and 17.8 in that of commit d391209.

## Active energy

29. **PCHB fell before WEN at the end of a write.** The control's comment said WEN falls two gates
   before PCHB; both came from BUSY through two stages, and WEN's 2/4 inverter drives 32 write-stack
   gates, so PCHB crossed half supply 188 ps before WEN (benches/power.sp, tt, schematic, first
   cut): the precharge met sixteen write stacks still on. Fix: PCHB = not NOR(WEN, BUSY), so it
   falls two gates after WEN; on the clock-gate dev deck (benches/dev/clkgate.sp, tt) PCHB now
   crosses half supply 323 ps after WEN, and the first precharge device turns on (PCHB 1.3 V)
   219 ps after the last write stack is off (WEN 0.45 V).
30. **The first data-clock gate sampled WE before the WE flop did.** Its latch closed on CLKB, one
   inverter after the pin, while the flops sample at GCLK and their own inverter, two gates
   later; a WE that rose between the two was taken as a write by the WE flop with no data clock,
   so the write would have stored the previous data (benches/dev/clkgate_setup.sp, tt: every WE
   rise from 40 ps after to 80 ps before the CLK edge), and a WE that fell 120 ps before the edge
   gave a 0.74 V runt on DCLK (benches/dev/clkgate.sp, tt). Fix: the latch is clocked like a flop
   (GCLK and a local inverter) behind the flop's own mux sizes, into a lighter node, and the AND
   takes GCLK, a delayed GCLK and the latch; the gate and the WE flop now switch together (between
   60 and 80 ps after the pin edge, rising WE), with no runt on either deck.
31. **The data clock comes late.** The gate's latch, its delay stage and a 4/8 driver on about
   210 fF put DCLK 0.53 ns after GCLK at half supply (benches/dev/clkgate_setup.sp case, tt:
   GCLK to GCLKD 223 ps, DCLKB to DCLK 232 ps; clkgate.sp gives 555 ps at edge 0), so the data
   flops' outputs settle about 0.5 ns later than before, close to WEN's rise. A chain of three
   minimum inverters in place of the delay stage and a 6/12 driver gained only 25 ps (505 ps) and
   was not kept. Not fixed yet: the way out is a faster enable path (the latch's inner node into a
   NOR-form gate, wider chain inverters) and a check, in the macro, that DQ settles before WEN.
32. **The active-current row is still missed.** After notes 29 and 30 the power bench gives
   7.68 uA, 14.76 pJ a write and 12.87 pJ a read against 8.8 pJ a cycle (benches/power.sp, tt,
   schematic; before: 7.81 uA, 14.79 and 13.34 pJ). The control branch alone takes 7.2 pJ a write
   and 6.7 pJ a read, the wordline branch 3.1 and 2.8 pJ, the columns 4.0 and 3.1 pJ; the
   wordline-end network, WLEN, the bitline load and the read chain are the remaining levers.

## Layout

The core is drawn by `make layout` (layout/*.tcl, Magic in batch, devices from the kit's
generators) and signed off by `signoff run signoff/core.toml` (DRC in KLayout and Magic, LVS,
one row a block on its extracted netlist). The tile is 7.14 x 3.59 um (25.6 um2 at pitch; the
sign-off's rrs_bitcell.area_um2 of 29.2 um2 is the bounding box, which holds the n-well's
0.18 um overhang shared with the neighbours). The kit ships no single-port 6T special-rule cell
here; its dual-port OpenRAM cell, sky130_fd_bd_sram__openram_dp_cell (libs.ref
sky130_sram_macros), is 3.12 x 1.975 um, 6.16 um2. Ours is about four times that: logic rules,
and 2 um pass gates and 1 um pull-ups.

33. **Every device landed on the origin.** The kit's mos_draw starts by setting the box to
    0 0 0 0, so placing the box first did nothing and the six devices were drawn on top of each
    other (Magic DRC: 22 errors of overlapping diffusion and poly). Fix: each device is drawn at
    the origin, moved to a holding area 100 um off, and all are brought home together
    (layout/common.tcl, dev and place_devices).
34. **A rerun painted over the last run's cell.** `load` read the rrs_bitcell.mag left in the
    working folder, so the second run held two copies at different places (87 DRC errors).
    Fix: each script deletes its .mag before it starts (proc fresh).
35. **The pass gate and the pull-down cannot share the Q diffusion.** With the bottoms (or the
    centres) of the 0.42 um and 0.64 um diffusions aligned, the pass gate's 0.13 um poly end
    meets the taller pull-down diffusion (poly.4). Fix: two diffusions 0.27 um apart, joined on
    li; the pull-downs share their VGND contact and the pull-ups their VDD contact. It costs
    0.56 um of width a side.
36. **Contacts on the shared edges clashed with the mirrored row's.** Tap contacts and mcons
    drawn 0.04 um from the VSS edge sat 0.08 um from their mirror images (licon.2, mcon.2).
    Fix: every cut is at least 0.10 um from an edge that a mirrored row shares. For the same
    reason no cut straddles a tile edge: Magic cuts contacts cell by cell.
37. **The pass-gate poly contacts were 0.19 um from the p-tap** (licon.9 + psdm.5a asks 0.235).
    Fix: the p-tap runs only over the middle 2.4 um of the tile.
38. **Poly notches between the gate contacts' pads and the gates' poly ends** (poly.2, 0.06 um
    gaps). Fix: the pads reach the poly ends.
39. **The array's VGND was sixteen nets** (LVS: port VGND lacked 480 source/drains; one net a
    column). The straps ran on metal2 down each column with nothing across. Fix: a metal3 VGND
    rail across every tile with a via2 on the strap, so VGND is a mesh; the footer's bus can
    land on any column.
40. **The replica cell's li over its second pass gate sat 0.09 um from the poly contact pad**
    (li.3). Fix: the link runs 0.08 um higher in the row.
41. **Footer metal1 ended flush with its cuts** (met1.4 on the ACT strap's mcons, via.5a on the
    clamp's vias). Fix: 0.03 um more metal1 at those ends.
42. **benches/core/array.sp lost its first two figures.** Each `ac` makes a new plot, and a
    vector computed in the previous plot is out of scope after it. Fix: each figure is printed
    right after its own analysis.
43. **Magic gives the n-tap's area to one nfet's source.** In the replica cell, where QB, both
    ends of the second pass gate and the n-tap are all VDD, the extracted second pass gate has
    as = 2.79 um2 and ps = 19.6 um: the tap's area counted as an n+ junction to the substrate.
    It adds a few fF on VDD and femtoamps of leakage; left as extracted.
44. **The edge column's lines differ** (benches/core/array.sp, tt, extracted): BL0 14.0 fF,
    BLB0 17.4 fF. BLB sits 0.30 um from the next column's BL on metal2; BL0 has no neighbour at
    the array's edge. Inner columns see both. Open: a dummy strap beyond column 0 would even it.

With the array listed as a drawn cell in a copy of the models configuration, `signoff sim`
drops the deck's included cells/rrs_array.sp and simulates the extracted array: the array deck
then gives BL0 14.0 fF and WL0 106 fF at tt, where the leaves alone (extracted cells inside the
schematic array with its 8 fF and 10 fF estimates) give 22.2 fF and 116 fF, counting the wires
twice.

## Replica and wordline end

Runs: benches/dev/readslice.sp (read path slice: control, nine flops, predecoder, group gates,
seventeen wordline drivers, replica column, footer, two whole columns; gear, reltol 1e-3) at the
five corners, schematic; benches/dev/wldrv.sp and benches/dev/predec.sp at tt; a DC sweep and a
ramp test of the detector alone (build only).

45. **The inverter detector swung slowly when it drove the wordline end itself.** With TRIPR on
   the gates of KILLB and of ENDN (20-45 fF), TRIPR took 0.4-0.5 ns from 10 % to 90 % at tt, and
   RBL had fallen to 0.37-0.5 V before TRIPR crossed half supply (readslice, tt). Near its
   threshold both sides of an inverter on RBL are barely on, and a 0.25 um PMOS more so. Fix:
   the first inverter (PMOS 1.6/0.15 behind a 3.2/0.25 header enabled only in reads) drives only
   a small inverter, with a feedback pull-up that completes the swing; a second inverter drives
   KILLB and ENDN, which fall together.
46. **ENDN to GB took 0.12 ns at tt.** The group gate's 12/0.25 pull-up lifted GB (header gate
   and four 6-8 um row pull-downs, about 0.13 pF) slowly, and the split grew by about 40 mV
   meanwhile (readslice, tt). Fix: 16/0.15 pull-up (it only has VDD across it while its own group
   runs an access, so the short length costs no standby current); row pull-down 8 um. Trip to
   WL under 10 % went from 395 to 205 ps at tt.
47. **A narrow segment switch made the detector wait.** With the replica's load moved to the far
   segment, RBLN fell ahead of RBLF and then stalled near 0.7 V: the 2/0.15 n, 4/0.25 p gate is
   a few kOhm near mid-supply against about 60 fF (readslice, tt: margin split 74 % of normal).
   Fix: 8/0.15 n and 12/0.25 p; margin 62.5 % of normal at the same load.
48. **The margin split has a floor.** The wordline's end and the detector's delay do not shrink
   in margin mode, so with 6 or 12 driving cells the margin split stayed at 200-215 mV at tt
   whatever the near segment held (readslice, tt: 325 mV normal and 68 %, 272 mV and 74 %).
   Fix: every replica cell on the near segment and driving (k = 16), the MIM load all on the far
   segment (5.3 x 5.3 um): 272 mV normal, 180 mV in margin mode, 66 % at tt.
49. **The replica wordline carried ten dummy gates too many.** The dummies in rrs_rpch made up
   for ten cells that did not drive; with all sixteen driving, RWL had 42 pass-gate loads against
   a wordline's 32, so RWL rose later than WL and the split was 308 mV at tt. Fix: dummies removed
   (272 mV at tt).
50. **A split near 200 mV at tt does not meet the untracked and margin rows together.** About
   70 mV builds after KILLB falls at tt: about 40 mV while ENDN, GB and WL fall (KILLB to WL under
   10 % is 177 ps at tt, 228 ps at ss), and about 40 mV as WL falls, when the '0'-side pass gate
   (0.42/2) gives up its channel charge to the bitline (seen as a 45 mV step on BLB in 100 ps
   while BL moves 2 mV; readslice, tt). Under 30 % needs a split of about 240 mV or more, and
   margin mode's floor (note 48) needs about 260 mV. Chosen: 272 mV at tt, 248-307 mV over the five
   corners, untracked 24-27 %, margin 61-70 % (slow n fast p 69.9 %). Not fixed: ss is 306 mV,
   6 mV over the 300 mV aim (inside the 400 mV limit).
51. **Margin mode drives RBL below ground.** Sixteen pass gates' channel charge and overlap couple
   RWL's fall into the near segment's 35 fF: RBLN reaches -0.61 V at tt in margin mode (-0.19 V in
   normal reads; readslice and ctrl, tt), where the junctions of the replica cells clamp it. Not
   fixed: a test-mode hazard to check in layout (substrate injection beside the array).
52. **The sense amplifier reads the wrong way at the slow corners with splits under about 300 mV.**
   At slow n fast p both columns resolved against a 257 mV split in a normal read and against
   180-216 mV in margin mode; at ss one margin read resolved against 206 mV (readslice, sense
   amplifier output 0.3 ns after SAE). The latch node on the high side (SL, 1.66 V) falls faster
   than the low side (SLB, 1.44 V) while SAE rises through 0.7-1.0 V, with the tail node floating
   at 0.89 V before SAE, and SAE takes about 0.47 ns from 10 % to 90 % (readslice, tt), so the
   tail turns on while the isolation devices still join the latch to the bitlines. In the
   macro at ss (benches/dev/macro_split.sp) the margin-mode read (split 204-206 mV) left all
   sixteen outputs at the previous word, while the normal reads (304-306 mV) were right. In the
   macro at slow n fast p (split 256 mV) 0xAAAA read after 0x5555 returned 0x0000: the rising
   outputs stayed low, as in the first stage at 512 mV (review F7). Not
   fixed here: rrs_sa and the SAE and LAT drivers belong to the read chain; the first stage's 128
   wrong bits at the cold corners (review F7) may be this too.

## Read chain

53. **LAT was a runt on its real load, and the cold corners lost every rising output.** The 2/4 um
   LAT inverter after a 0.84 um NAND, on 16 output latches and 15 fF of wire, peaked at 1.05 V of
   1.62 with a 0.36 ns pulse (benches/dev/sense_latch.sp, ss, first cut). A rising bit needs the
   local LATB to fall, both to open the pass gate's PMOS and to cut the feedback NMOS that holds X
   low; at 1.05 V neither happened, so the 8 rising bits of the read stayed low while the falling
   ones, carried by the pass NMOS, fell. Fix: a 3/3 um NAND into a 6/16 um LAT inverter and a
   0.84 um NMOS in the latch's local inverter: LAT swings rail to rail (peak at least VDD) with a
   pulse of 0.71 ns at ss and 0.39 ns at ff, and all 16 bits toggle right at every corner
   (sense_latch.sp, five corners).
54. **SAE rose 0.86 ns after the replica wordline fell at ss.** Five stages (RWLB, NAND3, NOR2 with
   3.36 um series PMOS, two inverters) and an 8 um driver on about 0.25 pF of sense amplifier
   gates (sense_latch.sp, ss: 0.32 ns in the driver alone). Fix: SAE = NAND3(RWLB, STOP, RB)
   into one 8/24 um inverter, RB = read and BUSY combined ahead of time: 0.46 ns.
55. **A NOR3 with RWL as its input was slower, not faster.** SAEN = NOR3(RWL, STOPB, RBB) saved the
   RWLB inverter but its three 4 um series PMOS, and STOPB trailing STOP by 0.24 ns through a
   minimum inverter, put SAEN 0.50 ns after RWL's fall at ss, against 0.38 ns for the NAND3 and
   NOR2 it replaced (sense_latch.sp, ss). Fix: the NAND form of note 54, whose series devices are
   NMOS.
56. **LAT opened 0.38 ns after DOUT had resolved.** A delay stage between SAE and the pulse's rise
   waited more than the sense amplifier needs (DOUT 0.15 ns after SAE with 80 mV at ss). Fix: LAT
   starts from SAE's driver input through a minimum inverter: 0.46 ns after SAE at ss, still
   0.30 ns after DOUT with an 80 mV split (sense_latch.sp with spl 0.08, ss).
57. **GO waited 0.8 ns longer than the address.** Four delay stages after BUSY put WLEN 1.2 ns
   after the last predecode line had settled at ss (readchain_macro.sp, ss, first run). Fix: two
   stages, a stronger BUSY set NAND (5 um PMOS) and a 1.68 um GO NAND stack: WLEN now 0.6 ns after
   the predecoders, no other wordline above 16 mV.
58. **The slice's first read was refused at slow_n_fast_p.** The operating point leaves BUSY at
   0.79 V and RBL at 0.29 V; the sequencer falls idle and RDY rises only about 10 ns later, so a
   CLK edge at 2 ns was dropped by the clock gate (sense_latch.sp, slow_n_fast_p). Fix in the
   bench: the first edge at 12 ns; the macro benches start at 10 ns, after the same settling.
59. **A read sampled past the end of the transient kept an old value.** readchain_macro.sp sampled
   the last read at 159.7 ns of a 159 ns run: the meas failed, kept the previous bit's value and
   counted 16 wrong bits (ss). Fix: the run ends at 160 ns, every read is sampled 0.3 ns before its
   cycle ends, and each sample is first set to the failing level, so a missed sample counts.
60. **The macro deck's first write was refused at slow_n_fast_p.** Word 0 read back with 8 wrong
   bits in both of its reads, every other word right (readchain_macro.sp, slow_n_fast_p). A
   40 ns diagnostic run of the same deck showed the cause: the operating point leaves BUSY at
   0.74 V and every cell at 0.68 V, the sequencer runs one access of its own (WL15 and WEN high
   until 12 ns) and RDY rises only at about 14 ns, so the CLK edge at 10 ns was dropped and
   word 0 was never written. Delaying every input by 15 ns moved the fault with it: BUSY stays at
   mid-supply until an input moves, CE's rise sets off that access, and RDY rose again just after
   the first edge (diagnostic run, 45 ns). Fix in the deck: CE rises at 2.5 ns and every other
   input waits 15 ns (PWL td). The locked benches also put their first edge 7.5 ns after CE's
   rise.

## Integration

61. **Seven digits of a vector's value are 100 ns at 300 ms.** ngspice substitutes `$&t` with
    seven significant digits, so the retention deck's reads, 300 ms into the run, were sampled
    at 0.3000010 s, past the end of the run (retention, tt, schematic: every Q measure out of
    interval). Fix: the loops take the sample times as text (`foreach te 300000324.7000n ...`).
62. **The drawn array's coupling capacitance nearly doubled the cost of an access.** Magic's
    extraction of rrs_array holds 4,481 capacitors, 2,798 of them between two signal nets (960
    between neighbouring cells' nodes), which fill the sparse matrix: the converge deck at tt
    took 11.5 minutes with them, 6.4 with each coupling grounded at both its nets, and 6.3 with
    the schematic array (one run each, nothing else running). The split moved from 282-291 mV
    (coupled) to 264-275 mV (grounded), the access from 4.514 to 4.499 ns. Fix: the macro's
    configuration simulates the extraction with its coupling grounded (tools/ground_coupling.py,
    `make extract`); every net keeps its capacitance, and the lost coupling is within the split
    row's margin. The drawn array's own rows in signoff/core.toml keep the coupled extraction.
63. **The first access was refused at slow_n_fast_p.** From the operating point the sequencer
    can sit half set (BUSY 0.74 V); CE's first rise lets it finish an access of its own, and RDY
    rises about 12 ns later, after the benches' first CLK edge at 10 ns, so word 0 was never
    written (read chain's macro deck, slow_n_fast_p, schematic). The control behaves as
    designed: a user waits for RDY. Fix: the benches' first edge comes at 40 ns.
64. **A run beside the sign-off was killed for memory.** With seven macro runs of about 2.7 GB
    each under `signoff run -j 7`, a layout sign-off started beside it took the machine past its
    23 GB, and the kernel killed rw's five runs. Fix: nothing else runs beside the sign-off;
    .ci/run signs off the drawn core after the macro.
65. **A lone gate kept a net alive for the bench.** KILLB, a copy of ENDN's NOR driving nothing,
    stayed in the control only because the split's tracked part was measured at its fall.
    Fix: the tracked part is taken at ENDN's own fall, and the gate is gone.
66. **The layout fault read as a crash.** `make layout` also extracted the array through the
    sign-off's match, which fails on purpose in the planted layout fault, so the fault's build
    failed before LVS could catch it. Fix: the extraction is `make extract`, outside the
    fault's build.

67. **The active current is still over its row after three attempts** (power, tt, the row's
    limit 5 uA). First cut: 7.83 uA (14.4 pJ a write cycle, 13.2 a read; unconverged settings).
    Second, PCHB after WEN and the data flops clocked in writes only: 7.68 uA (14.76 and
    12.87 pJ; note 32). Third, the wordline ended per predecode group with no fighting
    pull-down, and the read chain rebuilt: 6.76 uA (13.25 and 11.08 pJ; the sign-off run of this
    stage, array extracted). By branch, a cycle: control and flops 5.65 pJ, columns 3.66,
    wordlines 2.18, replica 0.52, array 0.16. Open: the control branch (its delay chains switch
    in every access, the minimum-write-width chain in reads too), the bitlines' MIM load on
    writes and the data flops' internal nodes are the levers left; the row stays on the pending
    list with this figure.
68. **Retention loses data at fast_n_slow_p** (retention, the sign-off run of this stage, array
    extracted): 148 wrong bits; VGND 538 mV at the end of the hold, reached within 1.6 ms; the
    array branch draws 422 nA in retention against 6.2 nA in the idle hold with the footer on
    (leak_ratio 0.015). The footer-and-array deck and hsnm at that corner put VGND at 254-270 mV
    with the same cells and clamp, and the other four corners settle at 253-326 mV with no wrong
    bit, so something in the macro drives VGND or the cells that those decks leave out. Not
    found yet. A waveform run of the same deck with both holds shortened to 5 ms (fast_n_slow_p,
    array extracted, a diagnostic copy not kept) read every word back: VGND settled at 254 mV
    within 0.6 ms and stayed there, the array drew 1.45 nA, the wordlines stayed under 5 nV and
    the group supplies VG at 0.48 V. So the loss needs the long holds: a slow drift over tens of
    milliseconds, or the integrator's millisecond steps there, are what to look at next (the
    150 ms deck with the same nodes saved, and at a 200 us maximum step). The rows retention and
    vgnd_ceiling stand on the pending list with these figures.

## Self-test logic (rrs_bist)

69. **The interface's port `checker` is a keyword.** IEEE 1800-2009 made `checker` reserved,
    so Icarus (-g2012) and Verilator rejected the module at its port list. Fix: rtl/rrs_bist.sv
    sits between `` `begin_keywords "1800-2005" `` and `` `end_keywords ``, which keeps the
    port's name; a 2012 source that instantiates it writes `.\checker (...)`, as the benches do.
    Icarus, Verilator (lint) and yosys's read_slang all read it.
70. **The bench tripped its own hold check at every case but the first.** It asserted rst_n on a
    rising CLK edge, and the reset cleared TWE and TA inside the port's 1.0 ns hold window
    (tb/rrs_bist_tb.sv, 13 failed checks). Fix: the bench asserts reset 3.1 ns after a rising
    edge; the self-test's own launches sit half a cycle from the capture edge.
71. **Setup slack -1.744 ns at the slow corner** (flow/run.py, ss_n40C_1v60 library, 5% derate,
    routed), in the self-test's first cut, which compared Q and decided on RDY at the first
    falling edge at which RDY was high. RDY returns 6.33 ns after CLK at tt (power bench,
    t_rdy_read_ns, the sign-off run of this stage), 1.17 ns before that edge; the compare of Q
    (XOR, a 16-input OR, the sticky OR) and RDY's enable of 24 flops need about 2.8 ns in that
    library. The same window is a metastability hazard on silicon: RDY's return (estimated at
    4.8 ns at ff and 9.8 ns at ss from the access times; not measured there) crosses the falling
    edge at some corner. Fix: Q and RDY are sampled at the rising edge, one clock period after a
    read's capture (17 flops); the self-test launches an operation at every falling edge, checks
    that RDY was high at the edge that took it, and compares each read one edge later, so the
    clock period (15 ns, at which rw runs back to back at every corner) must cover the access
    and RDY's return, and an edge that finds RDY low is flagged as a failure. Routed: 0
    violations, setup slack 0.696 ns (slow) and 2.001 ns (fast), hold slack 0.139 ns (fast),
    218 cells (flow/run.py).

## Error model

72. **The model bench could not import the model.** benches/model.py put the project's root on
    the import path and imported `model.rrs_model`, but Python runs a script with its own folder
    first on the path, so `model` was the bench itself (signoff sim model, tt: ImportError, a
    partially initialised module). Fix: the bench and its tests put model/ itself on the path
    and import rrs_model.
73. **A threshold shift was not undone.** The row and SA runs move one device's delvto with
    `alter` and put it back; the saved value was a vector made by `let`, which belongs to the
    plot that was current, so after the next `op` it no longer existed and the restore failed
    (row run, tt: "no such vector base"), leaving the pass gate 10 mV slow for the pull-down's
    run. Fix: the value is kept in a `set` variable, which outlives plots.
74. **The SA's .noise at SAE half supply read 101 mV.** With SAE at 0.9 V the isolation devices
    are nearly off, so the gain from BL to the latch nodes was 0.006 and the input-referred
    noise, integrated to 10 GHz where the bitline's own pole has cut the input, was meaningless
    (noise run, tt; 109 mV from inoise_total, 101 mV from the output over the gain). Fix: the
    operating point is the SA tracking its bitlines (SAE low), the moment before SAE samples
    them; the output noise on SL - SLB over 1 MHz to 100 GHz over the low-frequency gain (1.0)
    gives 0.83 mV at tt, near kT/C of the latch nodes and the column.
75. **The capacitance run held the drawn array through five operating points.** C_BL and C_RBL
    were taken in one deck with the whole extracted array, and each RBL point solved the array
    again: 43 s and 2.2 GB for three points (tt). Fix: the array's run gives C_BL alone at one
    point; C_RBL comes from the replica column and the control without the array.
76. **A warning was read as a failed run.** The bench's error pattern matched any "failed", and
    ngspice's operating point of the read-path run at ss and ff prints "Dynamic gmin stepping
    failed" before it converges by another route (the run's figures were all there). Fix: the
    pattern matches "Error" lines and a measure's own "meas ... failed!" line, which ngspice
    prints with every measure that finds nothing.
77. **The read cell of the path run held no state at ss.** Its sixteen cells were set by
    `.nodeset`; at ss the operating point fell back from gmin stepping and lost the hints, so
    column 0's cell drew 0.7 nA instead of about 20 uA, the tracked charge read 0 and the
    untracked time 740 ps (model, ss: a model split of 410 mV against the macro's 278 mV, a
    47 % error that was the bench's, not the model's). Fix: the path run holds the states by
    `.ic` through its operating point, and the bench fails when the read cell's charge or its
    current at the trip is not that of a read (under half the row run's current).
78. **The cell's current spread read 322 % at slow_n_fast_p.** The row run set its cells by
    `.nodeset` and took the read current and the two threshold sensitivities from separate
    operating points; at slow_n_fast_p one of them settled with the read cell flipped, so the
    shifted current was near zero and the spread absurd (model, slow_n_fast_p: p_fail_macro 1).
    Fix: the row run is a slow transient from `.ic` states (RBL ramped over 400 ns, BL0 over
    100 ns, each threshold shift a 5 ns run of its own), so every figure is taken from a cell
    that holds its state.

## Self-test co-simulation (bench bist)

79. **The Verilog never reached d_cosim.** In a `.control` line ngspice reads `;` as the start
    of a comment, takes `>` as its own output redirection and drops backslashes, so a
    `shell rm ...; iverilog ...` line ran only its first command and d_cosim found no compiled
    model ("Unable to open input file"; its outputs then sit at 0, so the run fails rather than
    passes). Fix: one command a `shell` line; the clock's edge list is written by a Python line
    that opens its own file and joins with chr(10). Compiling there works because d_cosim loads
    the model when the transient starts, after the `.control` lines before it.
80. **The stand-in's `checker` port did not parse.** `checker` is a keyword from IEEE 1800-2009
    on, and iverilog -g2012 rejected the port name. Fix: the wrapper connects it by its escaped
    name (`.\checker (...)`), which is the same identifier under either set of keywords; the
    self-test's own source declares the 1800-2005 keywords.
81. **XSPICE doubled the cost of an access.** Any A device makes ngspice lower trtol from 7 to 1
    ("Reducing trtol to 1 for xspice 'A' devices"). The stand-in deck (ten operations, two idle
    cycles, tt, array extracted) took 5,355 time points and 11 min 44 s at trtol 1 against 2,433
    and 6 min 32 s with `set xtrtol=7`, the value every other macro bench runs at and was shown
    converged at (gear, reltol 1e-3); both passed. Fix: `set xtrtol=7` in the deck.
82. **The self-test's falling edge cost as much as the access's first nanosecond.** CLK from a
    PWL source, the self-test's clock taken back through an adc_bridge, and its outputs 100 ps
    after that: the edges of CLK, of the bridge's event and of the test inputs' ramps fell at
    unrelated times, and each breakpoint restarted the step at a fraction of a picosecond
    (about 37 time points from each falling edge to the next rise). Fix: the tester's clock is a
    digital edge list (d_source) that the self-test takes directly; the macro's CLK is the same
    clock through a 100 ps buffer and a dac_bridge, so its falling ramp and the test inputs'
    ramps (self-test clock to output 100 ps) start and end together. With the cycle cut from
    11.5 to 8.5 ns (RDY rises about 6 ns after CLK at tt) and the first edge moved from 40 to
    10 ns (the self-test's reset cycles overlap the macro's settling), the stand-in deck took
    2,114 time points against 2,433, and 14,119 Newton iterations against 15,523. The whole
    March C- run at these settings (the bist deck with the self-test's source of commit 19fdc2b
    of its own branch, tt, array extracted, beside two to five other macro runs): pass, 160
    operations in 165 cycles, 29,243 time points (11,753 more rejected), 195,329 Newton
    iterations, 68 minutes; 24.6 s a cycle.

## Retention step and the read waveform

83. **Retention's lost bits at fast_n_slow_p were the solver's, not the cells'** (note 68). A
    copy of retention with the cells, the wordlines, ACT, CLMP and RBL written out
    (fast_n_slow_p, array extracted, 2 ms largest step) shows VGND settled at 254 mV 1.5 ms into
    the hold, every cell holding; then one step of 13 us after a step of 632 us put VGND at
    541 mV and both nodes of the written cells at 0.93 V (Q and QB equal, the cell's metastable
    point), with ACT, CLMP, the wordlines and the bitlines unmoved, and they stayed there for
    the remaining 148 ms. Gear at steps that long damps the cells' regenerative mode instead of
    growing it, so a Newton solution that lands on the metastable point is kept. Fix: the holds'
    largest step is 100 us (tools/gen_benches.py, HOLD_TMAX). At fast_n_slow_p the deck then
    reads every word back, VGND 254.34 mV, standby 11.33 nA, leak_ratio 3.78 (10,362 time
    points); at a 50 us step 254.34 mV, 11.33 nA, 3.79, no wrong bit (13,374 time points):
    converged.
84. **The read waveform** (read_wave, tt, array extracted; doc/ds_read.png), the first of a
    whole read looked at since the repairs: the edge at 100 ns, WL15 and RWL high from 101.2 to
    102.4 ns, SAE at 103.0 ns, Q at 103.6 ns, RDY low from 101.0 to 106.3 ns. Two things that
    no row measures: RBL, coupled by the sixteen replica pass gates, rises to 1.93 V as RWL
    rises and falls to -0.17 V as RWL falls, and stays there until precharge at 104.5 ns (no
    junction conducts at that level); and ENDN takes 3 ns to rise again after RBL is restored
    (104.5 to 107.5 ns), so RDY rises while ENDN is still at about 1.1 V. An edge taken right at
    RDY would start the next wordline through a half-restored ENDN. The benches' cycles (15 ns;
    8.5 ns in the self-test's co-simulation) leave ENDN restored; a faster ENDN pull-up, or RDY
    gated on ENDN, is the fix at the right depth and is not made yet.
85. **The race bench fails at the converged settings** (make race, tools/race.toml, array
    extracted): 16 wrong bits at tt, 40 at ss and 16 at fast_n_slow_p, and two wordlines above
    half supply at once at ss and fast_n_slow_p (rows race and one_wordline unmet). Its first
    runs were at the first stage's settings, which did not resolve the sense amplifiers, so this
    is the first trustworthy reading of reviews R4 and R5. The deck counts wrong bits over all
    its checks and does not print which race they come from; a copy that wrote the clock, RET,
    RDY, ACT, VGND, the wordlines and two outputs out (tt) was ended by the machine's memory
    running out before it finished, so the cause is not found. The macro's function rows (rw,
    startup, retention, the co-simulation) clock it only while RDY is high and change RET only
    while it is idle; the races are edges that a user of the macro is told not to make, which
    the RET arbiter and the RDY clock gate were meant to absorb. Open (signoff/pending,
    race.make_target); the next step is that copy's run, one race at a time.
86. **The race bench's wrong word was a data hold of 0.72 ns, and its two wordlines a clock gate
    that shut late** (reviews R4, R5). A copy of race.sp that wrote the clock gate, BUSY, RDY,
    GCLK, DCLK, the flops' outputs and the wordlines out (tt, array extracted, commit 39b94bc's
    netlists) read every race read as the new word or the old one, never a mix; the 16 wrong
    bits were word 4, the write with a second CLK edge 1 ns after its own (CLK high 0.5 ns) and
    A and D moved to another word 0.3 ns after the edge. GCLK rose 0.19 ns after CLK and the
    address flops took word 4, but DCLK, which waited for its write latch through a delay stage,
    rose 0.72 ns after CLK and only to 1.25 V, after D had moved: word 4 was written with the
    moved data. The second edge was refused at tt by a few tens of picoseconds: the gate's latch
    took RDY, which falls about 0.9 ns after an accepted edge. The block deck
    benches/dev/hold_edge.sp (the control and the 23 flops with their loads) shows, with that
    control, GCLK pulsing again at the 1 ns second edge at ss and fast_n_slow_p (1.56 and
    1.59 V), which is the two wordlines of those corners, and D taken wrong when moved 0.15,
    0.3 or 0.45 ns after the edge. Fix in rrs_ctrl: the gate's latch takes GEN = RDY and not
    BUSY (a NOR of RDYNB and BUSY), so it shuts four gates after an accepted edge; DCLK = GCLK and
    WEL in one NAND and a 8/24 um driver, 0.36, 0.54 and 0.47 ns after CLK at tt, ss and
    fast_n_slow_p. hold_edge then takes every flop right and refuses every second edge and
    runt at the three corners (GCLK under 15 mV there); D moved 0.15 ns after the edge is still
    taken as the moved value, so D's hold lies between 0.15 and 0.3 ns, and the address's is
    under 0.15 ns. benches/dev/clkgate.sp (WE moved 400 to 60 ps before the edge) gives no
    DCLK runt and no wrong data flop with the new gate at tt and ss. make race with the new
    control (with note 87's ENDN sizes too; converged, array extracted): no wrong bit and one
    wordline at a time at tt, ss and fast_n_slow_p (11,792, 11,921 and 11,090 time points;
    28 minutes for the three side by side). Note 85's open item is closed by this.
87. **ENDN's slow rise** (note 84) is mended: its NOR's series PMOS are 10 um (from 3) and the
    STOP latch's NAND 2/2.5 um (from minimum), as STOP now drives the wider PMOS. In
    hold_edge (writes), ENDN reaches 94 % of VDD 5.5 ns after CLK at tt, as RDY rises (7.4 ns
    with the former sizes, 1.6 ns after RDY), and 8.3 ns after CLK at ss, before RDY (11.2 ns
    with the former sizes); RDY itself rises 0.3 ns sooner at tt and 0.5 ns at ss, and a
    write's ENDN falls 0.2 ns sooner (2.3 ns after CLK at tt). In a read (read_wave, tt, array
    extracted) ENDN now rises from 105.1 to 106.0 ns and reaches 94 % of VDD 0.05 ns before RDY
    rises (6.0 ns after the edge); the access is 3.35 ns and the split 272-284 mV. The sooner
    write end costs write margin where it was least: rw at ff (array extracted) gives the
    written nodes crossing 0.216 ns before the wordline falls (0.32 ns in the sign-off run of
    commit 5cabc41; row write_width at least 0.1), with no wrong bit, access 2.61 ns and the
    split 303-319 mV. In the sign-off run of commit f55785a the active current is 6.89 uA at
    tt (6.76 before these repairs): the 8/24 um DCLK driver, the 10 um ENDN pull-up and the
    larger STOP gate cost 0.25 pJ a cycle in the control.
88. **The checkerboard co-simulation stopped on a time reversal in Icarus** (make
    bist-checkerboard, tt, array extracted, commit 39b94bc's netlists, d_cosim delay 100 ps):
    the self-test ran all 160 operations and ended with DONE and PASS, but at 1,088 ns, a
    falling edge of the tester's clock, ngspice printed "XSPICE time is behind vtime" (XSPICE
    1.08798 us, Icarus 1.088 us) and Icarus's "time reversal", so the run has no value. d_cosim
    cannot take a step back in the HDL simulator: when the simulation changes an output more
    than its delay before the accepted time point, d_cosim cuts the step back to just after the
    change (ngspice's src/xspice/icm/digital/d_cosim/cfunc.mod, advance()), and if the solver
    then rejects that shortened step as well and retries a smaller one, the next accepted time
    is behind the HDL's. Fix: delay 1 ns, longer than the deck's 500 ps largest step, so every
    change is sent out directly 1 ns later and no step is cut back; the macro's CLK pin follows
    the tester's clock by the same 1 ns, so the test inputs still have the 1.5 ns low phase as
    setup, and the self-test samples RDY 1 ns before the macro's edge (RDY is high about 6 ns
    after it at tt). The solid run of the last CI (delay 100 ps) did not meet a rejected cut
    step; nothing in the deck made that certain.

## Review of the corners and the core (D1-D7)

89. **The footer's read bounce was met on a bench that loaded six replica cells** (D1). The
    footer deck and rsnm's read-state VGND typed a count of six driving replica cells into the
    deck; the macro reads with all sixteen, and with them the 12 um switch lifted VGND by
    60.6 mV at ff (limit 50). Fix: benches/core/footer.sp and benches/rsnm.sp load the footer with
    the replica column as generated (rrs_rcol, its sixteen driving cells) beside one drawn row;
    the switch is 18 um in six 3 um fingers (cells/rrs_footer.sp, layout/rrs_footer.tcl); hsnm
    takes its retention VGND from a deck of the extracted array and replica column
    (benches/hsnm_vgnd.sp). `signoff run signoff/core.toml` (drawn footer, extracted): footer_bounce
    34.3, 27.9, 41.1, 28.5 and 29.8 mV at tt, ss, ff, slow_n_fast_p and fast_n_slow_p; rsnm's read
    VGND over 30 samples 27.6-41.5 mV; hold SNM at mean - 3 sigma of 30 at least 382.5 mV and
    read SNM at least 377.3 mV, both at fast_n_slow_p (`signoff sim signoff/rrs.toml hsnm rsnm`,
    five corners).
90. **The self-test's margin output reached the macro ungated** (D2). MARGIN was the self-test's
    margin output and an always-on flop's D at once, so with the self-test's domain off a
    floating MARGIN drew 1.95 uA at tt and 14.8 uA at ff. Fix: TMARGIN, a self-test input gated
    by TEST in a NAND like TCE, drives the MARGIN flop's test input (TNM); MARGIN stays an
    always-on pin that the user holds. The retention bench floats TMARGIN at mid-supply through
    1 MOhm with the other self-test inputs at every corner; benches/dev/test_port.sp sweeps all
    nine test inputs together (ff, 85 C: 0.29 nA more in the control and the MARGIN flop);
    tests/test_pins.py holds every deck's macro instance to the pin list and every self-test
    input to one NAND with TEST.
91. **The solver lost the start of a run** (the netlists of note 92's attempt). On those
    netlists the power deck at tt and rw at ss stopped within 5 ps of the start ("Timestep too
    small", once "initial timepoint: trouble with node xm.do1"), each time after the operating
    point had printed "Dynamic gmin stepping failed"; removing any one group of 0 V probes let
    the same deck start, and Sparse 1.3 started it, so no circuit fault was found. KLU's
    pivoting threshold at 0.1 (`option pivrel=0.1`, default 1e-3) let dynamic gmin stepping
    complete and those runs start, at no cost on the present netlists (power at tt, 6 min 3 s
    against 6 min 0 s); but with the next change the power deck's operating point failed
    outright (gmin stepping, source stepping and the transient operating point; the MARGIN
    flop's slave node ran to 10.7 V). The operating point of a deck that starts at full supply
    is one among the array's 256 and the latches' metastable states, which the solver may or
    may not find. Fix: every macro deck but startup ramps VDD from 0 in 5 ns
    (tools/gen_benches.py SUPPLY_RAMP, power.sp, bist.sp, the model's macro deck), so the
    operating point is the trivial one at 0 V and the macro powers up as in the startup bench;
    pivrel 0.1 is kept. The first CLK edge stays at 40 ns, well after RDY rises.
92. **The active current's fourth attempt, the access's energy by net, is not landed** (power,
    tt, schematic cells with the array extracted, decks of a working copy). It changed: each
    group gate makes its own enable (WLL = NOR(GOB, NPB)) and end line from the control's GOB,
    TRIPR and STOP and its select, so only the selected group's lines move (D3; one ENDN into
    five groups carried about 0.4 pF); the bitlines' MIM loads switched off the lines in writes
    (a PMOS switch per line, held at VDD by a keeper while open) so a write swings the lines'
    28 fF and not 71 fF; the minimum-write-width chain gated by WE; 0 V probes on every block
    and every control line's driver, so power prints the energy of each net. Its first version
    gave 11.21 pJ a cycle (11.20 a write cycle, 11.21 a read) against 12.40 pJ on the present
    netlists (6.89 uA), so about 6.2 uA: still over 5 uA. Its energy a cycle by block, write and
    read averaged: control logic 3.98 pJ, of it the last drivers of GCLK 0.32, DCLK 0.28, PCHB
    0.43, WEN 0.16, the write switch line 0.13, SAE 0.25, LAT 0.15, GOB 0.17, TRIPR 0.13, STOP
    0.24 and the write-width chain 0.09 (0.18 in a write, 0.003 in a read); data flops 1.18
    (1.45 a write, 0.90 a read: a D change runs through the mux into the transparent master);
    control-side flops 0.34; predecoder 0.14; the selected group gate with its wordline about
    1.2 pJ an access and the replica's group 1.07; bitlines and precharge 1.65 (1.87 a write,
    1.44 a read); sense amplifiers 0.31; output latches and Q 0.61 (1.23 a read: sixteen 20 fF
    loads toggled); replica column 0.52; array 0.16.
    Two faults of its own came out of it. The end line of an idle group sat low and rose only
    once the address selected it, so a read in a newly selected group started its wordline
    0.2 ns after the replica's and split 231 mV against 285 mV in the same group (converge, tt,
    a waveform copy); fixed by an end line that idles high, ENDN = not (PB and (TRIPR or STOP)),
    and the predecoder's NAND (NPB) into the enable gate: converge at tt then read 0 bits wrong,
    split 287-298 mV, access 3.49 ns (3.34 ns on the present netlists: the enable NOR's series
    PMOS), and rw at ss met every row (0 wrong bits, access 5.25 ns, split 305-320 mV, margin
    69.6 %, write width 1.18 ns). The second: the power deck on these
    netlists needed about 15 Newton iterations a time point in the idle microseconds (6,337
    points, 96,959 iterations, about 40 minutes, against 4,260 points, 15,348 iterations and
    6 minutes on the present netlists), which CI's budget cannot carry; its cause was the 0 V
    probes (note 95). The working copy is kept on the branch energy; note 98 gives why it is
    still not landed. What each lever would
    take, from these figures: the loads off the bitlines in writes about 1.1 pJ; the group's
    own lines about 0.6 pJ; the chain quiet in reads 0.09 pJ; precharge devices sized for the
    28 fF line that a write leaves (PCHB's 140 fF of gate) about 0.2 pJ; a lighter GB line
    (the 20 um header's gate and four 8 um pull-downs, 0.13 pF, in both the selected and the
    replica group) about 0.3 pJ; the data flops' master closed outside writes about 0.8 pJ
    (an estimate that note 98 takes back); the control's other 1.6 pJ (delay chains and the
    sequencer's gates) not split yet. Together about 4 pJ against the 3.6 pJ to remove.
93. **RBL is driven below VSS as the replica wordline falls** (D5). The sixteen replica pass
    gates' channel charge and overlap dump onto RBLN when RWL falls, so RBL sits 0.2-0.3 V below
    VSS for about 1.5 ns before the precharge (rw prints rbl_min_mv and rbl_over_vdd_mv at every
    corner; the README gives them). Each pass gate's drain on RBLN is then forward-biased:
    0.122 um2 and 1.42 um of junction, with the kit's nfet jss 3.75e-4 A/m2 and jsws
    5.84e-11 A/m, 2.1 fA of saturation current for the sixteen at 27 C and about 4 pA at 85 C
    (T^3 exp(-Eg/kT), Eg 1.12 eV). At 0.3 V forward that is 0.2 nA at 27 C and about 66 nA at
    85 C (at 0.2 V, 5 pA and 2.6 nA); at -40 C, where the dip is deepest, under 0.1 pA. The
    simulation carries this current (the kit's junction diodes are in every device), so the
    replica column's own charge is right; what it leaves out is the part of those minority
    carriers that the substrate carries to a neighbouring node. Even all of it, 66 nA for
    1.5 ns (0.1 fC), into one stored node of a static cell is against a pull-up or pull-down
    that holds that node with microamperes: it moves the node by millivolts, and no cell of
    the array has a node on RBLN. The rise above VDD as RWL rises (95-179 mV, highest at ff)
    forward-biases the replica precharge's PMOS drain into its n-well by as much, a junction of
    the same order: nanoamperes for a nanosecond into the well, which VDD holds. Judged
    harmless; not bounded by a circuit change, so that the replica's timing stays as the split
    rows were met. In the sign-off run of commit d391209 (rw, array extracted) RBL's lowest
    level is -206, -275, -223, (slow_n_fast_p below) and -193 mV at tt, ss, ff and
    fast_n_slow_p: at ff, 85 C, 0.22 V forward gives about 5 nA for the sixteen.
94. **Dev decks found broken, and a runt at a late WE** (benches/dev, tt, schematic, read by
    running each deck once on the working copy of note 92). On the present netlists ctrl,
    readslice, sense_latch, macro_split and readchain_macro lack `.include` lines for rrs_rcol
    (readchain_macro also rrs_wlgrp); readslice and sense_latch give the control no WE or DCLK
    pins, sense_latch instantiates the old eight-pin wordline driver, readchain_macro probes
    nodes that no longer exist, and column's "restore after write" measures the PCHB fall after
    the following read. They are mended only on the working copy, not here. clkgate_setup, with
    WE falling 0 to 20 ps before the CLK rise, gives two DCLK runts (peaks 1.10 and 0.41 V) and
    no write without DCLK, on the present netlists as on that copy: an input moved inside 20 ps
    of the edge, far inside the half cycle that the datasheet asks for setup, so no row covers
    it; open.
95. **The fourth attempt's idle cost was its 0 V probes** (note 92). A deck of the power
    bench's first three cycles (tt, array extracted, 3 us, one thread) took 1,654 time points
    and 6,109 Newton iterations (2 min 37 s) on the present netlists; on note 92's netlists,
    with 48 0 V probe sources in series with the blocks' and the control lines' drivers'
    supplies (14 by block in the macro, 12 in the control, one in each of the five group gates
    and the seventeen wordline drivers), it had not finished after 20 minutes. The same deck
    with those probes written as 1 Ohm resistors took 1,646 points and 6,105 iterations. Each
    0 V source adds its branch current to the solver's unknowns, and that current, picoamperes
    in idle, must converge like any other; which of them held the solver was not isolated.
    Fix, on the working copy (branch energy): the 48 probes are 10 mOhm resistors (a wire when
    drawn) and power reads each one's current as the device's own (@r...[i]); the five branch probes that the retention bench
    reads stay 0 V sources, as before. The power deck at tt then took 4,310 points and 15,648
    iterations (6 minutes; 4,313 and 15,752 on the earlier netlists) and printed 11.24 pJ a
    cycle, against 11.21 with the sources. A trap met on the way: in ngspice's control
    language a loop variable followed by [i] reads as an index ("extra wildcard values
    ignored", every integral 0), so the deck copies each probe's current into a plain vector
    before its loops.
96. **Retention's idle hold was as long as its retention hold** (retention, ss). The idle hold,
    footer on, only gives the idle leakage for leak_ratio, and VGND sits at VSS behind the
    footer, so nothing in it settles slowly; it was 150 ms like the retention hold. At 10 ms,
    retention at ss (the present netlists, array extracted) took 12,305 time points and 51,989
    iterations against 13,670 and 54,535, and printed the same figures: 0 wrong bits, standby
    0.02427 against 0.02425 nA, VGND 319.513 mV both, settling 78.32 against 78.35 ms,
    leak_ratio 11.414 against 11.415. The saving is small (a point of an idle hold takes about
    two iterations); the accesses are most of the run.
97. **The read SNM's butterfly solved the whole read row at every point** (rsnm). The deck ran
    its 900-point DC sweep of the two half-cells with the sixteen reading cells, the replica
    column and the footer still in the circuit, so every point solved about 200 devices; under
    the sign-off's compatibility mode a sample cost about 14.6 s (signoff sim -j 1, tt), 38 CPU
    minutes over the 150 samples. Fix: rsnm is a command bench like hsnm (benches/rsnm.py):
    benches/rsnm_vgnd.sp finds the read VGND with the same circuit and transient, and
    benches/rsnm_butterfly.sp sweeps the two half-cells alone at that VGND; 3.3-3.8 s a sample.
    VGND and the footer's current are the same sample by sample (tt, fast_n_slow_p); with no
    mismatch rsnm_mv is equal (540.57 mV at tt, 433.33 at fast_n_slow_p), and each old
    sample's six half-cell threshold shifts fed into the new deck gave its old rsnm_mv within
    0.006 mV. The spread is not the same: the half-cells now take their own draws, and at 30
    samples mean - 3 sigma is 458.9 mV at tt and 353.3 at fast_n_slow_p against 482.7 and
    377.3 (limit 90). At 100 samples at tt the old deck's sigma was 12.6 mV and the new one's
    17.7, against 16.0 over 400 independent draws at the kit's sigmas: the old figure was
    likely optimistic.
98. **The fourth attempt is still not landed: margin mode and the co-simulation** (a sign-off
    run of the working copy, commit 7140afd on the branch energy, note 95's probes, -j 6,
    stopped after 97 minutes). rw read and wrote every bit right at the five corners (access
    5.25 ns at ss; split 262-327 mV; write width 0.29-1.18 ns; untracked share 4.9-14.3 %),
    startup read 0 bits wrong at the five corners, and retention 0 bits wrong with standby
    0.307 nA at tt and 21.6 nA at ff (0.235 and 18.9 on the present netlists: the loads'
    switches and keepers). But margin mode's split at tt was 71.07 % of the normal one (project
    row margin_split_tt, 70; 68.3 % on the present netlists), a row once met and now missed, and
    the co-simulation (bist, tt) had run 90 CPU minutes without finishing when the run was
    stopped (its limit is 100; on the present netlists 60.3 in the sign-off run of commit
    d391209 and 72.3 in that of commit 3b0dc8d, the latter on a host that ran rw's unchanged
    iterations 27 % slower, so how much of the 90 is the netlists' is not known). Its power at tt (signoff sim, same
    netlists): 11.24 pJ a cycle (11.13 a write cycle, 11.36 a read), 6.25 uA, still over 5.
    Energy a cycle by block (write and read averaged): control 4.05 pJ, of which the listed
    nets 2.44 (GCLK 0.32, DCLK 0.28, PCHB 0.43, WEN 0.16, WRS 0.13, SAE 0.24, LAT 0.15, GOB 0.17,
    TRIPR 0.15, STOP 0.32, the write-width chain 0.09, WLEN 0.01) and its other gates 1.61; data
    flops 1.18; control-side flops 0.34; predecoder 0.13; the selected group 0.81 an access, of
    which its wordline's pull-up 0.48; the replica's group 1.09, of which RWL's pull-up 0.71;
    precharge and bitlines 1.63 (1.81 a write, 1.45 a read); sense amplifiers 0.33; output
    latches with Q 0.62 (1.25 a read, of which the sixteen 20 fF loads about 1.04); replica
    column 0.53; array 0.14. Note 92's data-flop lever is taken back: the 0.90 pJ of a read
    cycle is the next write's data entering the masters (the bench moves D in the read cycle,
    250 ns after its edge, for the write that follows), and a master closed outside writes
    would still open for that write's data before its edge. The levers left (precharge 0.2, a
    lighter GB 0.3, STOP and TRIPR into the selected group only about 0.2, the data flops' mux
    and master sized down perhaps 0.2, part of the control's other 1.6) add to about 1-1.5 pJ
    against the 2.3 pJ still to go; the rest would have to come from the read's bitline and
    replica energy (the 43 fF loads and the replica's level, retuned together with the drawn
    replica column). The row stays pending at 6.87 uA, the figure of the netlists that stand.
    The branch's dev decks, each run once at tt with raw ngspice and a 15-minute limit: twelve
    ran to their end; macro_split's access measures fail on the bits that do not toggle;
    clkgate_setup and readchain_macro reached the limit; ctrl_loads is included by others and
    bist_standin runs under the sign-off (tools/bist_standin.toml), so neither runs alone.
