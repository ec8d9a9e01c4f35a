# Tests of scripts/trim.tcl and the deck handling of scripts/run_bench.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts run_bench.tcl]
set cases [file join $root tests cases]

proc step_fit {path} {
    set table [measure::read_table $path]
    return [trim::fit_lag $table vout $trim::step_time $trim::step_volts]
}

# Lag fit: known tau and gain, rising and falling
harness::near fit_tau_300 {dict get [step_fit [file join $cases step_tau300.txt]] tau} 300e-9 0.3e-9
harness::near fit_gain_300 {dict get [step_fit [file join $cases step_tau300.txt]] gain} 0.98 1e-3
harness::near fit_tau_falling {dict get [step_fit [file join $cases step_falling_tau250.txt]] tau} 250e-9 0.25e-9
harness::near fit_gain_falling {dict get [step_fit [file join $cases step_falling_tau250.txt]] gain} -0.5 1e-3
harness::near fit_tau_slow {dict get [step_fit [file join $cases step_slow.txt]] tau} 358.88e-9 0.36e-9
harness::near fit_tau_fast {dict get [step_fit [file join $cases step_fast.txt]] tau} 242.93e-9 0.24e-9

# Bad records
harness::fails fit_truncated {step_fit [file join $cases step_truncated.txt]} "*still moving*"
harness::fails fit_garbled {step_fit [file join $cases step_garbled.txt]} "*not a number*"
harness::fails fit_missing {step_fit [file join $cases step_none.txt]} "*no file*"
harness::fails fit_wrong_column {
    trim::fit_lag [measure::read_table [file join $cases step_tau300.txt]] v(out) 1e-6 0.05
} "*no column*"
harness::fails fit_step_after_record {
    trim::fit_lag [measure::read_table [file join $cases step_tau300.txt]] vout 6e-6 0.05
} "*samples after the step*"

# A flat record is no step response
set flat_rows {}
for {set i 0} {$i <= 500} {incr i} {
    lappend flat_rows [list [expr {$i * 10e-9}] 0.6]
}
harness::fails fit_flat {trim::fit_lag [list {time vout} $flat_rows] vout 1e-6 0.05} "*moved*"

# A ramp settles towards nothing
set ramp_rows {}
for {set i 0} {$i <= 500} {incr i} {
    set time [expr {$i * 10e-9}]
    lappend ramp_rows [list $time [expr {$time > 1e-6 ? ($time - 1e-6) * 1e4 : 0.0}]]
}
harness::fails fit_ramp {trim::fit_lag [list {time vout} $ramp_rows] vout 1e-6 0.05} "*still moving*"

# Gain of a settled step, and the window in which a code is picked
harness::near gain_300 {dict get [trim::step_response [measure::read_table [file join $cases step_tau300.txt]] vout 1e-6 0.05] gain} 0.98 1e-3
harness::near gain_falling {dict get [trim::step_response [measure::read_table [file join $cases step_falling_tau250.txt]] vout 1e-6 0.05] gain} -0.5 1e-3
harness::fails gain_truncated {trim::step_response [measure::read_table [file join $cases step_truncated.txt]] vout 1e-6 0.05} "*still moving*"
harness::equal gain_ok_lag {trim::gain_ok 0.987} 1
harness::equal gain_ok_inverted {trim::gain_ok -0.987} 0
harness::equal gain_ok_dead {trim::gain_ok -0.0027} 0
harness::equal gain_ok_double {trim::gain_ok 1.97} 0
harness::equal gain_ok_garbled {trim::gain_ok 0.98V} 0

# A dead integrator: 0.13 mV for the 50 mV step, settled, so it gives a gain but no code
set dead_rows {}
for {set i 0} {$i <= 500} {incr i} {
    set time [expr {$i * 10e-9}]
    set value [expr {$time > 1e-6 ? -1.35e-4 * (1 - exp(-($time - 1e-6) / 100e-9)) : 0.0}]
    lappend dead_rows [list $time $value]
}
harness::near gain_dead {dict get [trim::step_response [list {time vout} $dead_rows] vout 1e-6 0.05] gain} -0.0027 1e-4

# Array of xschem/int1_rc.sch: 0.816 and 1.246 of nominal at codes 0 and 7, 6.1% a unit
harness::near ratio_code0 {trim::capacitance_ratio 0} 0.8159 2e-4
harness::near ratio_code7 {trim::capacitance_ratio 7} 1.2455 2e-4
harness::near ratio_code4 {trim::capacitance_ratio 4} 1.0614 2e-4
harness::fails ratio_code8 {trim::capacitance_ratio 8} "*no trim code*"

