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

            # first integrator at the end of the hold, an eighth of a period before its release
            set held [measure::cycle_differences $table v(xdut.y1p) v(xdut.y1n) [expr {23 * $period / 8}] $period 0 0]
            set lines [list [format "reset_code_errors = %d" $errors] [format "reset_y1_peak_mv = %.1f" [expr {1000 * $peak}]] \
                           [format "reset_y1_held_mv = %.1f" [expr {1000 * [lindex $held 0]}]]]
        }
        overload {
            # Back in range at 20.25 T; cycle 20 is the first read after it, cycle 57 the last.
            # Recovery is counted to the first of 16 cycles from which the loop converts to the
            # end of the record: the triangular average within half an LSB of the input, no run
            # of bs longer than 8 periods (7 in the dc runs, 10 restarts the loop) and the first
            # integrator within its swing.
            if {![info exists env(SIGNOFF_VIN_BACK)]} {
                error "SIGNOFF_VIN_BACK is not set"
            }
            set back [expr {20.25 * $period}]
            set outputs [measure::cycle_outputs $table $env(SIGNOFF_VDD) $first_read $period 20 57]
            set bits [measure::cycle_bits $table $env(SIGNOFF_VDD) $first_read $period 20 57]
            set differences [measure::cycle_differences $table v(xdut.y1p) v(xdut.y1n) $first_read $period 20 57]
            set cycles [measure::recovery_cycles $outputs $bits $differences \
                            [measure::ideal_code $env(SIGNOFF_VIN_BACK)] 16 0.5 8 $swing]

            # Swings in overload, and the restarts by the overload detector after the start-up hold
            set y1_peak [measure::peak_difference $table v(xdut.y1p) v(xdut.y1n) [expr {3 * $period}] $back]
            set y2_peak [measure::peak_difference $table v(xdut.y2p) v(xdut.y2n) [expr {3 * $period}] $back]
            set restarts [measure::rising_edges $table v(xdut.hold) $env(SIGNOFF_VDD) [expr {3 * $period}] [expr {58.5 * $period}]]
            set lines [list [format "overload_recovery_periods = %d" $cycles] \
                           [format "overload_y1_peak_mv = %.1f" [expr {1000 * $y1_peak}]] \
                           [format "overload_y2_peak_mv = %.1f" [expr {1000 * $y2_peak}]] \
                           [format "overload_restarts = %d" $restarts]]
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
