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

# Rising edges of one column in a window: bs rises at 2 ns and 4 ns
harness::equal edges_whole {measure::rising_edges $table v(bs) 1.2 0 4e-9} 2
harness::equal edges_after_first {measure::rising_edges $table v(bs) 1.2 2.5e-9 4e-9} 1
harness::equal edges_at_start {measure::rising_edges $table v(bs) 1.2 2e-9 4e-9} 1
harness::equal edges_falling_only {measure::rising_edges [list {time v(hold)} {{0 1.2} {1e-9 0} {2e-9 0}}] v(hold) 1.2 0 2e-9} 0
harness::fails edges_past_end {measure::rising_edges $table v(bs) 1.2 0 5e-9} "*ends at*"
harness::fails edges_no_column {measure::rising_edges $table v(hold) 1.2 0 4e-9} "*no column*"

# Fine bit of each cycle, and the longest run of equal values
harness::equal bits_cycles {measure::cycle_bits $table 1.2 0 1e-9 0 4} {0 0 1 0 1}
harness::fails bits_mid_level {measure::cycle_bits [list {time v(bs)} {{0 0.6}}] 1.2 0 1e-9 0 0} "*neither low nor high*"
harness::fails bits_no_column {measure::cycle_bits [list {time v(k0)} {{0 0}}] 1.2 0 1e-9 0 0} "*no column*"
harness::equal run_middle {measure::longest_run {0 1 1 1 0 0 1}} 3
harness::equal run_last {measure::longest_run {0 1 0 0 0 0}} 4
harness::equal run_first {measure::longest_run {1 1 1 1 1 0 1 0}} 5
harness::equal run_empty {measure::longest_run {}} 0

# Recovery as a converting loop. A loop at 12.5 LSB puts out 11 and 14 in turn, so every
# triangular window of eight averages exactly 12.5.
proc converting {count} {
    set outputs {}
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        lappend outputs [expr {$i % 2 ? 14 : 11}]
        lappend bits [expr {$i % 2}]
    }
    return [list $outputs $bits [lrepeat $count 0.05]]
}
lassign [converting 20] outputs bits differences
harness::equal recovery_at_once {measure::recovery_cycles $outputs $bits $differences 12.5 8 0.5 4 0.3} 0

# Five cycles stuck at the top with the first integrator out of its swing, then converting
lassign [converting 20] tail_outputs tail_bits tail_differences
set outputs [concat {17 17 17 17 17} $tail_outputs]
set bits [concat {1 1 1 1 1} $tail_bits]
set differences [concat {0.5 0.45 0.4 0.35 0.31} $tail_differences]
harness::equal recovery_after_five {measure::recovery_cycles $outputs $bits $differences 12.5 8 0.5 4 0.3} 5
harness::equal recovery_after_five_swapped {
    measure::recovery_cycles $outputs $bits [lmap value $differences {expr {-$value}}] 12.5 8 0.5 4 0.3
} 5

# Outputs inside 2.5 LSB of the input but bs stuck: a loop that is not converting
set stuck_outputs [lrepeat 20 11]
set stuck_bits [lrepeat 20 0]
harness::fails recovery_stuck_bit {
    measure::recovery_cycles $stuck_outputs $stuck_bits [lrepeat 20 0.05] 12.5 8 0.5 4 0.3
} "*not back*"

# A run of bs of exactly the limit passes and one longer fails (the average is left wide, since
# windows of this pattern average 11.9 to 13.1)
set outputs {11 11 11 11 14 14 14 14 11 11 11 11 14 14 14 14}
set bits {0 0 0 0 1 1 1 1 0 0 0 0 1 1 1 1}
harness::equal recovery_run_at_limit {measure::recovery_cycles $outputs $bits [lrepeat 16 0] 12.5 8 1.0 4 0.3} 0
harness::fails recovery_run_past_limit {measure::recovery_cycles $outputs $bits [lrepeat 16 0] 12.5 8 1.0 3 0.3} "*not back*"

# The average decides: 0.6 LSB off fails at 0.5 and passes at 0.7, on either side
lassign [converting 16] outputs bits differences
harness::fails recovery_average_high {measure::recovery_cycles $outputs $bits $differences 11.9 8 0.5 4 0.3} "*not back*"
harness::fails recovery_average_low {measure::recovery_cycles $outputs $bits $differences 13.1 8 0.5 4 0.3} "*not back*"
harness::equal recovery_average_wide {measure::recovery_cycles $outputs $bits $differences 11.9 8 0.7 4 0.3} 0

# A swing excursion late in the record moves the recovery past it
lassign [converting 24] outputs bits differences
set differences [lreplace $differences 12 12 -0.4]
harness::equal recovery_swing_late {measure::recovery_cycles $outputs $bits $differences 12.5 8 0.5 4 0.3} 13

# Converting early, then stuck, then converting again: only the last stretch counts
lassign [converting 30] outputs bits differences
set bits [lreplace $bits 8 13 1 1 1 1 1 1]
harness::equal recovery_relapse {measure::recovery_cycles $outputs $bits $differences 12.5 8 0.5 4 0.3} 10

# Records that cannot tell
harness::fails recovery_never {
    measure::recovery_cycles [concat [lindex [converting 10] 0] {17 17 17}] [concat [lindex [converting 10] 1] {1 1 1}] [lrepeat 13 0] 12.5 8 0.5 4 0.3
} "*not back*"
harness::fails recovery_short_record {measure::recovery_cycles {11 14 11} {0 1 0} {0 0 0} 12.5 8 0.5 4 0.3} "*fewer than one window*"
harness::fails recovery_lengths {measure::recovery_cycles {11 14} {0 1} {0} 12.5 2 0.5 4 0.3} "*outputs against*"
harness::fails recovery_garbled {measure::recovery_cycles {11 x} {0 1} {0 0} 12.5 2 0.5 4 0.3} "*not a number*"
harness::fails recovery_window_garbled {measure::recovery_cycles {11 14} {0 1} {0 0} 12.5 two 0.5 4 0.3} "*not a count*"
