# Drawn array with its middle row moved

# Five by five units at the array's pitch, the middle row on TA and BA,
# moved up by CASE_SHIFT internal units, the others dummies on VSS
if {[catch {
    source $::env(CASE_ROOT)/layout/common.tcl
    set shift $::env(CASE_SHIFT)
    set unit [nap::kit_device sky130_fd_pr__cap_mim_m3_1 {w 4.85 l 4.85}]
    nap::new_cell row_shift
    for {set row 0} {$row < 5} {incr row} {
        for {set col 0} {$col < 5} {incr col} {
            set x [expr {$col * 1582}]
            set y [expr {$row * 1290 + ($row == 2 ? $shift : 0)}]
            nap::place $unit $x $y
            set top [expr {$row == 2 ? "TA" : "VSS"}]
            set bottom [expr {$row == 2 ? "BA" : "VSS"}]

            # Name the plates by labels alone
            box values [expr {$x - 100}] [expr {$y - 20}] [expr {$x - 60}] [expr {$y + 20}]
            label $top c metal4
            box values [expr {$x + 400}] [expr {$y - 20}] [expr {$x + 440}] [expr {$y + 20}]
            label $bottom c metal3
        }
    }
    select top cell
    gds write row_shift.gds
} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt
