# RushReplicaSram

A 16-word by 16-bit always-on SRAM macro on SKY130 (1.8 V domain, 1.62-1.98 V, -40 to 85 C,
nfet_01v8 and pfet_01v8 only) that holds a power-management chip's regulator trim words and
fault log. Plain 6T cells sit behind one shared footer-only SVL (self-controlled voltage level)
footer that lifts the array's virtual ground in retention; reads are timed by a replica bitline;
a margin mode fires sense-enable early for production test; a March C- self-test
(`rtl/rrs_bist.sv`) on its own switched domain drives the array through a test port; an error
model (`model/`) predicts the bitline split and the read-failure probability from block
simulations. Every block is a hand-written transistor-level SPICE subcircuit under `cells/`.
The datasheet is `doc/datasheet.md`.

## Block diagram

```
 always-on pins: CLK CE WE A[3:0] D[15:0] RET MARGIN TEST   self-test domain: TCE TWE TA[3:0] TD[1:0] TMARGIN
   |                                                                  | (NAND-gated by TEST)
 +-v------------------------------------------------------------------v-+
 | rrs_ctrl: test gating, RDY clock gate, data-clock gate, sequencer,   |--ACT--> rrs_footer
 | read detector -> ENDN, RET arbiter, VGND-low detector -> RDY         |   (VGND <-> VSS, clamp)
 | rrs_dff x23: CE WE A MARGIN on GCLK (MARGIN's test input TMARGIN),   |
 | D[15:0] on DCLK (writes only)                                        |
 +--AQ[3:0]--WLEN--ENDN--PCHB--WEN--SAE--LAT--MS/MSB (margin, sampled)--+
      |        |     |
 rrs_predec -> rrs_wlgrp x5 (four row groups + the replica row): GB/VG gated by WLEN, ENDN, PB
            -> rrs_wldrv x17 (16 rows + RWL); WL clamped low in retention (CLMP)
   WL[15:0] -> rrs_array: 16x16 rrs_bitcell, NMOS sources on VGND (drawn)
   RWL      -> rrs_replica: rrs_rcol, 16 rrs_rcell all driving RBLN (drawn); rrs_rpch: far
               segment RBLF (MIM), cut off in margin mode
               BL/BLB x16 -> rrs_precharge_wd x16 -> rrs_sa x16 -> rrs_dout x16 -> Q[15:0]
```

One access: an accepted CLK rise (RDY high) sets BUSY; precharge turns off; GO, two delay
stages after BUSY, raises WLEN and the selected group's gate drives one wordline and the replica
wordline. The replica cells pull RBL down; the read detector, an inverter-type threshold near
half supply, trips and ENDN ends the group's wordline one gate later, with no pull-down fighting
the driver. SAE fires two stages after the replica wordline has fallen, LAT (a full-swing pulse
on its real load) passes the sense amplifiers' result to Q, BUSY falls and RDY rises once the
lines are restored. Writes end at the later of the replica trip and a minimum write width of
their own; PCHB falls after WEN. RET is taken only while idle: the footer's switch opens and
VGND rises on the array's leakage until the clamp bounds it; on wake RDY waits until VGND is low.

## Results

From the sign-off run of `.ci/run` on a fresh clone (2026-12-26, commit f55785a), at the
benches' converged settings (gear, reltol 1e-3, design note 25). The array, the replica
column's cells and the footer are simulated from their extracted layouts (the array's coupling
capacitance grounded at both its nets, design note 62); the rest of the macro is schematic with
estimated wire loads. hsnm and rsnm run the extracted cell and footer with seeded mismatch.
The verdict is **SIGNOFF OPEN**: what fails is on `signoff/pending`, with its figure.

