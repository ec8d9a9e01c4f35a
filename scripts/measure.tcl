# Measurements of the whole-converter bench: decoded output, triangular average, error and power

namespace eval measure {
    variable lsb 0.075
    variable full_scale 0.6
}

# One output sample y = k - 1 + 3 bs from the pin voltages k[3] k[2] k[1] k[0] bs.
# A pin between 20% and 80% of the supply is caught mid-edge, so the sample is refused.
proc measure::decode_y {levels vdd} {
    if {[llength $levels] != 5} {
        error "decode_y: expected k3 k2 k1 k0 bs, got '$levels'"
    }
    set bits {}
    foreach level $levels {
        if {![string is double -strict $level]} {
            error "decode_y: '$level' is not a voltage"
        }
        if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
            error "decode_y: pin at $level V is neither low nor high"
        }
        lappend bits [expr {$level >= 0.5 * $vdd}]
    }
    lassign $bits k3 k2 k1 k0 bs
    set k [expr {8 * $k3 + 4 * $k2 + 2 * $k1 + $k0}]
    return [expr {$k - 1 + 3 * $bs}]
}

# Weights 1, 2, ..., n/2, n/2, ..., 2, 1: two boxcars of n/2 and n/2 + 1 convolved
proc measure::triangular_weights {count} {
    set weights {}
    for {set i 0} {$i < $count} {incr i} {
        lappend weights [expr {min($i + 1, $count - $i)}]
    }
    return $weights
}

proc measure::triangular_average {samples} {
    set count [llength $samples]
    if {$count < 2} {
        error "triangular_average: need at least two samples, got $count"
    }
    set sum 0.0
    set total 0.0
    foreach sample $samples weight [triangular_weights $count] {
        if {![string is double -strict $sample]} {
            error "triangular_average: '$sample' is not a number"
        }
        set sum [expr {$sum + $weight * $sample}]
        set total [expr {$total + $weight}]
    }
    return [expr {$sum / $total}]
}

# Ideal output for a differential input, in coarse LSB with 0 at negative full scale
proc measure::ideal_code {vin} {
    variable lsb
    variable full_scale
    if {![string is double -strict $vin]} {
        error "ideal_code: '$vin' is not a voltage"
    }
    if {abs($vin) > $full_scale} {
        error "ideal_code: $vin V is outside full scale (+-$full_scale V)"
    }
    return [expr {($vin + $full_scale) / $lsb}]
}

proc measure::error_lsb {average vin} {
    return [expr {abs($average - [ideal_code $vin])}]
}

# Net power delivered by the sources, from their charges over a window.
# ngspice gives a source's current into its positive terminal, so a source
# delivers -V Q. Each entry is {name volts charge}.
proc measure::power_uw {sources seconds} {
    if {![string is double -strict $seconds] || $seconds <= 0} {
        error "power_uw: window of '$seconds' s"
    }
    if {[llength $sources] == 0} {
        error "power_uw: no sources"
    }
    set energy 0.0
    foreach source $sources {
        if {[llength $source] != 3} {
            error "power_uw: expected {name volts charge}, got '$source'"
        }
        lassign $source name volts charge
        if {![string is double -strict $volts] || ![string is double -strict $charge]} {
            error "power_uw: source $name has '$volts' V and '$charge' C"
        }
        set energy [expr {$energy - $volts * $charge}]
    }
    return [expr {1e6 * $energy / $seconds}]
}

# Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames
proc measure::read_table {path} {
    if {![file readable $path]} {
        error "read_table: no file $path"
    }
    set stream [open $path]
    set lines [split [string trim [read $stream]] "\n"]
    close $stream
    if {[llength $lines] < 2} {
        error "read_table: $path holds no data"
    }
    set names [lindex $lines 0]
    if {[lindex $names 0] ne "time"} {
        error "read_table: $path does not start with a time column"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "read_table: $path has a row of [llength $line] columns, not [llength $names]"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "read_table: '$value' in $path is not a number"
            }
        }
        lappend rows $line
    }
    return [list $names $rows]
}

