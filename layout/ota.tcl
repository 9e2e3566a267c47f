# Folded-cascode amplifier

source [file join [file dirname [info script]] pair.tcl]
source [file join [file dirname [info script]] mirror.tcl]

# Name the parameters
proc nap::ota_keys {} {
    return {pair tail_w tail_l tail_units cascode_w cascode_l pair_w pair_l pair_units
        sink_w sink_l sink_units degeneration_l clamp_w clamp_l ncascode_w ncascode_l
        pcascode_w pcascode_l load_w load_l triode_w triode_l replica_units
        cmpair_w cmpair_l cmtail_w cmtail_l cmtail_units}
}

# Check the parameters and return the complete set
proc nap::ota_params {cell params} {
    nap::require_keys $cell $params [nap::ota_keys]
    set all [dict merge {degeneration_l 0 clamp_w 0.42 clamp_l 1 pair_w 6.25 pair_l 4 pair_units 2} $params]
    foreach key [nap::ota_keys] {
        if {![dict exists $all $key]} {
            nap::fail $cell $key "not given"
        }
    }
    if {[dict get $all pair] ni {centroid plain}} {
        nap::fail $cell pair "'[dict get $all pair]' is not centroid or plain"
    }
    foreach group {tail cascode pair sink clamp ncascode pcascode load triode cmpair cmtail} {
        nap::require_number $cell ${group}_w [dict get $all ${group}_w] 0.42 50.0
        nap::require_number $cell ${group}_l [dict get $all ${group}_l] 0.5 20.0
        foreach key [list ${group}_w ${group}_l] {
            nap::require_grid $cell $key [dict get $all $key]
        }
    }
    foreach key {tail_units pair_units sink_units replica_units cmtail_units} {
        nap::require_count $cell $key [dict get $all $key] 1
    }
    if {[dict get $all pair_units] > 8} {
        nap::fail $cell pair_units "[dict get $all pair_units] is over the maximum 8"
    }
    set length [dict get $all degeneration_l]
    nap::require_number $cell degeneration_l $length 0 150.0
    nap::require_grid $cell degeneration_l $length
    if {$length > 0 && $length < 10.0} {
        nap::fail $cell degeneration_l "$length is under the minimum 10.0 (0 leaves the resistors out)"
    }
    return $all
}

# Order the units of two devices in a row, symmetric about its middle
#   One unit each can only be a mirror pair. An odd count above one is
#   alternated over two rows, the second being the first swapped.
proc nap::ota_split {units} {
    if {$units == 1} {
        return [list {A B}]
    }
    if {$units % 2} {
        set row0 {}
        for {set k 0} {$k < $units} {incr k} {
            lappend row0 [expr {$k % 2 ? "B" : "A"}]
        }
        return [list $row0 [string map {A B B A} $row0]]
    }
    set half {}
    for {set k 0} {$k < $units} {incr k} {
        lappend half [expr {$k % 2 ? "B" : "A"}]
    }
    return [list [concat $half [lreverse $half]]]
}

# Describe a row of unit devices from its pattern, with dummies at both ends
proc nap::ota_row {cell type w l pattern terminals} {
    set slots {D}
    foreach name $pattern {
        lappend slots [dict get $terminals $name]
    }
    lappend slots D
    return [dict create kind mos geometry [nap::mos_unit $cell $type $w $l 1] type $type \
        rail [expr {$type eq "p" ? "VDD" : "VSS"}] slots $slots]
}

# Make the degeneration resistor and measure its heads
proc nap::ota_resistor {length} {
    set unit [nap::kit_device sky130_fd_pr__res_xhigh_po_0p35 [list l $length guard 0 nx 1]]
    load $unit
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select clear
    box values $bx1 0 $bx2 $by2
    select area metal1
    lassign [select bbox] hx1 hy1 hx2 hy2
    select clear
    return [dict create unit $unit half_length $by2 half_width $bx2 \
        head [expr {($hy1 + $hy2) / 2}] head_half [expr {($hx2 - $hx1) / 2}]]
}

# Measure the width of a row
proc nap::ota_row_width {row} {
    if {[dict get $row kind] eq "res"} {
        return [expr {2 * [dict get $row geometry half_length] + [nap::i 2.0]}]
    }
    set geometry [dict get $row geometry]
    set pitch [nap::ota_pitch $geometry]
    return [expr {[llength [dict get $row slots]] * $pitch}]
}

