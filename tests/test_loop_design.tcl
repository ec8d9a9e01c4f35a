# Tests of the second integrator's leak in model/loop_design.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model loop_design.tcl]

# One hold with y1 = 1 and no residue: (1 - exp(-leak h)) / leak
harness::near leak_hold_known {
    set y2 0.0
    loop::integrate 1.0 y2 0.0 1.0 0.5
    set y2
} 0.786939 1e-6

# The start value decays by exp(-leak h), a ramp in y1 adds e (h - a) / leak
harness::near leak_decay_known {
    set y2 2.0
    loop::integrate 0.0 y2 0.0 2.0 0.25
    set y2
} 1.213061 1e-6
harness::near leak_ramp_known {
    set y2 0.0
    loop::integrate 0.0 y2 1.0 1.0 0.5
    set y2
} 0.426123 1e-6

# A tiny leak gives the plain double integration, e h^2 / 2
harness::near leak_small_limit {
    set y2 0.0
    loop::integrate 0.0 y2 1.0 2.0 1e-9
    set y2
} 2.0 1e-6

# With y1 held at 1 the second integrator settles at 1 / leak, not 2 / leak
harness::near leak_steady_state {
    set y2 0.0
    for {set n 0} {$n < 2000} {incr n} { loop::integrate 1.0 y2 0.0 1.0 0.01 }
    set y2
} 100.0 0.01

# A negative or garbled leak is refused
harness::fails leak_negative {loop::run {8.0 8.0} [loop::coefficients 0.0 0.0] 1.0 0.0 -0.01} "*not a rate*"
harness::fails leak_garbled {loop::run {8.0 8.0} [loop::coefficients 0.0 0.0] 1.0 0.0 fast} "*not a rate*"

# Fine bits from outputs, with k clipped at both ends
harness::equal bits_mid_scale {loop::fine_bits {12.3 12.3} {11 14}} {0 1}
harness::equal bits_clipped_top {loop::fine_bits {17.2 17.2} {14 17}} {0 1}
harness::equal bits_clipped_bottom {loop::fine_bits {-0.5 -0.5} {2 -1}} {1 0}