| row (limit) | bench | tt | ss | ff | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|
| function_tt, function: wrong bits of 512 read (0) | rw | 0 | 0 | 0 | 0 | 0 |
| startup: wrong bits (0) | startup | 0 | 0 | 0 | 0 | 0 |
| retention: wrong bits (0) | retention (*) | 0 | 0 | 0 | 0 | 0 |
| split at SAE, mV (80-400) | rw | 271.4-284.1 | 284.3-298.6 | 303.4-318.8 | 257.5-271.3 | 247.9-260.9 |
| access, CLK to Q of the slowest bit, ns (8 at ss, array extracted) | rw | 3.35 | **5.03** | 2.61 | 4.03 | 4.40 |
| untracked share of the split, % (project, 30) | rw | 23.6 | 20.9 | 24.6 | 22.5 | 23.2 |
| margin split / normal split, % (project, 70 at tt) | rw | **68.1** | 67.2 | 66.4 | 71.4 | 67.3 |
| margin-mode reads: wrong bits (project, 0 at tt) | rw | 0 | 0 | 0 | 0 | 0 |
| write: flip before WL falls, ns (project, 0.1) | rw | 0.48 | 0.96 | 0.22 | 0.67 | 0.68 |
| MARGIN held then cleared: wrong bits (project, 0 at tt) | margin | 0 | | | | |
| standby, nA (20 at tt, 1,500 at ff) | retention (*) | **0.218** | 0.024 | **17.1** | 0.021 | 11.4 |
| retention VGND, mV (project, 400) | retention (*) | 252.8 | 319.5 | 267.7 | 325.2 | 254.3 |
| VGND within 2 mV of its level after, ms (drift over the last fifth under 0.81 mV) | retention (*) | 9.5 | 78.0 | 0.36 | 106.5 | 0.35 |
| leak_ratio, footer bypassed / engaged (stretch, 4 at tt) | retention (*) | **6.09** | 13.3 | 3.90 | 11.5 | 3.78 |
| hold SNM, mean - 3 sigma of 30, mV (200) | hsnm | 517.7 | 446.3 | 526.4 | 499.4 | **382.3** |
| read SNM, mean - 3 sigma of 30, mV (90) | rsnm | 475.1 | 439.3 | 462.7 | 448.3 | **368.6** |
| mean current at 1 MHz, uA (5 at tt) | power | **6.89** | | | | |

(*) Retention runs its holds at a largest step of 100 us. At the 2 ms step of the previous
sign-off run (commit 0f8d2f0) the solver put every written cell on its metastable point at
fast_n_slow_p in one step and kept it there (148 wrong bits, VGND 538 mV; design note 83); at
100 us, and at 50 us in a separate run at fast_n_slow_p, every word reads back and the figures
agree to 0.01 nA and 0.01 mV.

Every binding row of the stage is met but one: the active current, 6.89 uA (13.51 pJ a write
cycle, 11.32 pJ a read cycle; by branch, a cycle: control and flops 5.90 pJ, columns 3.66,
wordlines 2.18, replica 0.51, array 0.16), after three recorded attempts (design note 67); it
stands on the pending list. The control's repairs of design notes 86-87 added 0.13 uA to it
(6.76 uA in the run of commit 5cabc41). The sign-off labels the macro's rows "on the
schematic" because its periphery is schematic; the array, the replica column and the footer in
them are extracted. Standby by supply branch at tt: array
0.044 nA, replica 0.003, columns 0.055, wordline drivers 0.016, control and flops 0.100; at ff:
1.45, 0.18, 6.28, 1.32, 7.88 nA (retention). The drawn blocks' own rows (signoff/core.toml,
extracted, five corners): the cell's read N-curve 602-714 mV, the replica cell's current within
0.0003 % of the cell's, bitline 13.5-18.0 fF, the replica column's discharge 0.22-0.30 ns, VGND
bounce in a read 29-42 mV; the cell is 25.6 um2 at pitch (29.2 um2 bounding box), about four
times the kit's dual-port special-rule OpenRAM cell (6.16 um2), being drawn to logic rules with
2 um pass gates.

### Error model (bench model)

