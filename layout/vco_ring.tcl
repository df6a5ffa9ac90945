# Ring oscillator layout

# Phase cell pitch, cell row shift and bus geometry (um)
set width 12.4
set shift 1.3
set row_x 1.0
set track_pitch 0.42
set track_count 19
set row_gap 4.1

load vco_ring -force
drc off
snap internal

# Paint one rectangle in the current frame
# A bottom-row cell is the top-row cell turned by 180 degrees.
proc r {layer x1 y1 x2 y2} {
    global ox oy turn
    if {$turn} {
        set a [expr {$ox - $x2}]; set b [expr {$oy - $y2}]
        set c [expr {$ox - $x1}]; set d [expr {$oy - $y1}]
    } else {
        set a [expr {$ox + $x1}]; set b [expr {$oy + $y1}]
        set c [expr {$ox + $x2}]; set d [expr {$oy + $y2}]
    }
    box [format %.3fum $a] [format %.3fum $b] [format %.3fum $c] [format %.3fum $d]
    paint $layer
}

# Contact stripe on a diffusion column, with li and metal1 over it
proc stripe {contact x y1 y2} {
    r locali [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    r $contact [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    r viali [expr {$x - 0.085}] [expr {$y1 + 0.08}] [expr {$x + 0.085}] [expr {$y2 - 0.08}]
}

# Via between two metals, centred on (x, y)
proc via {kind x y} {
    switch $kind {
        via1 { set h 0.13; set m {metal1 0.17 metal2 0.17} }
        via2 { set h 0.14; set m {metal2 0.185 metal3 0.25} }
        via3 { set h 0.16; set m {metal3 0.25 metal4 0.25} }
    }
    foreach {layer e} $m {
        r $layer [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
    }
    r $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Poly contact with li over it
proc polycontact {x y} {
    r polycont [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# li to metal1 contact
proc licontact {x y} {
    r viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    r metal1 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
}

# Draw the cell of one phase node
# Column x of the stubs, in the cell's own frame: main input, node, latch input, kick.
set stub_x {1.85 2.45 7.85 10.65}
set stub_top 3.35

proc phase_cell {} {
    global width

    # Substrate tap and vss rail
    r psubdiff 0 0.1 $width 0.44
    r psubdiffcont 0.2 0.185 [expr {$width - 0.2}] 0.355
    r locali 0.12 0.185 [expr {$width - 0.12}] 0.355
    r viali 0.28 0.185 [expr {$width - 0.28}] 0.355
    r metal1 0 0.13 $width 0.41

    # N-well tap and vtail rail
    r nwell 0 3.72 $width 8.9
    r nsubdiff 0.2 6.2 [expr {$width - 0.2}] 6.54
    r nsubdiffcont 0.3 6.285 [expr {$width - 0.3}] 6.455
    r locali 0.22 6.285 [expr {$width - 0.22}] 6.455
    r viali 0.3 6.285 [expr {$width - 0.3}] 6.455
    r metal1 0 6.23 $width 6.51

    # Main and latch inverters: 14 fingers of 1.8 um sharing one gate column each
    # Gates 0-10 are the main inverter, 11-13 the latch inverter.
    r ndiff 0.5 1.0 9.2 2.8
    r pdiff 0.5 3.9 9.2 5.7
    for {set g 0} {$g < 14} {incr g} {
        set c [expr {0.95 + 0.6 * $g}]
        r poly [expr {$c - 0.15}] 0.87 [expr {$c + 0.15}] 3.515
        r poly [expr {$c - 0.075}] 3.185 [expr {$c + 0.075}] 5.83
        polycontact $c 3.35
    }
    for {set k 0} {$k < 15} {incr k} {
        set c [expr {0.65 + 0.6 * $k}]
        stripe ndiffc $c 1.065 2.735
        stripe pdiffc $c 3.965 5.635
        if {$k % 2} {
            r metal1 [expr {$c - 0.115}] 1.0 [expr {$c + 0.115}] 5.7
            via via1 $c 4.8
        } else {
            r metal1 [expr {$c - 0.115}] 0.13 [expr {$c + 0.115}] 2.8
            r metal1 [expr {$c - 0.115}] 3.9 [expr {$c + 0.115}] 6.51
        }
    }
    r locali 0.865 3.185 7.085 3.515
    r locali 7.465 3.185 8.835 3.515

    # Kick switch: 2 fingers of 2 um
    r ndiff 9.6 0.8 10.8 2.8
    foreach c {9.975 10.425} {
        r poly [expr {$c - 0.075}] 0.67 [expr {$c + 0.075}] 3.185
    }
    r poly 9.84 3.185 10.56 3.515
    polycontact 10.2 3.35
    r locali 10.115 3.185 10.815 3.515
    foreach c {9.75 10.65} {
        stripe ndiffc $c 0.865 2.735
        r metal1 [expr {$c - 0.115}] 0.13 [expr {$c + 0.115}] 2.8
    }
    stripe ndiffc 10.2 0.865 2.735
    r metal1 10.085 0.8 10.315 4.97
    via via1 10.2 4.8

    # Node strap over the PMOS drains
    r metal2 1.08 4.63 10.37 4.97

    # Gate and node pins, from which the stubs run down into the bus
    licontact 1.85 3.35
    via via1 1.85 3.35
    via via1 2.45 3.35
    licontact 7.85 3.35
    via via1 7.85 3.35
    licontact 10.65 3.35
    via via1 10.65 3.35

    # Node up to the capacitor top plates
    via via2 2.45 1.5
    r metal3 2.2 1.25 2.7 2.45
    via via3 2.45 2.2
    r metal4 2.2 1.95 2.7 17.9

    # Bank switches: 7 fingers of 1.5 um, drains to the bottom plates
    # Gates 0-3 switch the 6 um device (band[2]), 4-5 the 3 um one (band[1]), 6 the 1.5 um one (band[0]).
    r pdiff 0.5 7.0 4.43 8.5
    for {set g 0} {$g < 7} {incr g} {
        set c [expr {0.935 + 0.51 * $g}]
        r poly [expr {$c - 0.075}] 6.87 [expr {$c + 0.075}] 8.685
        r poly [expr {$c - 0.135}] 8.685 [expr {$c + 0.135}] 9.015
        polycontact $c 8.85
    }
    for {set k 0} {$k < 8} {incr k} {
        set c [expr {0.68 + 0.51 * $k}]
        stripe pdiffc $c 7.065 8.435
        if {$k % 2} {
            r metal1 [expr {$c - 0.115}] 7.0 [expr {$c + 0.115}] 8.5
        } else {
            r metal1 [expr {$c - 0.115}] 6.23 [expr {$c + 0.115}] 8.5
        }
    }

    # Band gate bars up to the band lines on metal1
    r locali 0.85 8.685 2.55 9.015
    r locali 2.89 8.685 3.57 9.015
    r locali 3.91 8.685 4.08 9.015
    foreach {x y} {3.995 9.4 3.23 9.85 1.7 10.3} {
        r locali [expr {$x - 0.085}] 8.685 [expr {$x + 0.085}] [expr {$y + 0.165}]
        r viali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        r metal1 0 [expr {$y - 0.115}] $width [expr {$y + 0.115}]
    }

    # Switch drains to the bottom plates
    via via1 4.25 7.3
    r metal2 4.25 7.23 6.07 7.37
    via via1 3.23 7.75
    r metal2 3.23 7.68 7.07 7.82
    via via1 1.19 8.2
    via via1 2.21 8.2
    r metal2 1.19 8.13 6.57 8.27
    r metal2 5.93 5.8 6.07 7.37
    via via2 6.0 5.8
    r metal2 6.93 7.68 7.07 9.5
    via via2 7.0 9.5
    r metal2 6.43 8.13 6.57 15.0
    via via2 6.5 15.0

    # Capacitor bank: bottom plate on metal3 with a tab for its switch, top plate to metal4
    foreach {side bottom tab_x tab_y} {2.5 3.9 6.25 5.8  3.6 7.94 7.25 9.5  5.2 13.08 6.75 15.0} {
        set right [expr {0.5 + $side}]
        set top [expr {$bottom + $side}]
        r metal3 0.3 [expr {$bottom - 0.2}] [expr {$right + 0.2}] [expr {$top + 0.2}]
        r metal3 [expr {$right + 0.2}] [expr {$tab_y - 0.3}] $tab_x [expr {$tab_y + 0.3}]
        r mimcap 0.5 $bottom $right $top
        r mimcc 0.7 [expr {$bottom + 0.2}] [expr {$right - 0.2}] [expr {$top - 0.2}]
        r metal4 0.695 [expr {$bottom + 0.195}] [expr {$right - 0.195}] [expr {$top - 0.195}]
    }
}

# Place the eight phase cells: nodes 0-3 above the bus, 4-7 below it turned by 180 degrees
set stub_ends {}
for {set k 0} {$k < 8} {incr k} {
    set slot [expr {$k % 4}]
    if {$k < 4} {
        set turn 0
        set ox [expr {$row_x + $slot * $width}]
        set oy $row_gap
    } else {
        set turn 1
        set ox [expr {$row_x + $shift + ($slot + 1) * $width}]
        set oy [expr {-$row_gap}]
    }
    phase_cell

    # Stubs from the cell's pins through the whole bus
    # Targets: node k's own track, then the tracks of its main input (k+3), latch input (k+4) and kick gate.
    set kick_track [expr {($k == 0 || $k == 7) ? 17 : 18}]
    set targets [list [expr {1 + 2 * (($k + 3) % 8)}] [expr {1 + 2 * $k}] [expr {1 + 2 * (($k + 4) % 8)}] $kick_track]
    foreach x $stub_x t $targets {
        r metal2 [expr {$x - 0.07}] [expr {0.1 - 2 * $row_gap}] [expr {$x + 0.07}] $stub_top
        set gx [expr {$turn ? $ox - $x : $ox + $x}]
        lappend stub_ends $gx $t
    }
}

# Bus: phase tracks with a vss shield on either side, the kick track last
set turn 0; set ox 0; set oy 0
set bus_end [expr {$row_x + $shift + 4 * $width - 1.35}]
set vss_x [expr {$row_x + $shift + 4 * $width + 0.9}]
for {set t 0} {$t < $track_count} {incr t} {
    set y [expr {(($track_count - 1) / 2.0 - $t) * $track_pitch}]
    set end [expr {$t % 2 ? $bus_end : $vss_x + 0.2}]
    r metal1 0 [expr {$y - 0.07}] $end [expr {$y + 0.07}]
    if {$t % 2 == 0} { via via1 $vss_x $y }
}
foreach {x t} $stub_ends {
    via via1 $x [expr {(($track_count - 1) / 2.0 - $t) * $track_pitch}]
}

# Supply and band straps joining the two rows on the right
set row_end [expr {$row_x + 4 * $width}]
set strap_x $vss_x
foreach {net y} {vss 0.27 vtail 6.37 band\[0\] 9.4 band\[1\] 9.85 band\[2\] 10.3} {
    set top [expr {$row_gap + $y}]
    r metal1 $row_end [expr {$top - 0.115}] [expr {$strap_x + 0.17}] [expr {$top + 0.115}]
    r metal1 [expr {$row_x + $shift + 4 * $width}] [expr {-$top - 0.115}] [expr {$strap_x + 0.17}] [expr {-$top + 0.115}]
    r metal2 [expr {$strap_x - 0.07}] [expr {-$top}] [expr {$strap_x + 0.07}] $top
    via via1 $strap_x $top
    via via1 $strap_x [expr {-$top}]
    lappend ports $net $strap_x [expr {$strap_x - $vss_x - 1.2}] metal2
    set strap_x [expr {$strap_x + 0.6}]
}

# Port labels: phases and kick at the left edge of their tracks
for {set k 0} {$k < 8} {incr k} {
    lappend ports p$k 0.1 [expr {(($track_count - 1) / 2.0 - 1 - 2 * $k) * $track_pitch}] metal1
}
lappend ports kick 0.1 [expr {(($track_count - 1) / 2.0 - 17) * $track_pitch}] metal1
foreach {net x y layer} $ports {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $net c $layer
    port make
}

# Write the layout
file mkdir build/layout
puts "vco_ring: writing build/layout/vco_ring.gds"
select top cell
gds write build/layout/vco_ring.gds
quit -noprompt
