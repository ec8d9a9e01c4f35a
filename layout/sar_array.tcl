# SAR capacitor array: cap_cmim units of both sides with a dummy ring

# Placement, top row first. p and n are the two sides, then the bit (t is the
# unit on the reference). The n half is the mirror image of the p half.
set sar_array_plan {
    d  d  d  d  d  d  d  d  d  d
    d  n3 p3 n2 p3 n3 p2 n3 p3 d
    d  n3 p2 nt p1 n1 pt n2 p3 d
    d  n2 p3 n1 p0 n0 p1 n3 p2 d
    d  n3 p3 n3 p2 n2 p3 n3 p3 d
    d  d  d  d  d  d  d  d  d  d
}

# Interface A pins: net, x centre, width
set sar_array_pins {
    vss -21 1.2  vrefp -18 1.2  bp3 -15 0.6  bp2 -12 0.6  bp1 -9 0.6  bp0 -6 0.6  topp -3 0.6
    vss  21 1.2  vrefn  18 1.2  bn3  15 0.6  bn2  12 0.6  bn1  9 0.6  bn0  6 0.6  topn  3 0.6
}

proc sar_array_rect {layer x1 y1 x2 y2} {
    set coords {}
    foreach v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {
        lappend coords [format %.3fum [expr {round($v * 200.0) / 200.0}]]
    }
    box values {*}$coords
    paint $layer
}

