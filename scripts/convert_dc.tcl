# Main job: one DC conversion of the whole converter on transistors, through signoff sim
#   tclsh scripts/convert_dc.tcl --vin VOLTS [--corner tt|slow|fast]

set corners {tt slow fast}
set full_scale 0.6
set options [dict create --vin "" --corner tt]

proc refuse {message} {
    puts stderr "convert_dc: $message"
    exit 2
}

if {[llength $argv] % 2} {
    refuse "usage: tclsh scripts/convert_dc.tcl --vin VOLTS \[--corner tt|slow|fast\]"
}
foreach {key value} $argv {
    if {![dict exists $options $key]} {
        refuse "unknown option '$key'"
    }
    dict set options $key $value
}
set vin [dict get $options --vin]
set corner [dict get $options --corner]

if {![string is double -strict $vin]} {
    refuse "--vin needs a differential input in volts, got '$vin'"
}
if {abs($vin) > $full_scale} {
    refuse "vin = $vin V is outside full scale (-$full_scale V to +$full_scale V differential)"
}
if {$corner ni $corners} {
    refuse "unknown corner '$corner'; the corners are [join $corners {, }]"
}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# The run writes a line every four cycles, which is shown with an estimate of the time left
set cycles 96
set out [file join build dc_${corner}_$vin]
set started [clock seconds]
set channel [open "|signoff sim signoff/bathy_zoom.toml dc --corner $corner --samples 0 --at vin=$vin --out $out 2>@1" r]
fconfigure $channel -blocking 0
set output ""
set shown 0
set last {}
puts "convert_dc: $corner, vin = $vin V, about 45 minutes of one core; progress every four cycles"
while {1} {
    append output [read $channel]
    if {[eof $channel]} {
        break
    }
    foreach path [glob -nocomplain [file join $out spec dc * dc_progress.txt]] {
        set stream [open $path]
        set lines [split [string trim [read $stream]] "\n"]
        close $stream
        if {[regexp {^cycle (\d+) time (\S+)$} [lindex $lines end] -> cycle time] && $cycle > $shown} {
            set shown $cycle
            set last [lindex $lines end]
            set elapsed [expr {[clock seconds] - $started}]
            set left [expr {round($elapsed * double($cycles - $cycle) / $cycle / 60.0)}]
            puts [format "  cycle %2d of %d after %d min, about %d min left" $cycle $cycles \
                      [expr {$elapsed / 60}] $left]
            flush stdout
        }
    }
    after 5000
}
fconfigure $channel -blocking 1
if {[catch {close $channel} message]} {
    puts stderr $output
    set where "before cycle 4"
    if {$last ne {}} {
        regexp {^cycle (\d+) time (\S+)$} $last -> cycle time
        set where "after cycle $cycle (t = $time s)"
    }
    foreach path [glob -nocomplain [file join $out spec dc * run.log]] {
        set stream [open $path]
        foreach line [split [read $stream] "\n"] {
            if {[regexp -nocase {timestep too small} $line]} {
                set where "[string trim $line], $where"
            }
        }
        close $stream
    }
    refuse "the simulation stopped $where"
}

set figures [dict create]
foreach {- name value} [regexp -all -inline {(\w+)=([-+0-9.eE]+)} $output] {
    dict set figures $name $value
}
foreach name {code_avg err_lsb power_uw} {
    if {![dict exists $figures $name]} {
        puts stderr $output
        refuse "the run printed no $name"
    }
}
puts [format "bathy-zoom, %s corner, vin = %+.4f V (ideal code %.3f LSB), schematic on transistors" \
    $corner $vin [expr {($vin + $full_scale) / 0.075}]]
puts [format "  averaged code  %.4f LSB" [dict get $figures code_avg]]
puts [format "  error          %.4f LSB" [dict get $figures err_lsb]]
puts [format "  power          %.1f uW" [dict get $figures power_uw]]
