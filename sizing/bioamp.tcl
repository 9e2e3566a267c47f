#!/usr/bin/env tclsh
# Front-end sizing

source [file join [file dirname [info script]] nef.tcl]

namespace eval sizing {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable pi [expr {acos(-1)}]

    # Capacitors, per side
    variable c1 100e-15
    variable c2 1.25e-12
    variable c3 1.6e-12
    variable c4 100e-15

    # Rows the sizing works to
    variable gain_min_db 44.0
    variable f_hp_max 100.0
    variable f_hp_stretch 20.0
    variable f_lp_min 5000.0
    variable supply_max 4e-6
    variable noise_max 10e-6
    variable band {10.0 10000.0}

    # Design choices
    variable cf_design 0.5e-15
    variable load 1e-12
    variable a1_output 0.05e-12
    variable gm_margin 1.1
    variable tail_units 14
    variable offset_max 1e-3
    variable offset_design 0.85e-3
    variable substrate_max 0.01
    variable fold_fraction 0.1
    variable degeneration 0.5
    variable a2_fraction 0.2
    variable bias_branches 3
    variable ibias 100e-9
    variable slope 1.3
    variable a2_load 1e-12
    variable a2_raise_max 0.1e-6
    variable fold_cap 30e-15
    variable unit {4 4}
    variable worst_hot 343.15
    variable worst_cold 273.15
    variable worst_supply 3.0

    # Threshold mismatch of one pfet_g5v0d10v5, V um (sw_mm_vth0 of the kit)
    variable avt 0.012
}

# Input checks
proc sizing::finite {name value} {
    if {![string is double -strict $value]} {
        error "$name '$value' is not a number"
    }
    if {[catch {expr {double($value)}} number] || abs($number) > 1.7976931348623157e308} {
        error "$name '$value' is not a finite number"
    }
    return $number
}

proc sizing::positive {name value} {
    set value [sizing::finite $name $value]
    if {$value <= 0} {
        error "$name must be positive, not $value"
    }
    return $value
}

proc sizing::not_negative {name value} {
    set value [sizing::finite $name $value]
    if {$value < 0} {
        error "$name must not be negative, not $value"
    }
    return $value
}

proc sizing::capacitors {args} {
    foreach {name value} $args {
        sizing::positive $name $value
    }
}

proc sizing::db {ratio} {
    return [expr {20.0 * log10([sizing::positive ratio $ratio])}]
}

# Ideal midband gain C2 C3 / (C1 C4), Zhao et al. equation (1)
proc sizing::gain_ideal {c1 c2 c3 c4} {
    sizing::capacitors C1 $c1 C2 $c2 C3 $c3 C4 $c4
    return [expr {$c2 * $c3 / ($c1 * $c4)}]
}

# Midband gain with Cf across Req: alpha C3 / (C1 C4 / C2 + Cf)
proc sizing::gain {alpha c1 c2 c3 c4 cf} {
    sizing::capacitors C1 $c1 C2 $c2 C3 $c3 C4 $c4
    sizing::not_negative Cf $cf
    sizing::alpha_range $alpha
    return [expr {$alpha * $c3 / ($c1 * $c4 / $c2 + $cf)}]
}

proc sizing::alpha_range {alpha} {
    sizing::positive alpha $alpha
    if {$alpha > 1.0} {
        error "alpha must not exceed 1, not $alpha"
    }
}

# Gain factor of a finite A1 gain, Zhao et al. equation (5)
proc sizing::alpha {av1 c1 c2 c3 c4 cin1} {
    sizing::capacitors C1 $c1 C2 $c2 C3 $c3 C4 $c4
    sizing::positive Av1 $av1
    sizing::not_negative Cin1 $cin1
    return [expr {1.0 / (1.0 + ($c3 + $c4 + $cin1) * $c2 / ($av1 * $c1 * $c4))}]
}

# A1 gain that gives alpha, Zhao et al. equation (6)
proc sizing::av1_floor {alpha c1 c2 c3 c4 cin1} {
    sizing::capacitors C1 $c1 C2 $c2 C3 $c3 C4 $c4
    sizing::not_negative Cin1 $cin1
    sizing::positive alpha $alpha
    if {$alpha >= 1.0} {
        error "alpha must be under 1, not $alpha"
    }
    return [expr {($c3 + $c4 + $cin1) * $c2 / ($c1 * $c4) / (1.0 / $alpha - 1.0)}]
}

# High-pass corner, Zhao et al. equation (2) with Cf added
proc sizing::f_hp {req c1 c2 c4 cf} {
    variable pi
    sizing::capacitors C1 $c1 C2 $c2 C4 $c4
    sizing::positive Req $req
    sizing::not_negative Cf $cf
    return [expr {1.0 / (2.0 * $pi * $req * ($c1 * $c4 / $c2 + $cf))}]
}

# Req for a given high-pass corner
proc sizing::req_floor {f_hp c1 c2 c4 cf} {
    variable pi
    sizing::positive f_hp $f_hp
    sizing::not_negative Cf $cf
    return [expr {1.0 / (2.0 * $pi * $f_hp * ($c1 * $c4 / $c2 + $cf))}]
}

# Low-pass corner, Zhao et al. equation (8)
proc sizing::f_lp_paper {gm cl am} {
    variable pi
    sizing::positive gm $gm
    sizing::positive CL $cl
    sizing::positive AM $am
    return [expr {$gm / (2.0 * $pi * $cl * $am)}]
}

# Low-pass corner with the noise gain (C3 + C4 + Cin1) / C3
proc sizing::f_lp {gm cl am c3 c4 cin1} {
    sizing::capacitors C3 $c3 C4 $c4
    sizing::not_negative Cin1 $cin1
    return [expr {[sizing::f_lp_paper $gm $cl $am] * $c3 / ($c3 + $c4 + $cin1)}]
}

# gm1 that gives a low-pass corner
proc sizing::gm_floor {f_lp cl am c3 c4 cin1} {
    variable pi
    sizing::positive f_lp $f_lp
    sizing::positive CL $cl
    sizing::positive AM $am
    sizing::capacitors C3 $c3 C4 $c4
    sizing::not_negative Cin1 $cin1
    return [expr {2.0 * $pi * $f_lp * $cl * $am * ($c3 + $c4 + $cin1) / $c3}]
}

# Noise gains of A1 and A2 to the input, Zhao et al. equation (9)
proc sizing::noise_gain1 {c3 c4 cin1} {
    sizing::capacitors C3 $c3 C4 $c4
    sizing::not_negative Cin1 $cin1
    return [expr {($c3 + $c4 + $cin1) / $c3}]
}

