# Bias networks

source [file join [file dirname [info script]] ota.tcl]

# Describe a row of unit devices, with its body on a net of its own if given
proc nap::bias_row {cell type w l pattern terminals {rail {}}} {
    set row [nap::ota_row $cell $type $w $l $pattern $terminals]
    if {$rail ne {}} {
        dict set row rail $rail
    }
    return $row
}

# Check unit sizes given as name_w and name_l
proc nap::bias_sizes {cell params groups} {
    foreach group $groups {
        nap::require_number $cell ${group}_w [dict get $params ${group}_w] 0.42 50.0
        nap::require_number $cell ${group}_l [dict get $params ${group}_l] 0.5 20.0
        foreach key [list ${group}_w ${group}_l] {
            nap::require_grid $cell $key [dict get $params $key]
        }
    }
}

# Make a long resistor as one folded device and measure its heads
#   The kit's folded resistor has bare poly contacts for heads, so they are
#   strapped here. An odd fold count puts the heads at opposite ends, where
#   they are point images of each other and either rotation places them alike.
proc nap::bias_resistor {cell length} {
    set folds [expr {int(ceil($length / 100.0))}]
    if {$folds % 2 == 0} {incr folds}

    # Shorten the folds by the length that the bends add
    # Magic extracts each bend as 0.43 um of resistor (401.72 um for five straight
    # 80 um folds), so the folds are cut to the 0.01 um grid nearest the drawn length.
    set segment [expr {round(($length - 0.43 * ($folds - 1)) / $folds / 0.01) * 0.01}]
    set segment [format %.2f $segment]
    set unit [nap::kit_device sky130_fd_pr__res_xhigh_po_0p35 [list l $segment guard 0 nx $folds snake 1]]
    load $unit
    select top cell
    lassign [box values] bx1 by1 bx2 by2
    select clear
    box values $bx1 0 $bx2 $by2
    select area xpolycontact
    lassign [select bbox] hx1 hy1 hx2 hy2
    select clear
    return [dict create unit $unit half_length $by2 half_width $bx2 \
        head [expr {($hy1 + $hy2) / 2}] head_half [expr {($hy2 - $hy1) / 2}] \
        head_x [expr {($hx1 + $hx2) / 2}] head_width [expr {$hx2 - $hx1}]]
}

# Draw a folded resistor lying along x from y0 up, its heads taken down to a channel
proc nap::bias_draw_res {row y0} {
    set geometry [dict get $row geometry]
    dict with geometry {}
    lassign [dict get $row nets] left right
    set low [nap::ota_channel [list $left $right] $y0]
    set y [expr {$y0 + [nap::ota_channel_height 2] + [nap::i 1.0] + $half_width}]
    set height [expr {$y + $half_width + [nap::i 1.0] - $y0}]
    nap::place $unit 0 $y 90

    # Strap each head on local interconnect and metal 1, then drop to its track
    set tracks {}
    foreach x [list [expr {-$head}] $head] cy [list [expr {$y + $head_x}] [expr {$y - $head_x}]] net [list $left $right] {
        nap::paint locali [expr {$x - $head_half}] [expr {$cy - $head_width / 2}] [expr {$x + $head_half}] [expr {$cy + $head_width / 2}]
        foreach dx {-76 0 76} {
            nap::square mcon [expr {$x + $dx}] $cy 34
        }
        nap::paint metal1 [expr {$x - 105}] [expr {$cy - 29}] [expr {$x + 105}] [expr {$cy + 29}]
        lassign [dict get $low $net] t1 t2
        nap::paint metal1 [expr {$x - 29}] $t1 [expr {$x + 29}] [expr {$cy + 29}]
        nap::ota_via1 $x [expr {($t1 + $t2) / 2}]
        lappend tracks [list $net $t1 $t2 $x]
    }
    return [list $height $tracks]
}

