# Loop coefficients of the fine modulator for a half-period DAC delay, and an ideal
# behavioural check of the zoom loop (DC error, state swings, in-band noise)

source [file join [file dirname [file dirname [file normalize [info script]]]] scripts measure.tcl]

namespace eval loop {
    variable period 195.3125e-9
}

# Target NTF (1 - z^-1)^2 / (1 + d1 z^-1 + d2 z^-2). With the DAC pulse from T/2 to 3T/2,
# the sampled responses are: direct path z^-1, first integrator 0.5 z^-1 + z^-2/(1 - z^-1),
# second integrator z^-1/8 + z^-2/(1 - z^-1)^2. Matching powers of z gives c0, c1, c2.
proc loop::coefficients {d1 d2} {
    set a [expr {$d1 + 2.0}]
    set b [expr {$d2 - 1.0}]
    set c1 $a
    set c2 [expr {$a + $b}]
    set c0 [expr {$a / 2.0 - $c2 / 8.0}]
    return [list $c0 $c1 $c2]
}

# Both integrators over a time hold (in periods) with a constant residue e. leak is the second
# integrator's pole in units of 1/T, T / (A tau2) for an OTA of DC gain A, solved exactly.
proc loop::integrate {y1 y2name e hold {leak 0.0}} {
    upvar 1 $y2name y2
    if {$leak == 0.0} {
        set y2 [expr {$y2 + $y1 * $hold + $e * $hold * $hold / 2.0}]
    } else {
        set decay [expr {exp(-$leak * $hold)}]
        set x [expr {$leak * $hold}]
        # Series below x = 1e-3, where (h - a) / leak cancels to noise
        if {$x < 1e-3} {
            set a [expr {$hold * (1.0 - $x / 2.0 + $x * $x / 6.0)}]
            set b [expr {$hold * $hold * (0.5 - $x / 6.0 + $x * $x / 24.0)}]
        } else {
            set a [expr {(1.0 - $decay) / $leak}]
            set b [expr {($hold - $a) / $leak}]
        }
        set y2 [expr {$y2 * $decay + $y1 * $a + $e * $b}]
    }
    return [expr {$y1 + $e * $hold}]
}

# One run of the ideal zoom loop. inputs: x per cycle in coarse LSB (0 at negative full
# scale). rc scales both integrators' RC; delay adds loop delay beyond T/2, in periods; leak as
# in integrate. Returns {outputs max|y1| max|y2|} with states in units of the half window (1.5 LSB).
proc loop::run {inputs coefficients rc delay {leak 0.0}} {
    if {![string is double -strict $leak] || $leak < 0} {
        error "leak '$leak' is not a rate of at least 0"
    }
    lassign $coefficients c0 c1 c2
    set y1 0.0
    set y2 0.0
    set level 8
    set previous 0
    set outputs {}
    set peak1 0.0
    set peak2 0.0
    set first [expr {(0.5 + $delay) / $rc}]
    set second [expr {(0.5 - $delay) / $rc}]
    foreach x $inputs {
        set q [expr {$c1 * $y1 + $c2 * $y2 - $c0 * (2 * $previous - 1)}]
        set bs [expr {$q > 0}]
        set k [expr {max(0, min(15, int(floor($x))))}]
        set y1 [integrate $y1 y2 [expr {($x - ($level - 1)) / 1.5}] $first $leak]
        set level [expr {$k + 3 * $bs}]
        set y1 [integrate $y1 y2 [expr {($x - ($level - 1)) / 1.5}] $second $leak]
        set peak1 [expr {max($peak1, abs($y1))}]
        set peak2 [expr {max($peak2, abs($y2))}]
        lappend outputs [expr {$k - 1 + 3 * $bs}]
        set previous $bs
    }
    return [list $outputs $peak1 $peak2]
}

# Triangular average of cycles 24..95 against the input
proc loop::dc_error {x coefficients rc delay} {
    lassign [run [lrepeat 96 $x] $coefficients $rc $delay] outputs
    set sum 0.0
    set total 0
    for {set i 0} {$i < 72} {incr i} {
        set weight [expr {min($i + 1, 72 - $i)}]
        set sum [expr {$sum + $weight * [lindex $outputs [expr {24 + $i}]]}]
        incr total $weight
    }
    return [expr {$sum / $total - $x}]
}

