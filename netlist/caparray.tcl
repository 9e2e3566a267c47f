#!/usr/bin/env tclsh
# Schematic of nap_caparray

# Units per side, from the front end's capacitor table
set unit_w 4.85
set unit_l 4.85
set capacitors {
    C1 {2 YP OUTP YN OUTN}
    C2 {25 YP V2P YN V2N}
    C3 {32 XP INP XN INN}
    C4 {2 XP V2N XN V2P}
}

# Write one instance for each unit, top plate first
set out [open [lindex $argv 0] w]
puts $out "* nap_caparray, typed out by netlist/caparray.tcl (do not edit)"
puts $out "* Top plates on the summing nets, bottom plates on the driven nets."
puts $out "* The dummy units have both plates on VSS and are not listed."
puts $out ".subckt nap_caparray XP XN YP YN INP INN OUTP OUTN V2P V2N VSS"
dict for {name spec} $capacitors {
    lassign $spec count top_p bottom_p top_n bottom_n
    foreach side {P N} top [list $top_p $top_n] bottom [list $bottom_p $bottom_n] {
        for {set k 1} {$k <= $count} {incr k} {
            puts $out "X${name}${side}_$k $top $bottom sky130_fd_pr__cap_mim_m3_1 w=$unit_w l=$unit_l"
        }
    }
}
puts $out ".ends nap_caparray"
close $out
