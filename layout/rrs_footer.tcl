# rrs_footer: the footer of cells/rrs_footer.sp as a finger array meant to lie along the
# array's VSS edge: the 18 um switch as six 3 um fingers (S D S D S D S) and the 1/1 clamp
# beside it. Sources go up to a metal2 VSS plane over the lower half, drains to a metal2 VGND
# bus over the upper half; the switch's gate contacts alternate bottom and top (the generator's
# choice at L 0.15) and are joined on li bars and a metal1 ACT strap on the left. VDD has no
# device here (the schematic's port is only passed through): a labelled metal1 piece carries it.
source [file join [file dirname [info script]] common.tcl]
fresh rrs_footer
set XC 0
set n sky130_fd_pr__nfet_01v8
# switch: gates at -1.2 (bottom contact), -0.72 (top), -0.24, 0.24, 0.72, 1.2 alternating;
# contacts at -1.44 (S) -0.96 (D) -0.48 (S) 0 (D) 0.48 (S) 0.96 (D) 1.44 (S)
dev $n 0 0 {w 3 l 0.15 nf 6}
# clamp: gate 2.47-3.47, drain (VGND) at 2.325, source (VSS) at 3.615
dev $n 2.97 0 {w 1 l 1}
place_devices

# left and right ends of the strips that run under the whole footer
set XL -2.28
set XR 3.93

# ACT: li bars over the top and bottom gate contacts, joined by a metal1 strap at the left
r li -2.23 1.69 1.365 1.86
r li -2.23 -1.86 0.885 -1.69
mcon_at -2.08 1.775
mcon_at -2.08 -1.775
r metal1 -2.23 -1.89 -1.93 1.89
# clamp gate: poly contact above the channel, li to the drain
polycon 2.97 0.775 0.05 0.05 0.08 0.08
r poly 2.835 0.60 3.105 0.70
r li 2.885 0.61 3.055 0.94
r li 2.24 0.69 3.055 0.86
r li 2.24 0.52 2.41 0.69

# sources and drains: metal1 strips over the contact columns, vias to the planes
foreach x {-1.44 -0.48 0.48 1.44} {
    mcon_at $x -0.9
    mcon_at $x 0.9
    r metal1 [expr {$x - 0.13}] -1.5 [expr {$x + 0.13}] 1.5
    via1_at $x -0.9
}
foreach x {-0.96 0 0.96} {
    mcon_at $x -0.9
    mcon_at $x 0.9
    r metal1 [expr {$x - 0.13}] -1.5 [expr {$x + 0.13}] 1.5
    via1_at $x 0.9
}
# clamp drain (VGND) and source (VSS)
mcon_at 2.325 0
r metal1 2.195 -0.30 2.455 1.07
via1_at 2.325 0.9
mcon_at 3.615 0
r metal1 3.485 -1.07 3.745 0.30
via1_at 3.615 -0.9

# p-tap row under the devices, on a metal1 VSS rail with vias to the plane
r psd $XL -2.55 $XR -2.15
r li $XL -2.51 $XR -2.19
r metal1 $XL -2.55 $XR -2.15
foreach x {-2.0 -1.2 -0.4 0.4 1.2 2.0 2.8 3.6} {
    rc psc [expr {$x - 0.085}] -2.435 [expr {$x + 0.085}] -2.265
    mcon_at $x -2.35
}
foreach x {-2.0 3.6} { via1_at $x -2.35 }
r metal2 $XL -2.55 $XR -0.30
r metal2 $XL 0.30 $XR 1.20
# VDD passes through on metal1 above the devices
r metal1 $XL 2.4 $XR 2.7

port_label VGND metal2 3.48 0.5 3.88 1.0 1
port_label ACT metal1 -2.23 -0.3 -1.93 0.3 2
port_label VDD metal1 -2.08 2.4 -1.48 2.7 3
port_label VSS metal2 3.48 -2.0 3.88 -1.5 4
finish rrs_footer