# Space the units, keeping the pitch even so that every unit centre is on the grid
proc nap::ota_pitch {geometry} {
    set pitch [expr {[dict get $geometry bx2] - [dict get $geometry bx1] + [nap::i 1.5]}]
    return [expr {$pitch + $pitch % 2}]
}

# Stack the tracks of a channel from y, one for each net
proc nap::ota_channel {nets y} {
    set tracks [dict create]
    set k 0
    foreach net $nets {
        set t1 [expr {$y + [nap::i 0.6] + $k * [nap::i 0.8]}]
        dict set tracks $net [list $t1 [expr {$t1 + [nap::i 0.4]}]]
        incr k
    }
    return $tracks
}

# Size a channel of count tracks
proc nap::ota_channel_height {count} {
    return [expr {2 * [nap::i 0.6] + $count * [nap::i 0.8] - [nap::i 0.4]}]
}

# Paint centred vias with their pads
proc nap::ota_via1 {x y} {
    nap::paint_via via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc nap::ota_via2 {x y} {
    nap::paint_via via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# Name the net of the other half, if any
proc nap::ota_partner {net} {
    set pairs {F1 F2 F2 F1 OUTN OUTP OUTP OUTN L1 L2 L2 L1 R1 R2 R2 R1 TC1 TC2 TC2 TC1 INP INN INN INP}
    if {[dict exists $pairs $net]} {
        return [dict get $pairs $net]
    }
    return {}
}

# Pack the tracks of a channel from y into lanes and return net -> {y1 y2}
#   A net's track runs from its vias out to its columns. Nets whose tracks
#   don't meet share a lane, and the two halves' nets are taken together, so
#   that they lie side by side where they can.
proc nap::ota_lanes {nets xs columns y} {
    set lanes {}
    set tracks [dict create]
    foreach net $nets {
        if {[dict exists $tracks $net]} continue
        set group [list $net]
        set partner [nap::ota_partner $net]
        if {$partner in $nets} {lappend group $partner}

        # Spans of the group, each padded to keep the tracks apart
        set spans {}
        foreach member $group {
            set ends [dict get $xs $member]
            if {[dict exists $columns $member]} {
                lappend ends {*}[dict get $columns $member]
            }
            lappend spans [expr {[tcl::mathfunc::min {*}$ends] - [nap::i 0.35]}] \
                [expr {[tcl::mathfunc::max {*}$ends] + [nap::i 0.35]}]
        }

        # One lane for the group if its spans are apart, else one each
        lassign $spans a1 b1 a2 b2
        set pieces [expr {[llength $group] == 2 && $a1 < $b2 && $a2 < $b1 ? [list [lrange $spans 0 1] [lrange $spans 2 3]] : [list $spans]}]
        set index 0
        foreach piece $pieces {
            set lane 0
            foreach taken $lanes {
                set free 1
                foreach {lo hi} $piece {
                    foreach {a b} $taken {
                        if {$lo < $b && $a < $hi} {set free 0}
                    }
                }
                if {$free} break
                incr lane
            }
            if {$lane == [llength $lanes]} {lappend lanes {}}
            lset lanes $lane [concat [lindex $lanes $lane] $piece]
            set t1 [expr {$y + [nap::i 0.6] + $lane * [nap::i 0.8]}]
            set members [expr {[llength $pieces] == 1 ? $group : [list [lindex $group $index]]}]
            foreach member $members {
                dict set tracks $member [list $t1 [expr {$t1 + [nap::i 0.4]}]]
            }
            incr index
        }
    }
    return [list [llength $lanes] $tracks]
}

# Draw a row of units from y0 up and return its height and tracks
#   A track is {net y1 y2 xs}, where xs are the centres of its vias.
proc nap::ota_draw_mos {row y0 columns} {
    set geometry [dict get $row geometry]
    dict with geometry {}
    set rail [dict get $row rail]
    set slots {}
    foreach slot [dict get $row slots] {
        if {$slot eq "D"} {set slot [list S $rail G $rail D $rail]}
        lappend slots $slot
    }
    set count [llength $slots]
    set pitch [nap::ota_pitch $geometry]

    # Place the vias: sources, drains and taps under the row, gates over it,
    # with sources and drains mirrored in the right half
    set vias [dict create]
    set ends {}
    if {[dict exists $row full]} {
        set ends [list [expr {-($count - 1) * $pitch / 2}] [expr {($count - 1) * $pitch / 2}]]
    }
    set centres {}
    for {set k 0} {$k < $count} {incr k} {
        set slot [lindex $slots $k]
        set x [expr {int(round(($k - ($count - 1) / 2.0) * $pitch))}]
        set right [expr {2 * $k >= $count}]
        lappend centres $x $right
        foreach strip $strips key [expr {$right ? {D S} : {S D}}] {
            dict lappend vias low [dict get $slot $key] [expr {$x + $strip}]
        }
        dict lappend vias high [dict get $slot G] $x
    }
    set taps {}
    for {set k 0} {$k <= $count} {incr k} {
        set x [expr {int(round(($k - $count / 2.0) * $pitch))}]
        lappend taps $x
        dict lappend vias low $rail $x
    }
    foreach side {low high} {
        set xs [dict create]
        foreach {net x} [dict get $vias $side] {
            dict lappend xs $net $x
        }
        dict for {net places} $xs {
            dict set xs $net [concat $places $ends]
        }
        dict set vias $side $xs
    }

    # Size the channels and place the row between them
    lassign [nap::ota_lanes [dict keys [dict get $vias low]] [dict get $vias low] $columns $y0] below low
    set yu [expr {$y0 + [nap::ota_channel_height $below] - $by1}]
    lassign [nap::ota_lanes [dict keys [dict get $vias high]] [dict get $vias high] $columns [expr {$yu + $by2}]] above high
    set height [expr {$yu + $by2 + [nap::ota_channel_height $above] - $y0}]
    set l [expr {[lindex $strips 1] - [lindex $strips 0] - [nap::i 0.29]}]
    set gate_half [expr {min(100, ($l - 60) / 2)}]

    foreach slot $slots {x right} $centres {
        nap::place $unit $x $yu [expr {$right ? "h" : "0"}]

        # Take sources and drains down to their tracks
        foreach strip $strips key [expr {$right ? {D S} : {S D}}] {
            set cx [expr {$x + $strip}]
            lassign [dict get $low [dict get $slot $key]] t1 t2
            nap::strip_contact $cx $yu 1 $diff_bottom $diff_top
            nap::paint metal1 [expr {$cx - 29}] $t1 [expr {$cx + 29}] [expr {$yu + $diff_bottom}]
            nap::ota_via1 $cx [expr {($t1 + $t2) / 2}]
        }

        # Take the gate up to its track
        set ga [expr {$yu + $gate_y1}]
        set gb [expr {$yu + $gate_y2}]
        lassign [dict get $high [dict get $slot G]] t1 t2
        nap::gate_contact $x $ga $gb $gate_half
        nap::paint metal1 [expr {$x - $gate_half - 30}] $gb [expr {$x + $gate_half + 30}] $t2
        nap::ota_via1 $x [expr {($t1 + $t2) / 2}]
    }

    # Tap the body between the units and at both ends
    set tap [expr {[dict get $row type] eq "p" ? "n" : "p"}]
    lassign [dict get $low $rail] t1 t2
    foreach x $taps {
        nap::tap_strip $tap [expr {$x - 50}] [expr {$yu + $diff_bottom}] [expr {$x + 50}] [expr {$yu + $diff_top}] 1
        nap::strip_contact $x $yu 1 $diff_bottom $diff_top
        nap::paint metal1 [expr {$x - 29}] $t1 [expr {$x + 29}] [expr {$yu + $diff_bottom}]
        nap::ota_via1 $x [expr {($t1 + $t2) / 2}]
    }

    set tracks {}
    foreach {side channel} [list low $low high $high] {
        dict for {net span} $channel {
            lappend tracks [list $net {*}$span [dict get $vias $side $net]]
        }
    }
    return [list $height $tracks]
}

# Draw the degeneration resistors from y0 up, lying along x between two dummies
#   R1 and R2 are mirror images, R1 ending on the left and R2 on the right with
#   VSS at the far ends. Their heads reach the tracks on metal 3, over the
#   dummies' heads, and the dummies have both ends on VSS.
proc nap::ota_draw_res {row y0} {
    set geometry [dict get $row geometry]
    dict with geometry {}
    set pitch [expr {2 * $half_width + [nap::i 3.0]}]
    set low [nap::ota_channel {VSS R1} $y0]
    set yd1 [expr {$y0 + [nap::ota_channel_height 2] + [nap::i 1.0] + $half_width}]
    set ys [list $yd1 [expr {$yd1 + $pitch}] [expr {$yd1 + 2 * $pitch}] [expr {$yd1 + 3 * $pitch}]]
    set high [nap::ota_channel {R2 VSS} [expr {[lindex $ys end] + $half_width + [nap::i 1.0]}]]
    set height [expr {[lindex $ys end] + $half_width + [nap::i 1.0] + [nap::ota_channel_height 2] - $y0}]
    foreach y $ys {
        nap::place $unit 0 $y 90
    }

    # Connect the heads
    set tracks {}
    foreach y $ys channel [list $low $low $high $high] nets {{VSS VSS} {R1 VSS} {VSS R2} {VSS VSS}}             dummy {1 0 0 1} {
        foreach x [list [expr {-$head}] $head] net $nets {
            lassign [dict get $channel $net] t1 t2
            set cy [expr {($t1 + $t2) / 2}]
            if {$dummy} {
                nap::paint metal1 [expr {$x - 29}] [expr {min($t1, $y - $head_half)}] [expr {$x + 29}] [expr {max($t2, $y + $head_half)}]
                nap::ota_via1 $x $cy
            } else {
                nap::ota_via1 $x $y
                nap::ota_via2 $x $y
                nap::paint metal3 [expr {$x - 40}] [expr {min($t1, $y - 48)}] [expr {$x + 40}] [expr {max($t2, $y + 48)}]
                nap::ota_via2 $x $cy
            }
            lappend tracks [list $net $t1 $t2 $x]
        }
    }
    return [list $height $tracks]
}

# Find a port label of a subcell, moved to where the subcell is placed
proc nap::ota_label {cell name dx dy} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Draw the port columns from their spans, VSS down to the outer ring, and the
# outer substrate ring; record each port column and return the port boxes
proc nap::ota_columns {cell spans columns ring outer_x1 outer_x2 outer_y2} {
    dict set spans VSS [concat [dict get $spans VSS] [expr {$ring / 2 - 48}]]
    set port_boxes [dict create]
    dict for {net ys} $spans {
        set ys [lsort -integer $ys]
        if {[lindex $ys end] - [lindex $ys 0] < [nap::i 1.0]} {
            lappend ys [expr {[lindex $ys 0] + [nap::i 1.0]}]
        }
        foreach cx [dict get $columns $net] {
            nap::paint metal3 [expr {$cx - 40}] [lindex $ys 0] [expr {$cx + 40}] [lindex $ys end]
        }
        set cx [lindex [dict get $columns $net] 0]
        dict set port_boxes $net [list [expr {$cx - 40}] [expr {[lindex $ys end] - 80}] [expr {$cx + 40}] [lindex $ys end]]
        set nap::columns($cell,$net) [list $cx [lindex $ys 0] [lindex $ys end]]
    }
    foreach cx [dict get $columns VSS] {
        nap::ota_via2 $cx [expr {$ring / 2}]
        nap::ota_via1 $cx [expr {$ring / 2}]
    }

    nap::tap_ring p $outer_x1 0 $outer_x2 $outer_y2 $ring 1
    return $port_boxes
}

# Draw the amplifier from its parameters
proc nap::ota {cell params} {
    set params [nap::ota_params $cell $params]
    dict with params {}
    set centroid [expr {$pair eq "centroid"}]

    # Name the terminals of each group
    set sink_source [expr {$degeneration_l != 0 ? {R1 R2} : {VSS VSS}}]
    set groups [dict create \
        cmtail {A {S VSS G NG D TC2} B {S VSS G NG D TC1}} \
        cmpair {M1 {S TC1 G OUTP D VDD} M2 {S TC1 G VCM D IL} M3 {S TC2 G OUTN D VDD} M4 {S TC2 G VCM D IL}} \
        sink [list A [list S [lindex $sink_source 0] G BN D F1] B [list S [lindex $sink_source 1] G BN D F2]] \
        ncascode {A {S F1 G CN D OUTN} B {S F2 G CN D OUTP}} \
        triode {O1 {S VDD G OUTN D SL} O2 {S VDD G OUTP D SL} I {S VDD G VCM D SR}} \
        load {O1 {S SL G IL D L1} O2 {S SL G IL D L2} I {S SR G IL D L3}} \
        pcascode {O1 {S L1 G CP D OUTN} O2 {S L2 G CP D OUTP} I {S L3 G CP D IL}} \
        clamp {A {S R1 G VDD D VDD} B {S R2 G VDD D VDD}} \
        tail {T {S VDD G PG D TX}} \
        cascode {T {S TX G BT D S}} \
        pair {A {S S G INP D F1} B {S S G INN D F2}}]

    # Put the replica units between the two halves
    set replica [nap::mirror_pattern $replica_units 2]
    set replica [lreplace $replica 0 0 O1]
    set replica [lreplace $replica end end O2]

    # List the NMOS rows from the bottom
    set nrows {}
    set cmtail_rows [expr {$cmtail_units % 2 ? [nap::ota_split $cmtail_units] : [nap::pair_pattern $cmtail_units]}]
    foreach pattern $cmtail_rows {
        lappend nrows [nap::ota_row $cell n $cmtail_w $cmtail_l $pattern [dict get $groups cmtail]]
    }
    lappend nrows [nap::ota_row $cell n $cmpair_w $cmpair_l {M3 M4 M2 M1} [dict get $groups cmpair]]
    if {$degeneration_l != 0} {
        lappend nrows [dict create kind res geometry [nap::ota_resistor $degeneration_l]]
    }
    set sink_rows [expr {$sink_units % 2 ? [nap::ota_split $sink_units] : [nap::pair_pattern $sink_units]}]
    foreach pattern $sink_rows {
        lappend nrows [nap::ota_row $cell n $sink_w $sink_l $pattern [dict get $groups sink]]
    }
    lappend nrows [nap::ota_row $cell n $ncascode_w $ncascode_l {A B} [dict get $groups ncascode]]

    # List the PMOS rows from the bottom
    set prows {}
    foreach group {triode load pcascode} {
        lappend prows [nap::ota_row $cell p [set ${group}_w] [set ${group}_l] $replica [dict get $groups $group]]
    }
    if {$degeneration_l != 0} {
        lappend prows [nap::ota_row $cell p $clamp_w $clamp_l {A B} [dict get $groups clamp]]
    }
    lappend prows [nap::ota_row $cell p $tail_w $tail_l [lrepeat $tail_units T] [dict get $groups tail]]
    lappend prows [nap::ota_row $cell p $cascode_w $cascode_l [lrepeat $tail_units T] [dict get $groups cascode]]
    if {!$centroid} {
        set pair_rows [expr {$pair_units % 2 ? [nap::ota_split $pair_units] : [nap::pair_pattern $pair_units]}]
        foreach pattern $pair_rows {
            lappend prows [dict merge [nap::ota_row $cell p $pair_w $pair_l $pattern [dict get $groups pair]] {full 1}]
        }
    } else {
        nap::pair nap_pair {}
        load nap_pair
        select top cell
        lassign [box values] qx1 qy1 qx2 qy2
    }

    # Size the blocks and place the columns
    set width 0
    foreach row [concat $nrows $prows] {
        set width [expr {max($width, [nap::ota_row_width $row])}]
    }
    set ring [nap::i 0.6]
    set half [expr {$width / 2 + [nap::i 1.5] + $ring}]
    set reach $half
    if {$centroid} {
        set reach [expr {max($half, ($qx2 - $qx1) / 2)}]
    }

    # Give the two halves' nets mirrored columns, and every shared net a column
    # on each side, so that the halves see the same crossings
    set half_nets {F1 F2 OUTN OUTP L1 L2 R1 R2 TC2 TC1}
    set shared_nets {VSS VDD PG BT BN CN CP NG VCM IL SL SR L3 TX S}
    set top_nets {INP INN}
    set columns [dict create]
    set column_pitch [nap::i 1.0]
    set column_clear [expr {$reach + [nap::i 2.0]}]
    foreach {left right} $half_nets k {0 1 2 3 4} {
        set x [expr {$column_clear + $k * $column_pitch}]
        dict set columns $left [list [expr {-$x}]]
        dict set columns $right [list $x]
    }
    set k 5
    foreach net $shared_nets {
        set x [expr {$column_clear + $k * $column_pitch}]
        dict set columns $net [list [expr {-$x}] $x]
        incr k
    }
    set outer_x2 [expr {$column_clear + $k * $column_pitch + [nap::i 1.5]}]
    set outer_x1 [expr {-$outer_x2}]

    nap::new_cell $cell
    set tracks {}

    # Draw the NMOS block in its substrate ring
    set y [expr {$ring + [nap::i 1.5]}]
    set nring_y1 $y
    set y [expr {$y + $ring + [nap::i 1.0]}]
    foreach row $nrows {
        set drawn [expr {[dict get $row kind] eq "res" ? [nap::ota_draw_res $row $y] : [nap::ota_draw_mos $row $y $columns]}]
        lassign $drawn height row_tracks
        foreach track $row_tracks {
            lappend tracks [concat $track n]
        }
        set y [expr {$y + $height}]
    }
    set y [expr {$y + [nap::i 1.0] + $ring}]
    set nring_y2 $y
    nap::tap_ring p [expr {-$half}] $nring_y1 $half $nring_y2 $ring 1

    # Draw the PMOS block in one n-well and its body ring
    set y [expr {$y + [nap::i 3.0]}]
    set pring_y1 $y
    set y [expr {$y + $ring + [nap::i 1.0]}]
    foreach row $prows {
        lassign [nap::ota_draw_mos $row $y $columns] height row_tracks
        foreach track $row_tracks {
            lappend tracks [concat $track p]
        }
        set y [expr {$y + $height}]
    }
    set y [expr {$y + [nap::i 1.0] + $ring}]
    set pring_y2 $y
    nap::paint nwell [expr {-$half}] $pring_y1 $half $pring_y2
    nap::tap_ring n [expr {-$half}] $pring_y1 $half $pring_y2 $ring 1

    # Place the input pair over the PMOS block, with a channel of its own
    set exits {}
    if {$centroid} {
        set pair_x [expr {-($qx1 + $qx2) / 2}]
        set labels [dict create]
        set xs [dict create]
        foreach name {S D1 D2 G1 G2 B} {
            dict set labels $name [nap::ota_label nap_pair $name $pair_x 0]
        }
        foreach {name net} {S S D1 F1 D2 F2} {
            lassign [dict get $labels $name] x1 y1 x2 y2
            dict set xs $net [expr {($x1 + $x2) / 2}]
        }
        lassign [nap::ota_lanes {S F1 F2} $xs $columns [expr {$y + [nap::i 1.5]}]] lanes link
        set pair_y [expr {$y + [nap::i 1.5] + [nap::ota_channel_height $lanes] + [nap::i 1.5] - $qy1}]
        dict for {name box} $labels {
            lassign $box x1 y1 x2 y2
            dict set labels $name [list $x1 [expr {$y1 + $pair_y}] $x2 [expr {$y2 + $pair_y}]]
        }
        load $cell
        nap::place nap_pair $pair_x $pair_y
        set top [expr {$qy2 + $pair_y}]

        # Extend the drains and the tail node down
        foreach {name net} {S S D1 F1 D2 F2} {
            lassign [dict get $labels $name] x1 y1 x2 y2
            lassign [dict get $link $net] t1 t2
            set cx [expr {($x1 + $x2) / 2}]
            nap::paint metal3 [expr {$cx - 40}] $t1 [expr {$cx + 40}] $y2
            nap::ota_via2 $cx [expr {($t1 + $t2) / 2}]
            lappend tracks [list $net $t1 $t2 $cx link]
        }

        # Join the pair's rings to the PMOS ring and the outer ring
        # The body straps are on metal 3, because the tail node's track crosses them.
        lassign [dict get $labels B] x1 y1 x2 y2
        foreach x [list [nap::i -4.0] 0 [nap::i 4.0]] {
            foreach cy [list [expr {$pring_y2 - $ring / 2}] [expr {$y1 + $ring / 2}]] {
                nap::ota_via1 $x $cy
                nap::ota_via2 $x $cy
            }
            nap::paint metal3 [expr {$x - 48}] [expr {$pring_y2 - $ring / 2}] [expr {$x + 48}] [expr {$y1 + $ring / 2}]
        }
        set outer_y2 [expr {$top + [nap::i 1.5] + $ring}]
        foreach x [list [nap::i -4.0] 0 [nap::i 4.0]] {
            nap::paint metal1 [expr {$x - 100}] [expr {$top - $ring}] [expr {$x + 100}] $outer_y2
        }

        # Extend the inputs up through the top edge
        foreach {name net} {G1 INP G2 INN} {
            lassign [dict get $labels $name] x1 y1 x2 y2
            set cx [expr {($x1 + $x2) / 2}]
            nap::paint metal3 [expr {$cx - 40}] $y1 [expr {$cx + 40}] $outer_y2
            lappend exits $net [expr {$cx - 40}] [expr {$outer_y2 - 80}] [expr {$cx + 40}] $outer_y2
        }
    } else {
        set outer_y2 [expr {$y + [nap::i 1.5] + $ring}]
    }

    # Run the tracks out to their columns and tie the rails to their rings
    # The input exits all start at the lowest input track, so that they are alike.
    set exit_y {}
    foreach track $tracks {
        if {[lindex $track 0] in $top_nets} {lappend exit_y [lindex $track 1]}
    }
    set exit_y [lindex [lsort -integer $exit_y] 0]
    set spans [dict create]
    foreach track $tracks {
        lassign $track net t1 t2 xs block
        set xs [lsort -integer $xs]
        set x1 [expr {[lindex $xs 0] - 46}]
        set x2 [expr {[lindex $xs end] + 46}]
        set cy [expr {($t1 + $t2) / 2}]
        if {[dict exists $columns $net]} {
            foreach cx [dict get $columns $net] {
                set x1 [expr {min($x1, $cx - 48)}]
                set x2 [expr {max($x2, $cx + 48)}]
                nap::ota_via2 $cx $cy
            }
            dict lappend spans $net $t1 $t2
        }
        nap::paint metal2 $x1 $t1 $x2 $t2
        if {($net eq "VDD" && $block eq "p") || ($net eq "VSS" && $block eq "n")} {
            nap::ota_via1 [expr {-$half + $ring / 2}] $cy
        }
        if {$net in $top_nets} {
            set side [expr {$net eq "INP" ? -1 : 1}]
            set ex [expr {$side * [nap::i 3.0]}]
            nap::ota_via2 $ex $cy
            nap::paint metal3 [expr {$ex - 40}] $exit_y [expr {$ex + 40}] $outer_y2
            lappend exits $net [expr {$ex - 40}] [expr {$outer_y2 - 80}] [expr {$ex + 40}] $outer_y2
        }
    }

    # Draw the columns and surround the amplifier with a substrate ring
    set port_boxes [nap::ota_columns $cell $spans $columns $ring $outer_x1 $outer_x2 $outer_y2]

    # Label the ports
    foreach {net x1 y1 x2 y2} $exits {
        dict set port_boxes $net [list $x1 $y1 $x2 $y2]
    }
    set index 1
    foreach net {INP INN OUTP OUTN VCM PG BT BN CN CP NG VDD VSS} {
        nap::port $net metal3 {*}[dict get $port_boxes $net] $index
        incr index
    }
    select top cell
    return $cell
}

# A1: common-centroid pair, degenerated sinks
proc nap::ota1 {cell params} {
    return [nap::ota $cell [dict merge {
        pair centroid tail_w 8 tail_l 8 tail_units 14 cascode_w 4 cascode_l 4
        sink_w 1 sink_l 8 sink_units 9 degeneration_l 88.89 clamp_w 0.42 clamp_l 1
        ncascode_w 2 ncascode_l 4 pcascode_w 2 pcascode_l 4 load_w 2 load_l 8
        triode_w 1 triode_l 10 replica_units 1 cmpair_w 4 cmpair_l 4
        cmtail_w 8 cmtail_l 16 cmtail_units 2} $params]]
}

# A2: plain pair, plain sinks
proc nap::ota2 {cell params} {
    return [nap::ota $cell [dict merge {
        pair plain tail_w 8 tail_l 8 tail_units 2 cascode_w 4 cascode_l 4
        pair_w 6.25 pair_l 4 pair_units 2
        sink_w 1 sink_l 16 sink_units 3
        ncascode_w 2 ncascode_l 4 pcascode_w 2 pcascode_l 4 load_w 2 load_l 8
        triode_w 1 triode_l 20 replica_units 2 cmpair_w 4 cmpair_l 4
        cmtail_w 8 cmtail_l 16 cmtail_units 1} $params]]
}
