# rrs_rcol: the replica column's cells, 16 rrs_rcell by abutment as tools/gen_replica.py wires
# them (NEAR and K_DRIVE below are its own). Rows under NEAR put their pass gate on the near
# segment RBLN, the rest on the far segment RBLF; rows under K_DRIVE join WLR to WLD, the replica
# wordline RWL, and the others tie WLR to the VSS rail under it. RWL runs on metal2 over the WLD
# vias. Odd rows are mirrored. With every row near, the column has no RBLF.
source [file join [file dirname [info script]] common.tcl]
fresh rrs_rcol
set N 16
set NEAR 16
set K_DRIVE 16
# y of a tile's local coordinate in row r
proc ty {r y} {
    global H
    if {$r % 2 == 0} { return [expr {$r * $H + $y}] }
    return [expr {($r + 1) * $H - $y}]
}
for {set r 0} {$r < $N} {incr r} {
    if {$r % 2 == 0} {
        getcell rrs_rcell child 0um 0um parent 0um [um [expr {$r * $H}]]
    } else {
        getcell rrs_rcell v child 0um 0um parent 0um [um [expr {($r + 1) * $H}]]
    }
    set a [ty $r 0.49]
    set b [ty $r 0.72]
    if {$a > $b} { lassign [list $b $a] a b }
    if {$r < $K_DRIVE} {
        # WLR to WLD across the gap in the wordline
        r metal1 [expr {$XC - 0.3}] $a [expr {$XC + 0.3}] $b
    } else {
        # WLR down (or up) to the VSS rail beside it
        set s [ty $r 0.30]
        if {$s < $a} { r metal1 0.3 $s 0.6 $b } else { r metal1 0.3 $a 0.6 $s }
    }
}
set top [expr {$N * $H}]
set xb [expr {$XC - 3.42}]
set p 1
if {$NEAR < $N} {
    r metal2 $xb 0.07 [expr {$xb + 0.26}] [expr {$NEAR * $H - 0.07}]
    r metal2 $xb [expr {$NEAR * $H + 0.07}] [expr {$xb + 0.26}] [expr {$top - 0.07}]
} else {
    r metal2 $xb 0.07 [expr {$xb + 0.26}] [expr {$top - 0.07}]
}
set xr [expr {$XC + 3.16}]
r metal2 $xr 0.3 [expr {$xr + 0.26}] [expr {$top - 0.3}]
port_label RBLN metal2 $xb 0.3 [expr {$xb + 0.26}] 0.6 [incr p 0]
if {$NEAR < $N} {
    port_label RBLF metal2 $xb [expr {$top - 0.6}] [expr {$xb + 0.26}] [expr {$top - 0.3}] [incr p]
}
port_label RWL metal2 $xr [expr {$top - 0.6}] [expr {$xr + 0.26}] [expr {$top - 0.3}] [incr p]
supply_ports [incr p] 1
finish rrs_rcol
