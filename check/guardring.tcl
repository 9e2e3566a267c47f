# Guard ring check

namespace eval guardring {
    # Tap and channel types by the names Magic writes in a .mag file
    variable ntap {nsubdiff nsubdiffcont mvnsubdiff mvnsubdiffcont}
    variable ptap {psubdiff psubdiffcont mvpsubdiff mvpsubdiffcont}
    variable contacts {nsubdiffcont mvnsubdiffcont}
    variable channels {
        nmos scnmos npd npass pmos scpmos scpmoshvt ppu nnmos
        mvnmos mvpmos mvnnmos mvnmosesd mvpmosesd
        pmoslvt pmosmvt pmoshvt nmoslvt
        varactor mvvaractor varactorhvt nsonos sramnvar srampvar
    }

    # Cell flags
    variable N 1
    variable P 2
    variable CONTACT 4
    variable CHANNEL 8

    # Contact cuts come back from GDS as separate squares, so gaps up to this
    # size (um) are counted as contacted length
    variable bridge 0.34

    # Least contacted share of the enclosed region's perimeter
    variable least_share 0.5
}

# Walk the GDS records from HEADER to ENDLIB
#   Magic reads a cut file as far as it goes and ignores anything after ENDLIB,
#   so both are caught here. Zero bytes after ENDLIB are block padding.
proc guardring::walk_gds {path} {
    set file [open $path rb]
    set data [read $file]
    close $file
    set size [string length $data]

    set at 0
    set type -1
    while {$type != 4} {
        if {$at + 4 > $size} {
            error "$path ends inside a record or before ENDLIB (byte $at)"
        }
        binary scan $data @${at}Sucu length type
        if {$at == 0 && $type != 0} {
            error "$path does not begin with a GDS HEADER record"
        }
        if {$length < 4 || $length % 2} {
            error "$path has a record of length $length at byte $at"
        }
        if {$at + $length > $size} {
            error "$path ends inside a record or before ENDLIB (byte $at)"
        }
        incr at $length
    }
    if {[string trimright [string range $data $at end] \0] ne ""} {
        error "$path has [expr {$size - $at}] bytes after ENDLIB"
    }
}

# Read the GDS into Magic, stopping on any error it reports
#   Magic reports a broken record only by printing to stderr and keeps what it
#   could read, so puts is wrapped for the read to catch those lines.
proc guardring::read_gds {path} {
    variable printed {}
    rename ::puts ::guardring::puts_through
    proc ::puts {args} {
        if {[llength $args] > 1 && [lindex $args end-1] eq "stderr"} {
            append ::guardring::printed [lindex $args end]
        }
        ::guardring::puts_through {*}$args
    }
    set failed [catch {guardring::magic gds read $path} message]
    rename ::puts {}
    rename ::guardring::puts_through ::puts

    if {$failed} {
        error "Magic could not read $path: $message"
    }
    foreach line [split $printed \n] {
        if {[string match -nocase *error* $line]} {
            error "Magic reported a broken layout in $path: [string trim $line]"
        }
    }
}

# Read the rectangles of a .mag file into a dict of layer to rectangles
proc guardring::read_mag {path} {
    set file [open $path]
    set text [read $file]
    close $file

    set layers [dict create]
    set layer {}
    foreach line [split $text \n] {
        if {[regexp {^<<\s*(\S+)\s*>>} $line -> layer]} continue
        if {[regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $line -> x1 y1 x2 y2]} {
            dict lappend layers $layer [list $x1 $y1 $x2 $y2]
        }
    }
    return $layers
}

# Collect the rectangles of the given types
proc guardring::shapes {layers types} {
    set found {}
    foreach type $types {
        if {[dict exists $layers $type]} {
            lappend found {*}[dict get $layers $type]
        }
    }
    return $found
}

# Build the compressed grid and flag its cells
#   Each group is {flag rectangles}. One free row and column is added on each
#   side, so an open ring always lets the flood reach the border.
proc guardring::grid {groups} {
    variable xs
    variable ys
    variable nx
    variable ny
    variable cells

    set xs {}
    set ys {}
    foreach {flag rects} $groups {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    set xindex [dict create]
    set yindex [dict create]
    set i 0
    foreach x $xs {dict set xindex $x $i; incr i}
    set i 0
    foreach y $ys {dict set yindex $y $i; incr i}

    # Flag every cell under each rectangle
    set cells [lrepeat [expr {$nx * $ny}] 0]
    foreach {flag rects} $groups {
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            set i1 [dict get $xindex $x1]
            set i2 [dict get $xindex $x2]
            set j1 [dict get $yindex $y1]
            set j2 [dict get $yindex $y2]
            for {set i $i1} {$i < $i2} {incr i} {
                for {set j $j1} {$j < $j2} {incr j} {
                    set k [expr {$i * $ny + $j}]
                    lset cells $k [expr {[lindex $cells $k] | $flag}]
                }
            }
        }
    }
}

