# Tests of scripts/measure.tcl and scripts/dc_post.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set cases [file join $root tests cases]

# Output decoding: y = k - 1 + 3 bs, k[3] first
harness::equal decode_k8_bs0 {measure::decode_y {1.2 0 0 0 0} 1.2} 7
harness::equal decode_k1_bs0 {measure::decode_y {0 0 0 1.2 0} 1.2} 0
harness::equal decode_k0_bs1 {measure::decode_y {0 0 0 0 1.2} 1.2} 2
harness::equal decode_k15_bs1 {measure::decode_y {1.1 1.1 1.1 1.1 1.1} 1.1} 17
harness::fails decode_mid_level {measure::decode_y {1.2 0.6 0 0 0} 1.2} "*neither low nor high*"
harness::fails decode_four_pins {measure::decode_y {1.2 0 0 0} 1.2} "*expected k3 k2 k1 k0 bs*"
harness::fails decode_garbled {measure::decode_y {1.2 x 0 0 0} 1.2} "*not a voltage*"

# Triangular window of 72: 1..36, 36..1
set weights [measure::triangular_weights 72]
harness::equal window_sum {tcl::mathop::+ {*}$weights} 1332
harness::equal window_ends {list [lindex $weights 0] [lindex $weights 35] [lindex $weights 36] [lindex $weights end]} {1 36 36 1}

# A constant, a ramp and an impulse at either end or in the middle
set constant [lrepeat 72 5]
harness::near average_constant {measure::triangular_average $constant} 5.0 1e-12
set ramp {}
for {set i 0} {$i < 72} {incr i} { lappend ramp $i }
harness::near average_ramp {measure::triangular_average $ramp} 35.5 1e-12
set early [lreplace [lrepeat 72 0] 0 0 1332]
harness::near average_impulse_first {measure::triangular_average $early} 1.0 1e-12
set middle [lreplace [lrepeat 72 0] 35 35 1332]
harness::near average_impulse_middle {measure::triangular_average $middle} 36.0 1e-12
set late [lreplace [lrepeat 72 0] end end 1332]
harness::near average_impulse_last {measure::triangular_average $late} 1.0 1e-12

# A 1-bit pattern of 7 and 10 with a known mean: 7 + 3 * 2/3
set pattern {}
for {set i 0} {$i < 72} {incr i} { lappend pattern [expr {$i % 3 == 0 ? 7 : 10}] }
harness::near average_pattern {measure::triangular_average $pattern} 9.0 0.03
harness::fails average_one_sample {measure::triangular_average {5}} "*at least two*"
harness::fails average_garbled {measure::triangular_average {5 6 seven}} "*not a number*"

# Error against the input, in coarse LSB of 75 mV
harness::near ideal_zero {measure::ideal_code 0.0} 8.0 1e-12
harness::near ideal_top {measure::ideal_code 0.51} 14.8 1e-12
harness::near ideal_bottom {measure::ideal_code -0.48} 1.6 1e-12
harness::near error_above {measure::error_lsb 8.5 0.0} 0.5 1e-12
harness::near error_below {measure::error_lsb 14.55 0.51} 0.25 1e-12
harness::near error_negative_input {measure::error_lsb 1.7 -0.48} 0.1 1e-12
harness::fails ideal_outside {measure::ideal_code 0.61} "*outside full scale*"
harness::fails ideal_garbled {measure::ideal_code 0.5V} "*not a voltage*"

# Power: a source delivers -V Q; the references in either order
harness::near power_supply {measure::power_uw {{vdd 1.2 -2e-10}} 1e-6} 240.0 1e-9
harness::near power_refs {measure::power_uw {{vrefp 0.9 -1e-11} {vrefn 0.3 1e-11}} 1e-6} 6.0 1e-9
harness::near power_refs_swapped {measure::power_uw {{vrefn 0.3 1e-11} {vrefp 0.9 -1e-11}} 1e-6} 6.0 1e-9
harness::fails power_no_sources {measure::power_uw {} 1e-6} "*no sources*"
harness::fails power_bad_window {measure::power_uw {{vdd 1.2 -2e-10}} 0} "*window*"
harness::fails power_garbled {measure::power_uw {{vdd 1.2 lots}} 1e-6} "*source vdd*"

