# Front end: the whole block from its cells
#   A1 at the bottom with its inputs facing the capacitor array above it, A2
#   above the array with its inputs facing down, the bias cells under A1. Each
#   pseudo-resistor pair sits in the channel next to the summing nodes that it
#   serves. P and N halves are mirror images about x = 0, where every cell is
#   centred.
#
#   Layers of the top cell's wiring:
#     metal 1  rings only
#     metal 2  driven and bias nets across the channels, and under the shields
#     metal 3  driven and bias nets along the flanks, and VSS shields
#     metal 4  summing nets over a metal 3 VSS shield, and feeds into the cells
#     metal 5  the summing nets' exits from the array, over metal 4 VSS

source [file join [file dirname [info script]] bias.tcl]
source [file join [file dirname [info script]] caparray.tcl]
source [file join [file dirname [info script]] pseudores.tcl]

proc nap::bioamp_defaults {} {
    return {gap 4.0 shield 3.6 trim 36.0}
}

# Check the parameters and return the complete set
proc nap::bioamp_params {cell params} {
    nap::require_keys $cell $params [dict keys [nap::bioamp_defaults]]
    set all [dict merge [nap::bioamp_defaults] $params]
    nap::require_number $cell gap [dict get $all gap] 3.0 20.0
    nap::require_grid $cell gap [dict get $all gap]
    nap::require_number $cell shield [dict get $all shield] 1.6 3.6
    nap::require_grid $cell shield [dict get $all shield]
    nap::require_number $cell trim [dict get $all trim] 0.0 40.0
    nap::require_grid $cell trim [dict get $all trim]
    return $all
}

# Place a cell centred on x = 0 with its lower edge at y, and return its transform
#   A transform is {orient X Y bottom top}: a child point (x, y) lands at
#   (X + x, Y + y) for 0, (X - x, Y - y) for 180, (X - x, Y + y) for h and
#   (X + x, Y - y) for v.
proc nap::bioamp_put {top cell orient y} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set centre [expr {($x1 + $x2) / 2}]
    switch -- $orient {
        0 {set X [expr {-$centre}]; set Y [expr {$y - $y1}]}
        180 {set X $centre; set Y [expr {$y + $y2}]}
        h {set X $centre; set Y [expr {$y - $y1}]}
        v {set X [expr {-$centre}]; set Y [expr {$y + $y2}]}
        default {error "$top: unknown orientation $orient"}
    }
    load $top
    nap::place $cell $X $Y $orient
    return [list $orient $X $Y $y [expr {$y + $y2 - $y1}]]
}

# Map a child point through a transform
proc nap::bioamp_map {t x y} {
    lassign $t orient X Y
    switch -- $orient {
        0 {return [list [expr {$X + $x}] [expr {$Y + $y}]]}
        180 {return [list [expr {$X - $x}] [expr {$Y - $y}]]}
        h {return [list [expr {$X - $x}] [expr {$Y + $y}]]}
        v {return [list [expr {$X + $x}] [expr {$Y - $y}]]}
    }
}

# Centre of a child's label, in the parent
proc nap::bioamp_label {top cell t name} {
    load $cell
    box values 0 0 0 0
    findlabel $name
    lassign [box values] x1 y1 x2 y2
    load $top
    return [nap::bioamp_map $t [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# A port column of a child in the parent: {x y1 y2}, y1 below y2
proc nap::bioamp_column {cell t net} {
    variable columns
    if {![info exists columns($cell,$net)]} {
        error "$cell: no column recorded for $net"
    }
    lassign $columns($cell,$net) x y1 y2
    lassign [nap::bioamp_map $t $x $y1] px py1
    lassign [nap::bioamp_map $t $x $y2] px py2
    return [list $px [expr {min($py1, $py2)}] [expr {max($py1, $py2)}]]
}

# Centred vias with their pads
proc nap::bioamp_via {layer x y} {
    set size [dict get {via1 52 via2 56 via3 64 via4 236} $layer]
    set half [expr {$size / 2}]
    nap::paint_via $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x - $half + $size}] [expr {$y - $half + $size}]
}

# Vias from metal a up to metal b at one point
proc nap::bioamp_stack {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        nap::bioamp_via via$k $x $y
    }
}

