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
if {[catch {exec signoff sim signoff/bathy_zoom.toml dc --corner $corner --samples 0 --at vin=$vin 2>@1} output]} {
    puts stderr $output
    refuse "the simulation failed"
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