# Values that ngspice's meas printed in a log, as a dict; each name must be there once
proc measure::read_measures {path names} {
    if {![file readable $path]} {
        error "read_measures: no file $path"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream
    set found [dict create]
    foreach name $names {
        set hits [regexp -all -inline -line "^[string tolower $name]\\s+=\\s+(\\S+)" [string tolower $text]]
        if {[llength $hits] != 2} {
            error "read_measures: '$name' is printed [expr {[llength $hits] / 2}] times in $path"
        }
        set value [lindex $hits 1]
        if {![string is double -strict $value]} {
            error "read_measures: '$name' is '$value' in $path"
        }
        dict set found $name $value
    }
    return $found
}

# Last time point of a run, printed by the deck as end_time, against the run's stop time. A run
# cut short leaves zeros in linearized vectors, so its figures must not be read.
proc measure::check_run_end {path tstop} {
    set end [dict get [read_measures $path {end_time}] end_time]
    if {$end < $tstop * (1.0 - 1e-6)} {
        error "check_run_end: the run ended at $end s, short of $tstop s"
    }
    return $end
}

# Rows of cycles first..last. Cycle n is read at first_read + n period, which must lie on a row
# of the table within a picosecond.
proc measure::read_rows {rows first_read period first last} {
    set found {}
    set row 0
    for {set cycle $first} {$cycle <= $last} {incr cycle} {
        set when [expr {$first_read + $cycle * $period}]
        while {$row < [llength $rows] && [lindex $rows $row 0] < $when - 1e-12} {
            incr row
        }
        if {$row >= [llength $rows] || abs([lindex $rows $row 0] - $when) > 1e-12} {
            error "no sample at [format %.4g $when] s for cycle $cycle"
        }
        lappend found [lindex $rows $row]
    }
    return $found
}

# Column numbers of names in a table's header
proc measure::columns {names wanted} {
    set columns {}
    foreach name $wanted {
        set column [lsearch -exact $names $name]
        if {$column < 0} {
            error "no column $name"
        }
        lappend columns $column
    }
    return $columns
}

# Output samples y of cycles first..last
proc measure::cycle_outputs {table vdd first_read period first last} {
    lassign $table names rows
    if {[catch {
        set columns [columns $names {v(k3) v(k2) v(k1) v(k0) v(bs)}]
        set read [read_rows $rows $first_read $period $first $last]
    } message]} {
        error "cycle_outputs: $message"
    }
    set outputs {}
    foreach row $read {
        set levels {}
        foreach column $columns {
            lappend levels [lindex $row $column]
        }
        lappend outputs [decode_y $levels $vdd]
    }
    return $outputs
}

# Differences plus - minus of two columns at the read times of cycles first..last
proc measure::cycle_differences {table plus minus first_read period first last} {
    lassign $table names rows
    if {[catch {
        lassign [columns $names [list $plus $minus]] high low
        set read [read_rows $rows $first_read $period $first $last]
    } message]} {
        error "cycle_differences: $message"
    }
    set values {}
    foreach row $read {
        lappend values [expr {[lindex $row $high] - [lindex $row $low]}]
    }
    return $values
}

# Largest |plus - minus| over the rows from start to stop (both in seconds)
proc measure::peak_difference {table plus minus start stop} {
    lassign $table names rows
    set high [lsearch -exact $names $plus]
    set low [lsearch -exact $names $minus]
    if {$high < 0 || $low < 0} {
        error "peak_difference: no column $plus or $minus"
    }
    if {$stop <= $start} {
        error "peak_difference: empty window $start to $stop"
    }
    set peak -1
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $start || $time > $stop} {
            continue
        }
        set value [expr {abs([lindex $row $high] - [lindex $row $low])}]
        if {$value > $peak} {
            set peak $value
        }
    }
    if {$peak < 0} {
        error "peak_difference: no rows between $start and $stop"
    }
    if {[lindex $rows end 0] < $stop - 1e-12} {
        error "peak_difference: the table ends at [lindex $rows end 0] s, before $stop s"
    }
    return $peak
}

