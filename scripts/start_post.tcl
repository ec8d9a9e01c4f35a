# Figures of the reset and overload benches from their samples (argument: reset or overload)

source [file join [file dirname [info script]] measure.tcl]

set period     195.3125e-9
set first_read [expr {11 * $period / 8}]
set swing      0.3

set mode [lindex $argv 0]
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "start_post: $name is not set"
        exit 1
    }
}

if {[catch {
    set table [measure::read_table [file join $env(SIGNOFF_DIR) start_samples.txt]]
    switch -- $mode {
        reset {
            # released on the rising edge at 1.5 T, first level loaded at 2 T, hold released at 3 T
            set outputs [measure::cycle_outputs $table $env(SIGNOFF_VDD) $first_read $period 1 7]
            set target [measure::ideal_code 0.51]
            set errors 0
            foreach output $outputs {
                if {abs($output - $target) > 2.5} {
                    incr errors
                }
            }
            set peak [measure::peak_difference $table v(xdut.y1p) v(xdut.y1n) [expr {3 * $period}] [expr {8.5 * $period}]]
            set lines [list [format "reset_code_errors = %d" $errors] [format "reset_y1_peak_mv = %.1f" [expr {1000 * $peak}]]]
        }
        overload {
            # back in range at 8.25 T; cycle 7 is the first read after it
            set outputs [measure::cycle_outputs $table $env(SIGNOFF_VDD) $first_read $period 7 29]
            set differences [measure::cycle_differences $table v(xdut.y1p) v(xdut.y1n) $first_read $period 7 29]
            set cycles [measure::recovery_cycles $outputs $differences [measure::ideal_code 0.3] 2.5 $swing]
            set lines [list [format "overload_recovery_periods = %d" $cycles]]
        }
        default {
            error "mode '$mode' is neither reset nor overload"
        }
    }
} message]} {
    puts stderr "start_post: $message"
    exit 1
}

puts [join $lines "\n"]
