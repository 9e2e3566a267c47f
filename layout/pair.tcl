# Common-centroid PMOS input pair

proc nap::pair_defaults {} {
    return {w 6.25 l 4 nf 2 units 8}
}

# Check the parameters and return the complete set
proc nap::pair_params {cell params} {
    set all [dict merge [nap::pair_defaults] $params]
    nap::require_keys $cell $params [dict keys [nap::pair_defaults]]
    nap::require_number $cell w [dict get $all w] 0.42 100.0
    nap::require_number $cell l [dict get $all l] 0.5 20.0
    foreach key {w l} {
        nap::require_grid $cell $key [dict get $all $key]
    }
    nap::require_count $cell nf [dict get $all nf] 2
    if {[dict get $all nf] % 2} {
        nap::fail $cell nf "[dict get $all nf] fingers leave a drain on the unit's edge (use an even count)"
    }
    nap::require_count $cell units [dict get $all units] 2
    if {[dict get $all units] % 2} {
        nap::fail $cell units "[dict get $all units] units can't be split evenly over two rows (use an even count)"
    }
    return $all
}

# Unit order of the two rows, A for device 1 and B for device 2
#   Row 0 is a half-row and its mirror image with A and B swapped, row 1 is row 0
#   swapped, so both devices share one centroid and the rows are mirror images.
proc nap::pair_pattern {units} {
    set half {}
    set seed {A B B A}
    for {set k 0} {$k < $units / 2} {incr k} {
        lappend half [lindex $seed [expr {$k % 4}]]
    }
    set swap {A B B A}
    set row0 $half
    foreach unit [lreverse $half] {
        lappend row0 [string map $swap $unit]
    }
    set row1 [string map $swap $row0]
    return [list $row0 $row1]
}

