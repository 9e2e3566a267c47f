#!/usr/bin/env tclsh
# Layout symmetry check

namespace eval symmetry {}

# Read the devices of a flat Magic extraction
#   Returns {unit_nm devices}, each device {model x y terminals}
proc symmetry::read_ext {path} {
    if {![file readable $path]} {
        error "no extraction file $path"
    }
    set file [open $path]
    set text [read $file]
    close $file

    set unit_nm {}
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^scale\s} $line]} {
            if {![regexp {^scale\s+\d+\s+\d+\s+(\d+)\s*$} $line -> lscale]} {
                error "$path:$number: unreadable scale line: $line"
            }
            set unit_nm [expr {$lscale / 1.0e5}]
        } elseif {[regexp {^device\s} $line]} {
            if {![regexp {^device\s+\S+\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+-?\d+\s+-?\d+\s+(.*)$} \
                    $line -> model x y rest]} {
                error "$path:$number: unreadable device line: $line"
            }

            # Quoted names: the substrate, then each terminal
            set names [regexp -all -inline {"([^"]*)"} $rest]
            set terminals {}
            foreach {quoted name} [lrange $names 2 end] {
                lappend terminals $name
            }
            if {[llength $terminals] < 2} {
                error "$path:$number: device with fewer than two terminals: $line"
            }
            lappend devices [list $model $x $y $terminals]
        }
    }
    if {$unit_nm eq ""} {
        error "$path: no scale line"
    }
    if {[llength $devices] == 0} {
        error "$path: no devices"
    }
    return [list $unit_nm $devices]
}

# Most frequent step between neighbouring distinct coordinates
proc symmetry::pitch {values axis} {
    set distinct [lsort -integer -unique $values]
    if {[llength $distinct] < 2} {
        error "the devices lie in one line, so there is no pitch in $axis"
    }
    set counts [dict create]
    foreach a [lrange $distinct 0 end-1] b [lrange $distinct 1 end] {
        dict incr counts [expr {$b - $a}]
    }
    set best {}
    set best_count 0
    foreach step [lsort -integer [dict keys $counts]] {
        if {[dict get $counts $step] > $best_count} {
            set best $step
            set best_count [dict get $counts $step]
        }
    }
    return $best
}

