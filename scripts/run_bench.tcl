# Trims the loop filter at this corner and sample, then runs benches/BENCH.sp at the picked code

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

namespace eval bench {}

proc bench::read_file {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc bench::write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# Deck for this run: the bench's title, then the corner's header and cells, the bench's body with
# project paths made absolute, and the header's parameters once more at the end. signoff puts its
# parameters last in a plain deck too, so that the corner and the at values win over a deck's own
# defaults (dc.sp sets vin=0).
proc bench::compose_deck {deck_text header netlist codes} {
    variable ::root
    set lines [split [string trimright $deck_text] "\n"]
    set title [lindex $lines 0]
    set body {}
    set code_lines 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.param\s+trim1_code=3\s+trim2_code=3\s*$} $line]} {
            incr code_lines
            lassign $codes code1 code2
            lappend body ".param trim1_code=$code1 trim2_code=$code2"
            continue
        }
        if {[regexp -nocase {^\.param\s+trim[12]_code} $line]} {
            error "the trim codes must be set on one line '.param trim1_code=3 trim2_code=3'"
        }
        if {[regexp -nocase {^\.end\s*$} $line]} {
            continue
        }
        if {[regexp -nocase {^\.include\s+(\S+)\s*$} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        lappend body $line
    }
    if {$code_lines != 1} {
        error "the deck carries $code_lines lines '.param trim1_code=3 trim2_code=3', not one"
    }

    set parameters {}
    foreach line [split [read_file $header] "\n"] {
        if {[regexp -nocase {^\.param\s} $line]} {
            lappend parameters $line
        }
    }
    return [join [concat [list $title ".include $header" ".include $netlist"] $body $parameters {.end}] "\n"]\n
}

# One ngspice run in the run folder. A run whose log holds an error, a failed measure or a
# timestep failure fails, because ngspice exits 0 after most of them.
proc bench::simulate {directory name} {
    set log [file join $directory $name.log]
    if {[catch {exec sh -c "cd '$directory' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        error "ngspice on $name.sp: $message (see $log)"
    }
    check_log $log
    return $log
}

# ngspice retries a failed gmin or source stepping by itself, so only those lines are let through.
# A deck's own stop points (the dc bench's progress) each print one "simulation interrupted", so
# there must be exactly as many of those as stop conditions met.
proc bench::check_log {log} {
    set stops 0
    set interruptions 0
    foreach line [split [read_file $log] "\n"] {
        if {[regexp -nocase {stepping} $line]} {
            continue
        }
        if {[regexp -nocase {condition met: stop} $line]} {
            incr stops
            continue
        }
        if {[regexp -nocase {simulation interrupted} $line]} {
            incr interruptions
            continue
        }
        if {[regexp -nocase {\merror\M|\mfailed|timestep too small} $line]} {
            error "ngspice: '[string trim $line]' in $log"
        }
    }
    if {$interruptions != $stops} {
        error "ngspice: $interruptions interruptions for $stops stop points in $log"
    }
}

# name = number lines, as a plain deck prints its figures
proc bench::figures {log} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set found {}
    foreach line [split [read_file $log] "\n"] {
        if {[regexp "^\\s*(\[A-Za-z_\]\\w*)\\s*=\\s*($number)\\s*$" $line -> name value]} {
            lappend found "$name = $value"
        }
    }
    return $found
}

proc bench::main {argv} {
    global env
    variable ::root

    set name {}
    set post {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set argument [lindex $argv $i]
        if {$argument eq "--post" && $i + 1 < [llength $argv]} {
            incr i
            set post [lindex $argv $i]
        } elseif {$name eq {} && ![string match -* $argument]} {
            set name $argument
        } else {
            error "usage: tclsh scripts/run_bench.tcl BENCH \[--post COMMAND\]"
        }
    }
    if {$name eq {}} {
        error "usage: tclsh scripts/run_bench.tcl BENCH \[--post COMMAND\]"
    }
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($variable)] || $env($variable) eq {}} {
            error "$variable is not set"
        }
    }
    set directory $env(SIGNOFF_DIR)
    set header $env(SIGNOFF_HEADER)
    set netlist $env(SIGNOFF_NETLIST)
    set deck_text [read_file [file join $root benches $name.sp]]

    # step response at the nominal code
    set nominal [list $trim::nominal_code $trim::nominal_code]
    set step_text [read_file [file join $root benches int1_step.sp]]
    write_file [file join $directory int1_step.sp] [compose_deck $step_text $header $netlist $nominal]
    file delete [file join $directory int1_step.txt]
    simulate $directory int1_step
    set table [measure::read_table [file join $directory int1_step.txt]]
    set response [trim::step_response $table vout $trim::step_time $trim::step_volts]
    set gain [dict get $response gain]

    # A settled step of the wrong gain is a measurement of a broken integrator, not a failed
    # run. The deck then runs at code 3 so that its own rows judge the circuit, and the
    # step_gain rows fail on the gain.
    set fit {}
    set code $trim::nominal_code
    if {[trim::gain_ok $gain]} {
        set fit [trim::fit_lag $table vout $trim::step_time $trim::step_volts]
        lassign [trim::pick [dict get $fit tau]] code predicted
    }

    # bench at the picked code, the same for both integrators
    write_file [file join $directory run.sp] [compose_deck $deck_text $header $netlist [list $code $code]]
    set log [simulate $directory run]
    foreach line [figures $log] {
        puts $line
    }
    puts "trim1_code = $code"
    puts "trim2_code = $code"
    puts [format "step_gain = %.4f" $gain]
    if {$fit ne {}} {
        puts [format "trim_tau_ns = %.2f" [expr {1e9 * [dict get $fit tau]}]]
        puts [format "trim_predicted_pct = %.2f" [expr {100 * $predicted}]]
    }

    # The post command starts in the project's root, as signoff starts one.
    if {$post ne {}} {
        if {[catch {exec sh -c "cd '$root' && $post" >@ stdout 2>@ stderr} message]} {
            error "post command '$post': $message"
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main $argv} message]} {
        puts stderr "run_bench: $message"
        exit 1
    }
}
