#!/usr/bin/env tclsh
# Schematics of nap_mirror and nap_mirror_n

# Write one cascode mirror: input stacks each with their own middle node,
# output stacks sharing one
proc write_mirror {path cell model ports in out w l} {
    set file [open $path w]
    puts $file "* $cell, typed out by netlist/mirror.tcl (do not edit)"
    puts $file "* Cascode mirror, $in input and $out output units of $w/$l um, bodies on S."
    puts $file "* The dummy units have every terminal on S and are not listed."
    puts $file ".subckt $cell $ports"
    for {set k 1} {$k <= $in} {incr k} {
        puts $file "XM1_$k X1_$k IN S S $model w=$w l=$l"
        puts $file "XM3_$k IN BIAS X1_$k S $model w=$w l=$l"
    }
    for {set k 1} {$k <= $out} {incr k} {
        puts $file "XM2_$k X2 IN S S $model w=$w l=$l"
        puts $file "XM4_$k OUT BIAS X2 S $model w=$w l=$l"
    }
    puts $file ".ends $cell"
    close $file
}

set folder [lindex $argv 0]
write_mirror [file join $folder nap_mirror.spice] nap_mirror sky130_fd_pr__pfet_g5v0d10v5 "IN OUT BIAS S VSS" 1 12 4 4
write_mirror [file join $folder nap_mirror_n.spice] nap_mirror_n sky130_fd_pr__nfet_g5v0d10v5 "IN OUT BIAS S" 2 2 4 4