proc sizing::noise_gain2 {c1 c2 c3 c4 cin2} {
    sizing::capacitors C1 $c1 C2 $c2 C3 $c3 C4 $c4
    sizing::not_negative Cin2 $cin2
    return [expr {($c1 + $c2 + $cin2) * $c4 / ($c2 * $c3)}]
}

# Req noise at the input from f1 to f2, both sides: 2 * 4kT / (Req (2 pi f C3)^2)
proc sizing::req_noise {req c3 temp_k f1 f2} {
    variable boltzmann
    variable pi
    sizing::positive Req $req
    sizing::capacitors C3 $c3
    sizing::positive temperature $temp_k
    if {$f1 <= 0 || $f2 <= $f1} {
        error "the band $f1 to $f2 Hz is empty"
    }
    set density [expr {4.0 * $boltzmann * $temp_k / ($req * pow(2.0 * $pi * $c3, 2))}]
    return [expr {sqrt(2.0 * $density * (1.0 / $f1 - 1.0 / $f2))}]
}

# Offset sigma of a pair from the kit's threshold mismatch
proc sizing::offset_sigma {w l} {
    variable avt
    sizing::positive W $w
    sizing::positive L $l
    return [expr {sqrt(2.0) * $avt / sqrt($w * $l)}]
}

# Entry with the least value under a key, keeping the first of equals
proc sizing::least {items key} {
    if {[llength $items] == 0} {
        error "nothing to choose from"
    }
    set best [lindex $items 0]
    foreach item [lrange $items 1 end] {
        if {[dict get $item $key] < [dict get $best $key]} {
            set best $item
        }
    }
    return $best
}

# Entry with the greatest value under a key, keeping the first of equals
proc sizing::greatest {items key} {
    if {[llength $items] == 0} {
        error "nothing to choose from"
    }
    set best [lindex $items 0]
    foreach item [lrange $items 1 end] {
        if {[dict get $item $key] > [dict get $best $key]} {
            set best $item
        }
    }
    return $best
}

# Read the device table that make sizing writes from sizing/device.sp
#   Returns a dict with devices (W,L -> rows hot or cold, each a list of numbers),
#   saturation (TYPE,W,L -> rows of current, gate voltage and saturation voltage)
#   and substrate (W,L -> rows hot or cold at ff, each with current and isub)
proc sizing::read_devices {path} {
    if {![file readable $path]} {
        error "no device table at $path (run make sizing)"
    }
    set file [open $path]
    set lines [split [read $file] \n]
    close $file
    set devices [dict create]
    set saturation [dict create]
    set substrate [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [regexp -all -inline {\S+} $line]
        set kind [lindex $fields 0]

        # Read a saturation row of a mirror or cascode unit
        if {$kind eq "cold" && [lindex $fields 1] eq "sat"} {
            if {[llength $fields] != 8 || [lindex $fields 2] ni {pfet nfet}} {
                error "$path:$number: unreadable line: $line"
            }
            set values [sizing::numbers $path $number [lrange $fields 3 end]]
            set key [format "%s,%g,%g" [lindex $fields 2] [lindex $values 0] [lindex $values 1]]
            dict lappend saturation $key [lrange $values 2 end]
            continue
        }

        # Read a substrate-current row of an input pair candidate at ff
        if {$kind in {hot cold} && [lindex $fields 1] eq "ff"} {
            if {[llength $fields] != 6} {
                error "$path:$number: unreadable line: $line"
            }
            set values [sizing::numbers $path $number [lrange $fields 2 end]]
            if {[lindex $values 3] < 0} {
                error "$path:$number: negative substrate current: $line"
            }
            set key [format "%g,%g" [lindex $values 0] [lindex $values 1]]
            dict lappend substrate $key [concat $kind [lrange $values 2 end]]
            continue
        }

        # Read a row of an input pair candidate
        set widths {hot 10 cold 5}
        if {![dict exists $widths $kind] || [llength $fields] != [dict get $widths $kind]} {
            error "$path:$number: unreadable line: $line"
        }
        set values [sizing::numbers $path $number [lrange $fields 1 end]]
        set key [format "%g,%g" [lindex $values 0] [lindex $values 1]]
        dict lappend devices $key [concat $kind [lrange $values 2 end]]
    }
    if {[dict size $devices] == 0} {
        error "$path holds no devices"
    }

    # Check that every candidate has its ff rows, and no ff row lacks a candidate
    dict for {key rows} $devices {
        foreach kind {hot cold} {
            set count 0
            if {[dict exists $substrate $key]} {
                foreach row [dict get $substrate $key] {
                    if {[lindex $row 0] eq $kind} {
                        incr count
                    }
                }
            }
            if {$count < 2} {
                error "$path has too few $kind substrate-current rows at ff for [string map {, /} $key] um"
            }
        }
    }
    dict for {key rows} $substrate {
        if {![dict exists $devices $key]} {
            error "$path holds substrate-current rows for [string map {, /} $key] um but no candidate rows"
        }
    }
    return [dict create devices $devices saturation $saturation substrate $substrate]
}

# Convert the fields of one line, stopping at the first that is not a finite number
proc sizing::numbers {path number fields} {
    set values {}
    foreach field $fields {
        set value [sizing::spice_number $field]
        if {$value eq ""} {
            error "$path:$number: '$field' is not a finite number"
        }
        lappend values $value
    }
    return $values
}

# Finite number with an optional SPICE scale suffix, or an empty string
proc sizing::spice_number {text} {
    set scales {"" 1.0 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([fpnumk]?)$} $text -> mantissa suffix]} {
        return ""
    }
    set value [expr {double($mantissa) * [dict get $scales $suffix]}]
    if {abs($value) > 1.7976931348623157e308} {
        return ""
    }
    return $value
}

# Linear interpolation of column in rows sorted by column at
proc sizing::interpolate {rows at column value} {
    set rows [lsort -real -index $at $rows]
    set first [lindex $rows 0]
    set last [lindex $rows end]
    if {$value < [lindex $first $at] || $value > [lindex $last $at]} {
        return ""
    }
    foreach low [lrange $rows 0 end-1] high [lrange $rows 1 end] {
        set x1 [lindex $low $at]
        set x2 [lindex $high $at]
        if {$value >= $x1 && $value <= $x2} {
            set fraction [expr {$x2 == $x1 ? 0.0 : ($value - $x1) / ($x2 - $x1)}]
            return [expr {[lindex $low $column] + $fraction * ([lindex $high $column] - [lindex $low $column])}]
        }
    }
    return [lindex $last $column]
}

