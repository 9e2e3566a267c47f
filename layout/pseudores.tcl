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

# Draw a metal 1 strap at x with a contact to local interconnect at each height
proc nap::pseudores_strap {x y1 y2 heights} {
    nap::paint metal1 [expr {$x - 29}] $y1 [expr {$x + 29}] $y2
    foreach y $heights {
        nap::square mcon $x $y 34
    }
}

# Run local interconnect from (x, y) to a bar, lengthening the bar to meet it
proc nap::pseudores_to_bar {x y bar} {
    lassign $bar x1 y1 x2 y2
    nap::paint locali [expr {$x - 17}] $y [expr {$x + 17}] [expr {$y < $y1 ? $y2 : $y1}]
    nap::paint locali [expr {min($x1, $x - 17)}] $y1 [expr {max($x2, $x + 17)}] $y2
}

# Return the vertical centres of boxes
proc nap::pseudores_centres {boxes} {
    return [lmap box $boxes {expr {([lindex $box 1] + [lindex $box 3]) / 2}}]
}

# Draw the element's units in series, A at x and B mirrored to its right
#   Each well is as small as the rules allow, because the well of B leaks into the
#   summing node. The gates leave the wells downward and the drains upward, so
#   that G and M are joined over the substrate (M at the height middle).
proc nap::pseudores_series {unit geometry x y middle} {
    dict with geometry {}
    set well_width [expr {2 * $diff_half + $tap_gap + $tap_width + 2 * $grow}]
    set ports {}
    set heads {}
    set drains {}
    foreach side {a b} {
        set sign [expr {$side eq "a" ? 1 : -1}]
        set well_x [expr {$x + ($side eq "a" ? 0 : $well_width + $space)}]
        set cx [expr {$side eq "a" ? $well_x + $well_width - $grow - $diff_half : $well_x + $grow + $diff_half}]
        nap::place $unit $cx $y [expr {$side eq "a" ? "0" : "h"}]
        set source_x [expr {$cx - $sign * $strip}]
        set drain_x [expr {$cx + $sign * $strip}]

        # Draw the well over unit and tap
        nap::paint nwell $well_x [expr {$y - $half_w - $grow}] [expr {$well_x + $well_width}] [expr {$y + $half_w + $grow}]

        # Tap the well beside the source
        set tap_in [expr {$cx - $sign * ($diff_half + $tap_gap)}]
        set tap_out [expr {$tap_in - $sign * $tap_width}]
        nap::tap_strip n [expr {min($tap_in, $tap_out)}] [expr {$y - $half_w}] [expr {max($tap_in, $tap_out)}] [expr {$y + $half_w}] 1
        nap::paint locali [expr {min($tap_out, $source_x)}] [expr {$y - 17}] [expr {max($tap_out, $source_x)}] [expr {$y + 17}]

        # Pad the tap for the port
        set tap_x [expr {($tap_in + $tap_out) / 2}]
        nap::square mcon $tap_x $y 34
        nap::square metal1 $tap_x $y 68
        lappend ports [list [expr {$tap_x - 34}] [expr {$y - 34}] [expr {$tap_x + 34}] [expr {$y + 34}]]

        # Lead the gate out to a contact head
        nap::paint poly [expr {$cx - $neck}] [expr {$y - $poly_end + 10}] [expr {$cx + $neck}] [expr {$y - $head_y}]
        nap::square poly $cx [expr {$y - $head_y}] 100
        nap::square pc $cx [expr {$y - $head_y}] 34
        nap::square locali $cx [expr {$y - $head_y}] 66
        lappend heads $cx

        # Lead the drain out to the middle node
        nap::paint locali [expr {$drain_x - 17}] $y [expr {$drain_x + 17}] [expr {$middle + 17}]
        lappend drains $drain_x
    }

    # Join the drains and the heads
    nap::paint locali [expr {[lindex $drains 0] - 17}] [expr {$middle - 17}] [expr {[lindex $drains 1] + 17}] [expr {$middle + 17}]
    nap::paint locali [expr {[lindex $heads 0] - 33}] [expr {$y - $head_y - 33}] [expr {[lindex $heads 1] + 33}] [expr {$y - $head_y + 33}]
    return [dict create ports $ports heads $heads drains $drains right [expr {$x + 2 * $well_width + $space}]]
}

