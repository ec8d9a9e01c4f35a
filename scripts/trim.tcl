# Trim of the loop filter: R_in C1 from a step response, and the code of both integrators

source [file join [file dirname [info script]] measure.tcl]

namespace eval trim {
    # C1 of xschem/int1_rc.sch: two fixed cap_cmim plates of 65.9 um and unit plates of
    # 25.53 um, 2^b units for bit b, at the kit's 1.5 fF/um2 and 0.04 fF/um. The plates of
    # int2_rc give the same ratios within 0.1%.
    variable fixed_pf [expr {2 * (1.5 * 65.9 ** 2 + 0.04 * 4 * 65.9) / 1000}]
    variable unit_pf  [expr {(1.5 * 25.53 ** 2 + 0.04 * 4 * 25.53) / 1000}]
    variable nominal_code 3
    variable codes {0 1 2 3 4 5 6 7}

    # R_in C1 = 18 kohm x 16 pF
    variable nominal_tau 288e-9

    # Differential step of benches/int1_step.sp and its time
    variable step_volts 0.05
    variable step_time 1e-6

    # The UGF that the trim bench reads is this fraction of 1 / (2 pi tau) from the step fit at
    # the same corner (0.9826 at tt, 0.9834 at slow, 0.9803 at fast), because OTA1's finite
    # gain-bandwidth lowers the integrator's UGF more than it stretches the lag.
    variable ugf_factor 0.982

    # The lag's gain is close to R_lag / R_in (0.986 to 0.987 at the corners). Outside this
    # window the integrator is not working and no code can be picked.
    variable gain_window {0.9 1.1}
}

proc trim::gain_ok {gain} {
    variable gain_window
    lassign $gain_window low high
    return [expr {[string is double -strict $gain] && $gain >= $low && $gain <= $high}]
}

# Baseline, final value and gain of a step record. The record must hold enough samples on both
# sides of the step, and its last tenth must be flat within 1e-4 of the step.
proc trim::step_response {table column t_step step} {
    lassign $table names rows
    set index [lsearch -exact $names $column]
    if {$index < 0} {
        error "step_response: no column $column"
    }
    if {![string is double -strict $step] || $step == 0} {
        error "step_response: step of '$step' V"
    }

    # baseline over the second half of the time before the step
    set before {}
    set after {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < 0.5 * $t_step} {
            continue
        }
        if {$time < $t_step} {
            lappend before [lindex $row $index]
        } else {
            lappend after [list $time [lindex $row $index]]
        }
    }
    if {[llength $before] < 5} {
        error "step_response: only [llength $before] samples before the step at $t_step s"
    }
    if {[llength $after] < 50} {
        error "step_response: only [llength $after] samples after the step"
    }
    set baseline [mean $before]

    # final value over the last tenth
    set t_end [lindex $after end 0]
    set t_tail [expr {$t_end - 0.1 * ($t_end - $t_step)}]
    set t_mid [expr {0.5 * ($t_tail + $t_end)}]
    set early {}
    set late {}
    foreach sample $after {
        lassign $sample time value
        if {$time >= $t_mid} {
            lappend late $value
        } elseif {$time >= $t_tail} {
            lappend early $value
        }
    }
    if {[llength $early] < 2 || [llength $late] < 2} {
        error "step_response: too few samples in the last tenth of the record"
    }
    set drift [expr {[mean $late] - [mean $early]}]
    if {abs($drift) > 1e-4 * abs($step)} {
        error "step_response: output still moving at the end of the record, truncated or unsettled"
    }
    set final [expr {0.5 * ([mean $early] + [mean $late])}]
    return [dict create baseline $baseline final $final drift $drift after $after \
        gain [expr {($final - $baseline) / $step}]]
}

