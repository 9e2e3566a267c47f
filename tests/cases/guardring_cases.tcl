# Guard ring test layouts

# Set the ring boxes and width in internal units
#   The inner ring opens 680 by 2040 units (3.4 by 10.2 um), so that 55 % and
#   45 % of each side come to a whole number of contact cuts.
set inner_ring {-440 -1120 440 1120}
set outer_ring {-900 -1600 900 1600}
set width 100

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
        gap {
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