# From a metal 3 run at x, along a metal 2 line at height y, up to a terminal of
# a pseudo-resistor pair
proc nap::bioamp_to_pair {top t terminal x y} {
    set w [nap::i 0.5]
    nap::bioamp_via via2 $x $y
    lassign [nap::bioamp_label $top nap_pseudores $t $terminal] ax ay
    nap::bioamp_wire metal2 $x $y $ax $y $w
    nap::bioamp_via via2 $ax $y
    nap::bioamp_wire metal3 $ax $y $ax $ay $w
    nap::bioamp_stack $ax $ay 1 3
}

# Name a net of the top cell, with a label that is no port
proc nap::bioamp_name {name layer x y} {
    box values [expr {$x - 40}] [expr {$y - 40}] [expr {$x + 40}] [expr {$y + 40}]
    uplevel #0 [list label $name c $layer]
}

# A straight wire of width w between two points on one axis, ends covered
proc nap::bioamp_wire {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2}]
    if {$y1 == $y2} {
        nap::paint $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 - $h + $w}]
    } elseif {$x1 == $x2} {
        nap::paint $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 - $h + $w}] [expr {max($y1, $y2) + $h}]
    } else {
        error "wire $layer $x1 $y1 $x2 $y2 is not straight"
    }
}

# A metal 3 run up or down at x from y1 to y2 that passes under each band
# {b1 b2} on metal 2
proc nap::bioamp_riser {x y1 y2 bands} {
    set w [nap::i 0.5]
    set lo [expr {min($y1, $y2)}]
    set hi [expr {max($y1, $y2)}]
    set clear [nap::i 0.7]
    set y $lo
    foreach band [lsort -index 0 -integer $bands] {
        lassign $band b1 b2
        if {$b2 < $lo || $b1 > $hi} continue
        set down [expr {$b1 - $clear}]
        set up [expr {$b2 + $clear}]
        nap::bioamp_wire metal3 $x $y $x $down $w
        nap::bioamp_via via2 $x $down
        nap::bioamp_wire metal2 $x $down $x $up $w
        nap::bioamp_via via2 $x $up
        set y $up
    }
    nap::bioamp_wire metal3 $x $y $x $hi $w
}

