# rrs_footer: the footer of cells/rrs_footer.sp as a finger array meant to lie along the
# array's VSS edge: the 12 um switch as four 3 um fingers (S D S D S) and the 1/1 clamp beside
# it. Sources go up to a metal2 VSS plane over the lower half, drains to a metal2 VGND bus over
# the upper half; the switch's gate contacts alternate top and bottom (the generator's choice
# at L 0.15) and are joined on li bars and a metal1 ACT strap on the left. VDD has no device
# here (the schematic's port is only passed through): a labelled metal1 piece carries it.
source [file join [file dirname [info script]] common.tcl]
fresh rrs_footer
set XC 0
set n sky130_fd_pr__nfet_01v8
# switch: gates at -0.72, -0.24, 0.24, 0.72; contacts at -0.96 (S) -0.48 (D) 0 (S) 0.48 (D) 0.96 (S)
dev $n 0 0 {w 3 l 0.15 nf 4}
# clamp: gate 1.99-2.99, drain (VGND) at 1.845, source (VSS) at 3.135
dev $n 2.49 0 {w 1 l 1}
place_devices

# ACT: li bars over the top and bottom gate contacts, joined by a metal1 strap at the left
r li -1.75 1.69 0.885 1.86
r li -1.75 -1.86 0.405 -1.69
mcon_at -1.6 1.775
mcon_at -1.6 -1.775
r metal1 -1.75 -1.89 -1.45 1.89
# clamp gate: poly contact above the channel, li to the drain
polycon 2.49 0.775 0.05 0.05 0.08 0.08
r poly 2.355 0.60 2.625 0.70
r li 2.405 0.61 2.575 0.94
r li 1.76 0.69 2.575 0.86
r li 1.76 0.52 1.93 0.69

# sources and drains: metal1 strips over the contact columns, vias to the planes
foreach x {-0.96 0 0.96} {
    mcon_at $x -0.9
    mcon_at $x 0.9
    r metal1 [expr {$x - 0.13}] -1.5 [expr {$x + 0.13}] 1.5
    via1_at $x -0.9
}
foreach x {-0.48 0.48} {
    mcon_at $x -0.9
    mcon_at $x 0.9
    r metal1 [expr {$x - 0.13}] -1.5 [expr {$x + 0.13}] 1.5
    via1_at $x 0.9
}
# clamp drain (VGND) and source (VSS)
mcon_at 1.845 0
r metal1 1.715 -0.30 1.975 1.07
via1_at 1.845 0.9
mcon_at 3.135 0
r metal1 3.005 -1.07 3.265 0.30
via1_at 3.135 -0.9

# p-tap row under the devices, on a metal1 VSS rail with vias to the plane
r psd -1.8 -2.55 3.45 -2.15
r li -1.8 -2.51 3.45 -2.19
r metal1 -1.8 -2.55 3.45 -2.15
foreach x {-1.2 -0.4 0.4 1.2 2.0 2.8} {
    rc psc [expr {$x - 0.085}] -2.435 [expr {$x + 0.085}] -2.265
    mcon_at $x -2.35
}
foreach x {-1.2 2.8} { via1_at $x -2.35 }
r metal2 -1.8 -2.55 3.45 -0.30
r metal2 -1.8 0.30 3.45 1.20
# VDD passes through on metal1 above the devices
r metal1 -1.8 2.4 3.45 2.7

port_label VGND metal2 3.0 0.5 3.4 1.0 1
port_label ACT metal1 -1.75 -0.3 -1.45 0.3 2
port_label VDD metal1 -1.6 2.4 -1.0 2.7 3
port_label VSS metal2 3.0 -2.0 3.4 -1.5 4
finish rrs_footer
