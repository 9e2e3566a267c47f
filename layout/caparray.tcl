# MIM unit-capacitor array

# Capacitor roles: top plate net, bottom plate net (P side), group
#   The N side swaps P and N. C4 ends on the opposite A2 output.
namespace eval nap {
    variable caparray_roles {
        C1 {YP OUTP Y}
        C2 {YP V2P Y}
        C3 {XP INP X}
        C4 {XP V2N X}
    }
}

proc nap::caparray_defaults {} {
    return {w 4.85 l 4.85 C1 2 C2 25 C3 32 C4 2}
}

# Swap the P and N sides of a net name
proc nap::other_side {net} {
    if {[string index $net end] eq "P"} {
        return "[string range $net 0 end-1]N"
    } elseif {[string index $net end] eq "N"} {
        return "[string range $net 0 end-1]P"
    }
    return $net
}

# Check the parameters and return the complete set
proc nap::caparray_params {cell params} {
    variable caparray_roles
    set all [dict merge [nap::caparray_defaults] $params]
    dict for {key value} $params {
        if {[regexp {^C[0-9]+$} $key] && ![dict exists $caparray_roles $key]} {
            nap::fail $cell $key "unknown capacitor (the array holds C1, C2, C3 and C4)"
        }
    }
    nap::require_keys $cell $params [dict keys [nap::caparray_defaults]]

    # Unit plate within the kit's generator limits
    foreach key {w l} {
        set value [dict get $all $key]
        nap::require_number $cell $key $value 2.0 30.0
        nap::require_grid $cell $key $value
    }
    foreach key {C1 C2 C3 C4} {
        nap::require_count $cell $key [dict get $all $key] 1
    }
    return $all
}

# Assign every slot of the active grid to a capacitor or a dummy
#   Returns a dict (col,row) -> {name side} for active units, half width in columns
proc nap::caparray_assign {cell counts} {
    variable caparray_roles

    # Units per group on one side
    set group_units [dict create X 0 Y 0]
    dict for {name role} $caparray_roles {
        dict incr group_units [lindex $role 2] [dict get $counts $name]
    }

    # Half-band width: the first half-band holds the larger share of its group
    set half 1
    dict for {group units} $group_units {
        set first [expr {($units + 1) / 2}]
        set need [expr {($first + 1) / 2}]
        if {$need > $half} {set half $need}
    }
    set rows 8
    set cx [expr {$half - 0.5}]
    set cy [expr {($rows - 1) / 2.0}]

    # Bands from the bottom: X group, Y group, then their point images
    set first_rows [dict create X {0 1} Y {2 3}]
    set slots [dict create]
    dict for {group band_rows} $first_rows {
        # Left half-band slots, nearest the array centre first
        set order {}
        foreach row $band_rows {
            for {set col 0} {$col < $half} {incr col} {
                set distance [expr {hypot($col - $cx, $row - $cy)}]
                lappend order [list $distance [expr {-$row}] [expr {-$col}] $col $row]
            }
        }
        set order [lsort -real -index 0 [lsort -integer -index 2 [lsort -integer -index 1 $order]]]

        # Members of the group, smaller capacitors first
        set members {}
        dict for {name role} $caparray_roles {
            if {[lindex $role 2] eq $group} {
                lappend members [list $name [dict get $counts $name]]
            }
        }
        set members [lsort -integer -index 1 $members]

        # Unpaired units take the slots nearest the centre, then the pairs
        set next 0
        set first_half {}
        foreach member $members {
            lassign $member name count
            if {$count % 2} {
                lappend first_half [list [lrange [lindex $order $next] 3 4] $name 0]
                incr next
            }
        }
        foreach member $members {
            lassign $member name count
            for {set k 0} {$k < $count / 2} {incr k} {
                lappend first_half [list [lrange [lindex $order $next] 3 4] $name 1]
                incr next
            }
        }

        # Place the half-band, its point image and the mirror images of both
        set last_col [expr {2 * $half - 1}]
        set last_row [expr {$rows - 1}]
        foreach unit $first_half {
            lassign $unit slot name paired
            lassign $slot col row
            dict set slots $col,$row [list $name P]
            dict set slots [expr {$last_col - $col}],$row [list $name N]
            if {$paired} {
                dict set slots [expr {$last_col - $col}],[expr {$last_row - $row}] [list $name P]
                dict set slots $col,[expr {$last_row - $row}] [list $name N]
            }
        }
    }
    return [list $slots $half $rows]
}

