# Shared layout helpers

namespace eval nap {
    # Magic internal grid of the kit (magscale 1 2)
    variable grid 0.005

    # Port columns of the cells drawn in this session, (cell,net) -> {x y1 y2},
    # for the generators that place those cells
    variable columns
    array set columns {}

    # Summing tracks of the arrays drawn in this session, (cell,net) ->
    # {outer end, column x1, column x2, track y1, track y2}, and (cell,shield)
    # -> the outer VSS shield column {x1 x2}
    variable summing
    array set summing {}
}

# Convert microns to internal units
proc nap::i {um} {
    variable grid
    return [expr {int(round($um / $grid))}]
}

# Stop the build with a message that names the parameter
proc nap::fail {cell param message} {
    error "$cell: parameter '$param': $message"
}

# Check a parameter dict against the allowed keys
proc nap::require_keys {cell params allowed} {
    dict for {key value} $params {
        if {[lsearch -exact $allowed $key] < 0} {
            nap::fail $cell $key "unknown parameter (allowed: [join $allowed {, }])"
        }
    }
}

# Check that a value is a number within bounds
proc nap::require_number {cell param value {min {}} {max {}}} {
    if {![string is double -strict $value]} {
        nap::fail $cell $param "'$value' is not a number"
    }
    if {$min ne {} && $value < $min} {
        nap::fail $cell $param "$value is under the minimum $min"
    }
    if {$max ne {} && $value > $max} {
        nap::fail $cell $param "$value is over the maximum $max"
    }
}

# Check that a value is an integer within bounds
proc nap::require_count {cell param value {min 0}} {
    if {![string is integer -strict $value]} {
        nap::fail $cell $param "'$value' is not a whole number"
    }
    if {$value < $min} {
        nap::fail $cell $param "$value is under the minimum $min"
    }
}

# Check that a length lies on the 10 nm grid, so that its half is on the layout grid
proc nap::require_grid {cell param value} {
    set steps [expr {$value / 0.01}]
    if {abs($steps - round($steps)) > 1e-6} {
        nap::fail $cell $param "$value um is not a multiple of 0.01 um"
    }
}