# List the neighbours of a cell in four directions
proc guardring::neighbours {k} {
    variable nx
    variable ny
    set i [expr {$k / $ny}]
    set j [expr {$k % $ny}]
    set found {}
    if {$i > 0} {lappend found [expr {$k - $ny}]}
    if {$i < $nx - 1} {lappend found [expr {$k + $ny}]}
    if {$j > 0} {lappend found [expr {$k - 1}]}
    if {$j < $ny - 1} {lappend found [expr {$k + 1}]}
    return $found
}

# Spread from the channels through every cell that is not tap
#   Returns {flooded bounding escaped}
proc guardring::flood {} {
    variable nx
    variable ny
    variable cells
    variable N
    variable P
    variable CHANNEL

    set tap [expr {$N | $P}]
    set seen [lrepeat [expr {$nx * $ny}] 0]
    set queue {}
    set k 0
    foreach flags $cells {
        if {($flags & $CHANNEL) && !($flags & $tap)} {
            lappend queue $k
            lset seen $k 1
        }
        incr k
    }

    set bounding [dict create]
    set escaped 0
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set k [lindex $queue $head]
        set i [expr {$k / $ny}]
        set j [expr {$k % $ny}]
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
            set escaped 1
        }
        foreach next [guardring::neighbours $k] {
            if {[lindex $cells $next] & $tap} {
                dict set bounding $next 1
            } elseif {![lindex $seen $next]} {
                lset seen $next 1
                lappend queue $next
            }
        }
    }
    return [list $queue [dict keys $bounding] $escaped]
}

# Gather the n-tap cells joined to the bounding cells
proc guardring::ring {bounding} {
    variable cells
    variable N
    variable P

    set seen [dict create]
    foreach k $bounding {dict set seen $k 1}
    set queue $bounding
    for {set head 0} {$head < [llength $queue]} {incr head} {
        foreach next [guardring::neighbours [lindex $queue $head]] {
            set flags [lindex $cells $next]
            if {($flags & $N) && !($flags & $P) && ![dict exists $seen $next]} {
                dict set seen $next 1
                lappend queue $next
            }
        }
    }
    return $queue
}

# Flood in from the border through every cell that is not part of the ring
#   Returns one flag per cell.
proc guardring::outside {ring} {
    variable nx
    variable ny

    set seen [lrepeat [expr {$nx * $ny}] 0]
    foreach k $ring {lset seen $k 2}
    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        lappend queue [expr {$i * $ny}] [expr {$i * $ny + $ny - 1}]
    }
    for {set j 1} {$j < $ny - 1} {incr j} {
        lappend queue $j [expr {($nx - 1) * $ny + $j}]
    }
    foreach k $queue {lset seen $k 1}

    for {set head 0} {$head < [llength $queue]} {incr head} {
        foreach next [guardring::neighbours [lindex $queue $head]] {
            if {[lindex $seen $next] == 0} {
                lset seen $next 1
                lappend queue $next
            }
        }
    }
    set flags {}
    foreach value $seen {lappend flags [expr {$value == 1}]}
    return $flags
}

# Split the ring into connected pieces and pick a probe cell on the outer edge of each
#   A piece with no outer edge lies inside the enclosed region (a tap strip
#   between the devices) and is not part of the ring, so it gets no probe.
#   Returns {probes enclosed}.
proc guardring::pieces {ring outside} {
    set member [dict create]
    foreach k $ring {dict set member $k 1}
    set done [dict create]
    set probes {}
    set enclosed 0

    foreach start [lsort -integer $ring] {
        if {[dict exists $done $start]} continue
        dict set done $start 1
        set piece [list $start]
        for {set head 0} {$head < [llength $piece]} {incr head} {
            foreach next [guardring::neighbours [lindex $piece $head]] {
                if {[dict exists $member $next] && ![dict exists $done $next]} {
                    dict set done $next 1
                    lappend piece $next
                }
            }
        }

        # Take the first cell of the piece that borders the outside
        set probe {}
        foreach k [lsort -integer $piece] {
            foreach next [guardring::neighbours $k] {
                if {[lindex $outside $next]} {
                    set probe $k
                    break
                }
            }
            if {$probe ne ""} break
        }
        if {$probe eq ""} {
            incr enclosed
        } else {
            lappend probes $probe
        }
    }
    return [list $probes $enclosed]
}

