# rrs_array: 16 x 16 rrs_bitcell by abutment, odd rows mirrored about their VDD edge so that
# neighbouring rows share the VSS and VDD rails; ports as cells/rrs_array.sp. Labels sit on a
# piece of the same metal painted in this cell over the tile's line.
source [file join [file dirname [info script]] common.tcl]
fresh rrs_array
set N 16
for {set r 0} {$r < $N} {incr r} {
    for {set c 0} {$c < $N} {incr c} {
        set x [expr {$c * $W}]
        if {$r % 2 == 0} {
            getcell rrs_bitcell child 0um 0um parent [um $x] [um [expr {$r * $H}]]
        } else {
            getcell rrs_bitcell v child 0um 0um parent [um $x] [um [expr {($r + 1) * $H}]]
        }
    }
}
set top [expr {$N * $H}]
set idx 1
for {set c 0} {$c < $N} {incr c} {
    set x [expr {$c * $W + $XC - 3.42}]
    r metal2 $x [expr {$top - 0.5}] [expr {$x + 0.26}] [expr {$top - 0.2}]
    port_label BL$c metal2 $x [expr {$top - 0.5}] [expr {$x + 0.26}] [expr {$top - 0.2}] $idx
    incr idx
}
for {set c 0} {$c < $N} {incr c} {
    set x [expr {$c * $W + $XC + 3.16}]
    r metal2 $x [expr {$top - 0.5}] [expr {$x + 0.26}] [expr {$top - 0.2}]
    port_label BLB$c metal2 $x [expr {$top - 0.5}] [expr {$x + 0.26}] [expr {$top - 0.2}] $idx
    incr idx
}
for {set r 0} {$r < $N} {incr r} {
    if {$r % 2 == 0} {
        set y0 [expr {$r * $H + 0.49}]
    } else {
        set y0 [expr {($r + 1) * $H - 0.72}]
    }
    r metal1 0.2 $y0 0.5 [expr {$y0 + 0.23}]
    port_label WL$r metal1 0.2 $y0 0.5 [expr {$y0 + 0.23}] $idx
    incr idx
}
supply_ports $idx 1
finish rrs_array