# Draw a diode of rows of units in a well of its own, strip 0 at x, row 0 at y
#   Rows alternate from gates down, so that rows 0 and 1 share a tap and rows 1
#   and 2 share their gate contacts. The first row may hold one more finger on the
#   left, whose gate stays off the bar. Returns the strips, bars, taps and well.
proc nap::pseudores_diode {row first rows side x y} {
    set strips [dict get $row strips]
    set columns [expr {[llength $strips] - 1}]
    set finger [expr {[lindex $strips 1] - [lindex $strips 0]}]
    set height [expr {[dict get $row diff_top] - [dict get $row diff_bottom]}]
    set gate_near [expr {[dict get $row gate_y1] - [dict get $row diff_top]}]
    set gate_far [expr {[dict get $row gate_y2] - [dict get $row diff_top]}]
    set tap_gap [nap::i 0.27]
    set tap_height [nap::i 0.34]
    set end [nap::i 0.145]
    set xs {}
    for {set k 0} {$k <= $columns} {incr k} {
        lappend xs [expr {$x + $k * $finger}]
    }
    set left [expr {$x - $end}]
    set right [expr {[lindex $xs end] + $end}]
    set extra [expr {[llength [dict get $first strips]] - 1 - $columns}]

    set bars {}
    set taps {}
    set bottom $y
    for {set r 0} {$r < $rows} {incr r} {
        set top [expr {$bottom + $height}]
        set down [expr {$r % 2 == 0}]
        set unit [expr {$r == 0 ? $first : $row}]
        set cx [expr {$x + ($columns - ($r == 0 ? $extra : 0)) * $finger / 2}]

        # Place the row, its bar and its tap
        if {$down} {
            nap::place [dict get $unit unit] $cx [expr {$bottom + [dict get $unit diff_top]}] v
            set bar [list [expr {$bottom - $gate_far}] [expr {$bottom - $gate_near}]]
            set tap [list [expr {$top + $tap_gap}] [expr {$top + $tap_gap + $tap_height}]]
        } else {
            nap::place [dict get $unit unit] $cx [expr {$bottom - [dict get $unit diff_bottom]}] 0
            set bar [list [expr {$top + $gate_near}] [expr {$top + $gate_far}]]
            set tap [list [expr {$bottom - $tap_gap - $tap_height}] [expr {$bottom - $tap_gap}]]
        }
        lassign $bar b1 b2
        lassign $tap t1 t2
        if {$down} {
            nap::tap_strip n $left $t1 $right $t2 1
            lappend taps [list $left $t1 $right $t2]
        }
        set box [list [expr {[lindex $xs 0] + $end}] $b1 [expr {[lindex $xs end] - $end}] $b2]
        if {![llength $bars] || [lindex $bars end] ne $box} {
            lappend bars $box
        }
        nap::paint locali {*}$box

        # Run drains to the bar and sources to the tap
        set k 0
        foreach strip $xs {
            set drain [expr {$k % 2}]
            set target [expr {$drain ? ($down ? $b2 : $b1) : ($down ? $t1 : $t2)}]
            set edge [expr {$drain == $down ? $bottom : $top}]
            nap::paint locali [expr {$strip - 17}] $edge [expr {$strip + 17}] $target
            incr k
        }
        set bottom [expr {$down ? $top + 2 * $tap_gap + $tap_height : $top + $gate_near + $gate_far}]
    }

    # Draw the well out to the generator's own, which covers the outer gates
    set grow [nap::i 0.33]
    set over [expr {[dict get $row by2] - [dict get $row diff_top]}]
    set well [list [expr {min($left - $extra * $finger - $grow, $left - $side)}] [expr {$y - $over}] \
        [expr {$right + $side}] [expr {$top + $over}]]
    nap::paint nwell {*}$well
    return [dict create xs $xs bars $bars taps $taps well $well]
}

