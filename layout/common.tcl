# Shared helpers and the six-device core of rrs_bitcell and rrs_rcell.
# Coordinates are microns; the tile is W x H with its origin at the lower left, VSS edge at
# y = 0 and VDD edge at y = H, so that rows mirror about both edges.

set W 7.14
set H 3.59
set XC [expr {$W / 2.0}]

proc um {v} { return [format "%.3fum" $v] }

proc r {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# rectangle given relative to the tile's vertical centre line
proc rc {layer x1 y1 x2 y2} {
    global XC
    r $layer [expr {$XC + $x1}] $y1 [expr {$XC + $x2}] $y2
}

# One device from the kit's generator, its gate centred on (x, y) relative to XC. The
# generator always draws about the origin, so each device is drawn there and moved to a
# holding area far off; place_devices brings them all home once every one is drawn.
proc dev {type x y params} {
    global XC
    box values 0 0 0 0
    set p [dict merge [sky130::${type}_defaults] $params \
               {guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0 full_metal 0}]
    sky130::${type}_draw $p
    box values -5um -5um 5um 5um
    select area
    move e [um [expr {100 + $XC + $x}]]
    move n [um [expr {100 + $y}]]
    select clear
}

proc place_devices {} {
    box values 90um 90um 200um 200um
    select area
    move w 100um
    move s 100um
    select clear
}

# port label on a shape already painted
proc port_label {name layer x1 y1 x2 y2 idx} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $idx
}

