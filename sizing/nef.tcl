#!/usr/bin/env tclsh
# Noise efficiency factor

namespace eval nef {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# NEF = Vn * sqrt(2 * Itot / (pi * UT * 4kT * BW)), Vn in Vrms, Itot in A, band edges in Hz
proc nef::nef {vn_rms itot f_low f_high temp_k} {
    variable boltzmann
    variable charge
    foreach {name value} [list vn_rms $vn_rms itot $itot f_low $f_low f_high $f_high temp_k $temp_k] {
        if {![string is double -strict $value]} {
            error "nef: $name '$value' is not a number"
        }
        if {[catch {expr {double($value)}} number] || abs($number) > 1.7976931348623157e308} {
            error "nef: $name '$value' is not a finite number"
        }
    }
    if {$vn_rms <= 0 || $itot <= 0 || $temp_k <= 0} {
        error "nef: noise, current and temperature must be positive"
    }
    if {$f_low < 0 || $f_high <= $f_low} {
        error "nef: the band $f_low to $f_high Hz is empty"
    }
    set thermal [expr {$boltzmann * $temp_k}]
    set ut [expr {$thermal / $charge}]
    set bandwidth [expr {$f_high - $f_low}]
    return [expr {$vn_rms * sqrt(2.0 * $itot / (acos(-1) * $ut * 4.0 * $thermal * $bandwidth))}]
}

# Print the NEF for: tclsh nef.tcl VN_RMS ITOT F_LOW F_HIGH TEMP_K
if {[info exists argv0] && [file tail $argv0] eq "nef.tcl"} {
    if {[llength $argv] != 5 || [catch {puts [format "nef = %.4f" [nef::nef {*}$argv]]} message]} {
        if {![info exists message]} {set message "usage: nef.tcl VN_RMS ITOT F_LOW F_HIGH TEMP_K"}
        puts stderr $message
        exit 2
    }
}