# Draw the current sources as rows of one unit each over a tap, centred on x
#   The left strip of every row is S and the right one VDD. Rows alternate from
#   gates up, so that rows 0 and 1 share their gate bar and rows 1 and 2 a tap.
#   The first tap and the bars run out to the right. Returns the rows' heights,
#   bars, taps and well and the outline's top.
proc nap::pseudores_sources {source count side x y right} {
    set strips [dict get $source strips]
    set height [expr {[dict get $source diff_top] - [dict get $source diff_bottom]}]
    set gate_near [expr {[dict get $source gate_y1] - [dict get $source diff_top]}]
    set gate_far [expr {[dict get $source gate_y2] - [dict get $source diff_top]}]
    set tap_gap [nap::i 0.27]
    set tap_height [nap::i 0.34]
    set end [nap::i 0.145]
    set grow [nap::i 0.33]
    set supply_x [expr {$x + [lindex $strips end]}]
    set left [expr {$x + [lindex $strips 0] - $end}]
    set inner [expr {$supply_x + $end}]

    # Draw the first tap
    set taps [list [list $left $y $right [expr {$y + $tap_height}]]]
    nap::tap_strip n {*}[lindex $taps 0] 1

    set rows {}
    set bars {}
    set bottom [expr {$y + $tap_height + $tap_gap}]
    for {set r 0} {$r < $count} {incr r} {
        set top [expr {$bottom + $height}]
        lappend rows [expr {$bottom + $height / 2}]

        # Place the row with its bar above, and run VDD down to the tap
        if {$r % 2 == 0} {
            nap::place [dict get $source unit] $x [expr {$bottom - [dict get $source diff_bottom]}] 0
            set bar [list [expr {$left + 2 * $end}] [expr {$top + $gate_near}] $right [expr {$top + $gate_far}]]
            nap::paint locali {*}$bar
            lappend bars $bar
            nap::paint locali [expr {$supply_x - 17}] [lindex $taps end 3] [expr {$supply_x + 17}] $bottom
            set outline [expr {$top + $gate_far + [nap::i 0.08]}]
            set well_top [expr {$top + [dict get $source by2] - [dict get $source diff_top]}]
            set bottom [expr {$top + $gate_near + $gate_far}]
            continue
        }

        # Place the row under its bar, and run VDD up to a new tap
        nap::place [dict get $source unit] $x [expr {$bottom + [dict get $source diff_top]}] v
        set tap [list $left [expr {$top + $tap_gap}] $inner [expr {$top + $tap_gap + $tap_height}]]
        nap::tap_strip n {*}$tap 1
        lappend taps $tap
        nap::paint locali [expr {$supply_x - 17}] $top [expr {$supply_x + 17}] [lindex $tap 1]
        set outline [expr {[lindex $tap 3] + $grow}]
        set well_top $outline
        set bottom [expr {[lindex $tap 3] + $tap_gap}]
    }

    # Join the bars at the right and the taps on metal 1
    nap::paint locali [expr {$right - 17}] [lindex $bars 0 1] $right [lindex $bars end 3]
    set heights [nap::pseudores_centres $taps]
    if {[llength $taps] > 1} {
        nap::pseudores_strap $supply_x [expr {[lindex $heights 0] - 29}] [expr {[lindex $heights end] + 29}] $heights
    }

    # Draw the well over rows and taps
    set well [list [expr {$left - $side}] [expr {$y - $grow}] $right $well_top]
    nap::paint nwell {*}$well
    return [dict create rows $rows bars $bars taps $taps well $well top $outline]
}

