# Figures of the dc bench from its samples and charges: averaged code, error and power

source [file join [file dirname [info script]] measure.tcl]

# Sampling plan of benches/dc.sp
set period     195.3125e-9
set first_read [expr {11 * $period / 8}]
set first      24
set last       95
set window     [expr {($last - $first + 1) * $period}]

foreach name {SIGNOFF_DIR SIGNOFF_VIN SIGNOFF_VDD} {
    if {![info exists env($name)]} {
        puts stderr "dc_post: $name is not set"
        exit 1
    }
}

if {[catch {
    measure::check_run_end [file join $env(SIGNOFF_DIR) run.log] [expr {96.5 * $period}]
    set table [measure::read_table [file join $env(SIGNOFF_DIR) dc_samples.txt]]
    set outputs [measure::cycle_outputs $table $env(SIGNOFF_VDD) $first_read $period $first $last]
    set average [measure::triangular_average $outputs]
    set deviation [measure::error_lsb $average $env(SIGNOFF_VIN)]

    set charges [measure::read_measures [file join $env(SIGNOFF_DIR) run.log] {q_vdd q_vrefp q_vrefn}]
    set supply [measure::power_uw [list [list vdd $env(SIGNOFF_VDD) [dict get $charges q_vdd]]] $window]
    set references [measure::power_uw [list \
        [list vrefp $env(SIGNOFF_VREFP) [dict get $charges q_vrefp]] \
        [list vrefn $env(SIGNOFF_VREFN) [dict get $charges q_vrefn]]] $window]
} message]} {
    puts stderr "dc_post: $message"
    exit 1
}

puts [format "code_avg = %.4f" $average]
puts [format "err_lsb = %.4f" $deviation]
puts [format "power_uw = %.2f" [expr {$supply + $references}]]
puts [format "power_supply_uw = %.2f" $supply]
puts [format "power_refs_uw = %.2f" $references]