# Pick: the tau at which code 3 gives exactly the target, and the corners' fits
set target_tau [expr {$trim::ugf_factor * $trim::nominal_tau}]
harness::equal pick_on_target {lindex [trim::pick $target_tau] 0} 3
harness::near pick_on_target_error {lindex [trim::pick $target_tau] 1} 0.0 1e-12
harness::equal pick_tt {lindex [trim::pick 297.37e-9] 0} 2
harness::equal pick_slow {lindex [trim::pick 358.88e-9] 0} 0
harness::equal pick_fast {lindex [trim::pick 242.93e-9] 0} 6
harness::equal pick_short_tau {lindex [trim::pick 200e-9] 0} 7
harness::equal pick_long_tau {lindex [trim::pick 400e-9] 0} 0
harness::fails pick_negative {trim::pick -297e-9} "*tau of*"
harness::fails pick_garbled {trim::pick 297ns} "*tau of*"

# Two corners read in both orders: the same codes and the same worst
set slow_tau [dict get [step_fit [file join $cases step_slow.txt]] tau]
set fast_tau [dict get [step_fit [file join $cases step_fast.txt]] tau]
lassign [trim::pick_all [dict create slow $slow_tau fast $fast_tau]] picks_forward worst_forward
lassign [trim::pick_all [dict create fast $fast_tau slow $slow_tau]] picks_backward worst_backward
harness::equal corners_forward_codes {list [lindex [dict get $picks_forward slow] 0] [lindex [dict get $picks_forward fast] 0]} {0 6}
harness::equal corners_backward_codes {list [lindex [dict get $picks_backward slow] 0] [lindex [dict get $picks_backward fast] 0]} {0 6}
harness::equal corners_forward_worst {set worst_forward} slow
harness::equal corners_backward_worst {set worst_backward} slow
harness::near corners_worst_error {lindex [dict get $picks_backward slow] 1} -0.034 0.001
harness::fails corners_none {trim::pick_all {}} "*no fits*"

# Deck handling: the code line replaced, the corner's parameters last, project paths absolute
set header [file join $cases deck_header.spice]
set deck "title line\n.include spice/int1.spice\n.param trim1_code=3 trim2_code=3\n.param vin=0\nr1 a 0 1k\n.end\n"
set composed [split [bench::compose_deck $deck $header /run/cells.spice {5 4}] "\n"]
harness::equal deck_title {lindex $composed 0} "title line"
harness::equal deck_header {lrange $composed 1 2} [list ".include $header" ".include /run/cells.spice"]
harness::equal deck_include {lindex $composed 3} ".include [file join $root spice int1.spice]"
harness::equal deck_codes {lindex $composed 4} ".param trim1_code=5 trim2_code=4"
harness::equal deck_tail {lrange $composed end-3 end} {{.param vdd=1.08} {.param vin=0.51} .end {}}
harness::fails deck_no_code_line {bench::compose_deck "title\nr1 a 0 1k\n.end\n" $header cells.spice {3 3}} "*carries 0 lines*"
harness::fails deck_two_code_lines {
    bench::compose_deck "title\n.param trim1_code=3 trim2_code=3\n.param trim1_code=3 trim2_code=3\n" $header cells.spice {3 3}
} "*carries 2 lines*"
harness::fails deck_split_code_line {bench::compose_deck "title\n.param trim1_code=3\n" $header cells.spice {3 3}} "*on one line*"

# ngspice logs: a failed measure and an error fail the run, a clean log passes
harness::equal log_clean {bench::check_log [file join $cases log_measures.txt]} {}
harness::fails log_failed_measure {bench::check_log [file join $cases log_failed_measure.txt]} "*failed*"

# The dc bench's own stop points each print one interruption; any other interruption is a failure
harness::equal log_progress_stops {bench::check_log [file join $cases log_progress_stops.txt]} {}
harness::fails log_interrupted {bench::check_log [file join $cases log_interrupted.txt]} "*2 interruptions for 1 stop points*"
harness::fails log_timestep {bench::check_log [file join $cases log_timestep.txt]} "*Timestep too small*"
harness::equal log_figures {bench::figures [file join $cases log_ngspice_figures.txt]} {{pm_dm_deg = 64.427} {fc_dm = 1.5408e+07} {vn_uv = 9.0144}}
