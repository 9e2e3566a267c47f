#!/usr/bin/env tclsh
# Schematics of nap_pseudores and nap_prbias

set pfet sky130_fd_pr__pfet_g5v0d10v5
set nfet sky130_fd_pr__nfet_g5v0d10v5

# One unit for every PMOS of the element's loop, so that its ratios are counts
set unit "w=0.42 l=1.2"
set element_unit "$unit ad=0.1218 as=0.1218 pd=1.42 ps=1.42"

# Longer units for the bias mirrors, whose outputs sit at other drain voltages
# than their diodes
set punit "w=0.42 l=8"
set nunit "w=0.42 l=16"

# Units in each diode of the element's level shift
set stack 32

# Write the two elements, each with its level shift and its bias devices
proc write_pseudores {path} {
    global pfet nfet unit element_unit punit nunit stack
    set out [open $path w]
    puts $out "* nap_pseudores, typed out by netlist/pseudores.tcl (do not edit)"
    puts $out "* Two pseudo-resistors, each two units in series with their gates $stack-unit diodes"
    puts $out "* below the middle node, so that each unit conducts 1/${stack}^2 of the level"
    puts $out "* shift's current at zero bias. Each unit's n-well is on its outer terminal."
    puts $out ".subckt nap_pseudores AP BP AN BN RP RN VDD VSS"
    foreach side {P N} {
        puts $out "X${side}A M$side G$side A$side A$side $pfet $element_unit"
        puts $out "X${side}B M$side G$side B$side B$side $pfet $element_unit"
        puts $out "X${side}F VSS M$side S$side S$side $pfet $unit"
        for {set k 1} {$k <= $stack} {incr k} {
            puts $out "X${side}D1_$k D$side D$side S$side S$side $pfet $unit"
        }
        for {set k 1} {$k <= $stack} {incr k} {
            puts $out "X${side}D2_$k G$side G$side D$side D$side $pfet $unit"
        }
        for {set k 1} {$k <= 3} {incr k} {
            puts $out "X${side}I_$k S$side RP VDD VDD $pfet $punit"
        }
        puts $out "X${side}K G$side RN VSS VSS $nfet $nunit"
    }
    puts $out ".ends nap_pseudores"
    close $out
}

# Write the bias chain that divides the 100 nA reference down to 10 pA a unit
proc write_prbias {path} {
    global pfet nfet punit nunit
    set chain {
        RA pfet 25 RB 1
        RB nfet 20 RP 1
        RP pfet 20 RN 4
        RN nfet 4 {} 0
    }
    set out [open $path w]
    puts $out "* nap_prbias, typed out by netlist/pseudores.tcl (do not edit)"
    puts $out "* The NMOS reference's 100 nA feeds a diode of 25 PMOS units, and each stage"
    puts $out "* copies one unit into the next diode, down to 10 pA a unit on RP and RN."
    puts $out ".subckt nap_prbias NG IBIAS RP RN VDD VSS"
    puts $out "XQ NQ NG VSS VSS $nfet w=8 l=16"
    puts $out "XQC RA IBIAS NQ VSS $nfet w=4 l=4"
    foreach {node type count next outputs} $chain {
        set model [set $type]
        set size [expr {$type eq "pfet" ? $punit : $nunit}]
        set rail [expr {$type eq "pfet" ? "VDD" : "VSS"}]
        for {set k 1} {$k <= $count} {incr k} {
            puts $out "X${node}_$k $node $node $rail $rail $model $size"
        }
        for {set k 1} {$k <= $outputs} {incr k} {
            puts $out "X${node}O_$k $next $node $rail $rail $model $size"
        }
    }
    puts $out ".ends nap_prbias"
    close $out
}

set folder [lindex $argv 0]
write_pseudores [file join $folder nap_pseudores.spice]
write_prbias [file join $folder nap_prbias.spice]