# Paint a rectangle given in internal units
proc nap::paint {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box values $x1 $y1 $x2 $y2

    # Magic's paint fails silently when called from inside a namespace
    if {[catch {uplevel #0 [list paint $layer]} message]} {
        error "paint $layer $x1 $y1 $x2 $y2 failed: $message"
    }
}

# Paint a via with pads on both metals, or any other layer as it is
#   The pads give the kit's end-of-line enclosures wherever a wire ends at a via
proc nap::paint_via {layer x1 y1 x2 y2} {
    set pads {
        via1 {metal1 metal2 20}
        via2 {metal2 metal3 20}
        via3 {metal3 metal4 20}
        via4 {metal4 metal5 40}
    }
    if {[dict exists $pads $layer]} {
        lassign [dict get $pads $layer] lower upper grow
        foreach metal [list $lower $upper] {
            nap::paint $metal [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
                [expr {$x2 + $grow}] [expr {$y2 + $grow}]
        }
    }
    nap::paint $layer $x1 $y1 $x2 $y2
}

# Label a port on metal, in internal units
proc nap::port {name layer x1 y1 x2 y2 index} {
    box values $x1 $y1 $x2 $y2
    uplevel #0 [list label $name c $layer]
    uplevel #0 [list port make $index]
}

# Start a new top cell, clearing any earlier one of that name
proc nap::new_cell {name} {
    snap internal
    if {[cellname list exists $name] ne "0"} {
        cellname delete $name
    }
    cellname create $name

    # A selection left from another cell keeps that cell in edit
    select clear
    load $name
    box values 0 0 0 0
}

# Make a kit device cell with the kit's generator and return its name
proc nap::kit_device {device params} {
    set defaults [sky130::${device}_defaults]
    set merged [dict merge $defaults $params]
    return [magic::gencell_makecell sky130::$device {*}$merged]
}

# PDK thick-oxide MOS unit with its gate contact on top and no guard ring
#   Returns a dict of the cell and its geometry relative to its origin: outline,
#   source and drain strip positions, diffusion and gate contact heights. The
#   geometry follows the PDK generator's drawing rules and is checked against
#   the outline it drew, so that a changed generator stops the build.
proc nap::mos_unit {cell type w l nf} {
    set device [expr {$type eq "p" ? "sky130_fd_pr__pfet_g5v0d10v5" : "sky130_fd_pr__nfet_g5v0d10v5"}]
    set unit [nap::kit_device $device [list w $w l $l nf $nf guard 0 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]]
    load $unit
    select top cell
    lassign [box values] bx1 by1 bx2 by2

    # The PMOS outline is its n-well, the NMOS outline its diffusion and gate
    lassign [dict get {p {0.31 0.235 0.65 0.5} n {0.13 0.19 0.29 0.44}} $type] below gate_gap width_extra above
    set finger [nap::i [expr {$l + 0.29}]]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {int(round(($k - $nf / 2.0) * $finger))}]
    }
    set diff_bottom [expr {$by1 + [nap::i $below]}]
    set diff_top [expr {$diff_bottom + [nap::i $w]}]
    set gate_y1 [expr {$diff_top + [nap::i $gate_gap]}]
    if {$bx2 - $bx1 != $nf * $finger + [nap::i $width_extra] || $by2 != $diff_top + [nap::i $above]} {
        error "$cell: PDK unit outline $bx1 $by1 $bx2 $by2 differs from the expected device"
    }
    return [dict create unit $unit bx1 $bx1 by1 $by1 bx2 $bx2 by2 $by2 strips $strips \
        diff_bottom $diff_bottom diff_top $diff_top gate_y1 $gate_y1 gate_y2 [expr {$gate_y1 + [nap::i 0.17]}]]
}

# Place a cell with its origin at (x, y), in internal units
proc nap::place {cell x y {orient 0}} {
    box values $x $y $x $y
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
}

# Draw a closed tap ring of the given outer box, width in internal units
#   kind p: p+ tap in the substrate, kind n: n+ tap in an n-well
#   mv 1 uses the thick-oxide tap types
proc nap::tap_ring {kind x1 y1 x2 y2 width {mv 0}} {
    set pre [expr {$mv ? "mv" : ""}]
    set diff "${pre}${kind}sd"
    set cont "${pre}${kind}sc"
    set cw [nap::i 0.17]
    set inset [expr {($width - $cw) / 2}]

    # Diffusion and the well around it
    if {$kind eq "n"} {
        set grow [nap::i [expr {$mv ? 0.33 : 0.18}]]
        foreach {a b c d} [nap::ring_rects [expr {$x1 - $grow}] [expr {$y1 - $grow}] \
                [expr {$x2 + $grow}] [expr {$y2 + $grow}] [expr {$width + 2 * $grow}]] {
            nap::paint nwell $a $b $c $d
        }
    }
    foreach {a b c d} [nap::ring_rects $x1 $y1 $x2 $y2 $width] {
        nap::paint $diff $a $b $c $d
    }

    # Contacts to local interconnect, then local interconnect to metal 1
    foreach {a b c d} [nap::ring_rects [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}] $cw] {
        nap::paint $cont $a $b $c $d
    }
    foreach {a b c d} [nap::ring_rects $x1 $y1 $x2 $y2 $width] {
        nap::paint locali $a $b $c $d
    }
    foreach {a b c d} [nap::ring_rects [expr {$x1 + $inset}] [expr {$y1 + $inset}] \
            [expr {$x2 - $inset}] [expr {$y2 - $inset}] $cw] {
        nap::paint mcon $a $b $c $d
    }
    foreach {a b c d} [nap::ring_rects $x1 $y1 $x2 $y2 $width] {
        nap::paint metal1 $a $b $c $d
    }
}