# Lag fitted to a step record: tau (s), gain, points and rms (of the log residue)
proc trim::fit_lag {table column t_step step} {
    set response [step_response $table $column $t_step $step]
    dict with response {}
    set amplitude [expr {$final - $baseline}]
    if {abs($amplitude) < 1e-3 * abs($step)} {
        error "fit_lag: output moved [format %.3g $amplitude] V for a $step V step"
    }
    if {abs($drift) > 1e-3 * abs($amplitude)} {
        error "fit_lag: output still moving at the end of the record, truncated or unsettled"
    }
    set t_end [lindex $after end 0]

    # straight line through ln of the remaining fraction, between 60% and 5% left
    set xs {}
    set ys {}
    foreach sample $after {
        lassign $sample time value
        set left [expr {($final - $value) / $amplitude}]
        if {$left <= 0.6 && $left >= 0.05} {
            lappend xs [expr {$time - $t_step}]
            lappend ys [expr {log($left)}]
        }
    }
    if {[llength $xs] < 20} {
        error "fit_lag: only [llength $xs] samples between 60% and 5% left"
    }
    lassign [line_fit $xs $ys] slope intercept rms
    if {$slope >= 0} {
        error "fit_lag: the output does not settle towards its final value"
    }
    set tau [expr {-1.0 / $slope}]
    if {$rms > 0.02} {
        error "fit_lag: not a first-order lag, rms residue [format %.3g $rms] of ln"
    }
    if {$t_end - $t_step < 8 * $tau} {
        error "fit_lag: record ends [format %.2f [expr {($t_end - $t_step) / $tau}]] tau after the step, 8 needed"
    }
    return [dict create tau $tau gain $gain points [llength $xs] rms $rms]
}

proc trim::mean {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / [llength $values]}]
}

# Least squares y = a x + b; returns a, b and the rms residue
proc trim::line_fit {xs ys} {
    set count [llength $xs]
    set mean_x [mean $xs]
    set mean_y [mean $ys]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx == 0} {
        error "line_fit: all samples at one time"
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$mean_y - $slope * $mean_x}]
    set squares 0.0
    foreach x $xs y $ys {
        set squares [expr {$squares + ($y - $slope * $x - $intercept) ** 2}]
    }
    return [list $slope $intercept [expr {sqrt($squares / $count)}]]
}

# Integrating capacitance of a code, relative to the nominal code
proc trim::capacitance_ratio {code} {
    variable fixed_pf
    variable unit_pf
    variable nominal_code
    variable codes
    if {$code ni $codes} {
        error "capacitance_ratio: no trim code '$code'"
    }
    return [expr {($fixed_pf + $code * $unit_pf) / ($fixed_pf + $nominal_code * $unit_pf)}]
}

# UGF error (fraction) that each code would give, for tau fitted at the nominal code
proc trim::ugf_errors {tau} {
    variable codes
    variable nominal_tau
    variable ugf_factor
    if {![string is double -strict $tau] || $tau <= 0} {
        error "ugf_errors: tau of '$tau' s"
    }
    set errors {}
    foreach code $codes {
        set ugf_ratio [expr {$ugf_factor * $nominal_tau / ($tau * [capacitance_ratio $code])}]
        lappend errors [expr {$ugf_ratio - 1}]
    }
    return $errors
}

# Code with the smallest UGF error; the lower code wins a tie
proc trim::pick {tau} {
    variable codes
    set best {}
    foreach code $codes error [ugf_errors $tau] {
        if {$best eq {} || abs($error) < abs([lindex $best 1])} {
            set best [list $code $error]
        }
    }
    return $best
}

# Picks a code for each fitted tau, given as a dict name -> tau. Returns a dict name -> {code
# error} and the name of the worst one.
proc trim::pick_all {taus} {
    if {[dict size $taus] == 0} {
        error "pick_all: no fits"
    }
    set picks [dict create]
    set worst {}
    dict for {name tau} $taus {
        set pick [pick $tau]
        dict set picks $name $pick
        if {$worst eq {} || abs([lindex $pick 1]) > abs([lindex [dict get $picks $worst] 1])} {
            set worst $name
        }
    }
    return [list $picks $worst]
}

# Fits and picks from saved step waveforms, one line a file, then the worst
proc trim::main {paths} {
    variable step_time
    variable step_volts
    if {[llength $paths] == 0} {
        error "usage: tclsh scripts/trim.tcl STEP_FILE..."
    }
    set taus [dict create]
    foreach path $paths {
        set fit [fit_lag [measure::read_table $path] vout $step_time $step_volts]
        dict set taus $path [dict get $fit tau]
    }
    lassign [pick_all $taus] picks worst
    dict for {path pick} $picks {
        lassign $pick code error
        puts [format "%s: tau %.2f ns, code %d, predicted UGF error %+.2f%%" \
            $path [expr {1e9 * [dict get $taus $path]}] $code [expr {100 * $error}]]
    }
    puts "worst: $worst"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {trim::main $argv} message]} {
        puts stderr "trim: $message"
        exit 1
    }
}
