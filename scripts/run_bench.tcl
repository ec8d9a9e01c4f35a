# Trims the loop filter at this corner and sample, then runs benches/BENCH.sp at the picked code

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts trim.tcl]

proc fail {message} {
    puts stderr "run_bench: $message"
    exit 1
}

proc read_file {path} {
    if {![file readable $path]} {
        fail "no file $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    return $text
}

proc write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# Deck for this run: the bench's title, then the corner's header and cells, the bench's body with
# project paths made absolute, and the header's parameters once more at the end. signoff puts its
# parameters last in a plain deck too, so that the corner and the at values win over a deck's own
# defaults (dc.sp sets vin=0).
proc compose_deck {deck_text header netlist codes} {
    global root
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
            fail "the trim codes must be set on one line '.param trim1_code=3 trim2_code=3'"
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
        fail "the deck carries $code_lines lines '.param trim1_code=3 trim2_code=3', not one"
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
proc simulate {directory name} {
    set log [file join $directory $name.log]
    if {[catch {exec sh -c "cd '$directory' && ngspice -b $name.sp > $name.log 2>&1"} message]} {
        fail "ngspice on $name.sp: $message (see $log)"
    }
    foreach line [split [read_file $log] "\n"] {
        if {[regexp -nocase {\merror\M|failed!|timestep too small|simulation interrupted} $line]} {
            fail "ngspice on $name.sp: '[string trim $line]' (see $log)"
        }
    }
    return $log
}

# name = number lines, as a plain deck prints its figures
proc figures {log} {
    set number {[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?}
    set found {}
    foreach line [split [read_file $log] "\n"] {
        if {[regexp "^\\s*(\[A-Za-z_\]\\w*)\\s*=\\s*($number)\\s*$" $line -> name value]} {
            lappend found "$name = $value"
        }
    }
    return $found
}

# arguments
set bench {}
set post {}
for {set i 0} {$i < $argc} {incr i} {
    set argument [lindex $argv $i]
    if {$argument eq "--post"} {
        incr i
        if {$i >= $argc} {
            fail "--post needs a command"
        }
        set post [lindex $argv $i]
    } elseif {$bench eq {} && ![string match -* $argument]} {
        set bench $argument
    } else {
        fail "usage: tclsh scripts/run_bench.tcl BENCH \[--post COMMAND\]"
    }
}
if {$bench eq {}} {
    fail "usage: tclsh scripts/run_bench.tcl BENCH \[--post COMMAND\]"
}
foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
    if {![info exists env($name)] || $env($name) eq {}} {
        fail "$name is not set"
    }
}
set directory $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)
set deck [file join $root benches $bench.sp]
set deck_text [read_file $deck]

# step response at the nominal code
set step_deck [file join $root benches int1_step.sp]
set nominal [list $trim::nominal_code $trim::nominal_code]
write_file [file join $directory int1_step.sp] [compose_deck [read_file $step_deck] $header $netlist $nominal]
simulate $directory int1_step
if {[catch {
    set table [measure::read_table [file join $directory int1_step.txt]]
    set fit [trim::fit_lag $table vout $trim::step_time $trim::step_volts]
    lassign [trim::pick [dict get $fit tau]] code predicted
} message]} {
    fail $message
}

# bench at the picked code, the same for both integrators
write_file [file join $directory run.sp] [compose_deck $deck_text $header $netlist [list $code $code]]
set log [simulate $directory run]
foreach line [figures $log] {
    puts $line
}
puts "trim1_code = $code"
puts "trim2_code = $code"
puts [format "trim_tau_ns = %.2f" [expr {1e9 * [dict get $fit tau]}]]
puts [format "trim_predicted_pct = %.2f" [expr {100 * $predicted}]]

if {$post ne {}} {
    if {[catch {exec sh -c "cd '$root' && $post" >@ stdout 2>@ stderr} message]} {
        fail "post command '$post': $message"
    }
}