# Draw one element with its level shift and bias, from x = 0 at the S well's edge
#   The element ends on the line about which the other is mirrored, and the VDD
#   well and tap and the RP and RN bars run up to it. VSS is led out to the middle
#   of a ring drawn at the given clearance. Returns the ports' boxes and outline.
proc nap::pseudores_element {units geometry clearance ring} {
    dict with geometry {}
    set row [dict get $units row]
    set source [dict get $units source]
    set sink [dict get $units sink]
    set strips [dict get $row strips]
    set columns [expr {[llength $strips] - 1}]
    set finger [expr {[lindex $strips 1] - [lindex $strips 0]}]
    set height [expr {[dict get $row diff_top] - [dict get $row diff_bottom]}]
    set gate_near [expr {[dict get $row gate_y1] - [dict get $row diff_top]}]
    set gate_far [expr {[dict get $row gate_y2] - [dict get $row diff_top]}]
    set end [nap::i 0.145]
    set poly_over [nap::i 0.08]
    set x0 [expr {$grow + $end + $finger}]

    # Place diode D2
    set d2 [nap::pseudores_diode $row $row $rows $side $x0 0]
    set xs [dict get $d2 xs]

    # Place the series units and diode D1 above it
    set series_y [expr {[lindex [dict get $d2 well] 3] + $space + $grow + $half_w}]
    set series_top [expr {$series_y + $half_w + $grow}]
    set d1_y [expr {$series_top + $space + [dict get $row by2] - [dict get $row diff_top]}]
    set middle [expr {($series_top + $d1_y - $gate_far - $poly_over) / 2}]
    set series [nap::pseudores_series [dict get $units series] $geometry 0 $series_y $middle]
    set d1 [nap::pseudores_diode $row [dict get $units first] $rows $side $x0 $d1_y]

    # Lead M on to the follower's gate
    set follower_x [expr {$x0 - $finger / 2}]
    set drain_a [lindex [dict get $series drains] 0]
    nap::paint locali [expr {$follower_x - 17}] [expr {$middle - 17}] [expr {$drain_a + 17}] [expr {$middle + 17}]
    nap::paint locali [expr {$follower_x - 17}] $middle [expr {$follower_x + 17}] [expr {$d1_y - $gate_near}]

    # Lead G down to diode D2
    set heads [dict get $series heads]
    nap::pseudores_to_bar [expr {([lindex $heads 0] + [lindex $heads 1]) / 2}] [expr {$series_y - $head_y}] \
        [lindex [dict get $d2 bars] end]

    # Place the sink under diode D2
    set sink_strips [dict get $sink strips]
    set sink_height [expr {[dict get $sink diff_top] - [dict get $sink diff_bottom]}]
    set sink_top [expr {min([lindex [dict get $d2 well] 1] - [nap::i 0.34], -$gate_far - $poly_over - [nap::i 0.21] - [nap::i 0.13])}]
    set sink_half [expr {[lindex $sink_strips end] + $end}]
    set sink_x [expr {max([lindex $xs [expr {$columns / 2}]], $sink_half + $side)}]
    set sink_y [expr {$sink_top + [dict get $sink diff_bottom]}]
    set sink_mid [expr {$sink_top - $sink_height / 2}]
    nap::place [dict get $sink unit] $sink_x $sink_y v

    # Widen the D2 well over a longer sink
    # The HVI between the two would otherwise be notched at the sink's ends.
    lassign [dict get $d2 well] wx1 wy1 wx2 wy2
    nap::paint nwell [expr {min($wx1, $sink_x - $sink_half - $side)}] $wy1 [expr {max($wx2, $sink_x + $sink_half + $side)}] $wy2
    set d2_right [expr {max($wx2, $sink_x + $sink_half + $side)}]
    nap::pseudores_to_bar [expr {$sink_x + [lindex $sink_strips end]}] $sink_mid [lindex [dict get $d2 bars] 0]

    # Set the mirror line between the elements' wells
    set source_strips [dict get $source strips]
    set source_half [expr {[lindex $source_strips end] + $end}]
    set source_x [expr {max([lindex $xs [expr {$columns / 2}]], $source_half + $side)}]
    set mid [expr {max([lindex [dict get $d1 well] 2], $d2_right, [dict get $series right]) + $space / 2}]
    set mid [expr {max($mid, $source_x + $source_half + [nap::i 0.15] + $poly_over + [nap::i 0.17])}]

    # Place the current sources over diode D1, on a VDD well and tap of their own
    set tap1 [expr {[lindex [dict get $d1 well] 3] + $space + $grow}]
    set sources [nap::pseudores_sources $source [dict get $units sources] $side $source_x $tap1 $mid]
    set rp [lindex [dict get $sources bars] 0]
    set tap2 [lindex [dict get $sources taps] 0 3]
    set rn [list [expr {$sink_x + [lindex $sink_strips 0] + $end}] [expr {$sink_y - [dict get $sink gate_y2]}] \
        $mid [expr {$sink_y - [dict get $sink gate_y1]}]]
    nap::paint locali {*}$rn

    # Strap G over diode D2, D from diode D1 to diode D2, and S up to the sources
    set g_heights [nap::pseudores_centres [dict get $d2 bars]]
    set d_heights [concat [nap::pseudores_centres [dict get $d2 taps]] [nap::pseudores_centres [dict get $d1 bars]]]
    set s_heights [concat [nap::pseudores_centres [dict get $d1 taps]] [dict get $sources rows]]
    set s_x [expr {$source_x + [lindex $source_strips 0]}]
    foreach x [list [lindex $xs 1] [lindex $xs end-1] $s_x] heights [list $g_heights $d_heights $s_heights] {
        nap::pseudores_strap $x [expr {[lindex $heights 0] - 29}] [expr {[lindex $heights end] + 29}] $heights
    }

    # Lead VSS out to the ring
    set y1 [expr {$sink_y - [dict get $sink gate_y2] - $poly_over}]
    set y2 [dict get $sources top]
    set reach [expr {$clearance + $ring / 2}]
    set follower_drain [expr {$x0 - $finger}]
    set row_mid [expr {$d1_y + $height / 2}]
    nap::paint locali [expr {-$reach}] [expr {$row_mid - 17}] [expr {$follower_drain + 17}] [expr {$row_mid + 17}]
    set sink_source [expr {$sink_x + [lindex $sink_strips 0]}]
    nap::pseudores_strap $sink_source [expr {$y1 - $reach}] [expr {$sink_mid + 29}] $sink_mid

    set vdd [list [expr {$mid - 34}] $tap1 $mid $tap2]
    return [dict create ports [dict get $series ports] rp $rp rn $rn vdd $vdd outline [list 0 $y1 $mid $y2]]
}

