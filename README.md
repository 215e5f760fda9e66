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

From the sign-off run of `.ci/run` on a fresh clone (2026-12-25, commit 0f8d2f0), at the
benches' converged settings (gear, reltol 1e-3, design note 25). The array, the replica
column's cells and the footer are simulated from their extracted layouts (the array's coupling
capacitance grounded at both its nets, design note 62); the rest of the macro is schematic with
estimated wire loads. hsnm and rsnm run the extracted cell and footer with seeded mismatch.
The verdict is **SIGNOFF OPEN**: what fails is on `signoff/pending`, with its figure.

| row (limit) | bench | tt | ss | ff | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|
| function_tt, function: wrong bits of 512 read (0) | rw | 0 | 0 | 0 | 0 | 0 |
| startup: wrong bits (0) | startup | 0 | 0 | 0 | 0 | 0 |
| retention: wrong bits (0) | retention | 0 | 0 | 0 | 0 | **148** |
| split at SAE, mV (80-400) | rw | 263.8-276.9 | 276.0-290.4 | 295.7-310.7 | 250.6-263.3 | 241.2-254.0 |
| access, CLK to Q of the slowest bit, ns (8 at ss, array extracted) | rw | 3.62 | **5.58** | 2.76 | 4.37 | 4.78 |
| untracked share of the split, % (project, 30) | rw | 24.5 | 21.4 | 25.0 | 23.3 | 23.5 |
| margin split / normal split, % (project, 70 at tt) | rw | **67.6** | 66.3 | 65.5 | 70.4 | 66.4 |
| margin-mode reads: wrong bits (project, 0 at tt) | rw | 0 | 0 | 0 | 0 | 0 |
| write: flip before WL falls, ns (project, 0.1) | rw | 0.68 | 1.43 | 0.32 | 0.96 | 0.96 |
| MARGIN held then cleared: wrong bits (project, 0 at tt) | margin | 0 | | | | |
| standby, nA (20 at tt, 1,500 at ff) | retention | **0.234** | 0.023 | **18.8** | 0.020 | 431 (data lost) |
| retention VGND, mV (project, 400) | retention | 252.8 | 319.8 | 267.7 | 325.7 | **538.2** |
| VGND within 2 mV of its level after, ms (drift over the last fifth under 0.8 mV) | retention | 7.7 | 77.1 | 0.34 | 105.7 | 1.6 |
| leak_ratio, footer bypassed / engaged (stretch, 4 at tt) | retention | **6.25** | 16.3 | 3.91 | 14.5 | 0.015 |
| hold SNM, mean - 3 sigma of 30, mV (200) | hsnm | 517.7 | 446.3 | 526.4 | 499.4 | **382.3** |
| read SNM, mean - 3 sigma of 30, mV (90) | rsnm | 475.1 | 439.3 | 462.7 | 448.3 | **368.6** |
| mean current at 1 MHz, uA (5 at tt) | power | **6.76** | | | | |

Every row of the stage is met but two: retention at fast_n_slow_p, where VGND rises to 538 mV
(against 254-270 mV from the footer-and-array deck at that corner) and 148 bits are lost, and
the active current, 6.76 uA (13.25 pJ a write cycle, 11.08 pJ a read cycle; by branch, a cycle:
control and flops 5.65 pJ, columns 3.66, wordlines 2.18, replica 0.52, array 0.16). Both stand
on the pending list. The sign-off labels the macro's rows "on the schematic" because its
periphery is schematic; the array, the replica column and the footer in them are extracted.
Standby by supply branch at tt: array
0.043 nA, replica 0.003, columns 0.073, wordline drivers 0.016, control and flops 0.099; at ff:
1.45, 0.18, 8.01, 1.32, 7.87 nA (retention). The drawn blocks' own rows (signoff/core.toml,
extracted, five corners): the cell's read N-curve 602-714 mV, the replica cell's current within
0.0003 % of the cell's, bitline 13.5-18.0 fF, the replica column's discharge 0.22-0.30 ns, VGND
bounce in a read 29-42 mV; the cell is 25.6 um2 at pitch (29.2 um2 bounding box), about four
times the kit's dual-port special-rule OpenRAM cell (6.16 um2), being drawn to logic rules with
2 um pass gates.

### Convergence (`make converge`)

The converge deck (two writes, four reads that toggle every bit) at the benches' settings
against reltol 1e-4 at half the maximum step, on the same netlists (commit 5cf5d93 with the
array extracted; the deck's first edge then at 10 ns):

| corner | wrong bits | split, mV | access, ns | time points |
|---|---|---|---|---|
| tt, benches' settings | 0 | 265.5-277.2 | 3.6186 | 1,383 |
| tt, reference | 0 | 266.6-279.2 | 3.6155 | 3,731 |
| ss, benches' settings | 0 | 277.9-292.6 | 5.5773 | 1,391 |
| ss, reference | 0 | 279.5-292.3 | 5.5856 | 3,698 |

Equal errors, the split within 2 mV and the access within 0.15 %: converged (limits 5 mV, 1 %).

### Other runs

- `make r8` (hsnm, ff process, 85 C, 1.62 V, 30 samples, schematic cells): hold SNM 435.7 mV at
  mean - 3 sigma.
- `make r10` (footer-and-array deck): gmin 1e-15 against 1e-12 at ss, VGND 301.9 against
  320.6 mV, array and replica 0.0106 against 2.12 nA; 1e-16 gives 301.7 mV and 0.0084 nA.
- benches/dev/test_port.sp (review R3, ff, 85 C): three self-test inputs swept 0 to 1.98 V with
  TEST low raise the control's current by 0.11 nA.
- Not run at these settings yet: `make walk`, `make race`, `make crossings` (listed).

### Bench minutes

The sign-off run of this stage on eight cores (`signoff run -j 7`, seven macro runs side by
side): 59 minutes of wall time and 377 CPU minutes of simulation; the whole `.ci/run` about 63
minutes, the drawn core's sign-off about one. Each macro run, time points and Newton
iterations: rw 16,857-19,366 and 79,060-91,166 (66 accesses, 41-48 minutes a corner);
retention 9,434-10,559 and 43,107-47,563 (32 accesses and two 150 ms holds, about 28 minutes);
startup 2,529-2,934 and 11,812-14,975 (8 accesses, about 8 minutes); power 4,210 and 15,710;
margin 2,984 and 12,130. hsnm and rsnm take seconds a sample. A converged access costs about
270 time points and 1,300 iterations.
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
