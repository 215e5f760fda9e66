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

From the sign-off run of `.ci/run` on a fresh clone (2026-12-27, commit 90755f9), at the
benches' converged settings (gear, reltol 1e-3, KLU, design notes 25 and 91; device bypass in
rw, margin, bist and the model's macro deck, design note 99). The array, the
replica column's cells and the footer are simulated from their extracted layouts (the array's
coupling capacitance grounded at both its nets, design note 62); the rest of the macro is
schematic with estimated wire loads. hsnm and rsnm run the extracted cell and footer with seeded
mismatch. The verdict is **SIGNOFF OPEN**: what fails is on `signoff/pending`, with its figure.

| row (limit) | bench | tt | ss | ff | slow_n_fast_p | fast_n_slow_p |
|---|---|---|---|---|---|---|
| function_tt, function: wrong bits of 512 read (0) | rw | 0 | 0 | 0 | 0 | 0 |
| startup: wrong bits (0) | startup | 0 | 0 | 0 | 0 | 0 |
| retention: wrong bits (0), every self-test input floated | retention (*) | 0 | 0 | 0 | 0 | 0 |
| split at SAE, mV (80-400) | rw | 274.2-287.4 | 288.0-301.7 | 307.0-322.1 | 261.2-274.6 | 251.0-263.7 |
| access, CLK to Q of the slowest bit, ns (8 at ss, array extracted) | rw | 3.34 | **5.02** | 2.60 | 4.02 | 4.39 |
| untracked share of the split, % (project, 30) | rw | 23.8 | 21.1 | 24.9 | 22.7 | 23.4 |
| margin split / normal split, % (project, 70 at tt) | rw | **68.4** | 67.7 | 66.6 | 71.4 | 67.5 |
| margin-mode reads: wrong bits (project, 0 at tt) | rw | 0 | 0 | 0 | 0 | 0 |
| write: flip before WL falls, ns (project, 0.1) | rw | 0.46 | 0.95 | 0.20 | 0.66 | 0.66 |
| RBL's lowest level in a read, mV (printed, design note 93) | rw | -207 | -275 | -224 | -231 | -194 |
| RBL's highest level above VDD in a read, mV (printed) | rw | 137 | 95 | 179 | 110 | 123 |
| MARGIN held then cleared: wrong bits (project, 0 at tt) | margin | 0 | | | | |
| standby, nA (20 at tt, 1,500 at ff), every self-test input floated, CLK held low | retention (*) | **0.235** | 0.024 | **18.9** | 0.021 | 13.0 |
| retention VGND, mV (project, 400) | retention (*) | 252.4 | 319.5 | 265.9 | 325.2 | 252.8 |
| VGND within 2 mV of its level after, ms (drift over the last fifth under 0.83 mV) | retention (*) | 9.6 | 78.3 | 0.37 | 106.7 | 0.34 |
| leak_ratio, footer bypassed / engaged (stretch, 4 at tt) | retention (*) | **6.04** | 11.4 | 3.87 | 10.8 | 3.76 |
| hold SNM, mean - 3 sigma of 30, mV (200) | hsnm | 517.3 | 445.8 | 526.6 | 498.9 | **382.5** |
| read SNM, mean - 3 sigma of 30, mV (90) | rsnm | 458.9 | 428.9 | 445.1 | 441.3 | **353.3** |
| read VGND in rsnm (the footer with the replica column), mV | rsnm | 34.0-34.8 | 27.6-28.3 | 40.8-41.5 | 28.2-28.9 | 29.5-30.2 |
| mean current at 1 MHz, uA (5 at tt) | power | **6.87** | | | | |

(*) Retention runs its holds at a largest step of 100 us (design note 83), the idle hold before
retention 10 ms (design note 96); the bench floats TCE, TWE, TA, TD and TMARGIN at mid-supply
through 1 MOhm at every corner (design note 90). Read SNM: each sample's butterfly runs apart
from the read row since commit 60bfb02 and takes its own mismatch draws, so its spread differs
from the run of commit d391209 (377.3 mV at fast_n_slow_p then; design note 97).

