# Pseudo-resistor pair

proc nap::pseudores_defaults {} {
    return {w 0.42 l 1.2}
}

# Check the parameters and return the complete set
proc nap::pseudores_params {cell params} {
    set all [dict merge [nap::pseudores_defaults] $params]
    nap::require_keys $cell $params [dict keys [nap::pseudores_defaults]]
    nap::require_number $cell w [dict get $all w] 0.42 5.0
    nap::require_number $cell l [dict get $all l] 0.5 10.0
    foreach key {w l} {
        nap::require_grid $cell $key [dict get $all $key]
    }
    return $all
}

# One element: two diode-connected PMOS in series, gates and drains on the middle
# node, each source and n-well on its own outer terminal
#   The gate leaves the n-well and is contacted over the substrate together with
#   the drain, because any middle-node wiring over a well adds to the capacitance
#   across the element, while over the substrate it only loads the middle node.
#   Draws at (x, y) and returns the outer port boxes of the two wells.
proc nap::pseudores_element {unit geometry x y} {
    dict with geometry {}
    set ports {}
    foreach side {a b} {
        # Device a has its tap on the left, device b is mirrored
        set sign [expr {$side eq "a" ? 1 : -1}]
        set cx [expr {$x + ($side eq "a" ? 0 : $spacing)}]
        nap::place $unit $cx $y [expr {$side eq "a" ? "0" : "h"}]
        set source_x [expr {$cx - $sign * $strip}]
        set drain_x [expr {$cx + $sign * $strip}]

        # Tap strip beside the source, and the n-well over device and tap
        set tap_in [expr {$cx - $sign * ($diff_half + $tap_space)}]
        set tap_out [expr {$tap_in - $sign * $tap_width}]
        set tap_y [expr {$tap_width / 2}]
        set well_edge [expr {$cx + $sign * ($diff_half + $well_grow)}]
        nap::paint nwell [expr {min($tap_out - $sign * $well_grow, $well_edge)}] [expr {$y - $well_y}] \
            [expr {max($tap_out - $sign * $well_grow, $well_edge)}] [expr {$y + $well_y}]
        nap::paint mvnsd [expr {min($tap_in, $tap_out)}] [expr {$y - $tap_y}] [expr {max($tap_in, $tap_out)}] [expr {$y + $tap_y}]
        set tap_x [expr {($tap_in + $tap_out) / 2}]
        nap::paint mvnsc [expr {$tap_x - 17}] [expr {$y - 17}] [expr {$tap_x + 17}] [expr {$y + 17}]
        nap::paint locali [expr {min($tap_in, $tap_out)}] [expr {$y - $tap_y}] [expr {max($tap_in, $tap_out)}] [expr {$y + $tap_y}]
        nap::paint mcon [expr {$tap_x - 17}] [expr {$y - 17}] [expr {$tap_x + 17}] [expr {$y + 17}]
        nap::paint metal1 [expr {min($tap_in, $tap_out)}] [expr {$y - $tap_y}] [expr {max($tap_in, $tap_out)}] [expr {$y + $tap_y}]
        lappend ports [list [expr {min($tap_in, $tap_out)}] [expr {$y - $tap_y}] [expr {max($tap_in, $tap_out)}] [expr {$y + $tap_y}]]

        # Source to the tap on local interconnect
        nap::paint locali [expr {min($tap_x, $source_x)}] [expr {$y - 17}] [expr {max($tap_x, $source_x)}] [expr {$y + 17}]

        # Gate out of the well to a contact head over the substrate
        nap::paint poly [expr {$cx - $neck}] [expr {$y + $poly_top - 10}] [expr {$cx + $neck}] [expr {$y + $head_y}]
        nap::paint poly [expr {$cx - 50}] [expr {$y + $head_y - 50}] [expr {$cx + 50}] [expr {$y + $head_y + 50}]
        nap::paint pc [expr {$cx - 17}] [expr {$y + $head_y - 17}] [expr {$cx + 17}] [expr {$y + $head_y + 17}]
        nap::paint locali [expr {$cx - 33}] [expr {$y + $head_y - 33}] [expr {$cx + 33}] [expr {$y + $head_y + 33}]

        # Drain up to the head on local interconnect, joined to the gate there
        nap::paint locali [expr {$drain_x - 17}] [expr {$y + $strip_top - 10}] [expr {$drain_x + 17}] [expr {$y + $head_y + 17}]
        nap::paint locali [expr {min($cx, $drain_x) - 17}] [expr {$y + $head_y - 17}] [expr {max($cx, $drain_x) + 17}] [expr {$y + $head_y + 17}]

        # Middle node up to metal 2 at the head
        nap::paint mcon [expr {$drain_x - 17}] [expr {$y + $head_y - 17}] [expr {$drain_x + 17}] [expr {$y + $head_y + 17}]
        nap::paint_via via1 [expr {$drain_x - 26}] [expr {$y + $head_y - 26}] [expr {$drain_x + 26}] [expr {$y + $head_y + 26}]
    }

    # Middle node on metal 2 between the two heads
    nap::paint metal2 [expr {$x + $strip - 30}] [expr {$y + $head_y - 30}] [expr {$x + $spacing - $strip + 30}] [expr {$y + $head_y + 30}]
    return $ports
}