# Mean position of a list of {x y} points
proc symmetry::centroid {points} {
    set sum_x 0.0
    set sum_y 0.0
    foreach point $points {
        lassign $point x y
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
    }
    set count [llength $points]
    return [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
}

# Parse "TOP:BOTTOM=COUNT ..." into a dict
proc symmetry::parse_expect {text} {
    set expect [dict create]
    foreach item $text {
        if {![regexp {^([^:=\s]+:[^:=\s]+)=(\d+)$} $item -> key count]} {
            error "unreadable expectation '$item' (want TOP:BOTTOM=COUNT)"
        }
        dict set expect $key $count
    }
    if {[dict size $expect] == 0} {
        error "no expected groups given"
    }
    return $expect
}

# Centroid of each group against the array centre
#   Devices with every terminal on one net are dummies. Returns the failures.
proc symmetry::centre {devices expect limit} {
    set xs {}
    set ys {}
    foreach device $devices {
        lassign $device model x y terminals
        lappend xs $x
        lappend ys $y
    }
    set pitch_x [symmetry::pitch $xs x]
    set pitch_y [symmetry::pitch $ys y]
    set xs [lsort -integer $xs]
    set ys [lsort -integer $ys]
    set centre_x [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set centre_y [expr {([lindex $ys 0] + [lindex $ys end]) / 2.0}]
    puts [format "symmetry: %d devices, pitch %d x %d, centre (%.1f, %.1f)" \
        [llength $devices] $pitch_x $pitch_y $centre_x $centre_y]

    # Group by the first two terminals, dummies aside
    set groups [dict create]
    foreach device $devices {
        lassign $device model x y terminals
        if {[llength [lsort -unique $terminals]] == 1} continue
        set key [join [lrange $terminals 0 1] :]
        dict lappend groups $key [list $x $y]
    }

    set failures {}
    foreach key [lsort [dict keys [dict merge $groups $expect]]] {
        set points [expr {[dict exists $groups $key] ? [dict get $groups $key] : {}}]
        set count [llength $points]
        set wanted [expr {[dict exists $expect $key] ? [dict get $expect $key] : 0}]
        set offset 0.0
        if {$count > 0} {
            lassign [symmetry::centroid $points] mean_x mean_y
            set offset [expr {hypot(($mean_x - $centre_x) / $pitch_x, ($mean_y - $centre_y) / $pitch_y)}]
        }
        set verdict ok
        if {$count != $wanted} {
            set verdict "FAIL count"
            lappend failures "$key has $count units, not $wanted"
        } elseif {$offset > $limit} {
            set verdict "FAIL centroid"
            lappend failures [format "%s centroid %.4f pitch from the centre, over %s" $key $offset $limit]
        }
        puts [format "  %-12s units %3d of %3d  centroid %.4f pitch  %s" $key $count $wanted $offset $verdict]
    }
    return $failures
}

# Centroids of the two halves of a pair, grouped by drain net
#   The drain is the diffusion terminal that is not on the common source.
proc symmetry::pair {devices unit_nm source limit_nm} {
    set groups [dict create]
    foreach device $devices {
        lassign $device model x y terminals
        if {[llength [lsort -unique $terminals]] == 1} continue
        set diffusion [lrange $terminals 1 2]
        set drains [lsearch -all -inline -not -exact $diffusion $source]
        if {[llength $drains] != 1} {
            error "a $model at ($x, $y) has diffusion on [join $diffusion { and }], so no single drain beside $source"
        }
        dict lappend groups [lindex $drains 0] [list $x $y]
    }
    if {[dict size $groups] != 2} {
        error "found [dict size $groups] drain nets ([join [dict keys $groups] {, }]), not two"
    }

    set centroids {}
    foreach drain [lsort [dict keys $groups]] {
        set points [dict get $groups $drain]
        set count [llength $points]
        lassign [symmetry::centroid $points] mean_x mean_y
        set x_nm [expr {$mean_x * $unit_nm}]
        set y_nm [expr {$mean_y * $unit_nm}]
        lappend centroids [list $drain $count $x_nm $y_nm]
        puts [format "  %-8s devices %3d  centroid (%.1f, %.1f) nm" $drain $count $x_nm $y_nm]
    }

    lassign $centroids first second
    set failures {}
    if {[lindex $first 1] != [lindex $second 1]} {
        lappend failures "[lindex $first 0] has [lindex $first 1] units and [lindex $second 0] has [lindex $second 1]"
    }
    set distance [expr {hypot([lindex $first 2] - [lindex $second 2], [lindex $first 3] - [lindex $second 3])}]
    puts [format "symmetry: centroids %.1f nm apart, limit %s nm" $distance $limit_nm]
    if {$distance > $limit_nm} {
        lappend failures [format "centroids of %s and %s lie %.1f nm apart, over %s nm" \
            [lindex $first 0] [lindex $second 0] $distance $limit_nm]
    }
    return $failures
}

proc symmetry::main {arguments} {
    set usage "usage: symmetry.tcl centre FILE.ext LIMIT \"TOP:BOTTOM=COUNT ...\" | pair FILE.ext SOURCE LIMIT_NM"
    lassign $arguments mode path
    if {[llength $arguments] != 4 || $mode ni {centre pair}} {
        error $usage
    }
    if {$mode eq "centre"} {
        lassign $arguments mode path limit expect_text
        if {![string is double -strict $limit] || $limit <= 0} {
            error "limit '$limit' is not a positive number"
        }
        set expect [symmetry::parse_expect $expect_text]
        lassign [symmetry::read_ext $path] unit_nm devices
        return [symmetry::centre $devices $expect $limit]
    }
    lassign $arguments mode path source limit_nm
    if {![string is double -strict $limit_nm] || $limit_nm < 0} {
        error "limit '$limit_nm' is not a length in nm"
    }
    lassign [symmetry::read_ext $path] unit_nm devices
    return [symmetry::pair $devices $unit_nm $source $limit_nm]
}

# Exit 0 on a pass, 1 on a failure, 2 when the input can't be read
if {[info exists argv0] && [file tail $argv0] eq "symmetry.tcl"} {
    if {[catch {symmetry::main $argv} failures]} {
        puts stderr "symmetry: ERROR: $failures"
        exit 2
    }
    if {[llength $failures]} {
        foreach failure $failures {puts "symmetry: $failure"}
        puts "symmetry: FAIL"
        exit 1
    }
    puts "symmetry: PASS"
    exit 0
}