# Files from ngspice
harness::equal table_rows {llength [lindex [measure::read_table [file join $cases table_good.txt]] 1]} 3
harness::fails table_missing {measure::read_table [file join $cases no_such_table.txt]} "*no file*"
harness::fails table_garbled {measure::read_table [file join $cases table_garbled.txt]} "*not a number*"
harness::fails table_short_row {measure::read_table [file join $cases table_short_row.txt]} "*columns*"
set table [measure::read_table [file join $cases table_good.txt]]
harness::equal outputs_by_time {measure::cycle_outputs $table 1.2 0.0 1e-7 0 2} {7 11 9}
harness::fails outputs_off_grid {measure::cycle_outputs $table 1.2 0.5e-7 1e-7 0 1} "*no sample*"
harness::fails outputs_past_end {measure::cycle_outputs $table 1.2 0.0 1e-7 0 3} "*no sample*"
harness::equal measures {measure::read_measures [file join $cases log_measures.txt] {q_vdd q_vrefn}} {q_vdd -3.375000e-09 q_vrefn 2.636719e-10}
harness::fails measure_failed {measure::read_measures [file join $cases log_failed_measure.txt] {q_vrefp}} "*is 'failed'*"
harness::fails measure_absent {measure::read_measures [file join $cases log_measures.txt] {q_vss}} "*printed 0 times*"
harness::near run_end {measure::check_run_end [file join $cases log_end_complete.txt] [expr {96.5 * 195.3125e-9}]} 1.884766e-05 1e-11
harness::fails run_end_short {measure::check_run_end [file join $cases log_end_short.txt] [expr {96.5 * 195.3125e-9}]} "*short of*"
harness::fails run_end_absent {measure::check_run_end [file join $cases log_measures.txt] [expr {96.5 * 195.3125e-9}]} "*printed 0 times*"

# dc_post end to end on a synthetic run: the 1-bit pattern 7, 10, 10 over every
# cycle averages to 9.0, which is vin = 0.0 plus one LSB
proc write_synthetic_run {folder pattern} {
    file mkdir $folder
    set period 195.3125e-9
    set stream [open [file join $folder dc_samples.txt] w]
    puts $stream " time v(k3) v(k2) v(k1) v(k0) v(bs)"
    for {set step 0} {$step < 8 * 97} {incr step} {
        set cycle [expr {($step - 11) / 8}]
        set y [lindex $pattern [expr {max($cycle, 0) % [llength $pattern]}]]
        set bs [expr {$y >= 9 ? 1 : 0}]
        set k [expr {$y + 1 - 3 * $bs}]
        set levels {}
        foreach bit {8 4 2 1} { lappend levels [expr {$k & $bit ? 1.2 : 0.0}] }
        puts $stream [format " %.10e %s %.1f" [expr {$step * $period / 8}] $levels [expr {1.2 * $bs}]]
    }
    close $stream
    write_run_log $folder log_end_complete.txt
}
proc write_run_log {folder ending} {
    set log {}
    foreach name [list log_measures.txt $ending] {
        set stream [open [file join $::cases $name]]
        append log [read $stream]
        close $stream
    }
    set stream [open [file join $folder run.log] w]
    puts -nonewline $stream $log
    close $stream
}
proc run_post {folder vin} {
    set saved [array get ::env]
    array set ::env [list SIGNOFF_DIR $folder SIGNOFF_VIN $vin SIGNOFF_VDD 1.2 SIGNOFF_VREFP 0.9 SIGNOFF_VREFN 0.3]
    set status [catch {exec tclsh [file join $::root scripts dc_post.tcl] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    if {$status} { error $output }
    set figures {}
    foreach {- name value} [regexp -all -inline -line {^(\w+) = (\S+)$} $output] {
        dict set figures $name $value
    }
    return $figures
}
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] dc_post_test_[pid]]
write_synthetic_run $scratch {7 10 10}
harness::near post_code {dict get [run_post $scratch 0.0] code_avg} 9.0 0.03
harness::near post_error {dict get [run_post $scratch 0.0] err_lsb} 1.0 0.03
harness::near post_error_sign {dict get [run_post $scratch 0.15] err_lsb} 1.0 0.03
# 3.375 nC from 1.2 V and 0.264 nC through the references' 0.6 V, over 72 cycles (14.0625 us)
harness::near post_power {dict get [run_post $scratch 0.0] power_uw} 299.25 0.05
harness::fails post_outside {run_post $scratch 0.7} "*outside full scale*"
# a run cut short at 56.25 periods, and one a cycle short of 96.5, print no figure
write_run_log $scratch log_end_short.txt
harness::fails post_run_short {run_post $scratch 0.0} "*short of*"
write_run_log $scratch log_end_late_cycle.txt
harness::fails post_run_cycle_short {run_post $scratch 0.0} "*short of*"
write_run_log $scratch log_end_complete.txt
file delete [file join $scratch run.log]
harness::fails post_no_log {run_post $scratch 0.0} "*no file*run.log*"
file delete -force $scratch