# Draw the block
proc nap::bioamp {cell params} {
    set params [nap::bioamp_params $cell $params]
    set gap [nap::i [dict get $params gap]]
    set shield [nap::i [dict get $params shield]]
    set sh [expr {$shield / 2}]

    # Draw the cells in this session, so that their port columns are known
    nap::prbias nap_prbias {}
    nap::bias nap_bias {}
    nap::ota1 nap_ota1 {}
    nap::ota2 nap_ota2 {}
    nap::caparray nap_caparray {}
    nap::pseudores nap_pseudores {}

    # Widths of the wiring
    set w2 [nap::i 0.5]
    set w3 [nap::i 0.5]
    set w4 [nap::i 0.5]
    set ws [nap::i 0.6]
    set pitch [nap::i 1.2]

    # Lanes on each flank, from the widest cell out: the driven lane, the X
    # summing net, the Y summing net, then the bias buses
    set widest 0
    foreach child {nap_prbias nap_bias nap_ota1 nap_ota2 nap_caparray nap_pseudores} {
        load $child
        select top cell
        lassign [box values] x1 y1 x2 y2
        set widest [expr {max($widest, ($x2 - $x1) / 2)}]
    }
    set xd [expr {$widest + [nap::i 2.6]}]
    set xx [expr {$xd + [nap::i 0.5] + $sh + [nap::i 1.2]}]
    set xy [expr {$xx + $shield + [nap::i 0.9]}]
    set bus0 [expr {$xy + $sh + [nap::i 2.2]}]
    set bus_pitch [nap::i 1.5]
    set left_bus {VSS VDD VCM NG PG BT CN CP BN1 BN2 IBIAS}
    set right_bus {RP RN}
    set bus [dict create]
    foreach net $left_bus k [lsearch -all $left_bus *] {
        dict set bus $net [expr {-$bus0 - $k * $bus_pitch}]
    }
    foreach net $right_bus k [lsearch -all $right_bus *] {
        dict set bus $net [expr {$bus0 + $k * $bus_pitch}]
    }
    set ring [nap::i 0.6]
    set outer [expr {$bus0 + ([llength $left_bus] - 1) * $bus_pitch + [nap::i 2.5] + $ring}]

    nap::new_cell $cell

    # Stack the cells
    set y [expr {$ring + $gap}]
    set t_prb [nap::bioamp_put $cell nap_prbias 0 $y]
    set t_bias [nap::bioamp_put $cell nap_bias 0 [expr {[lindex $t_prb 4] + $gap}]]
    set t_a1 [nap::bioamp_put $cell nap_ota1 0 [expr {[lindex $t_bias 4] + $gap}]]
    set a1_top [lindex $t_a1 4]

    # Channel of the X summing nets: metal 2 lines, Req's pair, then the X run
    #   The output line lies next to A1's ring, with VSS between it and the
    #   pseudo-resistor bias: OUTP once ran beside RP and put 2.3 fF on that
    #   high-impedance node, which turned A2's loop on the extraction.
    set xline [dict create]
    foreach net {OUT VSS VDD RN RP} k {0 1 2 3 4} {
        dict set xline $net [expr {$a1_top + [nap::i 2.5] + $k * $pitch}]
    }
    set t_req [nap::bioamp_put $cell nap_pseudores h [expr {$a1_top + [nap::i 9.0]}]]
    set y_xh [expr {[lindex $t_req 4] + [nap::i 4.0]}]

    # The array turned by 180 degrees, its summing tracks facing A1
    set t_cap [nap::bioamp_put $cell nap_caparray 180 [expr {$y_xh + [nap::i 4.0]}]]
    set cap_top [lindex $t_cap 4]

    # Channel of the Y summing nets: metal 2 lines, the pair across C2, then the Y run
    set yline [dict create]
    foreach net {OUT V2 VSS RN RP VDD} k {0 1 2 3 4 5} {
        dict set yline $net [expr {$cap_top + [nap::i 2.5] + $k * $pitch}]
    }
    set t_rc2 [nap::bioamp_put $cell nap_pseudores h [expr {$cap_top + [nap::i 10.5]}]]
    set y_yh [expr {[lindex $t_rc2 4] + [nap::i 4.0]}]

    # A2 upside down, its inputs facing the channel
    set t_a2 [nap::bioamp_put $cell nap_ota2 v [expr {$y_yh + [nap::i 5.0]}]]
    set a2_bottom [lindex $t_a2 3]
    set top_y [expr {[lindex $t_a2 4] + $gap + $ring}]

    # Summing-net exits: the upper tracks of the array's left half, which it
    # turns to the right, carry XP and YP; their mirror images XN and YN.
    # From the array's generator: each track's outer end, its own column and
    # height, and the VSS shield column under the X track.
    set track [nap::i 1.6]
    set via4_half 158
    set space4 [nap::i 0.3]
    set exit [dict create]
    foreach net {XP YP} {
        lassign $nap::summing(nap_caparray,$net) end c1 c2 ty1 ty2
        lassign [nap::bioamp_map $t_cap $end $ty1] px1 py1
        lassign [nap::bioamp_map $t_cap [expr {($c1 + $c2) / 2}] $ty2] pc py2
        dict set exit $net [list $px1 [expr {$pc + $via4_half}] [expr {($py1 + $py2) / 2}]]
    }
    lassign $nap::summing(nap_caparray,shield) s1 s2
    set shield_inner [lindex [nap::bioamp_map $t_cap $s2 0] 0]
    if {$shield_inner - [lindex [dict get $exit XP] 1] < $space4} {
        error "$cell: the array's shield column is too near the XP column"
    }

    # Flank wiring of each side
    foreach side {1 -1} p {P N} {
        set sx [expr {$side * $xx}]
        set sy [expr {$side * $xy}]
        set sd [expr {$side * $xd}]

        # X: metal 5 out of the array, down the flank, across to A1's input
        # and to Req's pair
        lassign [dict get $exit XP] x_end - ex_x
        set x_end [expr {$side * ($x_end - [nap::i 0.2])}]
        nap::paint metal5 [expr {min($x_end, $sx + $side * $via4_half)}] [expr {$ex_x - $track / 2}] \
            [expr {max($x_end, $sx + $side * $via4_half)}] [expr {$ex_x + $track / 2}]
        nap::bioamp_via via4 $sx $ex_x
        nap::bioamp_wire metal4 $sx $ex_x $sx $y_xh $ws

        # Its VSS patch under the metal 5, joined to the array's shield column,
        # and through via 3 to the shield of the flank run
        set column [expr {$side * $shield_inner}]
        set patch_end [expr {$sx - $side * ($via4_half + $space4)}]
        nap::paint metal4 [expr {min($column, $patch_end)}] [expr {$ex_x - $track / 2 - $space4}] \
            [expr {max($column, $patch_end)}] [expr {$ex_x + $track / 2 + $space4}]
        nap::bioamp_via via3 [expr {$patch_end - $side * 52}] $ex_x

        # A1's input and Req's pair
        set a1_in [nap::bioamp_label $cell nap_ota1 $t_a1 [expr {$p eq "P" ? "INN" : "INP"}]]
        set in_x [lindex $a1_in 0]
        set via_y [expr {$a1_top + [nap::i 0.9]}]
        nap::paint metal3 [expr {$in_x - 40}] [expr {$a1_top - 80}] [expr {$in_x + 40}] [expr {$via_y + 52}]
        nap::bioamp_via via3 $in_x $via_y
        set bp [nap::bioamp_label $cell nap_pseudores $t_req B$p]
        lassign $bp bx by
        nap::bioamp_stack $bx $by 1 4
        nap::bioamp_wire metal4 $sx $y_xh $bx $y_xh $ws
        nap::bioamp_wire metal4 $in_x $y_xh $in_x $via_y $ws
        nap::bioamp_wire metal4 $bx $y_xh $bx $by $ws

        # XP's balance: A1's input pair gives its G1 terminal, on XN, about 4 fF
        # more than G2, which turns the input common mode into a differential
        # signal (CMRR 55 dB on the extraction). XP's run is widened to 2 um over
        # its shield for a length trim, beside its tooth to A1.
        if {$p eq "P" && [dict get $params trim] > 0} {
            set t1 [expr {$in_x + $sh + [nap::i 1.0]}]
            set t2 [expr {$t1 + [nap::i [dict get $params trim]]}]
            nap::paint metal4 $t1 [expr {$y_xh - [nap::i 1.0]}] $t2 [expr {$y_xh + [nap::i 1.0]}]
        }

        # X's shield
        nap::paint metal3 [expr {$sx - $sh}] [expr {$y_xh - $sh}] [expr {$sx + $sh}] [expr {$ex_x + [nap::i 1.0]}]
        nap::paint metal3 [expr {min($bx, $sx) - $sh}] [expr {$y_xh - $sh}] [expr {max($bx, $sx) + $sh}] [expr {$y_xh + $sh}]
        nap::paint metal3 [expr {$in_x - $sh}] [expr {$a1_top + [nap::i 1.7]}] [expr {$in_x + $sh}] $y_xh
        nap::paint metal3 [expr {$bx - $sh}] [expr {$by + [nap::i 0.7]}] [expr {$bx + $sh}] $y_xh
        nap::bioamp_via via2 $in_x [dict get $xline VSS]

        # Y: metal 5 out of the array, over X's flank run, up the flank, across
        # to A2's input and to the pair across C2
        lassign [dict get $exit YP] y_end ycol ex_y
        set y_end [expr {$side * ($y_end - [nap::i 0.2])}]
        nap::paint metal5 [expr {min($y_end, $sy + $side * $via4_half)}] [expr {$ex_y - $track / 2}] \
            [expr {max($y_end, $sy + $side * $via4_half)}] [expr {$ex_y + $track / 2}]
        nap::bioamp_via via4 $sy $ex_y
        nap::bioamp_wire metal4 $sy $ex_y $sy $y_yh $ws

        # Its VSS patch, in two pieces either side of X's flank run
        set x_edge [expr {$sx - $side * ($ws / 2 + $space4)}]
        set piece1 [list [expr {$side * ($ycol + $space4 + 10)}] $x_edge]
        set piece2 [list [expr {$sx + $side * ($ws / 2 + $space4)}] [expr {$sy - $side * ($via4_half + $space4)}]]
        foreach piece [list $piece1 $piece2] {
            lassign $piece a b
            nap::paint metal4 [expr {min($a, $b)}] [expr {$ex_y - $track / 2 - $space4}] \
                [expr {max($a, $b)}] [expr {$ex_y + $track / 2 + $space4}]
        }
        nap::bioamp_via via3 [expr {$x_edge - $side * 52}] $ex_y
        nap::bioamp_via via3 [expr {[lindex $piece2 0] + $side * 52}] $ex_y

        # A2's input and the pair across C2
        set a2_in [nap::bioamp_label $cell nap_ota2 $t_a2 [expr {$p eq "P" ? "INN" : "INP"}]]
        set in2_x [lindex $a2_in 0]
        set via2_y [expr {$a2_bottom - [nap::i 0.9]}]
        nap::paint metal3 [expr {$in2_x - 40}] [expr {$via2_y - 52}] [expr {$in2_x + 40}] [expr {$a2_bottom + 80}]
        nap::bioamp_via via3 $in2_x $via2_y
        lassign [nap::bioamp_label $cell nap_pseudores $t_rc2 B$p] cx cy
        nap::bioamp_stack $cx $cy 1 4
        nap::bioamp_wire metal4 $sy $y_yh $in2_x $y_yh $ws
        nap::bioamp_wire metal4 $in2_x $y_yh $in2_x $via2_y $ws
        nap::bioamp_wire metal4 $cx $y_yh $cx $cy $ws

        # Y's shield
        nap::paint metal3 [expr {$sy - $sh}] [expr {$ex_y - [nap::i 1.0]}] [expr {$sy + $sh}] [expr {$y_yh + $sh}]
        nap::paint metal3 [expr {min($in2_x, $sy) - $sh}] [expr {$y_yh - $sh}] [expr {max($in2_x, $sy) + $sh}] [expr {$y_yh + $sh}]
        nap::paint metal3 [expr {$cx - $sh}] [expr {$cy + [nap::i 0.7]}] [expr {$cx + $sh}] $y_yh
        nap::bioamp_via via2 $sy [dict get $yline VSS]

        # Summing-net labels
        nap::bioamp_name X$p metal4 $sx $y_xh
        nap::bioamp_name Y$p metal4 $sy $y_yh

        # OUT: A1's output column out to the driven lane, up the lane (under
        # X's run) to the array's join, and across to Req's pair
        lassign [nap::bioamp_column nap_ota1 $t_a1 OUT$p] ox oy1 oy2
        nap::bioamp_via via3 $ox $oy2
        nap::bioamp_wire metal4 $ox $oy2 $sd $oy2 $w4
        nap::bioamp_via via3 $sd $oy2
        set join_y [nap::bioamp_join $cell $t_cap OUT$p]
        set stub_x [expr {$side * [nap::i 85.0]}]
        nap::bioamp_via via2 $stub_x $join_y
        nap::bioamp_wire metal3 $stub_x $join_y $stub_x [dict get $yline OUT] $w3
        nap::bioamp_via via2 $stub_x [dict get $yline OUT]
        nap::bioamp_wire metal2 $stub_x [dict get $yline OUT] $sd [dict get $yline OUT] $w2
        nap::bioamp_via via2 $sd [dict get $yline OUT]
        nap::bioamp_riser $sd $oy2 [dict get $yline OUT] [list [list [expr {$y_xh - $sh}] [expr {$y_xh + $sh}]]]
        nap::bioamp_to_pair $cell $t_req A$p $sd [dict get $xline OUT]
        box values [expr {$sd - 40}] [expr {$oy2 + 200}] [expr {$sd + 40}] [expr {$oy2 + 280}]
        set out_box($p) [box values]

        # V2: A2's output column down over A2, under Y's run to the array's
        # join, and across to the pair across C2
        lassign [nap::bioamp_column nap_ota2 $t_a2 OUT$p] vx vy1 vy2
        nap::bioamp_via via3 $vx $vy1
        set v_via [expr {$a2_bottom - [nap::i 0.9]}]
        nap::bioamp_wire metal4 $vx $vy1 $vx $v_via $w4
        nap::bioamp_via via3 $vx $v_via
        set vjoin [nap::bioamp_join $cell $t_cap V2$p]
        nap::bioamp_via via2 $vx $vjoin
        nap::bioamp_riser $vx $vjoin $v_via [list [list [expr {$y_yh - $sh}] [expr {$y_yh + $sh}]]]
        nap::bioamp_to_pair $cell $t_rc2 A$p $vx [dict get $yline V2]
        nap::bioamp_name V2$p metal3 $vx [expr {$cap_top + 240}]

        # The block's inputs: INP drives the array's INN terminal and INN its INP
        set pin [expr {$p eq "P" ? "INN" : "INP"}]
        set array_net [expr {$p eq "P" ? "INP" : "INN"}]
        set pin_x [expr {$side * [nap::i 88.0]}]
        set pjoin [nap::bioamp_join $cell $t_cap $array_net]
        nap::bioamp_via via2 $pin_x $pjoin
        nap::bioamp_wire metal3 $pin_x $pjoin $pin_x [expr {$cap_top + [nap::i 1.2]}] $w3
        set pin_box($pin) [list [expr {$pin_x - 40}] [expr {$cap_top + 100}] [expr {$pin_x + 40}] [expr {$cap_top + 180}]]
    }

    # The pseudo-resistor pairs' bias, supply and ring, from the metal 2 lines
    foreach t [list $t_req $t_rc2] lines [list $xline $yline] {
        lassign [nap::bioamp_label $cell nap_pseudores $t RN] rnx rny
        nap::bioamp_stack $rnx $rny 1 3
        nap::bioamp_via via2 $rnx [dict get $lines RN]
        nap::bioamp_wire metal3 $rnx [dict get $lines RN] $rnx $rny $w3
        foreach net {RP VDD} dx [list [nap::i -3.0] [nap::i 3.0]] {
            lassign [nap::bioamp_label $cell nap_pseudores $t $net] nx ny
            nap::bioamp_via via1 $nx $ny
            nap::bioamp_wire metal2 $nx $ny [expr {$nx + $dx}] $ny [nap::i 0.46]
            nap::bioamp_via via2 [expr {$nx + $dx}] $ny
            nap::bioamp_wire metal3 [expr {$nx + $dx}] $ny [expr {$nx + $dx}] [dict get $lines $net] $w3
            nap::bioamp_via via2 [expr {$nx + $dx}] [dict get $lines $net]
        }
        set ring_y [lindex [nap::bioamp_map $t 0 [nap::i 0.25]] 1]
        set vss_x [nap::i -15.0]
        nap::bioamp_stack $vss_x $ring_y 1 3
        nap::bioamp_wire metal3 $vss_x $ring_y $vss_x [dict get $lines VSS] $w3
        nap::bioamp_via via2 $vss_x [dict get $lines VSS]

        # Lines out to the buses
        set right_end [expr {$lines eq $xline ? $xd + [nap::i 1.5] : $xy}]
        nap::bioamp_wire metal2 [dict get $bus VSS] [dict get $lines VSS] $right_end [dict get $lines VSS] $w2
        nap::bioamp_via via2 [dict get $bus VSS] [dict get $lines VSS]
        nap::bioamp_wire metal2 [dict get $bus VDD] [dict get $lines VDD] [nap::i 3.0] [dict get $lines VDD] $w2
        nap::bioamp_via via2 [dict get $bus VDD] [dict get $lines VDD]
        foreach net {RP RN} {
            set end [expr {$net eq "RP" ? [nap::i -3.0] : $rnx}]
            nap::bioamp_wire metal2 [dict get $bus $net] [dict get $lines $net] $end [dict get $lines $net] $w2
            nap::bioamp_via via2 [dict get $bus $net] [dict get $lines $net]
        }
    }

    # Feeds from each cell's port columns to the buses on metal 4
    #   Vias sit on each column at least a pitch from the others of the cell,
    #   from the column's top end down.
    set feeds {
        nap_prbias {NG IBIAS RP RN VDD VSS}
        nap_bias {IBIAS BN1 BN2 PG BT CN CP NG VDD VSS}
        nap_ota1 {VCM PG BT BN1 CN CP NG VDD VSS}
        nap_ota2 {VCM PG BT BN2 CN CP NG VDD VSS}
    }
    set ts [dict create nap_prbias $t_prb nap_bias $t_bias nap_ota1 $t_a1 nap_ota2 $t_a2]
    set spans [dict create]
    dict for {child nets} $feeds {
        set t [dict get $ts $child]
        set taken {}
        foreach net $nets {
            set port [expr {$net in {BN1 BN2} && $child ne "nap_bias" ? "BN" : $net}]
            lassign [nap::bioamp_column $child $t $port] fx fy1 fy2
            set orient [lindex $t 0]
            set fy [expr {$orient eq "v" ? $fy1 : $fy2}]
            set step [expr {$orient eq "v" ? $pitch : -$pitch}]
            while {1} {
                set free 1
                foreach other $taken {
                    if {abs($other - $fy) < $pitch} {set free 0}
                }
                if {$free} break
                set fy [expr {$fy + $step}]
                if {$fy < $fy1 || $fy > $fy2} {
                    error "$cell: no room for a via on $child's $port column"
                }
            }
            lappend taken $fy
            set bx [dict get $bus $net]
            nap::bioamp_via via3 $fx $fy
            nap::bioamp_wire metal4 $fx $fy $bx $fy $w4
            nap::bioamp_via via3 $bx $fy
            dict lappend spans $net $fy
        }
    }

    # The buses, each from its lowest to its highest tap
    dict lappend spans VSS [dict get $xline VSS] [dict get $yline VSS] [expr {$ring + [nap::i 2.0]}]
    dict lappend spans VDD [dict get $xline VDD] [dict get $yline VDD]
    dict lappend spans RP [dict get $xline RP] [dict get $yline RP]
    dict lappend spans RN [dict get $xline RN] [dict get $yline RN]
    dict lappend spans VCM [expr {$ring + [nap::i 2.0]}]
    dict lappend spans IBIAS [expr {$ring + [nap::i 2.0]}]
    dict for {net ys} $spans {
        set ys [lsort -integer $ys]
        set bx [dict get $bus $net]
        nap::bioamp_wire metal3 $bx [lindex $ys 0] $bx [lindex $ys end] $w3
    }

    # Substrate ring round the block, tied to the VSS bus
    nap::tap_ring p [expr {-$outer}] 0 $outer $top_y $ring 1
    set tie_y [expr {$ring + [nap::i 2.0]}]
    nap::bioamp_wire metal2 [expr {-$outer + $ring / 2}] $tie_y [dict get $bus VSS] $tie_y $w2
    nap::bioamp_via via1 [expr {-$outer + $ring / 2}] $tie_y
    nap::bioamp_via via2 [dict get $bus VSS] $tie_y

    # Ports, in the schematic's order
    set bottom [expr {$ring + [nap::i 2.0]}]
    set index 1
    foreach net {INP INN OUTP OUTN VCM IBIAS VDD VSS} {
        switch -- $net {
            INP - INN {set b $pin_box($net)}
            OUTP {set b $out_box(P)}
            OUTN {set b $out_box(N)}
            default {
                set bx [dict get $bus $net]
                set ys [lsort -integer [dict get $spans $net]]
                set b [list [expr {$bx - 40}] [lindex $ys 0] [expr {$bx + 40}] [expr {[lindex $ys 0] + 80}]]
            }
        }
        nap::port $net metal3 {*}$b $index
        incr index
    }
    select top cell
    return $cell
}

# Height of a driven net's join under the array, from its label, in the parent
proc nap::bioamp_join {top t net} {
    return [lindex [nap::bioamp_label $top nap_caparray $t $net] 1]
}
