#!/usr/bin/env tclsh
# Device lists for the symmetry check

# Grid of 5 by 5 slots at a pitch of 100, dummies on VSS in the free slots
proc write_case {name groups} {
    set out [open $name w]
    puts $out "# typed out by symmetry_cases.tcl"
    puts $out "tech sky130A"
    puts $out "scale 1000 1 500000"
    set used {}
    foreach {top bottom points} $groups {
        foreach {x y} $points {
            puts $out "device csubckt sky130_fd_pr__cap_mim_m3_1 $x $y [expr {$x + 1}] [expr {$y + 1}] w=970 l=970 \"None\" \"$top\" 3560 0 \"$bottom\" 0"
            lappend used [expr {round($x / 100.0) * 100}],[expr {round($y / 100.0) * 100}]
        }
    }
    for {set x 0} {$x < 500} {incr x 100} {
        for {set y 0} {$y < 500} {incr y 100} {
            if {"$x,$y" ni $used} {
                puts $out "device csubckt sky130_fd_pr__cap_mim_m3_1 $x $y [expr {$x + 1}] [expr {$y + 1}] w=970 l=970 \"None\" \"VSS\" 3560 0 \"VSS\" 0"
            }
        }
    }
    close $out
}

# One unit of each pair moved off the grid: 18 gives 0.09 pitch, 22 gives 0.11
set a_in  {TA BA {100 200 318 200}}
set a_out {TA BA {100 200 322 200}}
set b_in  {TB BB {200 100 200 318}}
set b_out {TB BB {200 100 200 322}}
write_case symmetry_a_in_b_out.ext [concat $a_in $b_out]
write_case symmetry_a_out_b_in.ext [concat $a_out $b_in]
write_case symmetry_both_in.ext [concat $a_in $b_in]

# Pairs of fingers on gate G, source S and drains D1 and D2, one dummy on B
proc write_pair {name groups} {
    set out [open $name w]
    puts $out "# typed out by symmetry_cases.tcl"
    puts $out "tech sky130A"
    puts $out "scale 1000 1 500000"
    foreach {drain points} $groups {
        foreach {x y} $points {
            puts $out "device msubckt sky130_fd_pr__pfet_g5v0d10v5 $x $y [expr {$x + 1}] [expr {$y + 1}] l=800 w=1250 \"B\" \"G\" 1600 0 \"$drain\" 1250 0 \"S\" 1250 0"
        }
    }
    puts $out "device msubckt sky130_fd_pr__pfet_g5v0d10v5 300 0 301 1 l=800 w=1250 \"B\" \"B\" 1600 0 \"B\" 0 0 \"B\" 2500 0"
    close $out
}

# D2 centroid one grid step (5 nm) from D1, then one and a half
write_pair symmetry_pair_in.ext {D1 {0 0 200 0} D2 {100 0 102 0}}
write_pair symmetry_pair_out.ext {D1 {0 0 200 0} D2 {100 0 103 0}}
write_pair symmetry_pair_out_swapped.ext {D2 {0 0 200 0} D1 {100 0 103 0}}
write_pair symmetry_pair_count.ext {D1 {0 0 200 0 100 0} D2 {50 0 150 0}}
write_pair symmetry_pair_three.ext {D1 {0 0} D2 {100 0} D3 {200 0}}