# In-band SQNR of a -1 dBFS sine near 1 kHz, Hann window, direct DFT of the band only
proc loop::sqnr {coefficients rc delay count {leak 0.0}} {
    variable period
    set pi [expr {acos(-1)}]
    set bin [expr {int(round(1e3 * $count * $period)) | 1}]
    set amplitude [expr {8.0 * pow(10, -1 / 20.0)}]
    set inputs {}
    for {set n 0} {$n < $count} {incr n} {
        lappend inputs [expr {8.0 + $amplitude * sin(2 * $pi * $bin * $n / $count)}]
    }
    lassign [run $inputs $coefficients $rc $delay $leak] outputs
    set mean [expr {[tcl::mathop::+ {*}$outputs] / double($count)}]
    set windowed {}
    set n 0
    foreach y $outputs {
        lappend windowed [expr {($y - $mean) * (0.5 - 0.5 * cos(2 * $pi * $n / $count))}]
        incr n
    }
    set band [expr {int(20e3 * $count * $period)}]
    set signal 0.0
    set noise 0.0
    for {set f 1} {$f < $band} {incr f} {
        set re 0.0
        set im 0.0
        set step [expr {2 * $pi * $f / $count}]
        set n 0
        foreach value $windowed {
            set re [expr {$re + $value * cos($step * $n)}]
            set im [expr {$im - $value * sin($step * $n)}]
            incr n
        }
        set power [expr {$re * $re + $im * $im}]
        if {abs($f - $bin) <= 3} {
            set signal [expr {$signal + $power}]
        } else {
            set noise [expr {$noise + $power}]
        }
    }
    return [expr {10 * log10($signal / $noise)}]
}

# Fine bits of a run, from its outputs y = k - 1 + 3 bs with k = floor(x) clipped to 0..15
proc loop::fine_bits {inputs outputs} {
    set bits {}
    foreach x $inputs y $outputs {
        set k [expr {max(0, min(15, int(floor($x))))}]
        lappend bits [expr {($y - $k + 1) / 3}]
    }
    return $bits
}

if {[info script] eq $::argv0} {
    set coefficients [loop::coefficients 0.0 0.0]
    puts [format "coefficients c0 %.3f c1 %.3f c2 %.3f" {*}$coefficients]
    foreach rc {0.92 1.0 1.08} {
        foreach delay {0.0 0.1 0.2} {
            set errors {}
            foreach x {1.6 8.0 14.8 0.3 15.7} {
                lappend errors [format %+.3f [loop::dc_error $x $coefficients $rc $delay]]
            }
            set inputs {}
            for {set n 0} {$n < 4096} {incr n} {
                lappend inputs [expr {8.0 + 7.13 * sin(2 * acos(-1) * 3 * $n / 4096.0)}]
            }
            lassign [loop::run $inputs $coefficients $rc $delay] - peak1 peak2
            set line [format "rc %.2f delay %.1f T: dc error %s LSB, max |y1| %.2f, max |y2| %.2f" $rc $delay $errors $peak1 $peak2]
            if {"-sqnr" in $::argv} {
                append line [format ", SQNR %.1f dB" [loop::sqnr $coefficients $rc $delay 16384]]
            }
            puts $line
        }
    }

    # Longest run of equal fine bits over DC inputs across full scale, while the loop settles
    # from held integrators (first 40 periods) and after it (next 360), for the overload detector
    if {"-runs" in $::argv} {
        set worst {settling 0 at {} steady 0 at_steady {}}
        for {set step 0} {$step <= 320} {incr step} {
            set x [expr {0.05 * $step}]
            set inputs [lrepeat 400 $x]
            lassign [loop::run $inputs $coefficients 1.0 0.0] outputs
            set bits [loop::fine_bits $inputs $outputs]
            set settling [measure::longest_run [lrange $bits 0 39]]
            set steady [measure::longest_run [lrange $bits 40 end]]
            if {$settling > [dict get $worst settling]} {
                dict set worst settling $settling
                dict set worst at $x
            }
            if {$steady > [dict get $worst steady]} {
                dict set worst steady $steady
                dict set worst at_steady $x
            }
        }
        puts [format "longest run of equal bs, 0 to 16 LSB: %d settling (at %.2f LSB), %d after 40 periods (at %.2f LSB)" \
            [dict get $worst settling] [dict get $worst at] [dict get $worst steady] [dict get $worst at_steady]]
    }

    # Worst error of a triangular average over a short window in steady state, across full
    # scale, for the recovery criterion of the overload bench
    if {"-windows" in $::argv} {
        foreach window {8 12 16} {
            set worst 0.0
            for {set step 0} {$step <= 160} {incr step} {
                set x [expr {0.1 * $step}]
                lassign [loop::run [lrepeat 300 $x] $coefficients 1.0 0.0] outputs
                for {set start 60} {$start + $window <= 300} {incr start} {
                    set average [measure::triangular_average [lrange $outputs $start [expr {$start + $window - 1}]]]
                    set worst [expr {max($worst, abs($average - $x))}]
                }
            }
            puts [format "triangular average over %d periods, 0 to 16 LSB: worst error %.3f LSB" $window $worst]
        }
    }

    # In-band SQNR against the second integrator's leak T / (A tau2)
    if {"-leak" in $::argv} {
        foreach {rc delay} {0.92 0.2 1.0 0.1 1.08 0.2} {
            foreach leak {0.0 0.003 0.006 0.009 0.012 0.0175} {
                puts [format "rc %.2f delay %.1f T leak %.4f: SQNR %.1f dB" $rc $delay $leak \
                    [loop::sqnr $coefficients $rc $delay 16384 $leak]]
            }
        }
    }
}