proc nap::pair {cell params} {
    set params [nap::pair_params $cell $params]
    set w [dict get $params w]
    set l [dict get $params l]
    set nf [dict get $params nf]
    set units [dict get $params units]
    lassign [nap::pair_pattern $units] row0 row1

    # Unit from the PDK generator
    set geometry [nap::mos_unit $cell p $w $l $nf]
    dict with geometry {}
    set strip_x $strips

    # Rows, channels and rings
    set gap [nap::i 1.5]
    set pitch_x [expr {$bx2 - $bx1 + $gap}]
    set columns [expr {$units + 2}]
    set track [nap::i 0.4]
    set track_pitch [nap::i 0.8]
    set margin [nap::i 0.6]
    set channel [expr {6 * $track_pitch + 2 * $margin}]
    set outer [expr {2 * $track_pitch + 2 * $margin}]

    # Row 0 is flipped so that its gates face down, row 1 has them up
    set y0 [expr {$outer + $by2}]
    set channel_bottom [expr {$y0 - $by1}]
    set y1 [expr {$channel_bottom + $channel - $by1}]
    set top_edge [expr {$y1 + $by2}]

    nap::new_cell $cell
    set x_first [expr {-$bx1}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x_first + $column * $pitch_x}]
        nap::place $unit $x $y0 v
        nap::place $unit $x $y1 0
    }
    set x_last [expr {$x_first + ($columns - 1) * $pitch_x}]

    # Tracks: gates outside the rows, sources and drains between them
    set tracks [dict create]
    foreach {name index} {G1 0 G2 1} {
        set y [expr {$margin + $index * $track_pitch}]
        dict set tracks ${name}_0 [list $y [expr {$y + $track}]]
        set y [expr {$top_edge + $margin + (1 - $index) * $track_pitch}]
        dict set tracks ${name}_1 [list $y [expr {$y + $track}]]
    }
    foreach {name index} {S_0 0 D1_0 1 D2_0 2 D1_1 3 D2_1 4 S_1 5} {
        set y [expr {$channel_bottom + $margin + $index * $track_pitch}]
        dict set tracks $name [list $y [expr {$y + $track}]]
    }

    # Side regions with the verticals, then the n-well ring
    set side [nap::i 1.0]
    set vertical [nap::i 0.4]
    set vertical_pitch [nap::i 0.8]
    set left_edge [expr {$x_first + $bx1}]
    set right_edge [expr {$x_last + $bx2}]
    set verticals [dict create]
    foreach {name index} {S 0 D1 1 G1 2} {
        set x2 [expr {$left_edge - $side - $index * $vertical_pitch}]
        dict set verticals L$name [list [expr {$x2 - $vertical}] $x2]
        set x1 [expr {$right_edge + $side + $index * $vertical_pitch}]
        dict set verticals R[string map {1 2} $name] [list $x1 [expr {$x1 + $vertical}]]
    }
    set inner_left [expr {$left_edge - $side - 3 * $vertical_pitch - $side}]
    set inner_right [expr {$right_edge + $side + 3 * $vertical_pitch + $side}]
    set top_channel [expr {$top_edge + $outer}]

    # Units: sources and drains to their tracks, gates to theirs, dummies to the body
    set body_bars {}
    foreach row {0 1} pattern [list $row0 $row1] {
        set y [expr {$row ? $y1 : $y0}]
        set sign [expr {$row ? 1 : -1}]
        set full [concat D $pattern D]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$x_first + $column * $pitch_x}]
            set kind [lindex $full $column]
            set device [expr {$kind eq "A" ? 1 : 2}]

            # Metal 1 on every strip, with contacts to the local interconnect
            foreach strip $strip_x {
                nap::strip_contact [expr {$x + $strip}] $y $sign $diff_bottom $diff_top
            }

            # Gate fingers joined on local interconnect, contacted in the middle
            set gx1 [expr {$x + [lindex $strip_x 0] + 29}]
            set gx2 [expr {$x + [lindex $strip_x end] - 29}]
            set ga [expr {$y + $sign * $gate_y1}]
            set gb [expr {$y + $sign * $gate_y2}]
            nap::paint locali $gx1 $ga $gx2 $gb
            nap::gate_contact $x $ga $gb

            if {$kind eq "D"} {
                # Dummy: strips and gate joined by a bar at the gate end, to the body ring
                set bar1 [expr {$y + $sign * ($diff_top - 80)}]
                set bar2 [expr {$y + $sign * ($gate_y2 + 30)}]
                set ring_x [expr {$column == 0 ? $inner_left - 10 : $inner_right + 10}]
                lappend body_bars [list $ring_x $bar1 $x $bar2]
                nap::paint metal1 [expr {$x + [lindex $strip_x 0] - 29}] $bar1 [expr {$x + [lindex $strip_x end] + 29}] $bar2
                continue
            }

            # Gate stub out to its track
            lassign [dict get $tracks G${device}_$row] t1 t2
            set stub_end [expr {$row ? $t2 : $t1}]
            nap::paint metal1 [expr {$x - 130}] $gb [expr {$x + 130}] $stub_end
            nap::paint_via via1 [expr {$x - 26}] [expr {($t1 + $t2) / 2 - 26}] [expr {$x + 26}] [expr {($t1 + $t2) / 2 + 26}]

            # Source and drain strips down or up into the channel
            set index 0
            foreach strip $strip_x {
                set name [expr {$index % 2 ? "D${device}_$row" : "S_$row"}]
                lassign [dict get $tracks $name] t1 t2
                set cx [expr {$x + $strip}]
                set start [expr {$y + $sign * $diff_bottom}]
                set end [expr {$row ? $t1 : $t2}]
                nap::paint metal1 [expr {$cx - 29}] $start [expr {$cx + 29}] $end
                nap::paint_via via1 [expr {$cx - 26}] [expr {($t1 + $t2) / 2 - 26}] [expr {$cx + 26}] [expr {($t1 + $t2) / 2 + 26}]
                incr index
            }
        }
    }

    # Tracks on metal 2, each to the vertical of its net
    dict for {name span} $tracks {
        lassign $span t1 t2
        set net [lindex [split $name _] 0]
        set x1 [expr {$left_edge - $side}]
        set x2 [expr {$right_edge + $side}]
        if {[dict exists $verticals L$net]} {set x1 [lindex [dict get $verticals L$net] 0]}
        if {[dict exists $verticals R$net]} {set x2 [lindex [dict get $verticals R$net] 1]}
        nap::paint metal2 $x1 $t1 $x2 $t2
    }

    # Verticals on metal 3 joining the tracks of one net
    dict for {key span} $verticals {
        lassign $span x1 x2
        set net [string range $key 1 end]
        set ys {}
        dict for {name tspan} $tracks {
            if {[lindex [split $name _] 0] eq $net} {
                lappend ys {*}$tspan
                set cy [expr {([lindex $tspan 0] + [lindex $tspan 1]) / 2}]
                set cx [expr {($x1 + $x2) / 2}]
                nap::paint_via via2 [expr {$cx - 28}] [expr {$cy - 28}] [expr {$cx + 28}] [expr {$cy + 28}]
            }
        }
        set ys [lsort -integer $ys]
        nap::paint metal3 $x1 [lindex $ys 0] $x2 [lindex $ys end]
    }

    # n-well over the devices, the body ring, and the substrate ring outside it
    set ring [nap::i 0.6]
    set nx1 [expr {$inner_left - $ring}]
    set nx2 [expr {$inner_right + $ring}]
    set ny1 [expr {-$ring - [nap::i 0.4]}]
    set ny2 [expr {$top_channel + [nap::i 0.4] + $ring}]
    nap::paint nwell $nx1 $ny1 $nx2 $ny2
    nap::tap_ring n $nx1 $ny1 $nx2 $ny2 $ring 1

    # Body taps between every two columns, so that no device is far from a tap
    set tap [nap::i 0.5]
    for {set column 1} {$column < $columns} {incr column} {
        set xg [expr {$x_first + $column * $pitch_x - $pitch_x / 2}]
        set x1 [expr {$xg - $tap / 2}]
        set x2 [expr {$x1 + $tap}]
        nap::paint mvnsd $x1 $ny1 $x2 $ny2
        nap::paint mvnsc [expr {$xg - 17}] [expr {$ny1 + $ring + 60}] [expr {$xg + 17}] [expr {$ny2 - $ring - 60}]
        nap::paint locali [expr {$xg - 30}] $ny1 [expr {$xg + 30}] $ny2
    }
    foreach bar $body_bars {
        lassign $bar rx b1 x b2
        nap::paint metal1 [expr {min($rx, $x)}] [expr {min($b1, $b2)}] [expr {max($rx, $x)}] [expr {max($b1, $b2)}]
    }
    set space [nap::i 1.5]
    set px1 [expr {$nx1 - $space - $ring}]
    set px2 [expr {$nx2 + $space + $ring}]
    set py1 [expr {$ny1 - $space - $ring}]
    set py2 [expr {$ny2 + $space + $ring}]
    nap::tap_ring p $px1 $py1 $px2 $py2 $ring 1

    # Ports
    set index 1
    foreach {name key} {G1 LG1 G2 RG2 D1 LD1 D2 RD2 S LS} {
        lassign [dict get $verticals $key] x1 x2
        set ym [expr {$channel_bottom + $channel / 2}]
        nap::port $name metal3 $x1 [expr {$ym - 40}] $x2 [expr {$ym + 40}] $index
        incr index
    }
    nap::port B metal1 $nx1 $ny1 [expr {$nx1 + $ring}] [expr {$ny1 + $ring}] $index
    incr index
    nap::port VSS metal1 $px1 $py1 [expr {$px1 + $ring}] [expr {$py1 + $ring}] $index
    select top cell
    return $cell
}