# One candidate input pair at the hot slow corner
#   Hot rows: hot id vg gm cgg vn10 vn1k vn_total; cold rows: cold id vg
proc sizing::candidate {w l rows {id {}}} {
    variable c1
    variable c2
    variable c3
    variable c4
    variable cf_design
    variable load
    variable a1_output
    variable gm_margin
    variable f_lp_min
    variable worst_supply

    set hot {}
    set cold {}
    foreach row $rows {
        if {[lindex $row 0] eq "hot"} {
            lappend hot [lrange $row 1 end]
        } else {
            lappend cold [lrange $row 1 end]
        }
    }
    if {[llength $hot] < 2 || [llength $cold] < 2} {
        error "device $w/$l has too few rows in the table"
    }
    set am [sizing::gain_ideal $c1 $c2 $c3 $c4]
    set cl [expr {$load + $c1 + $a1_output}]

    # Current at which gm meets the floor with its own gate capacitance
    if {$id eq ""} {
        set cin [lindex [lindex [lsort -real -index 0 $hot] 0] 3]
        for {set pass 0} {$pass < 4} {incr pass} {
            set gm_target [expr {$gm_margin * [sizing::gm_floor $f_lp_min $cl $am $c3 $c4 $cin]}]
            set id [sizing::interpolate $hot 2 0 $gm_target]
            if {$id eq ""} {
                set id_max [lindex [lindex [lsort -real -index 0 $hot] end] 0]
                return [dict create w $w l $l feasible 0 gm_target $gm_target id_max $id_max \
                    reason "gm floor not reached in the table"]
            }
            set cin [sizing::interpolate $hot 0 3 $id]
        }
    }
    set gm [sizing::interpolate $hot 0 2 $id]
    set cin [sizing::interpolate $hot 0 3 $id]
    if {$gm eq "" || $cin eq ""} {
        return [dict create w $w l $l feasible 0 gm_target 0 id_max 0 reason "current outside the table"]
    }
    set vsg_cold [expr {$worst_supply - [sizing::interpolate $cold 0 1 $id]}]
    set device_noise [sizing::interpolate $hot 0 6 $id]
    set f_lp [sizing::f_lp $gm $cl $am $c3 $c4 $cin]
    return [dict create w $w l $l feasible 1 id $id gm $gm cin $cin cl $cl f_lp $f_lp \
        vn10 [sizing::interpolate $hot 0 4 $id] vn1k [sizing::interpolate $hot 0 5 $id] \
        device_noise $device_noise vsg_cold $vsg_cold offset [sizing::offset_sigma $w $l]]
}

# Substrate current at ff against the drain current, the worse of 70 C and 0 C
#   Returns the keys substrate (isub / id) and substrate_corner, for a dict merge
proc sizing::screen {substrate w l id} {
    sizing::positive current $id
    set key [format "%g,%g" $w $l]
    if {![dict exists $substrate $key]} {
        error "no substrate-current rows for $w/$l um"
    }
    set corners {}
    foreach {kind corner} {hot ff_70 cold ff_0} {
        set points {}
        foreach row [dict get $substrate $key] {
            if {[lindex $row 0] eq $kind} {
                lappend points [lrange $row 1 end]
            }
        }
        set isub [sizing::interpolate $points 0 1 $id]
        if {[llength $points] < 2 || $isub eq ""} {
            error [format "%g/%g um at %.3g uA lies outside its substrate-current rows at %s" $w $l [expr {$id * 1e6}] $corner]
        }
        lappend corners [dict create corner $corner ratio [expr {$isub / $id}]]
    }
    set worst [sizing::greatest $corners ratio]
    return [dict create substrate [dict get $worst ratio] substrate_corner [dict get $worst corner]]
}

# Whether a candidate passes the substrate-current screen
proc sizing::screened {candidate} {
    variable substrate_max
    return [expr {[sizing::not_negative "substrate current" [dict get $candidate substrate]] <= $substrate_max}]
}

# Screen result for a table cell
proc sizing::screen_text {candidate} {
    variable substrate_max
    set text [format "%.3g at %s" [expr {[dict get $candidate substrate] * 100.0}] [dict get $candidate substrate_corner]]
    if {![sizing::screened $candidate]} {
        append text [format ", over %g %%" [expr {$substrate_max * 100.0}]]
    }
    return $text
}

# Screen result for a row of the report
proc sizing::screen_value {candidate} {
    return [format "%.3g %% of Id at %s" [expr {[dict get $candidate substrate] * 100.0}] [dict get $candidate substrate_corner]]
}

# Input noise of one amplifier from 10 Hz to 10 kHz at the hot corner
#   Both input devices, the two sinks (degenerated in A1, plain in A2) and the two folded loads
proc sizing::input_noise {id gm device_noise degenerated} {
    variable boltzmann
    variable charge
    variable band
    variable fold_fraction
    variable degeneration
    variable worst_hot
    sizing::positive current $id
    sizing::positive gm $gm
    sizing::not_negative "device noise" $device_noise
    lassign $band f1 f2
    set width [expr {$f2 - $f1}]
    set fold [expr {$fold_fraction * $id}]
    set sink_current [expr {$id + $fold}]

    # Take the sink current noise, white only
    # A degenerated sink leaves the 4kT/R of its resistor, a plain one the shot noise of weak inversion.
    if {$degenerated} {
        set sink_density [expr {4.0 * $boltzmann * $worst_hot * $sink_current / $degeneration}]
    } else {
        set sink_density [expr {2.0 * $charge * $sink_current}]
    }

    # Sum the powers at the input
    set pair [expr {2.0 * $device_noise * $device_noise}]
    set sinks [expr {2.0 * $sink_density * $width / ($gm * $gm)}]
    set loads [expr {2.0 * 2.0 * $charge * $fold * $width / ($gm * $gm)}]
    return [dict create pair [expr {sqrt($pair)}] mirrors [expr {sqrt($sinks + $loads)}] \
        total [expr {sqrt($pair + $sinks + $loads)}]]
}

