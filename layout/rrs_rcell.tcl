# rrs_rcell: the replica cell of cells/rrs_rcell.sp. The bitcell's six devices where the
# bitcell has them (same generator calls, same orientation), so that the replica tracks the
# cell; only the wiring differs. QB and both ends of the second pass gate are VDD; the two
# pass gates' poly sit on separate wordline pieces, WLR on the left and WLD on the right.
# RBL stops 0.07 um short of the tile's edges so that the column can cut it into segments;
# WLD has a via to a metal2 pad where the column runs its replica wordline.
source [file join [file dirname [info script]] common.tcl]
fresh rrs_rcell
draw_core
r metal1 0 0.49 [expr {$XC - 0.2}] 0.72
r metal1 [expr {$XC + 0.2}] 0.49 $W 0.72
bitline -3.29 0.07 [expr {$H - 0.07}]
# second pass gate: its outer contact joins QB (VDD) by li low in the row, over its channel
rc li 0.355 0.94 3.375 1.11
# QB to VDD: the right pull-up's drain up to the VDD rail
rc li 1.205 2.95 1.375 [expr {$H - 0.30}]
# WLD pad and via for the column's replica wordline at x = 3.29
rc metal1 3.13 0.475 3.45 0.735
via1_at 3.29 0.605
rc metal2 3.16 0.445 3.42 0.765
port_label RBL metal2 [expr {$XC - 3.42}] [expr {$H - 0.4}] [expr {$XC - 3.16}] [expr {$H - 0.2}] 1
port_label WLR metal1 0.2 0.49 0.5 0.72 2
port_label WLD metal1 [expr {$W - 0.5}] 0.49 [expr {$W - 0.2}] 0.72 3
supply_ports 4
finish rrs_rcell
