# rrs_bitcell: the 6T cell of cells/rrs_bitcell.sp as a tile that mirrors about its VSS and
# VDD edges and abuts left to right. BL, BLB, VGND, VDD and VSS run on metal2 from edge to
# edge; WL, VSS and VDD run on metal1 from side to side.
source [file join [file dirname [info script]] common.tcl]
fresh rrs_bitcell
draw_core
# wordline across the tile over both pass-gate contacts
r metal1 0 0.49 $W 0.72
bitline -3.29 0 $H
bitline  3.29 0 $H
port_label BL metal2 [expr {$XC - 3.42}] [expr {$H - 0.4}] [expr {$XC - 3.16}] [expr {$H - 0.2}] 1
port_label BLB metal2 [expr {$XC + 3.16}] [expr {$H - 0.4}] [expr {$XC + 3.42}] [expr {$H - 0.2}] 2
port_label WL metal1 0.2 0.49 0.5 0.72 3
supply_ports 4
finish rrs_bitcell