`benches/model.py` takes the model's parameters from block simulations at each corner (cell
read current and its threshold sensitivities, bitline and replica-bitline capacitance, the
replica's pull-down, the detector's trip and the time from trip to wordline off, the sense
amplifier's offset sensitivities and its `.noise`), and the transistors' split from a short
macro deck at the same corner (two writes, two reads toggling every bit). Runs: the
sign-off run of commit f55785a (array, replica cells and footer extracted).

| corner | model split, mV | macro split (smallest of 32), mV | split_error_pct (15) | SA offset sigma, mV (project, 15) | SA noise, mV rms | p_fail_macro (stretch, 1e-6 at ss) |
|---|---|---|---|---|---|---|
| tt | 292.8 | 272.3 | 7.56 | 9.01 | 0.83 | 5.2e-202 |
| ss | 287.3 | 286.3 | 0.33 | 7.99 | 0.73 | 3.3e-225 |
| ff | 336.0 | 304.1 | 10.50 | 9.42 | 0.91 | 1.1e-247 |
| slow_n_fast_p | 259.8 | 258.8 | 0.38 | 8.29 | 0.73 | 1.0e-177 |
| fast_n_slow_p | 270.2 | 249.2 | 8.40 | 8.78 | 0.91 | 2.4e-181 |

