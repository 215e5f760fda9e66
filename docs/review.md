# Review table

One row for each finding of the design review of the first architecture (R1-R13, in the review
of that name): the bench, run or test that shows it, its figure now, and what is still open.
Figures are from the schematic with estimated wire loads; each names its bench and corner.

| finding | shown by | figure now | open |
|---|---|---|---|
R1_ROW
R2_ROW
| R3 test port from a domain that may be off | retention (test inputs held at mid-supply through 1 MOhm, TEST undriven) | R3_FIG | the DC sweep of one test input against IDD is not built |
| R4 RET races an access; wake unguarded | race (RET edge -1 to +1 ns around a read's CLK; reads 0.5 to 3 ns after RET falls), row race_tt | R4_FIG | the sweeps at ss and fast_n_slow_p are not run |
| R5 second CLK edge or runt during an access | race (second edge 1, 2, 4 ns into a write with A and D moved; 100 ps runt into a write and a read), rows race_tt, one_wordline_tt | R5_FIG | read-after-inverse-write at a shrinking cycle is not built |
| R6 MARGIN changing mid-access; far segment unprecharged | margin (MARGIN held 20 us, cleared 2 ns before a read; set 2 ns after a read's CLK), row margin_hold_tt | R6_FIG | ff not run |
| R7 replica cell on VSS shorts the footer | rrs_rcell has no node on VSS (cells/rrs_rcell.sp); retention vgnd_ret_mv and leak_ratio | R7_FIG | - |
| R8 retention VGND ceiling and hold margin | rrs_footer clamp; retention vgnd_ret_mv (row vgnd_ceiling); hsnm | R8_FIG | hsnm with 30 seeds at fast_n_slow_p and the ff-at-1.62 V crossing; hold SNM against VGND plot |
| R9 standby at ff is PMOS leakage | retention prints i_arr_na, i_rep_na, i_col_na, i_wl_na, i_ctl_na | R9_FIG | ff run |
| R10 the simulator's gmin floor | retention and hsnm set gmin 1e-15; `make r10` runs retention at gmin 1e-12 against 1e-15 | R10_FIG | hsnm at ss at both values |
| R11 CI time and failure arithmetic | `.ci/run` prints the sign-off minutes; README records each bench's minutes | R11_FIG | the model bench (with and without the cell term) comes with the error model |
| R12 skewed corners named the other way | corners slow_n_fast_p (kit fs) and fast_n_slow_p (kit sf) in the locked file; column dev bench at both | cell read current 22.9 uA at slow_n_fast_p, 17.9 uA at fast_n_slow_p (benches/dev/column.sp, schematic) | - |
| R13 self-test launching on the capture edge | not built: the self-test logic comes with its flow | - | all (pending: bist, bist_rtl, bist_flow) |
