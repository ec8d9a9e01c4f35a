# Writes the synthetic step responses of tests/test_trim.tcl: tclsh tests/cases/make_step_cases.tcl

set here [file dirname [file normalize [info script]]]

# First-order lag to a step at 1 us, on a 10 ns grid, as ngspice's wrdata writes it
proc write_step {path tau gain t_end {garble_row -1}} {
    set stream [open $path w]
    puts $stream " time                 vout"
    set step 0.05
    set baseline 1e-4
    set rows [expr {int(round($t_end / 10e-9))}]
    for {set row 0} {$row <= $rows} {incr row} {
        set time [expr {$row * 10e-9}]
        set value $baseline
        if {$time > 1e-6} {
            set value [expr {$baseline + $gain * $step * (1 - exp(-($time - 1e-6) / $tau))}]
        }
        if {$row == $garble_row} {
            puts $stream [format " %.10e  %.6eV" $time $value]
        } else {
            puts $stream [format " %.10e  %.10e" $time $value]
        }
    }
    close $stream
}

write_step [file join $here step_tau300.txt] 300e-9 0.98 5e-6
write_step [file join $here step_falling_tau250.txt] 250e-9 -0.5 5e-6
write_step [file join $here step_slow.txt] 358.88e-9 0.987 5e-6
write_step [file join $here step_fast.txt] 242.93e-9 0.986 5e-6
write_step [file join $here step_truncated.txt] 300e-9 0.98 1.7e-6
write_step [file join $here step_garbled.txt] 300e-9 0.98 5e-6 200