# Input noise of the front end without Req, Zhao et al. equation (9)
#   pair: A1's input device (id, gm, device_noise, cin); a2: A2's input device, the same keys
proc sizing::front_noise {pair a2} {
    variable c1
    variable c2
    variable c3
    variable c4
    set a1_noise [sizing::input_noise [dict get $pair id] [dict get $pair gm] [dict get $pair device_noise] 1]
    set a2_noise [sizing::input_noise [dict get $a2 id] [dict get $a2 gm] [dict get $a2 device_noise] 0]
    set gain1 [sizing::noise_gain1 $c3 $c4 [dict get $pair cin]]
    set gain2 [sizing::noise_gain2 $c1 $c2 $c3 $c4 [dict get $a2 cin]]
    set a1_term [expr {$gain1 * [dict get $a1_noise total]}]
    set a2_term [expr {$gain2 * [dict get $a2_noise total]}]
    set a2_pair_term [expr {$gain2 * [dict get $a2_noise pair]}]
    set total [expr {sqrt($a1_term * $a1_term + $a2_term * $a2_term)}]
    return [dict create a1 [dict get $a1_noise total] a2 [dict get $a2_noise total] \
        a2_pair [dict get $a2_noise pair] gain1 $gain1 gain2 $gain2 \
        a1_term $a1_term a2_term $a2_term total $total \
        raise [sizing::raise $total $a2_pair_term] raise_a2 [sizing::raise $total $a2_term]]
}

# Rise of a quadrature sum above what it is without one of its terms
proc sizing::raise {total term} {
    sizing::not_negative total $total
    sizing::not_negative term $term
    if {$term > $total} {
        error "a term of $term exceeds its sum $total"
    }
    return [expr {$total - sqrt($total * $total - $term * $term)}]
}

# A2 input pair candidates at A2's current, from the same single-device runs
proc sizing::a2_candidates {table id} {
    sizing::positive "A2 current" $id
    set devices [dict get $table devices]
    set candidates {}
    dict for {key rows} $devices {
        lassign [split $key ,] w l
        if {$l < 2.0} continue
        set hot {}
        foreach row $rows {
            if {[lindex $row 0] eq "hot"} {
                lappend hot [lrange $row 1 end]
            }
        }
        if {[llength $hot] < 2} continue
        set gm [sizing::interpolate $hot 0 2 $id]
        set cin [sizing::interpolate $hot 0 3 $id]
        set device_noise [sizing::interpolate $hot 0 6 $id]
        if {$gm eq "" || $cin eq "" || $device_noise eq ""} continue
        set candidate [dict create w $w l $l id $id gm $gm cin $cin device_noise $device_noise]
        lappend candidates [dict merge $candidate [sizing::screen [dict get $table substrate] $w $l $id]]
    }
    return $candidates
}

# A2 pair with the least Cin2 whose own noise raises the front end by at most a2_raise_max
# and whose substrate current passes the screen
#   Returns the candidate with its noise, or an empty string when none fits
proc sizing::choose_a2 {pair candidates} {
    variable a2_raise_max
    set fitting {}
    foreach candidate $candidates {
        set noise [sizing::front_noise $pair $candidate]
        dict set candidate noise $noise
        dict set candidate raise [dict get $noise raise]
        if {[dict get $noise raise] <= $a2_raise_max && [sizing::screened $candidate]} {
            lappend fitting $candidate
        }
    }
    if {[llength $fitting] == 0} {
        return ""
    }
    return [sizing::least $fitting cin]
}

# Note on the quarter-width fault against the noise row, all figures without Req
proc sizing::fault_note {design fault limit} {
    sizing::positive design $design
    sizing::positive fault $fault
    sizing::positive limit $limit
    set row [format "%g uVrms row" [expr {$limit * 1e6}]]
    if {$design > $limit} {
        return "the design is over the $row as well"
    }
    if {$fault > $limit} {
        return "over the $row, so the row catches the fault"
    }
    if {$fault <= $design} {
        return "no noisier than the design, so the row can't catch it"
    }
    set low [expr {sqrt($limit * $limit - $fault * $fault) * 1e6}]
    set high [expr {sqrt($limit * $limit - $design * $design) * 1e6}]
    return [format "both under the %s, so the row catches the fault only with a Req term from %.2f to %.2f uVrms" $row $low $high]
}

# Unity-gain crossing of A2 in its feedback network
#   Its output carries the load, C4 and C2 in series with C1 + Cin2.
proc sizing::a2_crossing {gm cin2} {
    variable c1
    variable c2
    variable c4
    variable a2_load
    variable pi
    sizing::positive gm $gm
    sizing::not_negative Cin2 $cin2
    set beta [expr {$c2 / ($c1 + $c2 + $cin2)}]
    set series [expr {$c2 * ($c1 + $cin2) / ($c1 + $c2 + $cin2)}]
    set load [expr {$a2_load + $c4 + $series}]
    return [dict create beta $beta series $series load $load crossing [expr {$beta * $gm / (2.0 * $pi * $load)}]]
}

# Saturation voltage and gate voltage of a unit at a current, from the cold rows
proc sizing::saturation {table type current} {
    variable unit
    lassign $unit w l
    set key [format "%s,%g,%g" $type $w $l]
    set rows [dict get $table saturation]
    if {![dict exists $rows $key] || [llength [dict get $rows $key]] < 2} {
        error "the device table holds no saturation rows for $type $w/$l um"
    }
    set vsat [sizing::interpolate [dict get $rows $key] 0 2 $current]
    set vgs [sizing::interpolate [dict get $rows $key] 0 1 $current]
    if {$vsat eq "" || $vgs eq ""} {
        error [format "%s %g/%g um at %.3g uA lies outside its saturation rows" $type $w $l [expr {$current * 1e6}]]
    }
    return [dict create vsat $vsat vgs $vgs]
}

# Format helpers
proc sizing::row {label value {note ""}} {
    return [list $label $value $note]
}