Every binding row of the stage is met but one: the active current, 6.87 uA (13.39 pJ a write
cycle, 11.33 pJ a read cycle; by branch, a cycle: control and flops 5.90 pJ, columns 3.64,
wordlines 2.18, replica 0.51, array 0.13), after four recorded attempts (design notes 67, 92,
95 and 98). The fourth, per-group enable and end lines (review D3), the bitline loads off in
writes and the energy by net, measured 11.24 pJ a cycle (6.25 uA) on a working copy and is not
landed: on it margin mode's split at tt is 71.07 % (project row 70). The row stands on the
pending list. The sign-off labels the macro's rows "on the schematic" because its
periphery is schematic; the array, the replica column and the footer in them are extracted.
The drawn blocks' own rows (`signoff run signoff/core.toml`, extracted, five corners, in the
same `.ci/run`): the cell's read N-curve, the replica cell's current against the cell's, the
bitline's capacitance, the replica column's discharge, and the VGND bounce in a read through the
drawn 18 um footer with the replica column as generated, 34.3, 27.9, 41.1, 28.5 and 29.8 mV at
tt, ss, ff, slow_n_fast_p and fast_n_slow_p (limit 50; design note 89). The cell is 25.6 um2 at
pitch (29.2 um2 bounding box), about four times the kit's dual-port special-rule OpenRAM cell
(6.16 um2), being drawn to logic rules with 2 um pass gates.

### Error model (bench model)

`benches/model.py` takes the model's parameters from block simulations at each corner (cell
read current and its threshold sensitivities, bitline and replica-bitline capacitance, the
replica's pull-down, the detector's trip and the time from trip to wordline off, the sense
amplifier's offset sensitivities and its `.noise`), and the transistors' split from a short
macro deck at the same corner (two writes, two reads toggling every bit); the sense
amplifier's offset sigma comes from its own block bench (sa_offset). Run: the sign-off run of
commit 90755f9 (array, replica cells and footer extracted); the macro deck's device bypass
moved its split by at most 0.6 mV against the runs of commits d391209 and 3b0dc8d.

| corner | model split, mV | macro split (smallest of 32), mV | split_error_pct (15) | SA offset sigma, mV (project, 15) | SA noise, mV rms | read margin, sigma | Gaussian estimate a macro | p_fail_macro stated (stretch, 1e-6 at ss) |
|---|---|---|---|---|---|---|---|---|
| tt | 296.5 | 275.1 | 7.79 | 9.01 | 0.83 | 30.9 | 4.0e-207 | 6.6e-10 |
| ss | 291.9 | 288.3 | 1.27 | 7.99 | 0.73 | 32.7 | 2.0e-232 | 6.6e-10 |
| ff | 339.7 | 307.4 | 10.50 | 9.42 | 0.91 | 34.2 | 2.7e-253 | 6.6e-10 |
| slow_n_fast_p | 264.3 | 262.5 | 0.70 | 8.29 | 0.73 | 29.1 | 7.1e-184 | 6.6e-10 |
| fast_n_slow_p | 273.1 | 252.4 | 8.22 | 8.78 | 0.91 | 29.2 | 2.1e-185 | 6.6e-10 |