# Square contact centred on (x, y)
proc sar_array_via {layer x y size} {
    set h [expr {$size / 2.0}]
    sar_array_rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc draw_sar_array {} {
    global sar_array_plan sar_array_pins sar_array_ports

    # Unit pitch. The 10.6 um column pitch leaves room for a TopMetal1 strap
    # (1.64 um) at 1.64 um from the plates on each side, so the straps can run
    # down between the bottom dummies. The 11.2 um row pitch holds eight Metal4
    # tracks below each row, with every via4 0.81 um clear of the MIM (MIM.i).
    set px 10.6
    set py 11.2
    set y0 12.0
    set edge 53.0

    # Top-plate buses, the lower one carrying the pin drops
    set ya 2.5
    set yb 4.5

    load sar_array
    box values 0 0 0 0

    # Units
    set rows [expr {[llength $sar_array_plan] / 10}]
    set index(p) 0
    set unitdef ""
    set dummy 0
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < 10} {incr c} {
            set kind [lindex $sar_array_plan [expr {($rows - 1 - $r) * 10 + $c}]]
            set x [expr {($c - 4.5) * $px}]
            set y [expr {$y0 + $r * $py}]
            set unit($c,$r) $kind
            if {$kind eq "d"} {
                set name XD[incr dummy]
            } else {
                set name [sar_array_name $c $r]
            }
            box values [format %.3fum [expr {$x - 3.6}]] [format %.3fum [expr {$y - 3.6}]] \
                [format %.3fum [expr {$x - 3.6}]] [format %.3fum [expr {$y - 3.6}]]
            if {$unitdef eq ""} {
                magic::gencell sg13g2::cap_cmim $name w 6 l 6
                set unitdef [lindex [cellname list children sar_array] 0]
            } else {
                getcell $unitdef
                identify $name
            }
        }
    }
    set ytop [expr {$y0 + ($rows - 1) * $py}]

    # Dummy ring and shields, all vss on Metal5
    sar_array_rect m5 -$edge [expr {$y0 - 5.0}] $edge [expr {$y0 + 3.6}]
    sar_array_rect m5 -$edge [expr {$ytop - 3.6}] $edge [expr {$ytop + 5.0}]
    sar_array_rect m5 -$edge [expr {$y0 - 5.0}] [expr {-4.5 * $px + 3.6}] [expr {$ytop + 5.0}]
    sar_array_rect m5 [expr {4.5 * $px - 3.6}] [expr {$y0 - 5.0}] $edge [expr {$ytop + 5.0}]
    for {set g -4} {$g <= 4} {incr g} {
        set x [expr {$g * $px}]
        sar_array_rect m5 [expr {$x - 1.1}] $y0 [expr {$x + 1.1}] $ytop
    }

    # Dummy top plates to vss through TopVia1 outside the MIM
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < 10} {incr c} {
            if {$unit($c,$r) ne "d"} continue
            set x [expr {($c - 4.5) * $px}]
            set y [expr {$y0 + $r * $py}]
            if {$c == 0 || $c == 9} {
                set s [expr {$c == 0 ? -1 : 1}]
                sar_array_rect m6 [expr {$x + $s * 2.5}] [expr {$y - 0.82}] [expr {$x + $s * 4.89}] [expr {$y + 0.82}]
                sar_array_via via5 [expr {$x + $s * 4.26}] $y 0.62
            } else {
                set s [expr {$r == 0 ? -1 : 1}]
                sar_array_rect m6 [expr {$x - 0.82}] [expr {$y + $s * 2.5}] [expr {$x + 0.82}] [expr {$y + $s * 4.89}]
                sar_array_via via5 $x [expr {$y + $s * 4.26}] 0.62
            }
        }
    }

    # Top plates: one strap per column in the outer gap, down to its bus
    foreach {net xpin wpin} $sar_array_pins { set pinx($net) $xpin }
    for {set c 1} {$c <= 8} {incr c} {
        set x [expr {($c - 4.5) * $px}]
        set s [expr {$c <= 4 ? -1 : 1}]
        set xs [expr {$x + $s * $px / 2.0}]
        set side [string index $unit($c,1) 0]
        if {($side eq "p") == ($s < 0)} { set yland $ya } else { set yland $yb }
        sar_array_rect m6 [expr {$xs - 0.82}] [expr {$yland - 0.82}] [expr {$xs + 0.82}] [expr {$ytop - $py + 0.82}]
        sar_array_via via5 $xs $yland 0.62
        for {set r 1} {$r < $rows - 1} {incr r} {
            set y [expr {$y0 + $r * $py}]
            sar_array_rect m6 [expr {$x + $s * 2.5}] [expr {$y - 0.82}] $xs [expr {$y + 0.82}]
        }
    }

    # Buses: p low on the left and high on the right, n the mirror image.
    # They cross once at x = 0, p on TopMetal1 over n on Metal5.
    sar_array_rect m5 -32.3 [expr {$ya - 0.5}] -1.1 [expr {$ya + 0.5}]
    sar_array_rect m5 1.1 [expr {$ya - 0.5}] 32.3 [expr {$ya + 0.5}]
    sar_array_rect m5 -42.9 [expr {$yb - 0.5}] 2.1 [expr {$yb + 0.5}]
    sar_array_rect m5 1.1 [expr {$ya - 0.5}] 2.1 [expr {$yb + 0.5}]
    sar_array_rect m5 2.7 [expr {$yb - 0.5}] 42.9 [expr {$yb + 0.5}]
    sar_array_rect m6 -2.42 [expr {$ya - 0.82}] -0.78 [expr {$yb + 0.82}]
    sar_array_rect m6 -2.42 [expr {$yb - 0.82}] 4.02 [expr {$yb + 0.82}]
    sar_array_via via5 -1.6 $ya 0.62
    sar_array_via via5 3.2 $yb 0.62

    # Pins, with the top-plate and vss drops
    foreach {net xpin wpin} $sar_array_pins {
        sar_array_rect m3 [expr {$xpin - $wpin / 2.0}] 0 [expr {$xpin + $wpin / 2.0}] 1.0
        set top($net) 1.0
    }
    foreach net {topp topn} {
        set x $pinx($net)
        set top($net) [expr {$ya - 0.15}]
        sar_array_rect m4 [expr {$x - 0.15}] [expr {$ya - 0.55}] [expr {$x + 0.15}] [expr {$ya + 0.4}]
        sar_array_via via3 $x [expr {$ya - 0.35}] 0.2
        sar_array_via via4 $x [expr {$ya + 0.25}] 0.2
    }
    foreach x {-21 21} {
        set ylow [expr {$y0 - 4.6}]
        sar_array_rect m3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] [expr {$ylow + 0.3}]
        sar_array_rect m4 [expr {$x - 0.15}] $ylow [expr {$x + 0.15}] [expr {$ylow + 1.2}]
        sar_array_via via3 $x [expr {$ylow + 0.1}] 0.2
        sar_array_via via4 $x [expr {$ylow + 1.1}] 0.2
    }

    # Bottom plates: a Metal5 tab from each unit down to its net's Metal4 track
    # below the row, and a Metal3 line from each pin up through the tracks
    set order {bp3 bn3 bp2 bn2 bp1 bn1 bp0 bn0 vrefp vrefn}
    for {set r 1} {$r < $rows - 1} {incr r} {
        set y [expr {$y0 + $r * $py}]
        set used {}
        foreach net $order {
            set xs {}
            for {set c 1} {$c <= 8} {incr c} {
                if {[sar_array_net $unit($c,$r)] eq $net} { lappend xs [expr {($c - 4.5) * $px}] }
            }
            if {$xs eq ""} continue
            set yt [expr {$y - 4.01 - 0.45 * [llength $used]}]
            lappend used $net
            lappend xs $pinx($net)
            set xs [lsort -real $xs]
            sar_array_rect m4 [expr {[lindex $xs 0] - 0.3}] [expr {$yt - 0.1}] [expr {[lindex $xs end] + 0.3}] [expr {$yt + 0.1}]
            foreach x [lrange $xs 0 end] {
                if {$x == $pinx($net)} {
                    sar_array_via via3 $x $yt 0.2
                } else {
                    sar_array_rect m5 [expr {$x - 0.15}] [expr {$yt - 0.1}] [expr {$x + 0.15}] [expr {$y - 3.5}]
                    sar_array_via via4 $x $yt 0.2
                }
            }
            if {$yt + 0.15 > $top($net)} { set top($net) [expr {$yt + 0.15}] }
        }
    }
    foreach {net xpin wpin} $sar_array_pins {
        if {[string match top* $net] || $net eq "vss"} continue
        sar_array_rect m3 [expr {$xpin - 0.3}] 0 [expr {$xpin + 0.3}] $top($net)
    }
    foreach net {topp topn} {
        set x $pinx($net)
        sar_array_rect m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] $top($net)
    }

    # Labels
    foreach {net xpin wpin} $sar_array_pins {
        set h [expr {$wpin / 2.0}]
        box values [format %.3fum [expr {$xpin - $h}]] 0 [format %.3fum [expr {$xpin + $h}]] 1.0um
        label $net c m3
        port make
    }
    select clear
    set sar_array_ports {{vrefp metal3 -18 1.5} {vrefn metal3 18 1.5} {vss metal3 -21 1.5}}
}

