# Guard ring cells

proc nap::ring_defaults {} {
    return {width 20 height 20 ring 0.5 mv 1}
}

# Check the ring parameters and return the complete set
proc nap::ring_params {cell params} {
    set all [dict merge [nap::ring_defaults] $params]
    nap::require_keys $cell $params [dict keys [nap::ring_defaults]]
    foreach key {width height} {
        nap::require_number $cell $key [dict get $all $key] 2.0 2000.0
        nap::require_grid $cell $key [dict get $all $key]
    }
    nap::require_number $cell ring [dict get $all ring] 0.41 10.0
    nap::require_grid $cell ring [dict get $all ring]
    if {[dict get $all mv] ni {0 1}} {
        nap::fail $cell mv "'[dict get $all mv]' must be 0 or 1"
    }
    if {[dict get $all ring] * 2 >= min([dict get $all width], [dict get $all height])} {
        nap::fail $cell ring "the ring leaves no room inside a [dict get $all width] by [dict get $all height] um box"
    }
    return $all
}

# Closed, contacted tap ring around a box, its metal 1 labelled with the ring's net
proc nap::ring_cell {cell params kind net} {
    set params [nap::ring_params $cell $params]
    set width [nap::i [dict get $params width]]
    set height [nap::i [dict get $params height]]
    set ring [nap::i [dict get $params ring]]
    nap::new_cell $cell
    nap::tap_ring $kind 0 0 $width $height $ring [dict get $params mv]
    nap::port $net metal1 0 0 $ring $ring 1
    select top cell
    return $cell
}

# n+ tap in n-well, on VDD
proc nap::ringn {cell params} {
    return [nap::ring_cell $cell $params n VDD]
}

# p+ tap in the substrate, on VSS
proc nap::ringp {cell params} {
    return [nap::ring_cell $cell $params p VSS]
}
