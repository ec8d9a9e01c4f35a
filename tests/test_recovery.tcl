# Tests of the reset and overload measurements in scripts/measure.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]
set table [measure::read_table [file join $cases reset_late_table.txt]]

# First-integrator difference at each read time
harness::equal differences_cycles {
    lmap value [measure::cycle_differences $table v(xdut.y1p) v(xdut.y1n) 0 1e-9 1 4] {format %.2f $value}
} {0.10 -0.19 0.02 -0.04}
harness::equal differences_swapped {
    lmap value [measure::cycle_differences $table v(xdut.y1n) v(xdut.y1p) 0 1e-9 1 2] {format %.2f $value}
} {-0.10 0.19}
harness::fails differences_no_column {measure::cycle_differences $table v(y1p) v(xdut.y1n) 0 1e-9 1 4} "*no column*"
harness::fails differences_past_end {measure::cycle_differences $table v(xdut.y1p) v(xdut.y1n) 0 1e-9 1 5} "*no sample*"

# Peak difference in a window, the largest first or last
harness::near peak_whole {measure::peak_difference $table v(xdut.y1p) v(xdut.y1n) 0 4e-9} 0.19 1e-9
harness::near peak_after_largest {measure::peak_difference $table v(xdut.y1p) v(xdut.y1n) 2.5e-9 4e-9} 0.04 1e-9
set names {time v(xdut.y1p) v(xdut.y1n)}
set largest_first [list $names {{0 0.9 0.3} {1e-9 0.6 0.5} {2e-9 0.6 0.6}}]
set largest_last [list $names {{0 0.6 0.6} {1e-9 0.6 0.5} {2e-9 0.3 0.9}}]
harness::near peak_largest_first {measure::peak_difference $largest_first v(xdut.y1p) v(xdut.y1n) 0 2e-9} 0.6 1e-9
harness::near peak_largest_last {measure::peak_difference $largest_last v(xdut.y1p) v(xdut.y1n) 0 2e-9} 0.6 1e-9
harness::fails peak_past_end {measure::peak_difference $table v(xdut.y1p) v(xdut.y1n) 0 5e-9} "*ends at*"
harness::fails peak_empty_window {measure::peak_difference $table v(xdut.y1p) v(xdut.y1n) 3e-9 3e-9} "*empty window*"

# Recovery: the last cycle outside tolerance or swing sets the count
harness::equal recovery_code {
    measure::recovery_cycles {17 17 17 5 12 11 13 12} {0.5 0.5 0.4 0.2 0.1 0.05 0.1 0.02} 12 2 0.3
} 4
harness::equal recovery_swing_late {
    measure::recovery_cycles {12 12 12 12 12 12 12 12} {0.1 0.1 0.1 0.1 0.1 -0.4 0.1 0.1} 12 2 0.3
} 6
harness::equal recovery_below_target {
    measure::recovery_cycles {9 9 10 11 12} {0 0 0 0 0} 12 2 0.3
} 2
harness::equal recovery_at_once {
    measure::recovery_cycles {12 13 11} {0.1 -0.1 0.2} 12 2 0.3
} 0
harness::fails recovery_never {measure::recovery_cycles {12 12 17} {0 0 0} 12 2 0.3} "*not back*"
harness::fails recovery_lengths {measure::recovery_cycles {12 12} {0} 12 2 0.3} "*outputs against*"
harness::fails recovery_garbled {measure::recovery_cycles {12 x} {0 0} 12 2 0.3} "*not a number*"