# Draw blocks of rows, each in its own tap ring, inside a substrate ring
#   A block is {kind n|p, ring net, rows}. The nets in left and right get a
#   metal 3 column on that side, and ports are labelled at the column tops.
proc nap::bias_build {cell blocks left right ports} {
    set width 0
    foreach block $blocks {
        foreach row [dict get $block rows] {
            set width [expr {max($width, [nap::ota_row_width $row])}]
        }
    }
    set ring [nap::i 0.6]
    set half [expr {$width / 2 + [nap::i 1.5] + $ring}]

    # Place the columns
    set columns [dict create]
    set column_pitch [nap::i 1.0]
    set column_clear [expr {$half + [nap::i 2.0]}]
    foreach nets [list $left $right] sign {-1 1} {
        set k 0
        foreach net $nets {
            dict lappend columns $net [expr {$sign * ($column_clear + $k * $column_pitch)}]
            incr k
        }
    }
    set count [expr {max([llength $left], [llength $right])}]
    set outer_x2 [expr {$column_clear + $count * $column_pitch + [nap::i 1.5]}]
    set outer_x1 [expr {-$outer_x2}]

    nap::new_cell $cell
    set tracks {}

    # Draw each block in its ring
    set y [expr {$ring + [nap::i 1.5]}]
    set previous {}
    foreach block $blocks {
        set kind [dict get $block kind]
        if {$previous ne {}} {
            set y [expr {$y + ($previous eq "p" && $kind eq "p" ? [nap::i 4.0] : [nap::i 3.0])}]
        }
        set y1 $y
        set y [expr {$y + $ring + [nap::i 1.0]}]
        foreach row [dict get $block rows] {
            set drawn [expr {[dict get $row kind] eq "res" ? [nap::bias_draw_res $row $y] : [nap::ota_draw_mos $row $y $columns]}]
            lassign $drawn height row_tracks
            foreach track $row_tracks {
                lappend tracks [concat $track [list [dict get $block net]]]
            }
            set y [expr {$y + $height}]
        }
        set y [expr {$y + [nap::i 1.0] + $ring}]
        if {$kind eq "n"} {
            nap::tap_ring p [expr {-$half}] $y1 $half $y $ring 1
        } else {
            nap::paint nwell [expr {-$half}] $y1 $half $y
            nap::tap_ring n [expr {-$half}] $y1 $half $y $ring 1
        }
        set previous $kind
    }
    set outer_y2 [expr {$y + [nap::i 1.5] + $ring}]

    # Run the tracks out to their columns and tie the bodies to their rings
    set spans [dict create]
    foreach track $tracks {
        lassign $track net t1 t2 xs body
        set xs [lsort -integer $xs]
        set x1 [expr {[lindex $xs 0] - 46}]
        set x2 [expr {[lindex $xs end] + 46}]
        set cy [expr {($t1 + $t2) / 2}]
        foreach cx [dict get $columns $net] {
            set x1 [expr {min($x1, $cx - 48)}]
            set x2 [expr {max($x2, $cx + 48)}]
            nap::ota_via2 $cx $cy
        }
        dict lappend spans $net $t1 $t2
        nap::paint metal2 $x1 $t1 $x2 $t2
        if {$net eq $body} {
            set tie [expr {$x1 < -$half ? -$half + $ring / 2 : $half - $ring / 2}]
            nap::ota_via1 $tie $cy
        }
    }

    # Draw the columns and surround the cell with a substrate ring
    set port_boxes [nap::ota_columns $cell $spans $columns $ring $outer_x1 $outer_x2 $outer_y2]

    # Label the ports
    set index 1
    foreach net $ports {
        nap::port $net metal3 {*}[dict get $port_boxes $net] $index
        incr index
    }
    select top cell
    return $cell
}

# Pseudo-resistor bias: a chain of unit mirrors down to 10 pA a unit
proc nap::prbias {cell params} {
    set defaults {ref_w 8 ref_l 16 cascode_w 4 cascode_l 4 pstage_w 0.42 pstage_l 8 nstage_w 0.42 nstage_l 16}
    nap::require_keys $cell $params [dict keys $defaults]
    set params [dict merge $defaults $params]
    nap::bias_sizes $cell $params {ref cascode pstage nstage}
    dict with params {}

    # Name the terminals of each unit
    set nunits {
        Q {S VSS G NG D NQ} C {S NQ G IBIAS D RA}
        B {S VSS G RB D RB} BO {S VSS G RB D RP} N {S VSS G RN D RN}}
    set punits {
        A {S VDD G RA D RA} AO {S VDD G RA D RB}
        P {S VDD G RP D RP} PO {S VDD G RP D RN}}

    # List the NMOS rows from the bottom, the RB output in the middle of its diode
    set nrows [list \
        [nap::bias_row $cell n $ref_w $ref_l {Q} $nunits] \
        [nap::bias_row $cell n $cascode_w $cascode_l {C} $nunits]]
    foreach pattern {{B B B B B B B} {B B B BO B B B} {B B B B B B B} {N N N N}} {
        lappend nrows [nap::bias_row $cell n $nstage_w $nstage_l $pattern $nunits]
    }

    # List the PMOS rows, RA's output in the middle and RP's four outputs about it
    set prows {}
    foreach pattern {
        {A A A A A A A A A} {A A A A AO A A A A} {A A A A A A A A}
        {P P P P P P P P} {P PO P PO PO P PO P} {P P P P P P P P}} {
        lappend prows [nap::bias_row $cell p $pstage_w $pstage_l $pattern $punits]
    }

    set blocks [list \
        [dict create kind n net VSS rows $nrows] \
        [dict create kind p net VDD rows $prows]]
    return [nap::bias_build $cell $blocks {VSS VDD NG IBIAS NQ RA} {VSS VDD RB RP RN} {NG IBIAS RP RN VDD VSS}]
}

