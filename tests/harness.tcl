# Minimal test harness: each case is a script whose result must equal the expected value,
# lie within a tolerance of it, or raise an error

namespace eval harness {
    variable passed 0
    variable failed {}
    variable misses {}
}

proc harness::load_misses {path} {
    variable misses
    if {[file exists $path]} {
        set stream [open $path]
        foreach line [split [read $stream] "\n"] {
            set line [string trim $line]
            if {$line ne "" && ![string match "#*" $line]} {
                lappend misses [lindex $line 0]
            }
        }
        close $stream
    }
}

proc harness::record {name ok detail} {
    variable passed
    variable failed
    if {$ok} {
        incr passed
        puts "pass  $name"
    } else {
        lappend failed $name
        puts "FAIL  $name: $detail"
    }
}

proc harness::equal {name script expected} {
    if {[catch {uplevel 1 $script} result]} {
        record $name 0 "raised '$result'"
    } else {
        record $name [expr {$result eq $expected}] "gave '$result', expected '$expected'"
    }
}

proc harness::near {name script expected tolerance} {
    if {[catch {uplevel 1 $script} result]} {
        record $name 0 "raised '$result'"
    } elseif {![string is double -strict $result]} {
        record $name 0 "gave '$result', not a number"
    } else {
        record $name [expr {abs($result - $expected) <= $tolerance}] "gave $result, expected $expected +- $tolerance"
    }
}

proc harness::fails {name script pattern} {
    if {[catch {uplevel 1 $script} result]} {
        record $name [string match $pattern $result] "raised '$result', expected '$pattern'"
    } else {
        record $name 0 "returned '$result' instead of failing"
    }
}

# Listed misses are printed but leave the exit code alone
proc harness::summary {} {
    variable passed
    variable failed
    variable misses
    set blocking {}
    foreach name $failed {
        if {$name in $misses} {
            puts "known miss: $name"
        } else {
            lappend blocking $name
        }
    }
    puts "[expr {$passed}] passed, [llength $failed] failed"
    return [expr {[llength $blocking] > 0}]
}