proc sizing::report {table} {
    variable c1
    variable c2
    variable c3
    variable c4
    variable cf_design
    variable gain_min_db
    variable f_hp_max
    variable f_hp_stretch
    variable f_lp_min
    variable offset_max
    variable offset_design
    variable substrate_max
    variable fold_fraction
    variable degeneration
    variable a2_fraction
    variable a2_raise_max
    variable bias_branches
    variable ibias
    variable supply_max
    variable noise_max
    variable worst_hot
    variable worst_cold
    variable worst_supply
    variable slope
    variable boltzmann
    variable charge
    variable a2_load
    variable fold_cap
    variable unit
    variable pi
    variable band
    variable tail_units

    set devices [dict get $table devices]
    set rows {}
    set am [sizing::gain_ideal $c1 $c2 $c3 $c4]

    # Gain
    lappend rows [sizing::row "Midband gain, ideal (Zhao et al. equation (1))" [format "%.1f (%.2f dB)" $am [sizing::db $am]]]
    set gain_cf [sizing::gain 1.0 $c1 $c2 $c3 $c4 $cf_design]
    lappend rows [sizing::row "Midband gain with Cf = 0.5 fF (architecture)" [format "%.1f (%.2f dB)" $gain_cf [sizing::db $gain_cf]]]
    set cf_max [expr {$c3 / pow(10.0, $gain_min_db / 20.0) - $c1 * $c4 / $c2}]
    lappend rows [sizing::row "Cf that leaves 44 dB at alpha = 1" [format "%.2f fF" [expr {$cf_max * 1e15}]]]
    set av1_0 [sizing::av1_floor 0.95 $c1 $c2 $c3 $c4 0]
    lappend rows [sizing::row "A1 gain for alpha = 0.95, Cin1 = 0 (equation (6))" [format "%.0f (%.2f dB)" $av1_0 [sizing::db $av1_0]]]
    set av1_3 [sizing::av1_floor 0.95 $c1 $c2 $c3 $c4 0.3e-12]
    lappend rows [sizing::row "A1 gain for alpha = 0.95, Cin1 = 0.3 pF" [format "%.0f (%.2f dB)" $av1_3 [sizing::db $av1_3]]]

    # Input pair candidates at the hot slow corner, each with its own A2 pair
    set candidates {}
    dict for {key device_rows} $devices {
        lassign [split $key ,] w l
        set pair [sizing::candidate $w $l $device_rows]
        if {[dict get $pair feasible]} {
            set pair [dict merge $pair [sizing::screen [dict get $table substrate] $w $l [dict get $pair id]]]
            set a2_id [expr {$a2_fraction * [dict get $pair id]}]
            set a2_list [sizing::a2_candidates $table $a2_id]
            set a2 [sizing::choose_a2 $pair $a2_list]
            if {[llength $a2_list] == 0} {
                dict set pair feasible 0
                dict set pair reason "A2 current outside the table"
            } elseif {$a2 eq ""} {
                dict set pair feasible 0
                dict set pair reason [format "no A2 pair within %.1f uVrms" [expr {$a2_raise_max * 1e6}]]
            } else {
                dict set pair a2 $a2
                dict set pair noise [dict get $a2 noise total]
            }
        }
        lappend candidates $pair
    }
    set eligible {}
    foreach pair $candidates {
        # Margin under the 1 mV row for an estimate from 30 samples
        if {[dict get $pair feasible] && [dict get $pair offset] <= $offset_design && [sizing::screened $pair]} {
            lappend eligible $pair
        }
    }
    if {[llength $eligible] == 0} {
        error "no candidate meets the gm floor, the offset limit, the substrate-current screen and the A2 rule"
    }
    set pair [sizing::least $eligible noise]
    set w [dict get $pair w]
    set l [dict get $pair l]
    set id [dict get $pair id]
    set cin [dict get $pair cin]
    set a2 [dict get $pair a2]
    set noise [dict get $a2 noise]

    lappend rows [sizing::row "A1 load CL (output load, C1, A1 output)" [format "%.2f pF" [expr {[dict get $pair cl] * 1e12}]]]
    lappend rows [sizing::row "gm1 floor at Cin1 of the chosen pair" [format "%.2f uS" [expr {[sizing::gm_floor $f_lp_min [dict get $pair cl] $am $c3 $c4 $cin] * 1e6}]] "10 % margin on top"]
    set screen_note [format "isub at ff, Vsd = 1.6 V, at most %g %% of Id" [expr {$substrate_max * 100.0}]]
    lappend rows [sizing::row "Input pair, W/L" [format "%g/%g um" $w $l] "least noise with offset sigma at most 0.85 mV, $screen_note"]
    lappend rows [sizing::row "Input device current, ss 70 C" [format "%.3f uA" [expr {$id * 1e6}]]]
    lappend rows [sizing::row "Input device gm, ss 70 C" [format "%.2f uS" [expr {[dict get $pair gm] * 1e6}]]]
    lappend rows [sizing::row "Cin1 (gate capacitance of one device)" [format "%.3f pF" [expr {$cin * 1e12}]]]
    lappend rows [sizing::row "Substrate current of one device at ff, Vsd = 1.6 V" [sizing::screen_value $pair]]
    lappend rows [sizing::row "Offset sigma of the pair" [format "%.3f mV of %.0f mV" [expr {[dict get $pair offset] * 1e3}] [expr {$offset_max * 1e3}]] "sqrt(2) x 12 mV um / sqrt(W L)"]
    set f_lp_paper [sizing::f_lp_paper [dict get $pair gm] [dict get $pair cl] $am]
    lappend rows [sizing::row "Low-pass corner, Zhao et al. equation (8)" [format "%.0f Hz" $f_lp_paper] "leaves out the noise gain"]
    lappend rows [sizing::row "Low-pass corner, with the noise gain" [format "%.0f Hz" [dict get $pair f_lp]] "used for sizing"]

    # Noise of A1
    lappend rows [sizing::row "Device noise at 10 Hz and 1 kHz" [format "%.0f and %.1f nV/rtHz" [expr {[dict get $pair vn10] * 1e9}] [expr {[dict get $pair vn1k] * 1e9}]]]
    lappend rows [sizing::row "A1 input noise Vn1, 10 Hz to 10 kHz" [format "%.2f uVrms" [expr {[dict get $noise a1] * 1e6}]] "pair, degenerated sinks, folded loads"]
    lappend rows [sizing::row "Noise gain of A1 (C3 + C4 + Cin1)/C3" [format "%.3f" [dict get $noise gain1]]]

    # Noise of A2 and its own input pair
    lappend rows [sizing::row "A2 input pair, W/L" [format "%g/%g um" [dict get $a2 w] [dict get $a2 l]] \
        [format "least Cin2 whose pair raises the noise without Req by at most %.1f uVrms, %s" [expr {$a2_raise_max * 1e6}] $screen_note]]
    lappend rows [sizing::row "A2 input device current and gm, ss 70 C" [format "%.3f uA, %.2f uS" [expr {[dict get $a2 id] * 1e6}] [expr {[dict get $a2 gm] * 1e6}]] "a fifth of the A1 device current"]
    lappend rows [sizing::row "Cin2 (gate capacitance of one A2 device)" [format "%.3f pF" [expr {[dict get $a2 cin] * 1e12}]]]
    lappend rows [sizing::row "Substrate current of one A2 device at ff, Vsd = 1.6 V" [sizing::screen_value $a2]]
    lappend rows [sizing::row "A2 input noise Vn2, 10 Hz to 10 kHz" [format "%.2f uVrms (pair %.2f)" [expr {[dict get $noise a2] * 1e6}] [expr {[dict get $noise a2_pair] * 1e6}]] \
        "pair, plain sinks, folded loads, mirrors white only"]
    lappend rows [sizing::row "Noise gain of A2 (C1 + C2 + Cin2) C4/(C2 C3)" [format "%.4f" [dict get $noise gain2]] "Cin2 of the A2 pair"]
    lappend rows [sizing::row "Rise of the noise without Req, A2 pair and all of A2" \
        [format "%.3f and %.3f uVrms" [expr {[dict get $noise raise] * 1e6}] [expr {[dict get $noise raise_a2] * 1e6}]] \
        [format "the pair is held to %.1f uVrms" [expr {$a2_raise_max * 1e6}]]]
    set example [expr {pow([sizing::noise_gain2 0.1 1.0 1.0 0.1 0.2] / [sizing::noise_gain1 1.0 0.1 0.2], 2)}]
    lappend rows [sizing::row "Equation (10) example, A2 term over A1 term" [format "%.4f" $example] "Zhao et al. give 1/100"]

    # Front end with the Req term
    lappend rows [sizing::row "Front-end noise without Req" [format "%.2f uVrms" [expr {[dict get $noise total] * 1e6}]]]
    lassign $band f1 f2
    foreach req {0.2e12 1e12 11e12} {
        set term [sizing::req_noise $req $c3 $worst_hot $f1 $f2]
        set total [expr {sqrt(pow([dict get $noise total], 2) + $term * $term)}]
        lappend rows [sizing::row [format "Req term and total at Req = %g Tohm, 70 C" [expr {$req / 1e12}]] \
            [format "%.2f and %.2f uVrms" [expr {$term * 1e6}] [expr {$total * 1e6}]] \
            [expr {$total > $noise_max ? "over the 10 uVrms row" : ""}]]
    }

    # Quarter-width fault at the same current, with the design's A2
    set fault_key [format "%g,%g" [expr {$w / 4.0}] $l]
    if {[dict exists $devices $fault_key]} {
        set fault [sizing::candidate [expr {$w / 4.0}] $l [dict get $devices $fault_key] $id]
        if {[dict get $fault feasible]} {
            set fault_noise [dict get [sizing::front_noise $fault $a2] total]
            lappend rows [sizing::row "Quarter-width pair fault, noise without Req" \
                [format "%.2f uVrms (design %.2f)" [expr {$fault_noise * 1e6}] [expr {[dict get $noise total] * 1e6}]] \
                [sizing::fault_note [dict get $noise total] $fault_noise $noise_max]]
        } else {
            lappend rows [sizing::row "Quarter-width pair fault" "outside the table"]
        }
    } else {
        lappend rows [sizing::row "Quarter-width pair fault" "no $fault_key device in the table"]
    }

    # Supply current
    set fold [expr {$fold_fraction * $id}]
    set a1_current [expr {2.0 * $id + 2.0 * $fold}]
    set a2_current [expr {$a2_fraction * $a1_current}]
    set bias_current [expr {$ibias + $bias_branches * $ibias}]
    set total_current [expr {$a1_current + $a2_current + $bias_current}]
    lappend rows [sizing::row "A1 current (pair and folded branches)" [format "%.2f uA" [expr {$a1_current * 1e6}]]]
    lappend rows [sizing::row "A2 current, a fifth of A1" [format "%.2f uA" [expr {$a2_current * 1e6}]]]
    set ratio [expr {round(2.0 * $id / $ibias)}]
    lappend rows [sizing::row "Tail mirror ratio to IBIAS, from the gm floor" [format "%d (tail %.2f uA)" $ratio [expr {$ratio * $ibias * 1e6}]]]

    # Pair at the tail that A1 draws
    # The tail is a common-centroid group of PMOS units on the shared reference,
    # whose count must be even. It draws 14 units, the even count above the
    # ratio: the laid-out block adds about 180 fF to each output and 200 fF to
    # each summing node, which the load above leaves out (doc/nap_bioamp.rst,
    # Layout).
    set drawn [sizing::candidate $w $l [dict get $devices "$w,$l"] [expr {$tail_units * $ibias / 2.0}]]
    if {![dict get $drawn feasible]} {
        error [format "the drawn tail of %d units lies outside the table of %g/%g um" $tail_units $w $l]
    }
    set gm_floor [sizing::gm_floor $f_lp_min [dict get $drawn cl] $am $c3 $c4 [dict get $drawn cin]]
    lappend rows [sizing::row "Tail drawn in A1" [format "%d units, %.2f uA" $tail_units [expr {$tail_units * $ibias * 1e6}]] "even unit count above the ratio"]
    lappend rows [sizing::row "Input device gm and f_lp at the drawn tail, ss 70 C" \
        [format "%.2f uS, %.0f Hz" [expr {[dict get $drawn gm] * 1e6}] [dict get $drawn f_lp]] \
        [format "%+.0f %% against the gm floor without margin" [expr {([dict get $drawn gm] / $gm_floor - 1.0) * 100.0}]]]
    lappend rows [sizing::row "IBIAS and three mirror branches" [format "%.2f uA" [expr {$bias_current * 1e6}]]]
    lappend rows [sizing::row "Supply current" [format "%.2f uA of 4 uA" [expr {$total_current * 1e6}]]]

    # Headroom at ss, 0 C, 3.0 V, from the 4/4 um units
    set unit_name [format "%g/%g um" {*}$unit]
    set mirror [sizing::saturation $table pfet $ibias]
    set sink [sizing::saturation $table nfet [expr {$id + $fold}]]
    set cascode_n [sizing::saturation $table nfet $fold]
    set cascode_p [sizing::saturation $table pfet $fold]
    lappend rows [sizing::row "Mirror unit at 100 nA, source-gate and saturation voltage" \
        [format "%.3f and %.3f V" [dict get $mirror vgs] [dict get $mirror vsat]] "pfet $unit_name, not in weak inversion"]
    set vcm [expr {$worst_supply / 2.0}]
    set vsg [dict get $pair vsg_cold]
    set tail [expr {$worst_supply - $vcm - $vsg}]
    set tail_need [expr {2.0 * [dict get $mirror vsat]}]
    lappend rows [sizing::row "Input pair source-gate voltage, ss 0 C" [format "%.3f V" $vsg]]
    lappend rows [sizing::row "Left for the tail source at VCM = 1.5 V" [format "%.3f V" $tail] \
        [format "mirror and cascode units need %.2f + %.2f = %.2f V" [dict get $mirror vsat] [dict get $mirror vsat] $tail_need]]
    set bottom [expr {[dict get $sink vsat] + $degeneration + [dict get $cascode_n vsat]}]
    lappend rows [sizing::row "Under the output: sink, degeneration, cascode" \
        [format "%.2f + %.2f + %.2f = %.2f V" [dict get $sink vsat] $degeneration [dict get $cascode_n vsat] $bottom] \
        [format "of 1.5 V, nfet %s at %.2f and %.3f uA" $unit_name [expr {($id + $fold) * 1e6}] [expr {$fold * 1e6}]]]
    set top [expr {2.0 * [dict get $cascode_p vsat]}]
    lappend rows [sizing::row "Over the output: PMOS cascode load" \
        [format "%.2f + %.2f = %.2f V" [dict get $cascode_p vsat] [dict get $cascode_p vsat] $top] \
        [format "of 1.5 V, pfet %s at %.3f uA" $unit_name [expr {$fold * 1e6}]]]

    # Req and Cf the corners need
    set req_hp [sizing::req_floor $f_hp_max $c1 $c2 $c4 $cf_design]
    set req_stretch [sizing::req_floor $f_hp_stretch $c1 $c2 $c4 $cf_design]
    lappend rows [sizing::row "Req for 100 Hz at Cf = 0.5 fF" [format "%.3f Tohm" [expr {$req_hp / 1e12}]]]
    lappend rows [sizing::row "Req for 20 Hz at Cf = 0.5 fF" [format "%.3f Tohm" [expr {$req_stretch / 1e12}]]]
    set elements {
        {MOS-bipolar 1/4} 2.8e-15 {7.5e12 1600e12 80000e12}
        {MOS-bipolar 0.42/1} 0.45e-15 {0.98e12 280e12 17000e12}
        {gate to outer 0.42/2} 0.24e-15 {11e12 3300e12 170000e12}
    }
    foreach {name cf values} $elements {
        set corners {}
        foreach req $values corner {fs_70 tt_27 ss_0} {
            lappend corners [dict create corner $corner f_hp [sizing::f_hp $req $c1 $c2 $c4 $cf]]
        }
        set worst [sizing::greatest $corners f_hp]
        set gain_db [sizing::db [sizing::gain 1.0 $c1 $c2 $c3 $c4 $cf]]
        lappend rows [sizing::row "Element $name, highest f_hp" \
            [format "%.3g Hz at %s, gain %.2f dB" [dict get $worst f_hp] [dict get $worst corner] $gain_db] \
            "Req from the architecture's table"]
    }

    # A2 load for its own phase margin
    set a2_id [dict get $a2 id]
    set ut_hot [expr {$boltzmann * $worst_hot / $charge}]
    set loop [sizing::a2_crossing [dict get $a2 gm] [dict get $a2 cin]]
    set crossing [dict get $loop crossing]
    set fold_pole [expr {$fold_fraction * $a2_id / ($slope * $ut_hot) / (2.0 * $pi * $fold_cap)}]
    lappend rows [sizing::row "A2 feedback factor C2/(C1 + C2 + Cin2)" [format "%.3f" [dict get $loop beta]]]
    lappend rows [sizing::row "A2 output load: load, C4, C2 in series with C1 + Cin2" \
        [format "%.2f + %.2f + %.2f = %.2f pF" [expr {$a2_load * 1e12}] [expr {$c4 * 1e12}] [expr {[dict get $loop series] * 1e12}] [expr {[dict get $loop load] * 1e12}]]]
    lappend rows [sizing::row "A2 unity-gain crossing" [format "%.0f kHz" [expr {$crossing / 1e3}]] \
        [format "%.0f times f_lp" [expr {$crossing / $f_lp_min}]]]
    lappend rows [sizing::row "A2 folding-node pole" [format "%.2f MHz" [expr {$fold_pole / 1e6}]] "30 fF on the node, weak inversion"]

    # NEF routine at the paper's own figures
    # The paper's 3.1 fits the band its noise was integrated over, not its -3 dB band
    set nef_band [nef::nef 5.7e-6 2e-6 13.0 8900.0 300.0]
    lappend rows [sizing::row "NEF at 5.7 uVrms, 2 uA, 13 Hz to 8.9 kHz, 300 K" [format "%.2f" $nef_band] \
        "Zhao et al., \"A Low-Noise Integrated Bioamplifier with Active DC Offset Suppression\", Section IV, integrate the 5.7 uVrms from 10 Hz to 10 kHz, not over this -3 dB band, and give 3.1"]
    set nef_paper [nef::nef 5.7e-6 2e-6 10.0 10000.0 300.0]
    lappend rows [sizing::row "NEF at 5.7 uVrms, 2 uA, 10 Hz to 10 kHz, 300 K" [format "%.2f" $nef_paper] \
        "the paper's noise band, which gives its 3.1"]

    # A2 candidates beside the chosen A1 pair, for the report
    set a2_table {}
    foreach candidate [sizing::a2_candidates $table $a2_id] {
        dict set candidate noise [sizing::front_noise $pair $candidate]
        lappend a2_table $candidate
    }
    return [list $rows $candidates $a2_table]
}