# Front-end bias: reference, cascode gates and the sink gates of A1 and A2
proc nap::bias {cell params} {
    set defaults {resistor_l 400 nref_w 8 nref_l 16 ncascode_w 4 ncascode_l 4 pref_w 8 pref_l 8
        pcascode_w 4 pcascode_l 4 sink_cascode_w 2 sink_cascode_l 4 sink1_w 1 sink1_l 8 sink2_w 1 sink2_l 16
        ndiode_w 0.42 ndiode_l 20 pdiode_w 1 pdiode_l 20 clamp_w 0.42 clamp_l 1}
    nap::require_keys $cell $params [dict keys $defaults]
    set params [dict merge $defaults $params]
    nap::bias_sizes $cell $params {nref ncascode pref pcascode sink_cascode sink1 sink2 ndiode pdiode clamp}
    dict with params {}
    nap::require_number $cell resistor_l $resistor_l 10.0 500.0
    nap::require_grid $cell resistor_l $resistor_l

    # Name the terminals of each unit
    set nunits {
        O1 {S VSS G NG D NX1} O2 {S VSS G NG D NX2} R1 {S VSS G NG D NG} O4 {S VSS G NG D CP}
        C1 {S NX1 G IBIAS D BT} C2 {S NX2 G IBIAS D PG} R3 {S NG G IBIAS D IBIAS} D2 {S VSS G CNM D CNM}
        C5 {S BNF1 G CN D BN1} S5 {S BNR G BN1 D BNF1} S8 {S VSS G BN2 D BN2} D1 {S CNM G CN D CN}}
    set punits {
        O5 {S VDD G PG D PX5} O3 {S VDD G PG D PX3} R1 {S VDD G PG D PX1} O8 {S VDD G PG D PX8}
        C5 {S PX5 G BT D BN1} C3 {S PX3 G BT D CN} R3 {S PX1 G BT D PG} C8 {S PX8 G BT D BN2}
        P1 {S VDD G CPM D CPM} P2 {S CPM G CP D CP} BT {S VDD G BT D BT} K {S BNR G VDD D VDD}}

    # List the NMOS rows from the bottom, the long resistor first
    #   Every reference unit is drawn whole, because the kit's models depend on
    #   the drawn width and two halves would not copy the amplifiers' units. The
    #   diode and its copy onto PG sit in the middle, the cascode-bias copies
    #   at either side.
    set resistor [dict create kind res geometry [nap::bias_resistor $cell $resistor_l] nets {BNR VSS}]
    set nrows [list $resistor \
        [nap::bias_row $cell n $nref_w $nref_l {O1 R1 O2 O4} $nunits] \
        [nap::bias_row $cell n $ncascode_w $ncascode_l {C1 R3 C2 D2} $nunits] \
        [nap::bias_row $cell n $sink_cascode_w $sink_cascode_l {C5 C5} $nunits] \
        [nap::bias_row $cell n $sink1_w $sink1_l {S5 S5} $nunits] \
        [nap::bias_row $cell n $sink2_w $sink2_l {S8 S8} $nunits] \
        [nap::bias_row $cell n $ndiode_w $ndiode_l {D1} $nunits]]

    # List the PMOS rows from the bottom, the diode in the middle of the A1 sink pair
    set prows [list \
        [nap::bias_row $cell p $pref_w $pref_l {O5 O3 R1 O8 O5} $punits] \
        [nap::bias_row $cell p $pcascode_w $pcascode_l {C5 C3 R3 C8 C5 P1} $punits] \
        [nap::bias_row $cell p $pdiode_w $pdiode_l {BT} $punits] \
        [nap::bias_row $cell p $clamp_w $clamp_l {K} $punits]]

    # Put the upper CP diode in a well of its own on CPM
    set crows [list [nap::bias_row $cell p $pcascode_w $pcascode_l {P2} $punits CPM]]

    set blocks [list \
        [dict create kind n net VSS rows $nrows] \
        [dict create kind p net VDD rows $prows] \
        [dict create kind p net CPM rows $crows]]
    return [nap::bias_build $cell $blocks \
        {VSS VDD IBIAS NG BT PG CN CP BN1 BN2} \
        {VSS VDD NX1 NX2 PX1 PX3 PX5 PX8 CNM CPM BNF1 BNR} \
        {IBIAS BN1 BN2 PG BT CN CP NG VDD VSS}]
}
