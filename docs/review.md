# Review table

One row for each finding of the design review of the first architecture (R1-R13, in the review
of that name): the bench, run or test that shows it, its figure now, and what is still open.
Figures are from the schematic with estimated wire loads; each names its bench and corner.

| finding | shown by | figure now | open |
|---|---|---|---|
| R1 split set by untracked logic | rw prints split_mv, split_untracked_mv and split_untracked_pct (tracked part taken at KILLB's fall); the read detector ends every wordline through KILL two gates later | untracked 21.4-27.7 % over the five corners (row untracked_split met); split 384-569 mV, over the 400 mV limit at every corner (rw, schematic) | the replica trips near RBL 0.5 V, so its tracked part is too long: k and the replica load are to be reset; margin split 78.7 % of normal at tt (row margin_split_tt unmet) |
| R2 writes timed by the read replica | minimum write width of eight delay stages, independent of MARGIN; rw prints write_flip_before_wl_fall_ns (row write_width) | 0.64 ns at ff to 1.78 ns at ss (rw, schematic) | - |
| R3 test port from a domain that may be off | retention (test inputs held at mid-supply through 1 MOhm, TEST undriven) | retention at tt, ff, fast_n_slow_p: no wrong bits with the port floating (figures of the CI run in the README) | the DC sweep of one test input against IDD is not built |
| R4 RET races an access; wake unguarded | race (RET edge -1 to +1 ns around a read's CLK; reads 0.5 to 3 ns after RET falls), row race_tt | not recorded: the race run was cut short in this stage's sign-off run (now `make race`) | the sweeps at ss and fast_n_slow_p are not run |
| R5 second CLK edge or runt during an access | race (second edge 1, 2, 4 ns into a write with A and D moved; 100 ps runt into a write and a read), rows race_tt, one_wordline_tt | not recorded (as R4) | read-after-inverse-write at a shrinking cycle is not built |
| R6 MARGIN changing mid-access; far segment unprecharged | margin (MARGIN held 20 us, cleared 2 ns before a read; set 2 ns after a read's CLK), row margin_hold_tt | 32 wrong bits at tt: the reads after MARGIN clears leave Q unchanged, the same cause as rw's misses; the far segment was at 1800 mV before the read (margin, schematic) | ff not run |
| R7 replica cell on VSS shorts the footer | rrs_rcell has no node on VSS (cells/rrs_rcell.sp); retention vgnd_ret_mv and leak_ratio | retention VGND 245-307 mV over the corners (hsnm nominal runs), so the footer is not shorted | - |
| R8 retention VGND ceiling and hold margin | rrs_footer clamp; retention vgnd_ret_mv (row vgnd_ceiling); hsnm | VGND bounded at 245-307 mV; hold SNM mean-3 sigma 383 mV at its worst corner, fast_n_slow_p (hsnm, 30 samples) | hsnm with 30 seeds at fast_n_slow_p and the ff-at-1.62 V crossing; hold SNM against VGND plot |
| R9 standby at ff is PMOS leakage | retention prints i_arr_na, i_rep_na, i_col_na, i_wl_na, i_ctl_na | standby by branch in the README (retention, CI run) | ff run |
| R10 the simulator's gmin floor | retention and hsnm set gmin 1e-15; `make r10` runs retention at gmin 1e-12 against 1e-15 | hsnm's deck, tt: array and footer 2.40 nA at gmin 1e-12 against 0.049 nA at 1e-15; VGND 290 against 251 mV | hsnm at ss at both values |
| R11 CI time and failure arithmetic | `.ci/run` prints the sign-off minutes; README records each bench's minutes | bench minutes in the README; the CI run's minutes printed by .ci/run | the model bench (with and without the cell term) comes with the error model |
| R12 skewed corners named the other way | corners slow_n_fast_p (kit fs) and fast_n_slow_p (kit sf) in the locked file; column dev bench at both | cell read current 22.9 uA at slow_n_fast_p, 17.9 uA at fast_n_slow_p (benches/dev/column.sp, schematic) | - |
| R13 self-test launching on the capture edge | not built: the self-test logic comes with its flow | - | all (pending: bist, bist_rtl, bist_flow) |