# Print the table and write the report
proc sizing::main {arguments} {
    variable a2_raise_max
    variable substrate_max
    if {[llength $arguments] != 2} {
        error "usage: bioamp.tcl DEVICE_TABLE REPORT.rst"
    }
    lassign $arguments path report
    set table [sizing::read_devices $path]
    lassign [sizing::report $table] rows candidates a2_table
    set candidates [lsort -command sizing::by_size $candidates]
    set a2_table [lsort -command sizing::by_size $a2_table]

    puts "sizing: front end at the worst corner (ss, 70 C and 0 C, 3.0 V)"
    foreach row $rows {
        lassign $row label value note
        puts [format "  %-56s %-32s %s" $label $value $note]
    }
    puts "sizing: A1 candidates (W/L um, current uA, Cin1 pF, offset mV, noise uVrms without Req, isub % of Id at ff)"
    foreach pair $candidates {
        if {[dict get $pair feasible]} {
            puts [format "  %6g/%-3g %7.3f %7.3f %7.3f %7.2f  %s" [dict get $pair w] [dict get $pair l] \
                [expr {[dict get $pair id] * 1e6}] [expr {[dict get $pair cin] * 1e12}] \
                [expr {[dict get $pair offset] * 1e3}] [expr {[dict get $pair noise] * 1e6}] [sizing::screen_text $pair]]
        } elseif {[dict exists $pair substrate]} {
            puts [format "  %6g/%-3g %s, %s" [dict get $pair w] [dict get $pair l] [dict get $pair reason] [sizing::screen_text $pair]]
        } else {
            puts [format "  %6g/%-3g %s" [dict get $pair w] [dict get $pair l] [dict get $pair reason]]
        }
    }
    puts "sizing: A2 candidates (W/L um, gm uS, Cin2 pF, Vn2 uVrms, rise uVrms by the pair, isub % of Id at ff)"
    foreach candidate $a2_table {
        set noise [dict get $candidate noise]
        puts [format "  %6g/%-3g %7.2f %7.3f %7.2f %7.3f  %s" [dict get $candidate w] [dict get $candidate l] \
            [expr {[dict get $candidate gm] * 1e6}] [expr {[dict get $candidate cin] * 1e12}] \
            [expr {[dict get $noise a2] * 1e6}] [expr {[dict get $noise raise] * 1e6}] [sizing::screen_text $candidate]]
    }

    # Report
    set out [open $report w]
    puts $out "Front-end sizing"
    puts $out "================"
    puts $out ""
    puts $out "This report is generated by ``make sizing``, which runs ``sizing/bioamp.tcl`` on the"
    puts $out "single-device table that ``sizing/device.sp`` writes at the ss corner (70 C and 0 C, 3.0 V)."
    puts $out "Do not edit it by hand. Every figure below comes from that run. The relations follow"
    puts $out "Zhao et al., \"A Low-Noise Integrated Bioamplifier with Active DC Offset Suppression\", Section II."
    puts $out "The same table holds each candidate's impact-ionisation substrate current (isub) at the ff corner"
    puts $out "(70 C and 0 C, 3.6 V) at each of its currents, with the source fed with that current, the gate at"
    puts $out "half the supply and the drain 1.6 V below the source. The script interpolates isub to the current"
    puts $out "at which the candidate is used. The substrate current leaves the drain on top of the channel current"
    puts $out "and shifts A1's output common mode, so a candidate whose isub exceeds"
    puts $out [format "%g %% of its drain current at either temperature is not chosen, for A1 or for A2." [expr {$substrate_max * 100.0}]]
    puts $out "A saturation voltage is the magnitude of the drain-source voltage at which a unit carries 95 % of its"
    puts $out "saturated current. That current is the straight line through the unit's readings at 1.0 V and 1.5 V,"
    puts $out "so that channel-length modulation is not read as a soft knee."
    puts $out ""
    puts $out ".. list-table::"
    puts $out "   :header-rows: 1"
    puts $out ""
    puts $out "   * - Quantity"
    puts $out "     - Value"
    puts $out "     - Note"
    foreach row $rows {
        lassign $row label value note
        puts $out "   * - $label"
        puts $out "     - $value"
        puts $out "     - $note"
    }
    puts $out ""
    puts $out "Candidates for the input pair at ss, 70 C, each at the current that meets the gm floor"
    puts $out "and with its own A2 pair. The last column gives isub as a percentage of Id at the worse ff corner:"
    puts $out ""
    puts $out ".. list-table::"
    puts $out "   :header-rows: 1"
    puts $out ""
    puts $out "   * - W/L (um)"
    puts $out "     - Current (uA)"
    puts $out "     - Cin1 (pF)"
    puts $out "     - Offset sigma (mV)"
    puts $out "     - Noise without Req (uVrms)"
    puts $out "     - isub at ff (% of Id)"
    foreach pair $candidates {
        puts $out "   * - [dict get $pair w]/[dict get $pair l]"
        if {[dict get $pair feasible]} {
            puts $out [format "     - %.3f" [expr {[dict get $pair id] * 1e6}]]
            puts $out [format "     - %.3f" [expr {[dict get $pair cin] * 1e12}]]
            puts $out [format "     - %.3f" [expr {[dict get $pair offset] * 1e3}]]
            puts $out [format "     - %.2f" [expr {[dict get $pair noise] * 1e6}]]
            puts $out "     - [sizing::screen_text $pair]"
        } elseif {[dict exists $pair id_max] && [dict get $pair id_max] > 0} {
            puts $out [format "     - over %g" [expr {[dict get $pair id_max] * 1e6}]]
            puts $out "     -"
            puts $out "     -"
            puts $out "     - [dict get $pair reason]"
            puts $out "     -"
        } else {
            puts $out "     -"
            puts $out "     -"
            puts $out "     -"
            puts $out "     - [dict get $pair reason]"
            puts $out [expr {[dict exists $pair substrate] ? "     - [sizing::screen_text $pair]" : "     -"}]
        }
    }
    puts $out ""
    puts $out [format "Candidates for the A2 input pair at ss, 70 C and %.3f uA, with the chosen input pair of A1." \
        [expr {[dict get [lindex $a2_table 0] id] * 1e6}]]
    puts $out [format "The rise is that of the front-end noise without Req, from the A2 pair alone (limit %.1f uVrms)," \
        [expr {$a2_raise_max * 1e6}]]
    puts $out "and the last column gives isub as a percentage of Id at the worse ff corner:"
    puts $out ""
    puts $out ".. list-table::"
    puts $out "   :header-rows: 1"
    puts $out ""
    puts $out "   * - W/L (um)"
    puts $out "     - gm (uS)"
    puts $out "     - Cin2 (pF)"
    puts $out "     - A2 input noise (uVrms)"
    puts $out "     - Rise (uVrms)"
    puts $out "     - isub at ff (% of Id)"
    foreach candidate $a2_table {
        set noise [dict get $candidate noise]
        puts $out "   * - [dict get $candidate w]/[dict get $candidate l]"
        puts $out [format "     - %.2f" [expr {[dict get $candidate gm] * 1e6}]]
        puts $out [format "     - %.3f" [expr {[dict get $candidate cin] * 1e12}]]
        puts $out [format "     - %.2f" [expr {[dict get $noise a2] * 1e6}]]
        puts $out [format "     - %.3f" [expr {[dict get $noise raise] * 1e6}]]
        puts $out "     - [sizing::screen_text $candidate]"
    }
    close $out
    puts "sizing: wrote $report"
}

proc sizing::by_size {a b} {
    foreach key {l w} {
        set difference [expr {[dict get $a $key] - [dict get $b $key]}]
        if {$difference != 0} {
            return [expr {$difference < 0 ? -1 : 1}]
        }
    }
    return 0
}

if {[info exists argv0] && [file tail $argv0] eq "bioamp.tcl"} {
    if {[catch {sizing::main $argv} message]} {
        puts stderr "sizing: ERROR: $message"
        exit 2
    }
}