The offset sigma is each device's simulated sensitivity times the kit's Pelgrom coefficient
(the command bench's header carries no mismatch); the noise is the sense amplifier's output
noise over its gain, tracking its bitlines just before SAE. The read margin is the model's
split over the root sum of the cell's and the replica's split spread, the offset sigma and
the noise: 29-34 sigma at every corner. The Gaussian tail at that margin, over 512 cell sides
and 16 sense amplifiers, is the estimate in the eighth column, and it says nothing about
silicon: the distributions' shape that far out is not known. The model stands behind its
figure only to 7 sigma (model/rrs_model.py, TRUSTED_SIGMA), so p_fail_macro states the tail at
the smaller of the margin and 7 sigma: 6.6e-10 a macro at every corner, the floor, which meets
the stretch goal of 1e-6 at ss and claims no more than that.

### Self-test (bist_rtl, bist_flow, bist)

- bist_rtl (`tb/bist_rtl.py`, Icarus): 14 cases (both backgrounds, three busy patterns, a
  refused operation, stuck, transition, coupling and address faults, single wrong reads at the
  first, 40th and last read), 0 failed checks; the reset test: 0 unknown outputs.
- bist_flow (`flow/run.py`, the stock OpenROAD flow on sky130hd, 15 ns clock, 5% derate):
  0 violations, setup slack 0.696 ns (ss_n40C_1v60) and 2.001 ns (ff_100C_1v95), hold slack
  0.526 and 0.139 ns, 218 cells, 84 s.
- bist, the co-simulation (`benches/bist.sp`, d_cosim with Icarus, tt, margin mode, solid
  background, array extracted, d_cosim delay 1 ns, design note 88, device bypass): pass, 160
  operations in 165 cycles of 8.5 ns, 30,069 accepted time points (42,157 with the rejected) and
  203,480 Newton iterations, 75.6 minutes, started first by the one `signoff run -j 7` of
  `.ci/run` on commit 90755f9 (row bist_cosim); without bypass the same pass in 30,075 and
  204,988, 60 minutes in the run of commit d391209 and 72 in that of commit 3b0dc8d (hosts of other
  speeds; Bench minutes). `make bist-checkerboard` (the present netlists, device bypass, 2026-12-27):
  pass, 160 operations in 165 cycles, 30,628 accepted time points, 68 minutes. `make bist-miscompare` (one
  bitcell's Q shorted to VDD on the schematic array): FAIL raised after 18 operations, at
  196.6 ns.

### Convergence (`make converge`)

The converge deck (two writes, four reads that toggle every bit) at the benches' settings (gear,
reltol 1e-3, KLU with pivrel 0.1, device bypass, the supply ramped from 0 V) against reltol 1e-4
at half the maximum step with every device evaluated at every iteration, on the present netlists
(the array extracted; `make converge`, 2026-12-27, the four runs side by side):

| corner | wrong bits | split, mV | access, ns | time points |
|---|---|---|---|---|
| tt, benches' settings | 0 | 275.6-287.9 | 3.3386 | 1,504 |
| tt, reference | 0 | 277.2-289.2 | 3.3293 | 3,935 |
| ss, benches' settings | 0 | 288.5-302.0 | 5.0191 | 1,507 |
| ss, reference | 0 | 290.8-303.4 | 5.0108 | 3,989 |

Equal errors, the split within 2.3 mV and the access within 0.28 % at tt and 0.17 % at ss:
converged (limits 5 mV, 1 %). Without device bypass (the same netlists, commit d391209's run of
`make converge`) the deck gave 275.6-287.7 mV and 3.3388 ns at tt, 288.7-301.5 mV and 5.0225 ns
at ss (design note 99). On the same netlists before the ramp and pivrel (KLU alone) the converge
deck at tt gave the same access (3.3388 ns) and a split of 275.6-289.4 mV. On commit 3ae635b's
netlists with Sparse 1.3 it was within 2.7 mV and 0.33 %.

### Other runs

- `make r8` (hsnm, ff process, 85 C, 1.62 V, 30 samples, schematic cells): hold SNM 435.7 mV at
  mean - 3 sigma.
- `make r10` (footer-and-array deck): gmin 1e-15 against 1e-12 at ss, VGND 301.9 against
  320.6 mV, array and replica 0.0106 against 2.12 nA; 1e-16 gives 301.7 mV and 0.0084 nA.
- benches/dev/test_port.sp (reviews R3 and D2, ff, 85 C, schematic): all nine self-test inputs
  (TCE, TWE, TA, TD, TMARGIN) swept together 0 to 1.98 V with TEST low raise the current of the
  control and the MARGIN flop by 0.29 nA.
- `make walk` (tt, converged, array extracted): 0 wrong bits, 18,326 time points, 32 minutes.
- `make race` (converged settings with device bypass, array extracted, 2026-12-27, the present
  netlists): no wrong bit and one wordline at a time at tt, ss and fast_n_slow_p (rows race and
  one_wordline of tools/race.toml; 11,774, 11,948 and 11,101 time points, 23-25 minutes for the
  three side by side with four other runs). The same bench on commit 5cabc41's control read 16,
  40 and 16 bits wrong (design notes 85, 86).
- benches/dev/hold_edge.sp (the control and the 23 flops with their loads, schematic, tt, ss
  and fast_n_slow_p): second edges 1, 2 and 4 ns into a write and a runt are refused (GCLK
  under 15 mV), and no flop is wrong with A and D moved 0.3 ns after the edge; D moved 0.15 ns
  after it is taken as moved. DCLK follows CLK by 0.36, 0.54 and 0.47 ns.
- `make cycle` (benches/cycle.sp, converged settings with device bypass, array extracted, the
  three corners side by side, 2026-12-27, the present netlists): every pair of operations (write
  then read, read then read, read then write, write then write) at cycles of 15 down to 5 ns
  reads and writes no bit wrong, with one wordline at a time and no runt clock, at tt, ss and
  fast_n_slow_p. Shortest cycle with both edges taken: 6 ns for every pair at tt; 9, 10, 10 and
  9 ns at ss; 8 ns for every pair at fast_n_slow_p; every shorter second edge was refused whole
  (15,513, 13,245 and 12,902 time points, 30-34 minutes for the three beside four other runs;
  the same shortest cycles as on commit d391209's run without bypass).
- `make retention-inverse` (benches/retention_inv.sp, the inverse checkerboard through
  retention, every self-test input floated; converged, array extracted, the five corners side
  by side, 2026-12-27, the present netlists): no wrong bit at any corner; standby 0.235, 0.024,
  18.9, 0.021 and 13.0 nA and VGND 252.4, 319.5, 265.9, 325.2 and 252.8 mV at tt, ss, ff,
  slow_n_fast_p and fast_n_slow_p (9,238-9,983 accepted time points, 20-23 minutes each).
- `make crossings` (converged, array extracted): the converge deck reads every bit right at
  ff_low_supply (ff, 1.62 V, 85 C), ss_low_cap (ss, 1.62 V, -40 C, low MIM and junction
  capacitance) and ff_high_cap (ff, 1.98 V, 85 C, high): split 230.3-241.8, 314.3-331.2 and
  262.7-274.0 mV, access 3.91, 5.50 and 2.80 ns, untracked share 25.9, 22.4 and 23.9 %; hold
  and read SNM at ff_low_supply, mean - 3 sigma of 30: 435.0 and 402.4 mV (rsnm as it was
  before design note 97).

### Bench minutes

`.ci/run` on a fresh clone of commit 90755f9, eight cores, CI=true and an empty HOME: 86
minutes in all; the sign-off (`signoff run -j 7 signoff/rrs.toml`, the co-simulation started
first) 85 minutes; **489.8 CPU minutes of simulation**, over the 330 that the cost target
sets, and the wall time over its 70 (open, below); the drawn core's sign-off under a minute.
Each bench's minutes, one ngspice thread a run, so its CPU minutes (the wall minutes of its
runs, summed over corners and samples), with the run of commit 3b0dc8d beside it (time points
and Newton iterations of each macro run; given twice where device bypass changed them):

| bench | corners, runs | CPU minutes, 90755f9 | 3b0dc8d | time points | Newton iterations |
|---|---|---|---|---|---|
| rw (device bypass) | five | 171.6 (32.1-36.7 each) | 169.4 | 17,956-20,179 (17,988-20,195) | 80,807-92,426 (80,591-92,468) |
| retention | five | 119.4 (22.7-25.3 each) | 77.6 | 11,329-12,503 | 45,703-52,866 |
| bist (co-simulation, device bypass) | tt | 75.6 | 72.3 | 42,157 (42,089) | 203,480 (204,988) |
| startup | five | 36.4 (6.6-7.8 each) | 29.0 | 2,605-2,949 | 11,617-14,067 |
| hsnm | five, 30 samples each | 28.8 | 24.0 | | |
| model (its macro deck with device bypass) | five | 17.0 | 16.2 | | |
| the planted fault replica_margin_swapped (model again, five corners) | five | 16.5 | 16.0 | | |
| rsnm | five, 30 samples each | 8.2 | 7.5 | | |
| power | tt | 7.6 | 5.7 | 4,313 | 15,752 |
| margin (device bypass) | tt | 5.1 | 4.5 | 3,180 (3,197) | 13,013 (13,160) |
| bist_flow, sa_offset and its fault, bist_rtl and its fault | | 2.8 | 2.5 | | |

This host was slower than that of commit 3b0dc8d's run: the benches whose decks did not change
took 1.09 (rsnm) to 1.54 (retention) times their minutes there with the same time points and
iterations (startup 1.26, power 1.33, hsnm 1.20). Device bypass (design note 99) took about a
fifth off the runs that have it when both were run side by side on one host (the seven-write
deck of rw, 170-180 s of transient against 225-230); here rw took 1.01 times its minutes of
that run and the co-simulation 1.05, against the unchanged benches' 1.09-1.54. The wall time is
the co-simulation's 75.6 minutes plus the planted faults, which the sign-off runs after every
bench (the model's five corners two at a time, about eight minutes). A converged access costs
about 270 time points and 1,300 iterations; the sign-off simulates about 750 accesses (rw 330,
the co-simulation 160, retention 160, startup, power, margin and the model's decks the rest),
each of which its rows ask (every word written and read back with the checkerboard and with its
inverse, March C-'s 160 operations, the pattern before and after retention).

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
- `benches/`: the sign-off decks (rw, retention, power, startup, the project's margin, the
  self-test's co-simulation bist.sp; hsnm, rsnm and model are command benches, benches/hsnm.py,
  benches/rsnm.py and benches/model.py, the first two running their decks hsnm_*.sp and
  rsnm_*.sp through benches/subdeck.py) and the decks of `make converge`, `make walk`, `make race`, `make cycle`,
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