proc sar_array_net {kind} {
    switch -glob -- $kind {
        pt { return vrefp }
        nt { return vrefn }
        p? { return bp[string index $kind 1] }
        n? { return bn[string index $kind 1] }
    }
    return ""
}

# Device names follow the schematic: XC1..XC16 by bit on the p side, and each
# n unit takes the name of its p mirror image plus 16.
proc sar_array_name {c r} {
    global sar_array_plan
    set rows [expr {[llength $sar_array_plan] / 10}]
    set first {3 1 2 9 1 13 0 15 t 16}
    set seen 0
    set pc [expr {$c % 2 == 0 ? $c : 9 - $c}]
    set kind [lindex $sar_array_plan [expr {($rows - 1 - $r) * 10 + $c}]]
    set bit [string index $kind 1]
    for {set rr 1} {$rr <= $r} {incr rr} {
        for {set cc 2} {$cc <= 8} {incr cc 2} {
            if {$rr == $r && $cc >= $pc} break
            set k [lindex $sar_array_plan [expr {($rows - 1 - $rr) * 10 + $cc}]]
            if {[string index $k 1] eq $bit} { incr seen }
        }
    }
    set n [expr {[dict get $first $bit] + $seen}]
    if {[string index $kind 0] eq "n"} { incr n 16 }
    return XC$n
}