The offset sigma is each device's simulated sensitivity times the kit's Pelgrom coefficient
(the command bench's header carries no mismatch); the noise is the sense amplifier's output
noise over its gain, tracking its bitlines just before SAE; the failure probability is an
estimate over 512 cell sides and 16 sense amplifiers from these, and is far below the stretch
goal because the split is 28 sigma of the offset.

### Self-test (bist_rtl, bist_flow, bist)

- bist_rtl (`tb/bist_rtl.py`, Icarus): 14 cases (both backgrounds, three busy patterns, a
  refused operation, stuck, transition, coupling and address faults, single wrong reads at the
  first, 40th and last read), 0 failed checks; the reset test: 0 unknown outputs.
- bist_flow (`flow/run.py`, the stock OpenROAD flow on sky130hd, 15 ns clock, 5% derate):
  0 violations, setup slack 0.696 ns (ss_n40C_1v60) and 2.001 ns (ff_100C_1v95), hold slack
  0.526 and 0.139 ns, 218 cells, 84 s.
- bist, the co-simulation (`benches/bist.sp`, d_cosim with Icarus, tt, margin mode, solid
  background, array extracted, d_cosim delay 1 ns, design note 88): pass, 160 operations in 165
  cycles of 8.5 ns, 30,087 accepted time points (42,117 with the rejected) and 199,274 Newton
  iterations, 89 minutes beside the sign-off's six runs (`.ci/run` on commit f55785a). It runs
  in `.ci/run` beside the sign-off (tools/bist.toml), since `signoff run` would start it after
  about an hour of other runs (signoff/pending). `make bist-checkerboard` (same control and
  delay): pass, 160 operations, 30,585 time points. `make bist-miscompare` (one bitcell's Q
  shorted to VDD on the schematic array, present control and delay): FAIL raised after 18
  operations, at 196.6 ns.

### Convergence (`make converge`)

The converge deck (two writes, four reads that toggle every bit) at the benches' settings
against reltol 1e-4 at half the maximum step, on the same netlists (commit 3ae635b's, with the
array extracted; `make converge`, 2026-12-26):

| corner | wrong bits | split, mV | access, ns | time points |
|---|---|---|---|---|
| tt, benches' settings | 0 | 272.3-284.4 | 3.3522 | 1,512 |
| tt, reference | 0 | 274.0-287.1 | 3.3414 | 3,895 |
| ss, benches' settings | 0 | 286.4-300.0 | 5.0373 | 1,475 |
| ss, reference | 0 | 287.7-301.5 | 5.0294 | 3,858 |

Equal errors, the split within 2.7 mV and the access within 0.33 %: converged (limits 5 mV,
1 %). On commit 5cf5d93's netlists it was within 2 mV and 0.15 %.

### Other runs

- `make r8` (hsnm, ff process, 85 C, 1.62 V, 30 samples, schematic cells): hold SNM 435.7 mV at
  mean - 3 sigma.
- `make r10` (footer-and-array deck): gmin 1e-15 against 1e-12 at ss, VGND 301.9 against
  320.6 mV, array and replica 0.0106 against 2.12 nA; 1e-16 gives 301.7 mV and 0.0084 nA.
- benches/dev/test_port.sp (review R3, ff, 85 C): three self-test inputs swept 0 to 1.98 V with
  TEST low raise the control's current by 0.11 nA.
- `make walk` (tt, converged, array extracted): 0 wrong bits, 18,326 time points, 32 minutes.
- `make race` (converged, array extracted): no wrong bit and one wordline at a time at tt, ss
  and fast_n_slow_p (rows race and one_wordline of tools/race.toml; 11,792, 11,921 and 11,090
  time points, 28 minutes for the three side by side). The same bench on commit 5cabc41's
  control read 16, 40 and 16 bits wrong (design notes 85, 86).
- benches/dev/hold_edge.sp (the control and the 23 flops with their loads, schematic, tt, ss
  and fast_n_slow_p): second edges 1, 2 and 4 ns into a write and a runt are refused (GCLK
  under 15 mV), and no flop is wrong with A and D moved 0.3 ns after the edge; D moved 0.15 ns
  after it is taken as moved. DCLK follows CLK by 0.36, 0.54 and 0.47 ns.
- `make cycle` (benches/cycle.sp, converged settings, array extracted, the three corners side
  by side): read after inverse write at cycles of 15, 12, 10, 9, 8, 7, 6.5, 6 and 5 ns reads no
  bit wrong, with one wordline at a time, at tt, ss and fast_n_slow_p; both accesses of a pair
  ran down to 6, 9 and 8 ns (t_cycle_min), and every shorter read edge was refused whole
  (5,064, 4,490 and 4,277 time points).
- `make retention-inverse` (benches/retention_inv.sp, the inverse checkerboard through
  retention; converged, array extracted, the five corners side by side): no wrong bit at any
  corner; standby 0.218, 0.024, 17.1, 0.021 and 11.4 nA and VGND 252.8, 319.5, 267.7, 325.2 and
  254.3 mV at tt, ss, ff, slow_n_fast_p and fast_n_slow_p (10,545-11,351 time points).
- `make crossings` (converged, array extracted): the converge deck reads every bit right at
  ff_low_supply (ff, 1.62 V, 85 C), ss_low_cap (ss, 1.62 V, -40 C, low MIM and junction
  capacitance) and ff_high_cap (ff, 1.98 V, 85 C, high): split 230.3-241.8, 314.3-331.2 and
  262.7-274.0 mV, access 3.91, 5.50 and 2.80 ns, untracked share 25.9, 22.4 and 23.9 %; hold
  and read SNM at ff_low_supply, mean - 3 sigma of 30: 435.0 and 402.4 mV.

### Bench minutes

`.ci/run` on a fresh clone of commit f55785a, eight cores: 90 minutes in all; the sign-off
(`signoff run -j 6`, six runs side by side) 78 minutes, with the self-test's co-simulation
beside it ending at 89 minutes; 526 CPU minutes of simulation; the drawn core's sign-off about
one minute. Each macro run, time points and Newton iterations: rw 17,888-20,342 and
80,469-93,865 (66 accesses); retention 12,606-13,835 and 48,086-54,388 (32 accesses and two
150 ms holds at a 100 us largest step); startup 2,617-3,043 and 11,971-15,051 (8 accesses);
power 4,260 and 15,348; margin 3,086 and 12,399; the co-simulation 42,117 and 199,274 (165
cycles). hsnm and rsnm take seconds a sample; the model bench 2.5 to 5 minutes a corner, and
again at every corner under each of its two planted faults. A converged access costs about 270
time points and 1,300 iterations.

## Required tools

- `signoff` (on PATH): the project's sign-off. `signoff run signoff/rrs.toml` judges every row
  of the locked specification (`signoff/rrs.limits.toml`, an equal copy of the locked file) and
  the project's own rows; `signoff run signoff/core.toml` judges the drawn core (DRC, LVS, one
  row on each drawn block, the planted layout fault). Only a last line of **SIGNOFF PASS** is
  signed off; SIGNOFF OPEN means that everything that failed is on the pending list
  `signoff/pending`.