# Centroid of each capacitor in pitch units from the array centre
proc nap::caparray_offsets {slots half rows} {
    set cx [expr {$half - 0.5}]
    set cy [expr {($rows - 1) / 2.0}]
    set sums [dict create]
    dict for {slot unit} $slots {
        lassign [split $slot ,] col row
        set key [join $unit ""]
        if {![dict exists $sums $key]} {dict set sums $key {0 0 0}}
        lassign [dict get $sums $key] sx sy n
        dict set sums $key [list [expr {$sx + $col}] [expr {$sy + $row}] [expr {$n + 1}]]
    }
    set offsets [dict create]
    dict for {key sum} $sums {
        lassign $sum sx sy n
        dict set offsets $key [list [expr {double($sx) / $n - $cx}] [expr {double($sy) / $n - $cy}] $n]
    }
    return $offsets
}

proc nap::caparray {cell params} {
    variable caparray_roles
    set params [nap::caparray_params $cell $params]
    set w [dict get $params w]
    set l [dict get $params l]

    # Placement, and the common-centroid limit of a tenth of a pitch
    lassign [nap::caparray_assign $cell $params] slots half rows
    dict for {key offset} [nap::caparray_offsets $slots $half $rows] {
        lassign $offset dx dy n
        if {hypot($dx, $dy) > 0.1} {
            set name [string range $key 0 end-1]
            nap::fail $cell $name [format "%d units can't be placed common-centroid (centroid %.3f pitch from the centre)" \
                [dict get $params $name] [expr {hypot($dx, $dy)}]]
        }
    }

    # Unit geometry relative to its origin, from the kit generator's drawing rules
    set hw [nap::i [expr {$w / 2.0}]]
    set hl [nap::i [expr {$l / 2.0}]]
    set shift [nap::i 0.73]
    set plate_x [expr {$hw + [nap::i 0.93]}]
    set plate_y [expr {$hl + [nap::i 0.2]}]
    set capm_x1 [expr {-$hw - $shift}]
    set capm_x2 [expr {$hw - $shift}]
    set top_x1 [expr {$capm_x1 + [nap::i 0.195]}]
    set top_x2 [expr {$capm_x2 - [nap::i 0.195]}]
    set top_y [expr {$hl - [nap::i 0.195]}]
    set strip_x1 [expr {$plate_x - [nap::i 0.5]}]
    set strip_y [expr {$hl + [nap::i 0.14]}]
    set gap [nap::i 1.2]
    set pitch_x [expr {2 * $plate_x + $gap}]
    set pitch_y [expr {2 * $plate_y + $gap}]
    set cols [expr {2 * $half}]
    set mirror [expr {($cols - 1) * $pitch_x}]

    # Kit unit, checked against the geometry above
    set unit [nap::kit_device sky130_fd_pr__cap_mim_m3_1 [list w $w l $l]]
    load $unit
    select top cell
    set bbox [box values]
    if {$bbox ne [list [expr {-$plate_x}] [expr {-$plate_y}] $plate_x $plate_y]} {
        error "$cell: kit unit outline $bbox differs from the expected plate"
    }

    nap::new_cell $cell

    # Nets of every slot, ring included
    set net [dict create]
    for {set row -1} {$row <= $rows} {incr row} {
        for {set col -1} {$col <= $cols} {incr col} {
            dict set net $col,$row {VSS VSS}
        }
    }
    dict for {slot unit_role} $slots {
        lassign $unit_role name side
        lassign [dict get $caparray_roles $name] top bottom
        if {$side eq "N"} {
            set top [nap::other_side $top]
            set bottom [nap::other_side $bottom]
        }
        dict set net $slot [list $top $bottom]
    }

    # Place the units, the right half mirrored
    for {set row -1} {$row <= $rows} {incr row} {
        for {set col -1} {$col <= $cols} {incr col} {
            set orient [expr {$col < $half ? "0" : "h"}]
            nap::place $unit [expr {$col * $pitch_x}] [expr {$row * $pitch_y}] $orient
        }
    }

    # Shapes of the left half, mirrored for the right half with P and N swapped
    set shapes {}

    # Dummy top plates tied to their bottom plates
    for {set row -1} {$row <= $rows} {incr row} {
        for {set col -1} {$col < $half} {incr col} {
            if {[lindex [dict get $net $col,$row] 0] ne "VSS"} continue
            set x [expr {$col * $pitch_x}]
            set y [expr {$row * $pitch_y}]
            lappend shapes [list metal4 [expr {$x + $top_x2 - 20}] [expr {$y - 40}] \
                [expr {$x + $strip_x1 + 20}] [expr {$y + 40}] VSS]
        }
    }

    # Top plates to the bus in the middle of each band
    set stub [nap::i 0.5]
    set bus_half [expr {($pitch_y - 2 * $strip_y) / 2 - [nap::i 0.3]}]
    set bus_end [dict create]
    for {set row 0} {$row < $rows} {incr row} {
        set band_y [expr {(($row / 2) * 2 + 0.5) * $pitch_y}]
        set band_y [expr {int($band_y)}]
        for {set col 0} {$col < $half} {incr col} {
            set top [lindex [dict get $net $col,$row] 0]
            if {$top eq "VSS"} continue
            set x [expr {$col * $pitch_x + ($top_x1 + $top_x2) / 2}]
            set y [expr {$row * $pitch_y}]
            set y_plate [expr {$row % 2 ? $y - $top_y : $y + $top_y}]
            lappend shapes [list metal4 [expr {$x - $stub}] $y_plate [expr {$x + $stub}] $band_y $top]
            # The bus runs over the whole edge of every unit it serves
            set band [expr {$row / 2}]
            set edge [expr {$col * $pitch_x + $plate_x}]
            if {![dict exists $bus_end $band] || [dict get $bus_end $band] < $edge} {
                dict set bus_end $band $edge
            }
            dict set bus_net $band $top
        }
    }

    # Bottom plates: merge neighbours of one net, then one exit track per run
    set runs {}
    for {set row -1} {$row <= $rows} {incr row} {
        set start -1
        for {set col -1} {$col < $half} {incr col} {
            set bottom [lindex [dict get $net $col,$row] 1]
            set next_bottom [expr {$col + 1 < $half ? [lindex [dict get $net [expr {$col + 1}],$row] 1] : ""}]
            if {$bottom eq $next_bottom} {
                # Active plates join by a strap away from the buses, so that each
                # unit sees the same fringe to its bus
                set x [expr {$col * $pitch_x}]
                set y [expr {$row * $pitch_y}]
                set strap [expr {$bottom eq "VSS" ? $plate_y : [nap::i 0.5]}]
                lappend shapes [list metal3 [expr {$x + $plate_x - 10}] [expr {$y - $strap}] \
                    [expr {$x + $pitch_x - $plate_x + 10}] [expr {$y + $strap}] $bottom]
            } else {
                if {$row >= 0 && $row < $rows} {
                    lappend runs [list $row $start $col $bottom]
                }
                set start [expr {$col + 1}]
            }
        }
    }

    # Ring columns and rows merged into one plate
    for {set row -1} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        lappend shapes [list metal3 [expr {-$pitch_x - $plate_x}] [expr {$y + $plate_y - 10}] \
            [expr {-$pitch_x + $plate_x}] [expr {$y + $pitch_y - $plate_y + 10}] VSS]
    }

    # Dummies next to the ring rows join them directly
    set exits {}
    foreach run $runs {
        lassign $run row start end bottom
        if {$start == -1} continue
        set joined 0
        if {$bottom eq "VSS" && ($row == 0 || $row == $rows - 1)} {
            set ring_row [expr {$row == 0 ? -1 : $rows}]
            for {set col $start} {$col <= $end} {incr col} {
                set x [expr {$col * $pitch_x}]
                set y1 [expr {$row * $pitch_y}]
                set y2 [expr {$ring_row * $pitch_y}]
                lappend shapes [list metal3 [expr {$x - $plate_x}] [expr {min($y1, $y2) + $plate_y - 10}] \
                    [expr {$x + $plate_x}] [expr {max($y1, $y2) - $plate_y + 10}] VSS]
            }
            set joined 1
        }
        if {!$joined} {lappend exits $run}
    }

    # Summing columns beside the ring column, innermost band first, with a VSS
    # shield between the X and Y groups and one outside the outermost column
    set bands [expr {$rows / 2}]
    set column_width [nap::i 1.2]
    set shield_width [nap::i 0.6]
    set column_space [nap::i 0.6]
    set x [expr {-$pitch_x + $top_x1 - [nap::i 0.6]}]
    set vertical_x [dict create]
    set shield_x [dict create]
    set previous ""
    for {set band [expr {$bands - 1}]} {$band >= 0} {incr band -1} {
        set name [dict get $bus_net $band]
        if {$previous ne "" && [string index $name 0] ne [string index $previous 0]} {
            dict set shield_x [expr {$band + 1}] [list [expr {$x - $shield_width}] $x]
            set x [expr {$x - $shield_width - $column_space}]
        }
        dict set vertical_x $name [list [expr {$x - $column_width}] $x]
        set x [expr {$x - $column_width - $column_space}]
        set previous $name
    }
    dict set shield_x 0 [list [expr {$x - $shield_width}] $x]
    set region_left [expr {$x - $shield_width}]

    # Driven nets of the left side and their trunks outside the summing columns, innermost first
    set driven {V2N V2P INP INN OUTP OUTN}
    set trunk_width [nap::i 0.5]
    set trunk_pitch [nap::i 1.0]
    set trunk_right [expr {$region_left - [nap::i 0.8]}]
    set trunk_x [dict create]
    set index 0
    foreach name $driven {
        set x2 [expr {$trunk_right - $index * $trunk_pitch}]
        dict set trunk_x $name [list [expr {$x2 - $trunk_width}] $x2]
        incr index
    }
    set trunk_top [dict create]

    # Exit tracks under each row, via 2 in the plate beside the capacitor
    set track_width [nap::i 0.3]
    set track_pitch [nap::i 0.6]
    set via [nap::i 0.28]
    set tracks [dict create]
    set fingers [dict create]
    foreach run $exits {
        lassign $run row start end bottom
        set k [expr {[dict exists $tracks $row] ? [dict get $tracks $row] : 0}]
        dict set tracks $row [expr {$k + 1}]
        set y1 [expr {$row * $pitch_y - $hl + $k * $track_pitch}]
        set y2 [expr {$y1 + $track_width}]
        if {$y2 > $row * $pitch_y + $hl} {
            nap::fail $cell half "row $row needs more exit tracks than fit under it"
        }
        set vx1 [expr {$start * $pitch_x + $capm_x2 + [nap::i 0.2]}]
        set vy1 [expr {$y1 + ($track_width - $via) / 2}]
        lappend shapes [list via2 $vx1 $vy1 [expr {$vx1 + $via}] [expr {$vy1 + $via}] $bottom]
        if {$bottom eq "VSS"} {
            # Into the ring column beside the row
            set rx1 [expr {-$pitch_x + $capm_x2 + [nap::i 0.2]}]
            lappend shapes [list via2 $rx1 $vy1 [expr {$rx1 + $via}] [expr {$vy1 + $via}] VSS]
            lappend shapes [list metal2 $rx1 $y1 [expr {$vx1 + $via}] $y2 VSS]
        } else {
            lassign [dict get $trunk_x $bottom] tx1 tx2
            lappend shapes [list metal2 $tx1 $y1 [expr {$vx1 + $via}] $y2 $bottom]
            set cx [expr {($tx1 + $tx2) / 2}]
            lappend shapes [list via2 [expr {$cx - $via / 2}] $vy1 [expr {$cx + $via / 2}] [expr {$vy1 + $via}] $bottom]
            if {![dict exists $trunk_top $bottom] || [dict get $trunk_top $bottom] < $y2} {
                dict set trunk_top $bottom $y2
            }
            if {[dict exists $fingers $row]} {
                lassign [dict get $fingers $row] fy1 fy2
                dict set fingers $row [list [expr {min($fy1, $y1)}] [expr {max($fy2, $y2)}]]
            } else {
                dict set fingers $row [list $y1 $y2]
            }
        }
    }

    # Cover the exit tracks under the summing columns with metal 3 from the ring column
    set margin3 [nap::i 0.3]
    dict for {row span} $fingers {
        lassign $span fy1 fy2
        lappend shapes [list metal3 [expr {$region_left - $margin3}] [expr {$fy1 - $margin3}] \
            [expr {-$pitch_x - $plate_x + 10}] [expr {$fy2 + $margin3}] VSS]
    }

    # Trunks down to one join per net under the array
    set ring_bottom [expr {-$pitch_y - $plate_y}]
    set join_pitch [nap::i 1.0]
    set join_width [nap::i 0.5]
    set join_top [expr {$ring_bottom - [nap::i 1.0]}]
    set join_y [dict create]
    set index 0
    foreach name $driven {
        set y2 [expr {$join_top - $index * $join_pitch}]
        dict set join_y $name [list [expr {$y2 - $join_width}] $y2]
        incr index
    }

    # Metal 5 tracks above the array, lowest first: the X pair, VSS, the Y pair.
    #   The innermost column takes the lowest track of its pair, so that no
    #   column passes under a track of its own group.
    set top_edge [expr {$rows * $pitch_y + $plate_y}]
    set track_base [expr {$top_edge + [nap::i 2.0]}]
    set m5_width [nap::i 1.6]
    set m5_pitch [nap::i 3.2]
    set overhang [nap::i 0.5]
    set via4 [nap::i 1.18]
    set via4_pad [expr {$via4 + 80}]
    set centre [expr {$mirror / 2}]
    set swap_via [nap::i 4.0]
    set swap_half [expr {$swap_via - $via4_pad / 2}]
    set track_order [list [dict get $bus_net 3] [dict get $bus_net 0] VSS [dict get $bus_net 2] [dict get $bus_net 1]]
    set track_y [dict create]
    set index 0
    foreach name $track_order {
        dict set track_y $name [expr {$track_base + $index * $m5_pitch}]
        incr index
    }

    # VSS bar under the upper X track, between the two inner shields. The Y
    # columns pass under it on metal 3, so that no Y net meets an X track.
    set upper_x [lindex $track_order 1]
    set bar_y1 [expr {[dict get $track_y $upper_x] - [nap::i 0.5]}]
    set bar_y2 [expr {[dict get $track_y $upper_x] + $m5_width + [nap::i 0.5]}]
    set bar_x1 [lindex [dict get $shield_x 1] 0]
    set bar_x2 [lindex [dict get $shield_x [expr {$bands - 1}]] 1]
    lappend shapes [list metal4 $bar_x1 $bar_y1 $bar_x2 $bar_y2 VSS]

    # Buses out through the ring column to their columns, each column up to its track
    set m4_space [nap::i 0.3]
    set via3 [nap::i 0.32]
    set via3_pad [expr {$via3 + 40}]
    for {set band 0} {$band < $bands} {incr band} {
        set name [dict get $bus_net $band]
        lassign [dict get $vertical_x $name] x1 x2
        set cx [expr {($x1 + $x2) / 2}]
        set y [expr {int(($band * 2 + 0.5) * $pitch_y)}]
        set ty1 [dict get $track_y $name]
        lappend shapes [list metal4 $x1 [expr {$y - $bus_half}] [dict get $bus_end $band] [expr {$y + $bus_half}] $name]
        if {$ty1 > $bar_y2} {
            set low [expr {$bar_y1 - $m4_space}]
            set high [expr {$bar_y2 + $m4_space}]
            lappend shapes [list metal4 $x1 [expr {$y - $bus_half}] $x2 $low $name]
            lappend shapes [list metal3 $x1 [expr {$low - $via3_pad}] $x2 [expr {$high + $via3_pad}] $name]
            lappend shapes [list via3 [expr {$cx - $via3 / 2}] [expr {$low - $via3_pad + 20}] \
                [expr {$cx + $via3 / 2}] [expr {$low - 20}] $name]
            lappend shapes [list via3 [expr {$cx - $via3 / 2}] [expr {$high + 20}] \
                [expr {$cx + $via3 / 2}] [expr {$high + $via3_pad - 20}] $name]
            lappend shapes [list metal4 $x1 $high $x2 [expr {$ty1 + $m5_width}] $name]
        } else {
            lappend shapes [list metal4 $x1 [expr {$y - $bus_half}] $x2 [expr {$ty1 + $m5_width}] $name]
        }
        set vy [expr {$ty1 + ($m5_width - $via4) / 2}]
        lappend shapes [list via4 [expr {$cx - $via4 / 2}] $vy [expr {$cx + $via4 / 2}] [expr {$vy + $via4}] $name]
        lappend shapes [list metal5 [expr {$x1 - $overhang}] $ty1 [expr {$centre - $swap_half}] [expr {$ty1 + $m5_width}] $name]
        set sx [expr {$centre - $swap_via}]
        lappend shapes [list via4 [expr {$sx - $via4 / 2}] $vy [expr {$sx + $via4 / 2}] [expr {$vy + $via4}] $name]

        # Record the track's outer end, its column and its height for the block
        set nap::summing($cell,$name) [list [expr {$x1 - $overhang}] $x1 $x2 $ty1 [expr {$ty1 + $m5_width}]]
    }

    # Shields: each rises from a VSS line in the row gap under its inner band.
    #   The lines between the groups run across the array to the centre line,
    #   and every line is tied to the strip of the ring column unit below it.
    set ring_strip_x1 [expr {-$pitch_x + $strip_x1}]
    set ring_strip_x2 [expr {-$pitch_x + $plate_x - [nap::i 0.02]}]
    set shield_y [dict get $track_y VSS]
    dict for {band span} $shield_x {
        lassign $span x1 x2
        set line_y [expr {int((2 * $band - 0.5) * $pitch_y)}]
        set top [expr {$band == 0 ? $shield_y + $m5_width : $bar_y2}]
        lappend shapes [list metal4 $x1 [expr {$line_y - $bus_half}] $x2 $top VSS]
        set line_end [expr {$band == 0 ? $ring_strip_x2 : $centre}]
        lappend shapes [list metal4 $x1 [expr {$line_y - $bus_half}] $line_end [expr {$line_y + $bus_half}] VSS]
        lappend shapes [list metal4 $ring_strip_x1 [expr {$line_y - $pitch_y / 2 + $strip_y - 10}] \
            $ring_strip_x2 [expr {$line_y - $bus_half + 10}] VSS]
    }

    # VSS track, fed from the outer shield
    lassign [dict get $shield_x 0] x1 x2
    set nap::summing($cell,shield) [list $x1 $x2]
    set cx [expr {($x1 + $x2) / 2}]
    set vy [expr {$shield_y + ($m5_width - $via4) / 2}]
    lappend shapes [list via4 [expr {$cx - $via4 / 2}] $vy [expr {$cx + $via4 / 2}] [expr {$vy + $via4}] VSS]
    lappend shapes [list metal5 [expr {$x1 - $overhang}] $shield_y $centre [expr {$shield_y + $m5_width}] VSS]

    # Ports of the P nets on the left half of their tracks; the N ports are their mirror images
    set ports {}
    foreach name $track_order {
        if {[string index $name end] ne "P"} continue
        set ty1 [dict get $track_y $name]
        set lx2 [expr {$centre - $swap_half - [nap::i 2.0]}]
        lappend ports [list $name metal5 [expr {$lx2 - 200}] $ty1 $lx2 [expr {$ty1 + $m5_width}]]
        lappend ports [list [nap::other_side $name] metal5 [expr {$mirror - $lx2}] $ty1 \
            [expr {$mirror - $lx2 + 200}] [expr {$ty1 + $m5_width}]]
    }

    # Paint the left half and its mirror image
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2 name
        nap::paint_via $layer $x1 $y1 $x2 $y2
        nap::paint_via $layer [expr {$mirror - $x2}] $y1 [expr {$mirror - $x1}] $y2
    }

    # Ring rows joined across the centre
    foreach row [list -1 $rows] {
        set y [expr {$row * $pitch_y}]
        nap::paint metal3 [expr {($half - 1) * $pitch_x + $plate_x - 10}] [expr {$y - $plate_y}] \
            [expr {$half * $pitch_x - $plate_x + 10}] [expr {$y + $plate_y}]
    }

    # Track swaps on the centre line, the only shapes that are not mirrored.
    #   Both nets of a pair come down to metal 4 at mirrored vias. The upper
    #   net steps down on the centre line and the lower net passes under the
    #   step on a metal 3 jumper. The upper net carries an equal jumper on its
    #   way to the step, because without it extraction gave the lower net
    #   about 0.2 fF more than the upper one.
    set line [nap::i 0.3]
    set half_line [expr {$line / 2}]
    set jump [expr {$half_line + $m4_space + $via3_pad / 2}]
    foreach {lower upper} {0 1 3 4} {
        set y_low [expr {$track_base + $lower * $m5_pitch + $m5_width / 2}]
        set y_high [expr {$track_base + $upper * $m5_pitch + $m5_width / 2}]
        set y_cross [expr {($y_low + $y_high) / 2}]
        set left [expr {$centre - $swap_via}]
        set right [expr {$centre + $swap_via}]

        # Upper net: across through its jumper, down the centre line, across
        set dip_low [expr {$left + $via4_pad / 2 + $m4_space + $jump + $via3_pad / 2}]
        set dip_high [expr {$centre - $half_line - $m4_space - $jump - $via3_pad / 2}]
        set dip [expr {($dip_low + $dip_high) / 2}]
        nap::paint metal4 $left [expr {$y_high - $half_line}] [expr {$dip - $jump + $half_line}] [expr {$y_high + $half_line}]
        nap::paint metal3 [expr {$dip - $jump - $via3_pad / 2}] [expr {$y_high - $via3_pad / 2}] \
            [expr {$dip + $jump + $via3_pad / 2}] [expr {$y_high + $via3_pad / 2}]
        foreach x [list [expr {$dip - $jump}] [expr {$dip + $jump}]] {
            nap::paint_via via3 [expr {$x - $via3 / 2}] [expr {$y_high - $via3 / 2}] \
                [expr {$x + $via3 / 2}] [expr {$y_high + $via3 / 2}]
        }
        nap::paint metal4 [expr {$dip + $jump - $half_line}] [expr {$y_high - $half_line}] \
            [expr {$centre + $half_line}] [expr {$y_high + $half_line}]
        nap::paint metal4 [expr {$centre - $half_line}] [expr {$y_low - $half_line}] \
            [expr {$centre + $half_line}] [expr {$y_high + $half_line}]
        nap::paint metal4 [expr {$centre - $half_line}] [expr {$y_low - $half_line}] $right [expr {$y_low + $half_line}]

        # Lower net: up to the crossing height, under the step, up to the upper track
        nap::paint metal4 $left [expr {$y_low - $half_line}] [expr {$centre - $jump + $half_line}] [expr {$y_low + $half_line}]
        nap::paint metal4 [expr {$centre - $jump - $half_line}] [expr {$y_low - $half_line}] \
            [expr {$centre - $jump + $half_line}] $y_cross
        nap::paint metal3 [expr {$centre - $jump - $via3_pad / 2}] [expr {$y_cross - $via3_pad / 2}] \
            [expr {$centre + $jump + $via3_pad / 2}] [expr {$y_cross + $via3_pad / 2}]
        foreach x [list [expr {$centre - $jump}] [expr {$centre + $jump}]] {
            nap::paint_via via3 [expr {$x - $via3 / 2}] [expr {$y_cross - $via3 / 2}] \
                [expr {$x + $via3 / 2}] [expr {$y_cross + $via3 / 2}]
        }
        nap::paint metal4 [expr {$centre + $jump - $half_line}] $y_cross \
            [expr {$centre + $jump + $half_line}] [expr {$y_high + $half_line}]
        nap::paint metal4 [expr {$centre + $jump - $half_line}] [expr {$y_high - $half_line}] $right [expr {$y_high + $half_line}]
    }

    # Trunks of each side, each ending on its own net's join
    foreach side {left right} {
        foreach name $driven {
            set net_name [expr {$side eq "left" ? $name : [nap::other_side $name]}]
            lassign [dict get $trunk_x $name] x1 x2
            if {$side eq "right"} {lassign [list [expr {$mirror - $x2}] [expr {$mirror - $x1}]] x1 x2}
            lassign [dict get $join_y $net_name] jy1 jy2
            nap::paint metal3 $x1 $jy1 $x2 [dict get $trunk_top $name]
            set cx [expr {($x1 + $x2) / 2}]
            set cy [expr {($jy1 + $jy2) / 2}]
            nap::paint_via via2 [expr {$cx - $via / 2}] [expr {$cy - $via / 2}] \
                [expr {$cx - $via / 2 + $via}] [expr {$cy - $via / 2 + $via}]
        }
    }

    # Joins of the driven nets across the array
    foreach name $driven {
        lassign [dict get $trunk_x $name] left1 left2
        lassign [dict get $trunk_x [nap::other_side $name]] other1 other2
        lassign [dict get $join_y $name] jy1 jy2
        nap::paint metal2 $left1 $jy1 [expr {$mirror - $other1}] $jy2
        lappend ports [list $name metal2 [expr {$mirror / 2 - 100}] $jy1 [expr {$mirror / 2 + 100}] $jy2]
    }

    # Substrate tap ring around everything, tied to the dummy ring
    set outer_trunk [expr {$trunk_right - ([llength $driven] - 1) * $trunk_pitch - $trunk_width}]
    set ring_width [nap::i 1.0]
    set margin [nap::i 1.5]
    set rx1 [expr {$outer_trunk - $margin - $ring_width}]
    set rx2 [expr {$mirror - $rx1}]
    set last_join [lindex [dict get $join_y [lindex $driven end]] 0]
    set ry1 [expr {$last_join - $margin - $ring_width}]
    set ry2 [expr {$track_base + ([llength $track_order] - 1) * $m5_pitch + $m5_width + $margin + $ring_width}]
    nap::tap_ring p $rx1 $ry1 $rx2 $ry2 $ring_width
    set tie_y1 [expr {-$pitch_y - [nap::i 0.15]}]
    set tie_y2 [expr {$tie_y1 + [nap::i 0.3]}]
    set via1 [nap::i 0.26]
    set tie_x [expr {-$pitch_x + $capm_x2 + [nap::i 0.2]}]
    foreach {a b c d layer} [list \
            $rx1 $tie_y1 [expr {$tie_x + $via}] $tie_y2 metal2 \
            [expr {$rx1 + ($ring_width - $via1) / 2}] [expr {$tie_y1 + 2}] \
                [expr {$rx1 + ($ring_width + $via1) / 2}] [expr {$tie_y1 + 2 + $via1}] via1 \
            $tie_x $tie_y1 [expr {$tie_x + $via}] [expr {$tie_y1 + $via}] via2] {
        nap::paint_via $layer $a $b $c $d
        nap::paint_via $layer [expr {$mirror - $c}] $b [expr {$mirror - $a}] $d
    }
    lappend ports [list VSS metal3 [expr {-$pitch_x - 100}] [expr {-100}] [expr {-$pitch_x + 100}] 100]

    # Ports
    set index 1
    foreach port [lsort -index 0 $ports] {
        nap::port {*}$port $index
        incr index
    }
    select top cell
    return $cell
}