proc nap::pseudores {cell params} {
    set params [nap::pseudores_params $cell $params]
    set w [dict get $params w]
    set l [dict get $params l]

    # Unit from the PDK generator without gate contacts or guard ring
    set unit [nap::kit_device sky130_fd_pr__pfet_g5v0d10v5 [list w $w l $l nf 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]]
    load $unit
    select top cell
    lassign [box values] bx1 by1 bx2 by2

    # Unit geometry from the generator's drawing rules, checked against its outline
    set strip [nap::i [expr {($l + 0.29) / 2.0}]]
    set diff_half [expr {$strip + [nap::i 0.145]}]
    set well_half [expr {$strip + [nap::i 0.325]}]
    set half_w [nap::i [expr {$w / 2.0}]]
    if {$bx2 != $well_half || $bx1 != -$well_half || $by2 != $half_w + [nap::i 0.31] || $by1 != -$by2} {
        error "$cell: PDK unit outline $bx1 $by1 $bx2 $by2 differs from the expected device"
    }
    set tap_width [nap::i 0.5]
    set well_y [expr {max($by2, $tap_width / 2 + [nap::i 0.33])}]
    set head_y [expr {$well_y + [nap::i 0.55]}]
    set geometry [dict create \
        strip $strip diff_half $diff_half well_y $well_y \
        tap_space [nap::i 0.5] tap_width $tap_width well_grow [nap::i 0.33] \
        poly_top [expr {$half_w + [nap::i 0.13]}] neck [nap::i [expr {min($l, 0.5) / 2.0}]] \
        strip_top [expr {$half_w + [nap::i 0.02]}] head_y $head_y \
        spacing [expr {2 * ($diff_half + [nap::i 0.33]) + [nap::i 2.5]}]]

    # Element P above element N, 2.5 um between their wells
    set row_height [expr {$head_y + [nap::i 0.25] + $well_y + [nap::i 2.5]}]
    nap::new_cell $cell
    set ports_n [nap::pseudores_element $unit $geometry 0 0]
    set ports_p [nap::pseudores_element $unit $geometry 0 $row_height]

    # Substrate ring around both
    set ring [nap::i 0.5]
    set space [nap::i 1.5]
    set left [expr {[lindex [lindex $ports_n 0] 0] - [nap::i 0.33]}]
    set right [expr {[lindex [lindex $ports_n 1] 2] + [nap::i 0.33]}]
    set px1 [expr {$left - $space - $ring}]
    set px2 [expr {$right + $space + $ring}]
    set py1 [expr {-$well_y - $space - $ring}]
    set py2 [expr {$row_height + $head_y + [nap::i 0.25] + $space + $ring}]
    nap::tap_ring p $px1 $py1 $px2 $py2 $ring 1

    # Ports on the metal over each tap
    set index 1
    foreach {name box} [list AP [lindex $ports_p 0] BP [lindex $ports_p 1] AN [lindex $ports_n 0] BN [lindex $ports_n 1]] {
        nap::port $name metal1 {*}$box $index
        incr index
    }
    nap::port VSS metal1 $px1 $py1 [expr {$px1 + $ring}] [expr {$py1 + $ring}] $index
    select top cell
    return $cell
}