# Rising crossings of half the supply by one column between start and stop (both in seconds)
proc measure::rising_edges {table name vdd start stop} {
    lassign $table names rows
    set column [lsearch -exact $names $name]
    if {$column < 0} {
        error "rising_edges: no column $name"
    }
    if {$stop <= $start} {
        error "rising_edges: empty window $start to $stop"
    }
    if {[lindex $rows end 0] < $stop - 1e-12} {
        error "rising_edges: the table ends at [lindex $rows end 0] s, before $stop s"
    }
    set edges 0
    set previous {}
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $start || $time > $stop} {
            continue
        }
        set high [expr {[lindex $row $column] >= 0.5 * $vdd}]
        if {$previous eq "0" && $high} {
            incr edges
        }
        set previous $high
    }
    return $edges
}

# Fine bit of cycles first..last, 0 or 1, refused mid-edge as in decode_y
proc measure::cycle_bits {table vdd first_read period first last} {
    lassign $table names rows
    if {[catch {
        set column [columns $names {v(bs)}]
        set read [read_rows $rows $first_read $period $first $last]
    } message]} {
        error "cycle_bits: $message"
    }
    set bits {}
    foreach row $read {
        set level [lindex $row $column]
        if {$level > 0.2 * $vdd && $level < 0.8 * $vdd} {
            error "cycle_bits: bs at $level V is neither low nor high"
        }
        lappend bits [expr {$level >= 0.5 * $vdd}]
    }
    return $bits
}

# Longest run of equal values in a list
proc measure::longest_run {values} {
    set longest 0
    set length 0
    set previous {}
    foreach value $values {
        set length [expr {$value eq $previous ? $length + 1 : 1}]
        set longest [expr {max($longest, $length)}]
        set previous $value
    }
    return $longest
}

# Cycles after the start of the lists until the loop converts again. A window of that many
# cycles converts when the triangular average of its outputs lies within tolerance of target,
# bs never holds one value for more than longest cycles and every first-integrator difference
# lies within swing. The loop is back at the first cycle from which every window to the end of
# the record converts, so the record must end with at least one converting window.
proc measure::recovery_cycles {outputs bits differences target window tolerance longest swing} {
    set count [llength $outputs]
    if {[llength $bits] != $count || [llength $differences] != $count} {
        error "recovery_cycles: $count outputs against [llength $bits] bits and [llength $differences] differences"
    }
    foreach value [concat $outputs $bits $differences [list $target $tolerance $swing]] {
        if {![string is double -strict $value]} {
            error "recovery_cycles: '$value' is not a number"
        }
    }
    if {![string is integer -strict $window] || $window < 2 || ![string is integer -strict $longest] || $longest < 1} {
        error "recovery_cycles: window '$window' or run '$longest' is not a count"
    }
    if {$count < $window} {
        error "recovery_cycles: $count cycles are fewer than one window of $window"
    }
    set back {}
    for {set start [expr {$count - $window}]} {$start >= 0} {incr start -1} {
        set stop [expr {$start + $window - 1}]
        set average [triangular_average [lrange $outputs $start $stop]]
        set converts [expr {abs($average - $target) <= $tolerance
                            && [longest_run [lrange $bits $start $stop]] <= $longest}]
        foreach difference [lrange $differences $start $stop] {
            if {abs($difference) > $swing} {
                set converts 0
            }
        }
        if {!$converts} {
            break
        }
        set back $start
    }
    if {$back eq {}} {
        error "recovery_cycles: not back by the last cycle"
    }
    return $back
}