# poly contact centred on (x, y) relative to XC with its poly pad: enclosures on the left,
# right, bottom and top (0.05 um, and 0.08 um on one of each two adjacent sides); li is
# drawn by the caller
proc polycon {x y el er eb et} {
    rc poly [expr {$x - 0.085 - $el}] [expr {$y - 0.085 - $eb}] [expr {$x + 0.085 + $er}] [expr {$y + 0.085 + $et}]
    rc pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# li to metal1 contact centred on (x, y) relative to XC
proc mcon_at {x y} {
    rc mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# metal1 to metal2 via (drawn 0.26 um with its 0.055 um border) centred on (x, y)
proc via1_at {x y} {
    rc via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Device rows. PG diffusion 0.88-1.30, PD 0.88-1.52 (bottoms aligned so that the pass gate's
# poly end never meets the taller pull-down diffusion), PU pdiff 2.57-2.99.
set Y_PG 1.09
set Y_PD 1.20
set Y_PU 2.78
set Y_WLC 0.605   ;# pass-gate poly contacts, under the wordline
set Y_A 1.875     ;# li track of Q across the cell (to the right-hand gate)
set Y_B 2.215     ;# li track of QB across the cell (to the left-hand gate)

proc draw_core {} {
    global H W Y_PG Y_PD Y_PU Y_WLC Y_A Y_B
    set n sky130_fd_pr__nfet_01v8
    set p sky130_fd_pr__pfet_01v8
    # pass gates 0.42/2, contacts at -3.29 (BL) and -1.0 (Q), mirrored on the right
    dev $n -2.145 $Y_PG {w 0.42 l 2}
    dev $n  2.145 $Y_PG {w 0.42 l 2}
    # pull-downs 0.64/0.15 sharing the VGND contact at 0; drains at -0.44 (Q) and 0.44 (QB)
    dev $n -0.22 $Y_PD {w 0.64 l 0.15}
    dev $n  0.22 $Y_PD {w 0.64 l 0.15}
    # pull-ups 0.42/1 sharing the VDD contact at 0; drains at -1.29 (Q) and 1.29 (QB)
    dev $p -0.645 $Y_PU {w 0.42 l 1}
    dev $p  0.645 $Y_PU {w 0.42 l 1}
    place_devices

    # inverter gates: PD1 and PU1 (node QB) on one poly line, PD2 and PU2 (node Q) on the other
    rc poly -0.295 1.60 -0.145 2.50
    rc poly  0.145 1.60  0.295 2.50
    # contacts pushed outwards so that the two pads keep 0.27 um of poly spacing
    polycon  0.27 $Y_A 0.05 0.08 0.08 0.05
    polycon -0.27 $Y_B 0.08 0.05 0.05 0.08
    # pads reach the gates' poly ends, so that no notch is left between them
    rc poly 0.135 1.64 0.435 1.80
    rc poly -0.435 2.20 -0.135 2.45
    # pass-gate poly pads down to the wordline contacts
    foreach x {-2.145 2.145} {
        rc poly [expr {$x - 0.135}] [expr {$Y_WLC - 0.165}] [expr {$x + 0.135}] 0.80
        polycon $x $Y_WLC 0.05 0.05 0.08 0.08
        rc li [expr {$x - 0.085}] [expr {$Y_WLC - 0.165}] [expr {$x + 0.085}] [expr {$Y_WLC + 0.165}]
        mcon_at $x $Y_WLC
    }

    # Q: pass-gate and pull-down contacts up to track A, track A to the right-hand gate,
    # pull-up drain down to track A
    rc li -1.085 1.30 -0.915 [expr {$Y_A + 0.085}]
    rc li -0.525 1.50 -0.355 [expr {$Y_A + 0.085}]
    rc li -1.375 [expr {$Y_A - 0.085}] 0.435 [expr {$Y_A + 0.085}]
    rc li -1.375 [expr {$Y_A - 0.085}] -1.205 2.60
    # QB: pull-down drain to the pass-gate contact low in the row, pass-gate contact up to
    # track B, track B to the left-hand gate, pull-up drain down to track B
    rc li  0.355 0.86 1.085 1.03
    rc li  0.915 0.86 1.085 [expr {$Y_B + 0.085}]
    rc li -0.435 [expr {$Y_B - 0.085}] 1.375 [expr {$Y_B + 0.085}]
    rc li  1.205 [expr {$Y_B - 0.085}] 1.375 2.60

    # VDD edge: n-tap, li and metal1 rail, tap contacts; the shared pull-up source up to it
    # the well runs 0.18 um past the tile on three sides (its n-tap enclosure); abutting
    # and mirrored tiles overlap it
    r nwell -0.18 2.39 [expr {$W + 0.18}] [expr {$H + 0.18}]
    r nsd 0 [expr {$H - 0.33}] $W $H
    r li 0 [expr {$H - 0.33}] $W $H
    r metal1 0 [expr {$H - 0.33}] $W $H
    rc li -0.085 2.95 0.085 [expr {$H - 0.30}]
    foreach x {-2.7 -0.9 0.9 2.7} {
        rc nsc [expr {$x - 0.085}] [expr {$H - 0.27}] [expr {$x + 0.085}] [expr {$H - 0.10}]
        mcon_at $x [expr {$H - 0.185}]
    }
    # VSS edge: p-tap, li and metal1 rail, tap contacts (0.10 um from the edge so that the
    # mirrored row's contacts keep their spacing)
    # (the p-tap stays 0.86 um clear of the pass-gate poly contacts, licon.9)
    rc psd -1.2 0 1.2 0.33
    r li 0 0 $W 0.27
    r metal1 0 0 $W 0.33
    foreach x {-0.9 0.9} {
        rc psc [expr {$x - 0.085}] 0.10 [expr {$x + 0.085}] 0.27
    }
    foreach x {-2.7 -0.9 0.9 2.7} {
        mcon_at $x 0.185
    }

    # VGND: shared pull-down source up to metal2 (vertical strap on the centre line)
    mcon_at 0 1.20
    rc metal1 -0.13 1.04 0.13 1.36
    via1_at 0 1.20
    rc metal2 -0.13 0 0.13 $H
    # VGND rail on metal3 across the tile, so that the straps of every column join
    rc metal2 -0.17 1.775 0.17 2.225
    rc via2 -0.14 1.86 0.14 2.14
    r metal3 0 1.79 $W 2.21
    # VDD strap (metal2) with its via on the VDD rail; VSS strap with its via on the VSS rail
    rc metal2 -1.93 0 -1.67 $H
    via1_at -1.8 [expr {$H - 0.16}]
    rc metal2 1.67 0 1.93 $H
    via1_at 1.8 0.16
}

# bitline contact up to a metal2 strap at x (relative to XC); strap from y0 to y1
proc bitline {x y0 y1} {
    mcon_at $x 1.085
    rc metal1 [expr {$x - 0.13}] 0.925 [expr {$x + 0.13}] 1.245
    via1_at $x 1.085
    rc metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
}

# start a cell from nothing, whatever an earlier run left in the working folder
proc fresh {name} {
    file delete -force $name.mag
    load $name -silent
    box values 0 0 0 0
}

# the tile's supply ports, numbered from idx: VGND on the metal2 strap at the centre, VDD and
# VSS on the metal1 rails at the top and bottom edges; paint 1 draws the pads too (in a level,
# whose own top cell holds the labels over the tiles' metal)
proc supply_ports {idx {paint 0}} {
    global XC H
    if {$paint} {
        r metal2 [expr {$XC - 0.13}] 2.0 [expr {$XC + 0.13}] 2.3
        r metal1 0.2 [expr {$H - 0.3}] 0.5 [expr {$H - 0.05}]
        r metal1 0.2 0.05 0.5 0.3
    }
    port_label VGND metal2 [expr {$XC - 0.13}] 2.0 [expr {$XC + 0.13}] 2.3 $idx
    port_label VDD metal1 0.2 [expr {$H - 0.3}] 0.5 [expr {$H - 0.05}] [incr idx]
    port_label VSS metal1 0.2 0.05 0.5 0.3 [incr idx]
}

# save the cell, write its GDS beside it and leave Magic
proc finish {name} {
    save $name
    gds write $name.gds
    quit -noprompt
}
