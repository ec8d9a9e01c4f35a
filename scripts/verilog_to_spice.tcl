#!/usr/bin/env tclsh
# Gate-level Verilog from synthesis to a SPICE subcircuit of kit standard cells

proc fail {message} {
    puts stderr "verilog_to_spice: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} channel]} {
        fail "can't read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Kit cells and their pins in the kit's own order
proc read_kit {path} {
    set text [regsub -all {\n\+} [read_text $path] { }]
    set cells [dict create]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
            set pins [lsearch -all -inline -not -regexp [regexp -all -inline {\S+} $pins] {=}]
            dict set cells $name $pins
        }
    }
    if {[dict size $cells] == 0} {
        fail "no subcircuits in $path"
    }
    return $cells
}

# Tokens of the netlist, comments and attributes removed
proc tokenize {text} {
    regsub -all {/\*.*?\*/} $text { } text
    regsub -all {\(\*.*?\*\)} $text { } text
    regsub -all {//[^\n]*} $text { } text
    set pattern {\\\S+|[A-Za-z_][A-Za-z0-9_$]*|[0-9]+'[sS]?[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+|[()\[\]{},;.:=]|\S}
    return [regexp -all -inline $pattern $text]
}

# Parser state: the token list and the position in it
proc peek {} {
    global tokens position
    return [lindex $tokens $position]
}

proc next {} {
    global tokens position
    if {$position >= [llength $tokens]} {
        fail "unexpected end of the netlist"
    }
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc expect {wanted} {
    set token [next]
    if {$token ne $wanted} {
        fail "expected '$wanted' but found '$token' near token [context]"
    }
}

proc context {} {
    global tokens position
    return "$position ([join [lrange $tokens [expr {max(0, $position - 6)}] [expr {$position + 3}]] { }])"
}

proc identifier {} {
    set token [next]
    if {[string index $token 0] eq "\\"} {
        return [string range $token 1 end]
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $token]} {
        fail "expected a name but found '$token' near token [context]"
    }
    return $token
}

proc number {} {
    set token [next]
    if {![string is digit -strict $token]} {
        fail "expected a number but found '$token' near token [context]"
    }
    return [scan $token %d]
}

proc range_bits {msb lsb} {
    set step [expr {$msb >= $lsb ? -1 : 1}]
    set bits {}
    for {set index $msb} {$index != $lsb + $step} {incr index $step} {
        lappend bits $index
    }
    return $bits
}

# Constant bits, MSB first, as rail names
proc constant_bits {token} {
    if {![regexp {^([0-9]+)'[sS]?([bBoOdDhH])([0-9a-fA-F_]+)$} $token -> size base digits]} {
        fail "can't read constant '$token'"
    }
    set digits [string map {_ {}} $digits]
    switch -nocase $base {
        b { set value [expr "0b$digits"] }
        o { set value [expr "0o$digits"] }
        d { set value [expr {$digits}] }
        h { set value [expr "0x$digits"] }
    }
    set bits {}
    for {set index [expr {$size - 1}]} {$index >= 0} {incr index -1} {
        lappend bits [expr {($value >> $index) & 1 ? "vdd" : "vss"}]
    }
    return $bits
}

# One expression as a list of bit names, MSB first
proc expression {} {
    global nets
    set token [peek]
    if {$token eq "\{"} {
        next
        set bits {}
        while 1 {
            lappend bits {*}[expression]
            set token [next]
            if {$token eq "\}"} {
                break
            }
            if {$token ne ","} {
                fail "expected ',' or '\}' in a concatenation near token [context]"
            }
        }
        return $bits
    }
    if {[regexp {^[0-9]+'} $token]} {
        return [constant_bits [next]]
    }
    set name [identifier]
    if {![dict exists $nets $name]} {
        fail "net '$name' is used but not declared"
    }
    set width [dict get $nets $name]
    if {[peek] eq "\["} {
        next
        set msb [number]
        set lsb $msb
        if {[peek] eq ":"} {
            next
            set lsb [number]
        }
        expect "\]"
        if {$width eq ""} {
            fail "net '$name' is a single bit but is indexed"
        }
        lassign $width high low
        foreach index [list $msb $lsb] {
            if {$index < min($high, $low) || $index > max($high, $low)} {
                fail "index $index is outside $name\[$high:$low\]"
            }
        }
        return [lmap index [range_bits $msb $lsb] {string cat $name "\[$index\]"}]
    }
    if {$width eq ""} {
        return [list $name]
    }
    lassign $width high low
    return [lmap index [range_bits $high $low] {string cat $name "\[$index\]"}]
}

# Nets joined by assign statements
proc root {bit} {
    global parent
    while {[dict exists $parent $bit]} {
        set bit [dict get $parent $bit]
    }
    return $bit
}

proc rank {bit} {
    global port_bits
    if {$bit in {vdd vss}} {
        return 2
    }
    if {[dict exists $port_bits $bit]} {
        return 1
    }
    return 0
}

proc join_nets {first second} {
    global parent shorts
    set first [root $first]
    set second [root $second]
    if {$first eq $second} {
        return
    }
    if {[rank $second] > [rank $first]} {
        lassign [list $second $first] first second
    }
    if {[rank $second] > 0} {
        # Two ports, or a port and a rail: keep both names and short them
        if {[rank $second] == 2 || [rank $first] == 2 && [rank $second] == 2} {
            fail "assign shorts vdd to vss"
        }
        lappend shorts [list $first $second]
        return
    }
    dict set parent $second $first
}

if {$argc != 2} {
    fail "usage: tclsh scripts/verilog_to_spice.tcl NETLIST.v OUTPUT.spice"
}
lassign $argv source target
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [read_kit $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]

set tokens [tokenize [read_text $source]]
set position 0

# Module header
expect module
set module [identifier]
set header {}
expect "("
if {[peek] ne ")"} {
    while 1 {
        lappend header [identifier]
        set token [next]
        if {$token eq ")"} {
            break
        }
        if {$token ne ","} {
            fail "expected ',' or ')' in the port list near token [context]"
        }
    }
} else {
    next
}
expect ";"

# Declarations, assignments and cells
set nets [dict create]
set directions [dict create]
set assigns {}
set instances {}
while 1 {
    set token [peek]
    if {$token eq "endmodule"} {
        next
        break
    }
    if {$token in {input output inout wire}} {
        next
        set width ""
        if {[peek] eq "\["} {
            next
            set high [number]
            expect ":"
            set low [number]
            expect "\]"
            set width [list $high $low]
        }
        while 1 {
            set name [identifier]
            if {[string tolower $name] in {vdd vss}} {
                fail "net '$name' collides with a supply name"
            }
            if {[dict exists $nets $name] && [dict get $nets $name] ne $width} {
                fail "net '$name' is declared twice with different widths"
            }
            dict set nets $name $width
            if {$token ne "wire"} {
                dict set directions $name $token
            }
            set separator [next]
            if {$separator eq ";"} {
                break
            }
            if {$separator ne ","} {
                fail "expected ',' or ';' in a declaration near token [context]"
            }
        }
        continue
    }
    if {$token eq "assign"} {
        next
        set left [expression]
        expect "="
        set right [expression]
        expect ";"
        if {[llength $left] != [llength $right]} {
            fail "assign of [llength $right] bits to [llength $left] bits near token [context]"
        }
        lappend assigns [list $left $right]
        continue
    }
    if {$token in {always always_ff always_comb initial reg logic assign parameter localparam function generate}} {
        fail "unsupported statement '$token' near token [context]"
    }
    if {[regexp {^(\\|[A-Za-z_])} $token]} {
        set cell [identifier]
        if {![dict exists $kit $cell]} {
            fail "cell '$cell' is not a kit standard cell"
        }
        if {[peek] eq "#"} {
            fail "cell '$cell' has parameters, which this script can't map"
        }
        set instance [identifier]
        expect "("
        set pins [dict create]
        if {[peek] ne ")"} {
            while 1 {
                expect "."
                set pin [identifier]
                expect "("
                set bits {}
                if {[peek] ne ")"} {
                    set bits [expression]
                }
                expect ")"
                if {[llength $bits] > 1} {
                    fail "pin $pin of $instance is connected to [llength $bits] bits"
                }
                if {[dict exists $pins $pin]} {
                    fail "pin $pin of $instance is connected twice"
                }
                dict set pins $pin [lindex $bits 0]
                set separator [next]
                if {$separator eq ")"} {
                    break
                }
                if {$separator ne ","} {
                    fail "expected ',' or ')' in the pins of $instance near token [context]"
                }
            }
        } else {
            next
        }
        expect ";"
        lappend instances [list $cell $instance $pins]
        continue
    }
    fail "can't parse '$token' near token [context]"
}
if {[peek] ne ""} {
    fail "more than one module in $source, found '[peek]' after endmodule"
}

# Ports expanded as declared, MSB first for buses
set ports {}
set port_bits [dict create]
foreach name $header {
    if {![dict exists $directions $name]} {
        fail "port '$name' has no direction"
    }
    set width [dict get $nets $name]
    if {$width eq ""} {
        set bits [list $name]
    } else {
        set bits [lmap index [range_bits {*}$width] {string cat $name "\[$index\]"}]
    }
    foreach bit $bits {
        lappend ports $bit
        dict set port_bits $bit 1
    }
}

set parent [dict create]
set shorts {}
foreach assign $assigns {
    foreach left [lindex $assign 0] right [lindex $assign 1] {
        join_nets $left $right
    }
}

# Internal names made safe for SPICE
set spice_names [dict create]
set used [dict create vdd 1 vss 1]
foreach port $ports {
    dict set used $port 1
}
proc spice_net {bit} {
    global spice_names used port_bits
    set bit [root $bit]
    if {$bit in {vdd vss} || [dict exists $port_bits $bit]} {
        return $bit
    }
    if {[dict exists $spice_names $bit]} {
        return [dict get $spice_names $bit]
    }
    # ngspice mangles brackets in node names inside a subcircuit unless they are ports
    regsub -all {[^A-Za-z0-9_]} $bit _ name
    set candidate $name
    set count 1
    while {[dict exists $used $candidate]} {
        set candidate ${name}_$count
        incr count
    }
    dict set used $candidate 1
    dict set spice_names $bit $candidate
    return $candidate
}

set outputs {X Y Q Q_N Z GCLK L_HI L_LO}
set lines {}
set names [dict create]
foreach entry $instances {
    lassign $entry cell instance pins
    regsub -all {[^A-Za-z0-9_]} $instance _ name
    set name X$name
    set base $name
    set count 1
    while {[dict exists $names $name]} {
        set name ${base}_$count
        incr count
    }
    dict set names $name 1
    set nodes {}
    foreach pin [dict get $kit $cell] {
        if {[dict exists $pins $pin] && [dict get $pins $pin] ne ""} {
            lappend nodes [spice_net [dict get $pins $pin]]
            dict unset pins $pin
        } elseif {[string toupper $pin] in {VDD VSS}} {
            lappend nodes [string tolower $pin]
            dict unset pins $pin
        } elseif {$pin in $outputs} {
            lappend nodes [spice_net "${instance}_${pin}_open"]
            dict unset pins $pin
        } else {
            fail "input $pin of $instance ($cell) is not connected"
        }
    }
    if {[dict size $pins] > 0} {
        fail "$cell has no pin [join [dict keys $pins] {, }] (instance $instance)"
    }
    lappend lines "$name [join $nodes { }] $cell"
}

set count 0
foreach short $shorts {
    incr count
    lappend lines "* port joined to a port or a rail by assign"
    lappend lines "Rshort$count [lindex $short 0] [lindex $short 1] 1m"
}

# Write the subcircuit
set text "* Generated by scripts/verilog_to_spice.tcl from $source\n"
set line ".subckt $module"
foreach port [concat $ports vdd vss] {
    if {[string length $line] + [string length $port] > 98} {
        append text $line\n
        set line "+"
    }
    append line " $port"
}
append text $line\n
append text [join $lines \n]\n
append text ".ends $module\n"

if {[catch {open $target w} channel]} {
    fail "can't write $target"
}
puts -nonewline $channel $text
close $channel