- ngspice 45 with XSPICE's d_cosim, Icarus Verilog (iverilog, vvp), Magic 8.3 and KLayout (the
  drawn core), yosys and OpenROAD with the stock OpenROAD-flow-scripts under `$FLOW_HOME`
  (platform sky130hd), the SKY130 kit under `$PDK_ROOT` (sky130A), Python 3 with pytest and
  NumPy (matplotlib for `make plots` only), make.

## Commands

    make test         # the project's tests (python3 -m pytest -q tests)
    make signoff      # the macro's sign-off run, signoff run signoff/rrs.toml
    make layout extract   # the drawn core into build/layout; the array's extraction for the macro

`make build` regenerates the generated netlists and decks and checks that they equal the
committed ones; `make sim B=rw C=tt` runs one bench at one corner. `.ci/run` does all of it
from a fresh clone, then signs off the drawn core, and prints its wall and CPU minutes and each
macro run's time points and Newton iterations. Runs too long for CI, with their results above:
`make converge` (the benches' settings against a reference), `make crossings` (the crossings of
the operating ranges), `make r8`, `make r10`, `make race`, `make cycle`,
`make retention-inverse`, `make walk`, `make bist-checkerboard`, `make bist-miscompare`.
`make bist-rtl` and `make bist-flow` run the self-test's Icarus bench and its flow alone; `make datasheet-runs` and `make plots` make the datasheet's pictures.

## Layout of the repository

- `cells/`: one subcircuit a file. Leaves: rrs_bitcell, rrs_rcell, rrs_footer, rrs_precharge_wd,
  rrs_sa, rrs_dout, rrs_predec, rrs_wlgrp, rrs_wldrv, rrs_dff, rrs_ctrl, rrs_rpch. Levels,
  generated by `tools/gen_*.py`: rrs_array and rrs_rcol (as drawn), rrs_replica, rrs_macro (with
  its global wiring estimates).
- `layout/`: one Magic Tcl script a drawn block (rrs_bitcell, rrs_rcell, rrs_array, rrs_rcol,
  rrs_footer) from the kit's device generators, and the script of the layout pictures.
- `benches/`: the sign-off decks (rw, retention, rsnm, power, startup, the project's margin,
  the self-test's co-simulation bist.sp; hsnm and model are command benches, benches/hsnm.py and
  benches/model.py) and the decks of `make converge`, `make walk`, `make race`, `make cycle`,
  `make retention-inverse` and the datasheet's read_wave; those of the macro are generated by
  `tools/gen_benches.py`, power.sp is written by hand. `benches/core/`: the drawn blocks' own benches. `benches/dev/`: the blocks'
  standalone decks.
- `model/`: the error model (rrs_model.py); its command bench is `benches/model.py`.
- `rtl/`: the March C- self-test (rrs_bist.sv) and its one-vector wrapper for d_cosim;
  `tb/`: its Icarus benches; `flow/`: its run through the stock OpenROAD flow.
- `tools/`: the generators, the convergence comparison, the coupling grounding of the
  extracted array, the configurations of the make targets. `tests/`: the project's tests;
  `tests/faults/`: the planted faults.
- `doc/`: the datasheet (datasheet.md) and its pictures (drawn by tools/plots.py and
  layout/render.py), the design notes (design-notes.md), the design review table
  (design_review.rst).
