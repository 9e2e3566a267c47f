# Cascode current mirror

proc nap::mirror_defaults {} {
    return {type p w 4 l 4 in 1 out 12}
}

# Check the parameters and return the complete set
proc nap::mirror_params {cell params} {
    set all [dict merge [nap::mirror_defaults] $params]
    nap::require_keys $cell $params [dict keys [nap::mirror_defaults]]
    if {[dict get $all type] ni {n p}} {
        nap::fail $cell type "'[dict get $all type]' is not n or p"
    }
    nap::require_number $cell w [dict get $all w] 0.42 50.0
    nap::require_number $cell l [dict get $all l] 0.5 20.0
    foreach key {w l} {
        nap::require_grid $cell $key [dict get $all $key]
    }
    nap::require_count $cell in [dict get $all in] 1
    nap::require_count $cell out [dict get $all out] 1
    if {[dict get $all out] % 2} {
        nap::fail $cell out "[dict get $all out] output units can't sit symmetrically about the input (use an even count)"
    }
    return $all
}

# Unit order: input units in the middle, output units split evenly on both sides
proc nap::mirror_pattern {in out} {
    set side [expr {$out / 2}]
    return [concat [lrepeat $side O] [lrepeat $in I] [lrepeat $side O]]
}

proc nap::mirror {cell params} {
    set params [nap::mirror_params $cell $params]
    set type [dict get $params type]
    set w [dict get $params w]
    set l [dict get $params l]
    set pattern [concat D [nap::mirror_pattern [dict get $params in] [dict get $params out]] D]
    set columns [llength $pattern]

    # Unit from the PDK generator
    set geometry [nap::mos_unit $cell $type $w $l 1]
    dict with geometry {}
    set strip [lindex $strips end]

    # Rows and tracks: gate and source tracks under the mirror row, the middle
    # nodes and outputs between the rows, the cascode bias over the cascode row
    set pitch_x [expr {$bx2 - $bx1 + [nap::i 1.0]}]
    set track [nap::i 0.4]
    set track_pitch [nap::i 0.8]
    set margin [nap::i 0.6]
    set outer [expr {2 * $track_pitch + 2 * $margin}]
    set channel [expr {3 * $track_pitch + 2 * $margin}]
    set y0 [expr {$outer + $by2}]
    set channel_bottom [expr {$y0 - $by1}]
    set y1 [expr {$channel_bottom + $channel - $by1}]
    set top_edge [expr {$y1 + $by2}]
    set tracks [dict create]
    foreach {name y} [list \
            GATE [expr {$margin + $track_pitch}] S $margin \
            OUT [expr {$channel_bottom + $margin}] IN [expr {$channel_bottom + $margin + $track_pitch}] \
            X [expr {$channel_bottom + $margin + 2 * $track_pitch}] \
            BIAS [expr {$top_edge + $margin}]] {
        dict set tracks $name [list $y [expr {$y + $track}]]
    }

    nap::new_cell $cell
    set x_first [expr {-$bx1 + [nap::i 3.0]}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {$x_first + $column * $pitch_x}]
        nap::place $unit $x $y0 v
        nap::place $unit $x $y1 h
    }
    set left_edge [expr {$x_first + $bx1}]
    set right_edge [expr {$x_first + ($columns - 1) * $pitch_x + $bx2}]
    set ring [nap::i 0.6]
    set ring_x1 [expr {$left_edge - [nap::i 2.6]}]
    set ring_x2 [expr {$right_edge + [nap::i 2.6]}]
    set ring_y1 [expr {-$ring - [nap::i 0.4]}]
    set ring_y2 [expr {[lindex [dict get $tracks BIAS] 1] + $margin + $ring}]

    # Contacts on every strip and gate; row 0 is flipped so its gates face down,
    # row 1 is mirrored so that its source sits over the mirror's drain
    set body_bars {}
    foreach row {0 1} {
        set y [expr {$row ? $y1 : $y0}]
        set sign [expr {$row ? 1 : -1}]
        for {set column 0} {$column < $columns} {incr column} {
            set x [expr {$x_first + $column * $pitch_x}]
            set kind [lindex $pattern $column]
            set source_x [expr {$x + ($row ? $strip : -$strip)}]
            set drain_x [expr {$x + ($row ? -$strip : $strip)}]
            foreach sx [list $source_x $drain_x] {
                nap::strip_contact $sx $y $sign $diff_bottom $diff_top
            }
            set ga [expr {$y + $sign * $gate_y1}]
            set gb [expr {$y + $sign * $gate_y2}]
            nap::gate_contact $x $ga $gb

            if {$kind eq "D"} {
                # Dummy: strips and gate joined at the gate end, out to the body ring
                set bar1 [expr {$y + $sign * ($diff_top - 80)}]
                set bar2 [expr {$y + $sign * ($gate_y2 + 30)}]
                nap::paint metal1 [expr {$x - $strip - 29}] $bar1 [expr {$x + $strip + 29}] $bar2
                set ring_x [expr {$column == 0 ? $ring_x1 + $ring - 10 : $ring_x2 - $ring + 10}]
                nap::paint metal1 [expr {min($ring_x, $x)}] [expr {min($bar1, $bar2)}] [expr {max($ring_x, $x)}] [expr {max($bar1, $bar2)}]
                continue
            }

            # Gate stub out to the gate track (mirror) or the bias track (cascode)
            lassign [dict get $tracks [expr {$row ? "BIAS" : "GATE"}]] t1 t2
            nap::paint metal1 [expr {$x - 130}] $gb [expr {$x + 130}] [expr {$row ? $t2 : $t1}]
            nap::paint_via via1 [expr {$x - 26}] [expr {($t1 + $t2) / 2 - 26}] [expr {$x + 26}] [expr {($t1 + $t2) / 2 + 26}]

            if {$row == 0} {
                # Mirror source down to the source track, drain up through the channel
                lassign [dict get $tracks S] t1 t2
                nap::paint metal1 [expr {$source_x - 29}] [expr {$y0 - $diff_bottom}] [expr {$source_x + 29}] $t1
                nap::paint_via via1 [expr {$source_x - 26}] [expr {($t1 + $t2) / 2 - 26}] [expr {$source_x + 26}] [expr {($t1 + $t2) / 2 + 26}]
                nap::paint metal1 [expr {$drain_x - 29}] [expr {$y0 - $diff_bottom}] [expr {$drain_x + 29}] [expr {$y1 + $diff_bottom}]
                if {$kind eq "O"} {
                    lassign [dict get $tracks X] t1 t2
                    nap::paint_via via1 [expr {$drain_x - 26}] [expr {($t1 + $t2) / 2 - 26}] [expr {$drain_x + 26}] [expr {($t1 + $t2) / 2 + 26}]
                }
            } else {
                # Cascode drain down to the output or input track
                lassign [dict get $tracks [expr {$kind eq "O" ? "OUT" : "IN"}]] t1 t2
                nap::paint metal1 [expr {$drain_x - 29}] $t1 [expr {$drain_x + 29}] [expr {$y1 + $diff_bottom}]
                nap::paint_via via1 [expr {$drain_x - 26}] [expr {($t1 + $t2) / 2 - 26}] [expr {$drain_x + 26}] [expr {($t1 + $t2) / 2 + 26}]
            }
        }
    }

    # Tracks on metal 2; the source track ends on the body ring
    set first_x [expr {$x_first - $strip - 60}]
    set last_x [expr {$x_first + ($columns - 1) * $pitch_x + $strip + 60}]
    set in_x [expr {$left_edge - [nap::i 1.3]}]
    dict for {name span} $tracks {
        lassign $span t1 t2
        set x1 $first_x
        set x2 $last_x
        if {$name in {IN GATE}} {set x1 [expr {$in_x - 40}]}
        if {$name eq "S"} {
            set x1 [expr {$ring_x1 + 20}]
            set x2 [expr {$ring_x2 - 20}]
            foreach rx [list [expr {$ring_x1 + $ring / 2}] [expr {$ring_x2 - $ring / 2}]] {
                nap::paint_via via1 [expr {$rx - 26}] [expr {($t1 + $t2) / 2 - 26}] [expr {$rx + 26}] [expr {($t1 + $t2) / 2 + 26}]
            }
        }
        nap::paint metal2 $x1 $t1 $x2 $t2
    }

    # Input to the mirror gates on metal 3 at the left side
    lassign [dict get $tracks GATE] g1 g2
    lassign [dict get $tracks IN] i1 i2
    nap::paint metal3 [expr {$in_x - 40}] $g1 [expr {$in_x + 40}] $i2
    foreach {t1 t2} [list $g1 $g2 $i1 $i2] {
        nap::paint_via via2 [expr {$in_x - 28}] [expr {($t1 + $t2) / 2 - 28}] [expr {$in_x + 28}] [expr {($t1 + $t2) / 2 + 28}]
    }

    # Body ring on S, and for the PMOS form a substrate ring on VSS around it
    set tap [expr {$type eq "p" ? "n" : "p"}]
    if {$type eq "p"} {
        nap::paint nwell $ring_x1 $ring_y1 $ring_x2 $ring_y2
    }
    nap::tap_ring $tap $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring 1
    lassign [dict get $tracks OUT] o1 o2
    lassign [dict get $tracks BIAS] b1 b2
    set ports [list \
        IN metal3 [expr {$in_x - 40}] $i1 [expr {$in_x + 40}] $i2 \
        OUT metal2 [expr {$last_x - 80}] $o1 $last_x $o2 \
        BIAS metal2 [expr {$last_x - 80}] $b1 $last_x $b2 \
        S metal1 $ring_x1 $ring_y1 [expr {$ring_x1 + $ring}] [expr {$ring_y1 + $ring}]]
    if {$type eq "p"} {
        set space [nap::i 1.5]
        set px1 [expr {$ring_x1 - $space - $ring}]
        set py1 [expr {$ring_y1 - $space - $ring}]
        nap::tap_ring p $px1 $py1 [expr {$ring_x2 + $space + $ring}] [expr {$ring_y2 + $space + $ring}] $ring 1
        lappend ports VSS metal1 $px1 $py1 [expr {$px1 + $ring}] [expr {$py1 + $ring}]
    }

    # Ports
    set index 1
    foreach {name layer x1 y1 x2 y2} $ports {
        nap::port $name $layer $x1 $y1 $x2 $y2 $index
        incr index
    }
    select top cell
    return $cell
}

# PMOS form, the tail source of A1
proc nap::mirror_p {cell params} {
    return [nap::mirror $cell [dict merge {type p} $params]]
}

# NMOS form, one to one
proc nap::mirror_n {cell params} {
    return [nap::mirror $cell [dict merge {type n in 2 out 2} $params]]
}
