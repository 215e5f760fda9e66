Design review table
===================

One row for each finding: the review of the first architecture (R1-R13), the four cases of a
second reading of the plan (C1-C4), and the review of the first cut (F1-F7) with the second
reading of its fixes (S1-S5), and the review of the corners and the drawn core (D1-D7), then a
later reading of the datasheet's conditions (P1). Each gives the failing case, its severity (high:
a row or the function fails; medium: a figure or a mode is wrong in some case; low: a name or a
cost), the fix or the reason for none, and the test or run that covers it. The figures of the
sign-off's rows are in the README's results table, each with its run; figures here name their own
run. Design notes are in design-notes.md beside this file.

.. list-table::
   :header-rows: 1
   :widths: 6 30 7 32 25

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - the split is set by logic the replica does not track (0.6-1.3 V at every corner)
     - high
     - the read detector ends the wordline through ENDN and the group gates one gate after it
       trips; SAE after the replica wordline falls; slow bitline (0.42/2 pass gate, MIM load);
       k (16 cells) chosen last
     - rw: split_mv and split_untracked_pct at five corners (rows split, untracked_split)
   * - R2
     - writes timed by the read replica get too short a pulse at slow n, fast p, cold
     - high
     - minimum write width of eight delay stages, independent of MARGIN
     - rw: write_flip_before_wl_fall_ns at five corners (row write_width)
   * - R3
     - a floating self-test port draws crowbar current or writes the trim words
     - high
     - TEST and MARGIN always-on, TEST with a weak long-L pull-down, each VDDB input in a NAND
       whose pull-down TEST cuts
     - retention with the port at mid-supply through 1 MOhm and TEST undriven (every corner);
       benches/dev/test_port.sp: three test inputs swept 0 to 1.98 V at ff, 85 C raise the
       control's supply current by 0.11 nA (from 2.07 nA)
   * - R4
     - RET racing an access drops ACT under a wordline; a CLK soon after wake reads with VGND high
     - high
     - RET arbiter (RET taken only when idle), VGND-low detector holding RDY
     - ``make race`` at tt, ss and fast_n_slow_p (rows race, one_wordline in tools/race.toml),
       converged, array extracted: 0 wrong bits and one wordline at a time at all three, once
       the clock gate shut on BUSY and DCLK followed GCLK (design note 86; before: 16, 40 and
       16 wrong bits, two wordlines at once at ss and fast_n_slow_p, note 85); out of CI for
       time (listed: race.make_target)
   * - R5
     - a second CLK edge or a runt during an access corrupts it
     - high
     - the flops and the sequencer clocked through a latch gate enabled by RDY and not BUSY,
       so it shuts four gates after an accepted edge; DCLK two gates after GCLK (design note 86)
     - ``make race`` (as R4); benches/dev/hold_edge.sp (schematic, tt, ss, fast_n_slow_p): second
       edges at 1, 2 and 4 ns and a runt refused, no flop wrong with inputs moved 0.3 ns after
       the edge; ``make cycle`` (rows cycle_errors, cycle_one_wordline in tools/cycle.toml),
       read after an inverse write at cycles of 15 down to 5 ns, array extracted: no wrong bit
       and one wordline at a time at tt, ss and fast_n_slow_p; both accesses ran down to 6, 9
       and 8 ns, every shorter read edge refused whole
   * - R6
     - MARGIN changing mid-access; the cut far segment never precharged
     - medium
     - MARGIN sampled at CLK; both segments precharged every cycle
     - margin bench (row margin_hold_tt)
   * - R7
     - a replica cell tied to VSS shorts the footer
     - high
     - the replica cell returns through its pull-down to VGND; no node on VSS
     - retention: vg_ret_mv (row vgnd_ceiling) and leak_ratio; signoff/core.toml:
       rcell_tracking on the drawn cells
   * - R8
     - the retention VGND ceiling leaves no hold margin at low supply
     - high
     - the footer's diode clamp bounds VGND at 250-300 mV
     - hsnm, 30 samples at five corners (row hold_snm); ``make r8``: ff process, 85 C, 1.62 V:
       435.7 mV at mean - 3 sigma (hsnm, schematic cells)
   * - R9
     - standby at ff is PMOS leakage, which the footer barely touches
     - high
     - long-L cell pull-ups, every PMOS off in retention L >= 0.25 or stacked, WL clamped by NMOS
     - retention: i_standby_na and the branch currents (rows standby_tt, standby_ff)
   * - R10
     - the simulator's gmin floor counted as leakage
     - medium
     - gmin 1e-15 in every leakage deck
     - ``make r10`` (footer-and-array deck): at ss, gmin 1e-15 gives VGND 301.9 mV and
       0.0106 nA, 1e-16 gives 301.7 mV and 0.0084 nA, 1e-12 gives 320.6 mV and 2.12 nA;
       slow_n_fast_p: 300.0 mV and 0.0097 nA at 1e-15, 321.2 mV and 2.12 nA at 1e-12
   * - R11
     - CI time; the failure-probability arithmetic
     - medium
     - accesses are CI's budget; .ci/run prints its wall and CPU minutes and each macro run's
       time points and iterations; the error model (model/rrs_model.py) counts the failure
       probability over 512 cell sides and 16 sense amplifiers with the cell, replica and SA
       spread combined
     - .ci/run; the README's bench minutes; the model bench (rows model_agreement, sa_offset,
       fail_probability)
   * - R12
     - the kit's skewed sections are named the other way round
     - low
     - corners named for what the devices do (slow_n_fast_p = fs, fast_n_slow_p = sf)
     - the locked corners
   * - R13
     - the self-test launches on the edge on which the macro captures
     - medium
     - rtl/rrs_bist.sv launches at every falling edge; Q and RDY are sampled at the rising edge,
       a read compared one clock period after its capture, and an edge that finds RDY low
       fails the run
     - bist_rtl (the bench asserts the port's setup and hold around every capture edge);
       bist_flow (setup and hold slack at the slow and fast corners); bist: rtl/rrs_bist.sv
       co-simulated against the macro through d_cosim, tt, margin mode, solid background (row
       bist_cosim); the self-test's clock and the macro's CLK come from one edge list, CLK
       100 ps behind it as the test inputs are. The plot of TA and TCE against the flops'
       clock is not made yet
   * - C1
     - the checkerboard cannot find aliased rows or shorted data inputs
     - medium
     - walking one and its inverse through the whole macro
     - ``make walk`` (row walk_tt in tools/walk.toml), converged settings, tt, array extracted:
       0 wrong bits, 18,326 time points, 32 minutes
   * - C2
     - a self-test on a solid background cannot see swapped test data inputs
     - medium
     - a checkerboard-background pass in the co-simulation
     - ``make bist-checkerboard`` (bench bist with checker=1); not run yet (listed:
       bench.bist.checkerboard_background)
   * - C3
     - a MARGIN pin that does nothing would pass
     - medium
     - rw reads two words in margin mode and prints the split over the normal one
     - rw: margin_split_pct and margin_errors (rows margin_split_tt, margin_read_tt)
   * - C4
     - the access row must be judged on the extracted core
     - high
     - the array, replica column and footer drawn; the macro's configuration simulates their
       extractions (the array's coupling grounded, design note 62)
     - rw at ss with the drawn array (row access); signoff/core.toml: DRC, LVS and one row on
       each drawn block
   * - F1
     - the wrong reads were the integrator's (trapezoidal steps several times the latch's
       regeneration time), not the LAT pulse
     - high
     - gear at reltol 1e-3, 500 ps maximum step (design notes 23, 25)
     - ``make converge`` at tt and ss against reltol 1e-4 at half the step (README)
   * - F2
     - simulation cost: 15 CPU-hours for the benches as built
     - high
     - accesses counted per row; checks in loops; retention held with large steps; startup four
       words; the array's coupling grounded
     - .ci/run's minutes; the README's bench minutes
   * - F3
     - LAT a runt on its real load (1.04 V of 1.62 at ss)
     - high
     - LAT from a 3/3 NAND into a 6/16 driver, three delay stages wide; SAE two stages after the
       replica wordline falls; GO in two stages
     - benches/dev/sense_latch.sp at five corners (LAT 1.66-2.02 V); rw at ss and
       slow_n_fast_p (rows function, access)
   * - F4
     - active energy 14-16 pJ an access against 9 pJ a cycle
     - high
     - wordline end per predecode group with no fighting pull-down; PCHB after WEN; the data
       flops clocked in writes only; the rest is open
     - power (row active_current, unmet, listed with its figure)
   * - F5
     - the replica detector trips near RBL 0.3 V, riding on |Vtp|
     - high
     - inverter-threshold detector enabled in reads, static, no fighting keeper (trip 44-49 %
       of the supply); k = 16 on the near segment, the far segment a MIM load for margin mode
     - rw: split and margin split at five corners (rows split, margin_split_tt)
   * - F6
     - retention judged before the footer had acted
     - high
     - 150 ms hold, settling time and last-fifth drift printed, IDD over the last fifth,
       leak_ratio against an equal idle hold
     - retention at five corners (rows retention, standby_tt, standby_ff, vgnd_ceiling)
   * - F7
     - at the cold corners a rising output stays low when others fall; access voided by
       measures on bits that did not move
     - high
     - F3's fix; access taken only where a crossing must exist
     - rw at ss and slow_n_fast_p (rows function, access); tests/test_bench_measures.py
   * - S1
     - ending the wordline through a fourth NAND input is slower or costlier
     - medium
     - the end gated per predecode group (rrs_wlgrp)
     - rw: split_untracked_pct; benches/dev/readslice.sp: trip to WL under 10 % in 175-272 ps
   * - S2
     - with the fight gone the cycle still needs about 11.7 pJ
     - high
     - WLEN and the end per group, no data-flop clock on reads; bitline load kept (a smaller one
       breaks the untracked share)
     - power (listed)
   * - S3
     - the access budget was stale
     - medium
     - rebuilt stage by stage from a converged ss run (design notes, read chain)
     - benches/dev/readchain_macro.sp stage table; rw at ss
   * - S4
     - one maximum step can't serve a long hold and resolved reads
     - medium
     - a guard source bounds the step inside accesses (1 ns corners: 250 ps cost four time
       points each); the hold sized by the footer-and-array deck
     - retention; design notes 25, 27
   * - S5
     - presetting the array by .ic would let the function row read its preset
     - high
     - no .ic in any sign-off deck; every word is written before it is read
     - rw, retention, startup decks (tools/gen_benches.py)
   * - D1
     - the footer's read bounce met on benches that loaded six of the sixteen replica cells:
       60.6 mV at ff with all sixteen (limit 50)
     - high
     - benches/core/footer.sp and rsnm load the footer with the replica column as generated;
       switch 18 um in six fingers; hsnm's retention VGND from the extracted array and replica
       column (design note 89)
     - core sign-off: footer_bounce at five corners (41.1 mV at ff); rsnm and hsnm at five
       corners, 30 samples
   * - D2
     - the self-test's margin output reached the MARGIN flop ungated: 1.95 uA at tt, 14.8 uA
       at ff with the self-test's domain off
     - high
     - TMARGIN gated by TEST into the MARGIN flop's test input; MARGIN an always-on pin
       (design note 90)
     - retention with every self-test input floated (rows retention, standby_tt, standby_ff);
       benches/dev/test_port.sp; tests/test_pins.py
   * - D3
     - one ENDN and one WLEN into all five group gates: about 0.4 pF moved in every access
     - medium
     - open: built and measured in a working copy (each group gate makes its enable from GOB
       and its select and its end line from TRIPR and STOP, idling high), with the energy by
       net, but not landed: the idle cost of its decks was its 0 V probes and is mended there
       (design note 95), but its margin-mode split at tt is 71.07 % (row 70) and its
       co-simulation did not finish in 90 CPU minutes (design note 98)
     - power at tt and a sign-off run on that copy (design notes 92, 95, 98); the row
       active_current stays pending
   * - D4
     - the co-simulation ran beside the sign-off, outside its verdict
     - medium
     - the bench bist in signoff/rrs.toml, first in the locked rows, so `signoff run` starts it
       first; one `signoff run -j 7`
     - .ci/run (row bist_cosim)
   * - D5
     - RBL is driven about 0.2-0.3 V below VSS as the replica wordline falls, forward-biasing
       the replica pass gates' drains
     - low
     - printed at every corner (rw: rbl_min_mv, rbl_over_vdd_mv) and its harm bounded: the
       forward current is nanoamperes against the microamperes that hold a cell (design note 93)
     - rw at five corners
   * - D6
     - failure probabilities quoted far past what a Gaussian tail can say (1e-177 to 1e-247)
     - low
     - the model prints the read margin in sigma and states the probability with a 7-sigma
       floor (p_fail_macro), beside the Gaussian figure
     - model at five corners; tests/test_model.py
   * - D7
     - the datasheet's shortest cycle held for a write followed by a read only: after a read
       at 9 ns the next edge finds RDY low and is dropped
     - medium
     - the cycle bench times every pair of operations from rest; the datasheet gives each
       pair's shortest cycle and the rule that an edge while RDY is low is dropped whole, and
       states no cycle for a stream of accesses: wait for RDY before each edge
     - make cycle (tt, ss, fast_n_slow_p; tools/cycle.toml)
   * - P1
     - the standby figures did not say that CLK was held low; a clock in retention switches the
       control's clock path
     - medium
     - datasheet and README: standby figures for CLK held low
     - retention, CLK held low (rows standby_tt, standby_ff)