# Find the bounding box of a set of cells in layout units
proc guardring::extent {list} {
    variable xs
    variable ys
    variable ny
    set x1 {}
    foreach k $list {
        set i [expr {$k / $ny}]
        set j [expr {$k % $ny}]
        set a [lindex $xs $i]
        set b [lindex $ys $j]
        set c [lindex $xs [expr {$i + 1}]]
        set d [lindex $ys [expr {$j + 1}]]
        if {$x1 eq ""} {
            lassign [list $a $b $c $d] x1 y1 x2 y2
        } else {
            set x1 [expr {min($x1, $a)}]
            set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]
            set y2 [expr {max($y2, $d)}]
        }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Sum the length covered by intervals, joining those no more than gap apart
proc guardring::covered {intervals gap} {
    set total 0
    set start {}
    foreach interval [lsort -integer -index 0 $intervals] {
        lassign $interval a b
        if {$start eq ""} {
            lassign $interval start end
        } elseif {$a - $end <= $gap} {
            set end [expr {max($end, $b)}]
        } else {
            incr total [expr {$end - $start}]
            lassign $interval start end
        }
    }
    if {$start ne ""} {
        incr total [expr {$end - $start}]
    }
    return $total
}

# Measure the contacted length on each side of the enclosed region
#   Contacts beyond the corners of the region belong to no side.
proc guardring::sides {ring region gap} {
    variable xs
    variable ys
    variable ny
    variable cells
    variable CONTACT
    lassign $region fx1 fy1 fx2 fy2

    set intervals [dict create left {} right {} bottom {} top {}]
    foreach k $ring {
        if {!([lindex $cells $k] & $CONTACT)} continue
        set i [expr {$k / $ny}]
        set j [expr {$k % $ny}]
        set x1 [lindex $xs $i]
        set y1 [lindex $ys $j]
        set x2 [lindex $xs [expr {$i + 1}]]
        set y2 [lindex $ys [expr {$j + 1}]]
        set across_x [expr {$x1 >= $fx1 && $x2 <= $fx2}]
        set across_y [expr {$y1 >= $fy1 && $y2 <= $fy2}]
        if {$x2 <= $fx1 && $across_y} {dict lappend intervals left [list $y1 $y2]}
        if {$x1 >= $fx2 && $across_y} {dict lappend intervals right [list $y1 $y2]}
        if {$y2 <= $fy1 && $across_x} {dict lappend intervals bottom [list $x1 $x2]}
        if {$y1 >= $fy2 && $across_x} {dict lappend intervals top [list $x1 $x2]}
    }

    set lengths [dict create]
    dict for {side list} $intervals {
        dict set lengths $side [guardring::covered $list $gap]
    }
    return $lengths
}

# Convert internal units to microns for the messages
proc guardring::um {value} {
    variable scale
    return [format %.2f [expr {$value * $scale}]]
}

# Run a Magic command at global level
#   Some Magic commands fail silently when called from inside a namespace.
proc guardring::magic {args} {
    return [uplevel #0 $args]
}

# Return the reasons for a failure, or an error when the check can't run
proc guardring::main {} {
    variable scale
    variable channels
    variable ntap
    variable ptap
    variable contacts
    variable bridge
    variable least_share
    variable cells
    variable xs
    variable ys
    variable nx
    variable ny
    variable N
    variable P
    variable CONTACT
    variable CHANNEL

    # Check the inputs
    foreach name {CHECK_GDS CHECK_CELL CHECK_NET} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set gds $::env(CHECK_GDS)
    set cell $::env(CHECK_CELL)
    set net $::env(CHECK_NET)
    if {![file readable $gds]} {
        error "no layout at $gds"
    }

    # Read the layout and flatten it
    guardring::walk_gds $gds
    guardring::read_gds $gds
    if {[guardring::magic cellname list exists $cell] eq "0"} {
        error "cell $cell is not in $gds"
    }
    guardring::magic load $cell
    guardring::magic select top cell
    guardring::magic flatten ${cell}_flat
    guardring::magic select clear
    guardring::magic load ${cell}_flat
    guardring::magic units internal
    guardring::magic snap internal
    set scale [guardring::magic cif scale out]
    puts "guardring: read $cell from $gds"

    # Write the flat cell and read its shapes back
    #   Remove an earlier copy first, so a failed save can't leave old shapes to be read.
    set mag ${cell}_flat.mag
    file delete -force $mag
    guardring::magic save ${cell}_flat
    if {![file readable $mag]} {
        error "Magic wrote no $mag"
    }
    set layers [guardring::read_mag $mag]

    # Find the transistors
    set channel_shapes [guardring::shapes $layers $channels]
    if {[llength $channel_shapes] == 0} {
        error "no transistors in $cell"
    }
    lassign [lindex $channel_shapes 0] x1 y1 x2 y2
    foreach shape $channel_shapes {
        lassign $shape a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    puts "guardring: [llength $channel_shapes] transistor shapes in\
        ([guardring::um $x1], [guardring::um $y1]) to ([guardring::um $x2], [guardring::um $y2]) um"

    # Lay the taps and channels on a grid
    set ntap_shapes [guardring::shapes $layers $ntap]
    set ptap_shapes [guardring::shapes $layers $ptap]
    guardring::grid [list $CHANNEL $channel_shapes $N $ntap_shapes $P $ptap_shapes \
        $CONTACT [guardring::shapes $layers $contacts]]
    puts "guardring: [llength $ntap_shapes] n-tap and [llength $ptap_shapes] p-tap shapes,\
        grid $nx x $ny cells"

    # Flood out from the transistors to the first ring
    lassign [guardring::flood] flooded bounding escaped
    if {$escaped && [llength $bounding] == 0} {
        puts "guardring: the flood from the transistors meets no tap"
        return [list "no tap ring at all around the transistors"]
    }
    if {$escaped} {
        puts "guardring: no ring closes around the transistors"
        return [list "no closed tap ring encloses the transistors"]
    }
    set kinds {}
    foreach k $bounding {
        set flags [lindex $cells $k]
        if {$flags & $N} {lappend kinds n-tap}
        if {$flags & $P} {lappend kinds p-tap}
    }
    set kinds [lsort -unique $kinds]
    set region [guardring::extent $flooded]
    lassign $region x1 y1 x2 y2
    puts "guardring: innermost ring is [join $kinds { and }],\
        enclosing [guardring::um [expr {$x2 - $x1}]] x [guardring::um [expr {$y2 - $y1}]] um"
    if {$kinds ne "n-tap"} {
        return [list "innermost ring is not an n-tap ring (found [join $kinds { and }])"]
    }
    set ring [guardring::ring $bounding]
    set failures {}

    # Measure the contacts on each side
    set lengths [guardring::sides $ring $region [expr {round($bridge / $scale)}]]
    set perimeter [expr {2 * (($x2 - $x1) + ($y2 - $y1))}]
    set contacted 0
    set figures {}
    dict for {side length} $lengths {
        incr contacted $length
        lappend figures "$side [guardring::um $length]"
        if {$length == 0} {
            lappend failures "ring has no contacts on its $side side"
        }
    }
    set share [expr {double($contacted) / $perimeter}]
    puts "guardring: contacts [join $figures {, }] um"
    puts [format "guardring: contacted %s of %s um perimeter (%.1f %%)" \
        [guardring::um $contacted] [guardring::um $perimeter] [expr {100 * $share}]]
    if {$share < $least_share} {
        lappend failures [format "contacts cover %.1f %% of the ring, under %.0f %%" \
            [expr {100 * $share}] [expr {100 * $least_share}]]
    }

    # Ask Magic for the net of every ring piece, at a cell on its outer edge
    #   An inner tap strip joined to the ring is part of its piece, but a probe
    #   inside the enclosed region could read a strip in a well of its own.
    lassign [guardring::pieces $ring [guardring::outside $ring]] probes enclosed
    puts "guardring: ring pieces on the outer edge [llength $probes],\
        enclosed tap pieces not read $enclosed"
    if {[llength $probes] == 0} {
        error "no ring cell borders the outside of the ring"
    }
    foreach probe $probes {
        set i [expr {$probe / $ny}]
        set j [expr {$probe % $ny}]
        set px1 [lindex $xs $i]
        set py1 [lindex $ys $j]
        set px2 [lindex $xs [expr {$i + 1}]]
        set py2 [lindex $ys [expr {$j + 1}]]
        set where "([guardring::um [expr {($px1 + $px2) / 2.0}]], [guardring::um [expr {($py1 + $py2) / 2.0}]]) um"
        guardring::magic box values $px1 $py1 $px2 $py2
        guardring::magic select clear
        guardring::magic select area [join $ntap ,]
        set found [guardring::magic getnode]
        guardring::magic select clear
        if {[llength $found] != 1} {
            error "Magic gave no single net for the ring at $where (got '$found')"
        }
        set found [lindex $found 0]
        puts "guardring: ring piece at $where on net $found, expected $net"
        if {$found ne $net} {
            lappend failures "ring is on net $found, not $net, at $where"
        }
    }
    return $failures
}

# Exit 0 on a pass, 1 on a failure, 2 when the check can't run
if {[catch {guardring::main} failures]} {
    puts stderr "guardring: ERROR: $failures"
    exit 2
}
if {[llength $failures]} {
    foreach failure $failures {puts "guardring: $failure"}
    puts "guardring: FAIL"
    exit 1
}
puts "guardring: PASS"
exit 0