# Four rectangles forming a closed ring of the given outer box and width
proc nap::ring_rects {x1 y1 x2 y2 width} {
    return [list \
        $x1 $y1 $x2 [expr {$y1 + $width}] \
        $x1 [expr {$y2 - $width}] $x2 $y2 \
        $x1 $y1 [expr {$x1 + $width}] $y2 \
        [expr {$x2 - $width}] $y1 $x2 $y2]
}

# Build one cell from its generator and write it as GDS
proc nap::write_gds {cell generator params path} {
    $generator $cell $params
    load $cell
    select top cell
    gds write $path
}

# Paint a square of the given side centred on (x, y), in internal units
proc nap::square {layer x y side} {
    set half [expr {$side / 2}]
    nap::paint $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x - $half + $side}] [expr {$y - $half + $side}]
}

# Draw a straight tap strip with contacts to local interconnect, in internal units
#   kind p: p+ tap in the substrate, kind n: n+ tap in an n-well
#   mv 1 uses the thick-oxide tap types
#   The contacts are 0.12 um in from the ends, and one contact is centred on a
#   strip too short for two.
proc nap::tap_strip {kind x1 y1 x2 y2 {mv 0}} {
    set pre [expr {$mv ? "mv" : ""}]
    set cw [nap::i 0.17]
    set inset [nap::i 0.12]
    nap::paint ${pre}${kind}sd $x1 $y1 $x2 $y2

    # Place the contacts along the longer side
    set horizontal [expr {$x2 - $x1 >= $y2 - $y1}]
    if {$horizontal} {
        lassign [list $x1 $x2 $y1 $y2] a1 a2 b1 b2
    } else {
        lassign [list $y1 $y2 $x1 $x2] a1 a2 b1 b2
    }
    set b1 [expr {($b1 + $b2 - $cw) / 2}]
    set b2 [expr {$b1 + $cw}]
    if {$a2 - $a1 - 2 * $inset < 2 * $cw + [nap::i 0.17]} {
        set a1 [expr {($a1 + $a2 - $cw) / 2}]
        set a2 [expr {$a1 + $cw}]
    } else {
        set a1 [expr {$a1 + $inset}]
        set a2 [expr {$a2 - $inset}]
    }
    if {$horizontal} {
        nap::paint ${pre}${kind}sc $a1 $b1 $a2 $b2
    } else {
        nap::paint ${pre}${kind}sc $b1 $a1 $b2 $a2
    }
    nap::paint locali $x1 $y1 $x2 $y2
}

# Contact a source or drain strip of a unit placed at y, sign -1 where it is flipped
#   The metal stops short of the gate contact. A narrow unit has room for one
#   contact only, so it is centred and the metal ends just past it.
proc nap::strip_contact {cx y sign diff_bottom diff_top} {
    if {$diff_top - $diff_bottom >= [nap::i 0.77]} {
        set c1 [expr {$diff_bottom + 40}]
        set c2 [expr {$diff_top - 80}]
        set top [expr {$diff_top - 40}]
    } else {
        set c1 [expr {($diff_bottom + $diff_top) / 2 - 17}]
        set c2 [expr {$c1 + 34}]
        set top [expr {$c2 + 6}]
    }
    nap::paint metal1 [expr {$cx - 29}] [expr {$y + $sign * $diff_bottom}] [expr {$cx + 29}] [expr {$y + $sign * $top}]
    nap::paint mcon [expr {$cx - 17}] [expr {$y + $sign * $c1}] [expr {$cx + 17}] [expr {$y + $sign * $c2}]
    return [expr {$y + $sign * $top}]
}

# Contact a gate at x between heights ga and gb, with a metal pad round it
proc nap::gate_contact {x ga gb {half 100}} {
    nap::paint mcon [expr {$x - $half}] $ga [expr {$x + $half}] $gb
    nap::paint metal1 [expr {$x - $half - 30}] [expr {min($ga, $gb) - 30}] [expr {$x + $half + 30}] [expr {max($ga, $gb) + 30}]
}
