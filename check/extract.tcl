# Flat extraction for the layout checks

if {[catch {
    foreach name {CHECK_GDS CHECK_CELL} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "extract: $name is not set"
        }
    }
    set gds $::env(CHECK_GDS)
    set cell $::env(CHECK_CELL)
    if {![file readable $gds]} {
        error "extract: no layout at $gds"
    }

    # Read the layout and flatten it
    gds read $gds
    if {[cellname list exists $cell] eq "0"} {
        error "extract: cell $cell is not in $gds"
    }
    load $cell
    select top cell
    flatten ${cell}_flat
    select clear
    load ${cell}_flat

    # Extract devices and connectivity only
    extract no all
    extract all
    if {![file readable ${cell}_flat.ext]} {
        error "extract: Magic wrote no ${cell}_flat.ext"
    }
} message]} {
    puts stderr $message
    exit 2
}
quit -noprompt
