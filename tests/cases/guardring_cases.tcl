# Guard ring test layouts

# Set the ring boxes and width in internal units
#   The inner ring opens 680 by 2040 units (3.4 by 10.2 um), so that 55 % and
#   45 % of each side come to a whole number of contact cuts.
set inner_ring {-440 -1120 440 1120}
set outer_ring {-900 -1600 900 1600}
set width 100

# Set the rings of the cases with tap strips in a well of their own
#   The ring's own well stays 1.32 um from the strips' well.
set own_ring {-840 -1080 840 1080}
set own_outer {-1080 -1320 1080 1320}

# Erase the given layers over a box
proc erase_box {layers x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    foreach layer $layers {
        uplevel #0 [list erase $layer]
    }
}

# Label the metal of a ring on its left side
proc label_ring {name box} {
    lassign $box x1 y1 x2 y2
    box values $x1 -20 [expr {$x1 + $::width}] 20
    uplevel #0 [list label $name c metal1]
}

# Label the metal of a ring on its right side
proc label_right {name box} {
    lassign $box x1 y1 x2 y2
    box values [expr {$x2 - $::width}] -20 $x2 20
    uplevel #0 [list label $name c metal1]
}

# Draw a contacted n-tap bar in a well that stops 0.1 um short of its ends
#   The contacts read back from GDS only inside a well, and a well that reached
#   the bar's ends would join the pieces of a split ring.
proc tap_bar {x1 y1 x2 y2} {
    set inset [expr {($::width - 34) / 2}]
    if {$x2 - $x1 > $y2 - $y1} {
        nap::paint nwell [expr {$x1 + 20}] $y1 [expr {$x2 - 20}] $y2
    } else {
        nap::paint nwell $x1 [expr {$y1 + 20}] $x2 [expr {$y2 - 20}]
    }
    nap::paint mvnsd $x1 $y1 $x2 $y2
    nap::paint mvnsc [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    nap::paint locali $x1 $y1 $x2 $y2
    nap::paint mcon [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    nap::paint metal1 $x1 $y1 $x2 $y2
}

# Draw the inner ring as two L-shaped pieces that touch only at two corners
#   Taps that meet at a corner close the ring to the flood but are not one net,
#   so each piece keeps its own label. The left and top sides form the first piece.
proc split_ring {first second} {
    lassign $::inner_ring x1 y1 x2 y2
    set w $::width
    tap_bar $x1 [expr {$y1 + $w}] [expr {$x1 + $w}] $y2
    tap_bar $x1 [expr {$y2 - $w}] [expr {$x2 - $w}] $y2
    tap_bar [expr {$x1 + $w}] $y1 $x2 [expr {$y1 + $w}]
    tap_bar [expr {$x2 - $w}] $y1 $x2 [expr {$y2 - $w}]
    label_ring $first $::inner_ring
    label_right $second $::inner_ring
}

# Draw tap strips on B beside the device in a well of their own
#   The strips run 2.9 um above and below the centre, so the flood passes them
#   to reach the ring.
proc body_strips {} {
    nap::paint nwell -410 -650 410 650
    foreach x {-290 290} {
        nap::paint mvnsd [expr {$x - 50}] -580 [expr {$x + 50}] 580
        nap::paint mvnsc [expr {$x - 17}] -540 [expr {$x + 17}] 540
        nap::paint locali [expr {$x - 50}] -580 [expr {$x + 50}] 580
    }
    box values -340 -20 -240 20
    uplevel #0 [list label B c locali]
}

# Replace the contact of one side by bare tap, keeping a centred run
#   A length of 0 leaves the side without contact.
proc trim_contact {side length} {
    lassign $::inner_ring x1 y1 x2 y2
    set inset [expr {($::width - 34) / 2}]
    switch $side {
        left   {set strip [list [expr {$x1 + $inset}] $y1 [expr {$x1 + $inset + 34}] $y2]}
        right  {set strip [list [expr {$x2 - $inset - 34}] $y1 [expr {$x2 - $inset}] $y2]}
        bottom {set strip [list $x1 [expr {$y1 + $inset}] $x2 [expr {$y1 + $inset + 34}]]}
        top    {set strip [list $x1 [expr {$y2 - $inset - 34}] $x2 [expr {$y2 - $inset}]]}
    }
    lassign $strip a b c d
    erase_box mvnsc $a $b $c $d
    nap::paint mvnsd $a $b $c $d
    if {$length == 0} return

    # Put the run back in the middle of the side
    if {$side in {left right}} {
        set b [expr {-$length / 2}]
        set d [expr {$b + $length}]
    } else {
        set a [expr {-$length / 2}]
        set c [expr {$a + $length}]
    }
    nap::paint mvnsc $a $b $c $d
}

# Size a run of contact for a share of a side, as a whole number of cuts
#   Cuts are 34 units with 34 units between them, so n cuts take (2n - 1) * 34.
proc contact_run {share side_length} {
    set cuts [expr {round(($share * $side_length / 34.0 + 1) / 2)}]
    return [expr {(2 * $cuts - 1) * 34}]
}

if {[catch {
    source $::env(CASE_ROOT)/layout/common.tcl
    set case $::env(CASE_NAME)
    puts "guardring case $case"

    # Place the device, with no guard ring of its own
    set device [nap::kit_device sky130_fd_pr__pfet_g5v0d10v5 {w 5 l 1 guard 0}]
    nap::new_cell $case
    if {$case ne "no_device"} {
        nap::place $device 0 0
    }

    # Draw the rings of each case
    #   The n-well fills the inner ring out to the ring's own well edge (0.33 um past the tap).
    lassign $inner_ring x1 y1 x2 y2
    set grow [nap::i 0.33]
    set well [list [expr {$x1 - $grow}] [expr {$y1 - $grow}] [expr {$x2 + $grow}] [expr {$y2 + $grow}]]
    switch $case {
        good - no_device - wrong_net - gap - three_sides - contacts_55 - contacts_45 {
            nap::paint nwell {*}$well
            nap::tap_ring n {*}$inner_ring $width 1
            nap::tap_ring p {*}$outer_ring $width 1
            label_ring [expr {$case eq "wrong_net" ? "VDD" : "B"}] $inner_ring
            label_ring VSS $outer_ring
        }
        no_nring {
            nap::paint nwell {*}$well
            nap::tap_ring p {*}$outer_ring $width 1
            label_ring VSS $outer_ring
        }
        no_ring {}
        gap_alone {
            nap::paint nwell {*}$well
            nap::tap_ring n {*}$inner_ring $width 1
            label_ring B $inner_ring
        }
        own_well_vdd - own_well_b {
            body_strips
            nap::tap_ring n {*}$own_ring $width 1
            nap::tap_ring p {*}$own_outer $width 1
            label_ring [expr {$case eq "own_well_vdd" ? "VDD" : "B"}] $own_ring
            label_ring VSS $own_outer
        }
        split_b_vdd - split_vdd_b - split_b_b {
            split_ring {*}[dict get {split_b_vdd {B VDD} split_vdd_b {VDD B} split_b_b {B B}} $case]
            nap::tap_ring p {*}$outer_ring $width 1
            label_ring VSS $outer_ring
        }
        p_inside {
            nap::tap_ring p {*}$inner_ring $width 1
            nap::tap_ring n {*}$outer_ring $width 1
            label_ring VSS $inner_ring
            label_ring B $outer_ring
        }
        default {
            error "unknown case '$case'"
        }
    }

    # Break or thin the n ring
    switch $case {
        gap - gap_alone {
            erase_box {mvnsc mvnsd locali viali metal1} [expr {$x2 - $width}] -50 $x2 50
        }
        three_sides {
            trim_contact right 0
        }
        contacts_55 - contacts_45 {
            set share [expr {$case eq "contacts_55" ? 0.55 : 0.45}]
            set across [expr {$x2 - $x1 - 2 * $width}]
            set along [expr {$y2 - $y1 - 2 * $width}]
            foreach side {left right} {trim_contact $side [contact_run $share $along]}
            foreach side {bottom top} {trim_contact $side [contact_run $share $across]}
        }
    }

    select top cell
    gds write $case.gds
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