proc nap::pseudores {cell params} {
    set params [nap::pseudores_params $cell $params]
    set w [dict get $params w]
    set l [dict get $params l]

    # Make the series unit without gate contacts or guard ring
    set series [nap::kit_device sky130_fd_pr__pfet_g5v0d10v5 [list w $w l $l nf 1 guard 0 \
        topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]]
    load $series
    select top cell
    lassign [box values] bx1 by1 bx2 by2

    # Check its outline against the generator's drawing rules
    set strip [nap::i [expr {($l + 0.29) / 2.0}]]
    set half_w [nap::i [expr {$w / 2.0}]]
    set well_half [expr {$strip + [nap::i 0.325]}]
    if {$bx2 != $well_half || $bx1 != -$well_half || $by2 != $half_w + [nap::i 0.31] || $by1 != -$by2} {
        error "$cell: PDK unit outline $bx1 $by1 $bx2 $by2 differs from the expected device"
    }

    # Collect the geometry
    # The generator writes HVI 0.605 um past the ends of each unit's diffusion, out
    # of its own narrow well. Wells reach past it (side) where units are stacked,
    # because the HVI between them would otherwise be notched under 0.7 um.
    set grow [nap::i 0.33]
    set geometry [dict create side [nap::i 0.61] \
        strip $strip diff_half [expr {$strip + [nap::i 0.145]}] half_w $half_w grow $grow \
        space [nap::i 2.0] tap_gap [nap::i 0.27] tap_width [nap::i 0.17] \
        poly_end [expr {$half_w + [nap::i 0.13]}] neck [nap::i [expr {min($l, 0.5) / 2.0}]] \
        head_y [expr {$half_w + $grow + [nap::i 0.55]}] rows 4]

    # Make the diode rows, with the follower as a ninth finger in D1, and the bias
    # units: three 0.42/8 sources in parallel and one 0.42/16 sink
    set units [dict create series $series \
        row [nap::mos_unit $cell p $w $l 8] first [nap::mos_unit $cell p $w $l 9] \
        source [nap::mos_unit $cell p 0.42 8 1] sources 3 sink [nap::mos_unit $cell n 0.42 16 1]]

    # Draw element P and mirror it for element N
    set ring [nap::i 0.5]
    set clearance [nap::i 0.5]
    set element ${cell}_element
    nap::new_cell $element
    set drawn [nap::pseudores_element $units $geometry $clearance $ring]
    lassign [dict get $drawn outline] x1 y1 mid y2
    nap::new_cell $cell
    set px [expr {$ring + $clearance - $x1}]
    set py [expr {$ring + $clearance - $y1}]
    nap::place $element $px $py
    nap::place $element [expr {$px + 2 * $mid}] $py h

    # Draw the substrate ring
    set width [expr {2 * ($px + $mid)}]
    set height [expr {$py + $y2 + $clearance + $ring}]
    nap::tap_ring p 0 0 $width $height $ring 1

    # Label the terminals on their taps and the bias on the mirror line
    set index 1
    foreach side {p n} {
        foreach name {A B} box [dict get $drawn ports] {
            lassign $box bx1 by1 bx2 by2
            if {$side eq "p"} {
                set box [list [expr {$px + $bx1}] [expr {$py + $by1}] [expr {$px + $bx2}] [expr {$py + $by2}]]
            } else {
                set box [list [expr {$px + 2 * $mid - $bx2}] [expr {$py + $by1}] [expr {$px + 2 * $mid - $bx1}] [expr {$py + $by2}]]
            }
            nap::paint metal1 {*}$box
            nap::port $name[string toupper $side] metal1 {*}$box $index
            incr index
        }
    }
    foreach name {RP RN VDD} key {rp rn vdd} {
        lassign [dict get $drawn $key] bx1 by1 bx2 by2
        set y [expr {$py + ($by1 + $by2) / 2}]
        nap::square mcon [expr {$px + $mid}] $y 34
        nap::square metal1 [expr {$px + $mid}] $y 68
        nap::port $name metal1 [expr {$px + $mid - 34}] [expr {$y - 34}] [expr {$px + $mid + 34}] [expr {$y + 34}] $index
        incr index
    }
    nap::port VSS metal1 0 0 $ring $ring $index
    select top cell
    return $cell
}
