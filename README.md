# RushReplicaSram

A 16-word by 16-bit always-on SRAM macro on SKY130 (1.8 V domain, 1.62-1.98 V, -40 to 85 C,
nfet_01v8 and pfet_01v8 only) that holds a power-management chip's regulator trim words and
fault log. Plain 6T cells sit behind one shared footer-only SVL (self-controlled voltage level)
footer that lifts the array's virtual ground in retention; reads are timed by a replica bitline;
a margin mode fires sense-enable early for production test. Every block is a hand-written
transistor-level SPICE subcircuit under `cells/`.

## Block diagram

```
 always-on pins: CLK CE WE A[3:0] D[15:0] RET MARGIN TEST      self-test domain: TCE TWE TA[3:0] TD[1:0]
   |                                                                  | (NAND-gated by TEST)
 +-v------------------------------------------------------------------v-+
 | rrs_ctrl: test gating, RDY clock gate, data-clock gate, sequencer,   |--ACT--> rrs_footer
 | read detector -> ENDN, RET arbiter, VGND-low detector -> RDY         |   (VGND <-> VSS, clamp)
 | rrs_dff x23: CE WE A MARGIN on GCLK, D[15:0] on DCLK (writes only)   |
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

All figures are from the schematic with estimated wire loads, from the sign-off run of this
stage (`signoff run -j 7 signoff/rrs.toml`, 2026-12-25; rw, startup, hsnm, rsnm, power and
margin completed; walk and race were cut short). Retention figures are from the CI run that
followed the fix of the retention bench's window (see docs/design-notes.md, note 24). The
verdict is **SIGNOFF OPEN**: nothing is signed off, and every miss stands in `signoff/pending`
with its figure.

| row (limit) | bench | tt | ss | ff | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|
| function_tt, function: wrong bits (0) | rw | 48 | 32 | 32 | 72 | 112 |
| startup: wrong bits (0) | startup | 16 | 89 | 0 | 72 | 0 |
| split at SAE, mV (80-400) | rw | 466-497 | 496-569 | 449-519 | 425-538 | 384-476 |
| untracked share of the split, % (project, 30) | rw | 21.4 | 23.9 | 22.6 | 24.6 | 27.7 |
| margin split / normal split, % (project, 70 at tt) | rw | 78.7 | 79.8 | 80.0 | 87.6 | 88.5 |
| write: flip before WL falls, ns (project, 0.1) | rw | 1.02 | 1.78 | 0.64 | 1.23 | 1.40 |
| clock to Q, ns (8 at ss) | rw | not measured: reads that leave Q unchanged | | | | |
| hold SNM, mean - 3 sigma of 30, mV (200) | hsnm | 518 | 451 | 525 | 506 | 383 |
| read SNM, mean - 3 sigma of 30, mV (90) | rsnm | 475 | 439 | 463 | 448 | 369 |
| retention VGND, mV (project, 400) | hsnm (nominal run) | 245-258 | 296-307 | 266-281 | 295-303 | 254-270 |
| mean current at 1 MHz, uA (5 at tt) | power | 7.83 | | | | |
| standby, nA (20 at tt, 1500 at ff) | retention | 0.27 | 0.06 | 17.5 | 0.05 | 10.7 |
| retention: wrong bits (0) | retention | 0 | 56 | 0 | 72 | 0 |
| VGND at the end of 200 us of retention, mV | retention | 24 | 3 | 240 | 1 | 233 |

The first cut writes, and reads most words, at every corner, retains data at tt, ff and
fast_n_slow_p, and has hold and read margins far above their rows; it does not yet meet the
main function row. The open causes: a LAT pulse too short for the output latch (three reads of
rw at tt return the previous word), a replica that trips too late (split over 400 mV), a far
replica segment too small for margin mode, and the active energy (about 14 pJ a cycle).

### Budgets against the figures at tt

| budget (architecture) | measured at tt | source |
|---|---|---|
| standby by branch: array 5 nA, replica 0.4, columns 2, wordline drivers 1.5, control 2 | array 0.072 nA, replica 0.005, columns 0.070, wordline drivers 0.018, control 0.102 (total 0.27 nA); at ff: 1.12, 0.08, 6.62, 1.39, 8.29 (17.5 nA). Cold and typical, VGND is still rising after 200 us: the array leaks too little to charge it sooner | retention, tt, schematic |
| read chain: CLK to flops 0.6 ns, predecode and WL 1.2, WL to trip 1.0, trip to WL off and SAE 0.4, SA 0.4, latch and Q 0.7 (ss) | at tt: CLK to GCLK 0.29 ns, GCLK to WL 1.59, WL rise to KILL 1.30, KILL to SAE 0.81, SAE to LAT 0.64, LAT to Q 0.3 | a 360 ns waveform run of rw's deck at tt (read of word 6) |
| active energy 9 pJ a cycle | write cycle 14.4 pJ, read cycle 13.2 pJ | power, tt |

### Bench minutes (R11)

Measured in this stage's sign-off run on seven cores: rw about 25 minutes a corner (the five
corners side by side), startup about 13, retention about 15, hsnm 36 s a sample (150 samples),
rsnm a few seconds a sample, power and margin under 10 at tt, walk and race over 17 each (cut
short; now make targets). The whole CI run on a fresh clone: about 60 minutes (`.ci/run` prints the figure).


## Required tools

- `signoff` (on PATH): the project's sign-off. `signoff run signoff/rrs.toml` judges every row
  of the locked specification (`signoff/rrs.limits.toml`, an equal copy of the locked file) and
  the project's own rows; `signoff run signoff/core.toml` judges the drawn core (DRC, LVS, one
  row on each drawn block, the planted layout fault). Only a last line of **SIGNOFF PASS** is
  signed off; SIGNOFF OPEN means that everything that failed is on the pending list
  `signoff/pending`.
- ngspice 45, Magic 8.3 and KLayout (the drawn core), the SKY130 kit under `$PDK_ROOT`
  (sky130A), Python 3 with pytest and NumPy, make.

## Commands

    make test         # the project's tests (python3 -m pytest -q tests)
    make signoff      # the macro's sign-off run, signoff run signoff/rrs.toml
    make layout extract   # the drawn core into build/layout; the array's extraction for the macro

`make build` regenerates the generated netlists and decks and checks that they equal the
committed ones; `make sim B=rw C=tt` runs one bench at one corner. `.ci/run` does all of it
from a fresh clone, then signs off the drawn core, and prints its wall and CPU minutes and each
macro run's time points and Newton iterations. Runs too long for CI, with their results above:
`make converge` (the benches' settings against a reference), `make crossings` (the crossings of
the operating ranges), `make r8`, `make r10`, `make race`, `make walk`.

## Layout of the repository

- `cells/`: one subcircuit a file. Leaves: rrs_bitcell, rrs_rcell, rrs_footer, rrs_precharge_wd,
  rrs_sa, rrs_dout, rrs_predec, rrs_wlgrp, rrs_wldrv, rrs_dff, rrs_ctrl, rrs_rpch. Levels,
  generated by `tools/gen_*.py`: rrs_array and rrs_rcol (as drawn), rrs_replica, rrs_macro (with
  its global wiring estimates).
- `layout/`: one Magic Tcl script a drawn block (rrs_bitcell, rrs_rcell, rrs_array, rrs_rcol,
  rrs_footer) from the kit's device generators, and the script of the layout pictures.
- `benches/`: the sign-off decks (rw, retention, rsnm, power, startup, the project's margin;
  hsnm is a command bench, benches/hsnm.py) and the decks of `make converge`, `make walk` and
  `make race`; those of the macro are generated by `tools/gen_benches.py`, power.sp is written
  by hand. `benches/core/`: the drawn blocks' own benches. `benches/dev/`: the blocks'
  standalone decks.
- `tools/`: the generators, the convergence comparison, the coupling grounding of the
  extracted array, the configurations of the make targets. `tests/`: the project's tests;
  `tests/faults/`: the planted faults.
- `doc/`: design notes (design-notes.md), the design review table (design_review.rst), the
  layout pictures.
