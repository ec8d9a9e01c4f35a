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

# TopVia1 at (x, y) with its TopMetal1 pad
proc sar_array_tv1 {x y} {
    sar_array_via m6 $x $y 1.64
    sar_array_via via5 $x $y 0.62
}

# TopVia2 at (x, y) with its TopMetal1 and TopMetal2 pads
proc sar_array_tv2 {x y} {
    sar_array_via m7 $x $y 2.0
    sar_array_via via6 $x $y 1.9
}

# Metal5 to TopMetal2 at (x, y): the TopVia1 at (x, y) and the TopVia2
# 1.6 um away along (dx, dy), on one TopMetal1 pad
proc sar_array_stack {x y dx dy} {
    set x2 [expr {$x + 1.6 * $dx}]
    set y2 [expr {$y + 1.6 * $dy}]
    sar_array_tv1 $x $y
    sar_array_tv2 $x2 $y2
    sar_array_rect m6 [expr {min($x, $x2) - 0.95}] [expr {min($y, $y2) - 0.95}] \
        [expr {max($x, $x2) + 0.95}] [expr {max($y, $y2) + 0.95}]
}

proc draw_sar_array {} {
    global sar_array_plan sar_array_pins sar_array_ports

    # Unit pitch. At 13.8 um the top plates of neighbouring columns, which
    # belong to opposite sides, are 8.2 um apart and their side coupling is
    # negligible. The 11.2 um row pitch holds eight Metal4 tracks below each
    # row, with every via4 0.81 um clear of the MIM (MIM.i).
    set px 13.8
    set py 11.2
    set y0 16.0
    set edge [expr {5.0 * $px}]

    # Top-plate buses below the array: the low ones on TopMetal2, the high
    # ones on Metal5, and the link of topn across the axis on TopMetal2
    set ya 3.0
    set yn 7.0
    set yb 10.0

    load sar_array
    box values 0 0 0 0

    # Units
    set rows [expr {[llength $sar_array_plan] / 10}]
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

    # Dummy ring, all vss on Metal5
    set xin [expr {4.5 * $px - 3.6}]
    sar_array_rect m5 -$edge [expr {$y0 - 5.0}] $edge [expr {$y0 + 3.6}]
    sar_array_rect m5 -$edge [expr {$ytop - 3.6}] $edge [expr {$ytop + 5.0}]
    sar_array_rect m5 -$edge [expr {$y0 - 5.0}] -$xin [expr {$ytop + 5.0}]
    sar_array_rect m5 $xin [expr {$y0 - 5.0}] $edge [expr {$ytop + 5.0}]

    # Dummy top plates to vss through TopVia1 outside the MIM. The bottom row
    # turns its stubs sideways, away from the top-plate drops.
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < 10} {incr c} {
            if {$unit($c,$r) ne "d"} continue
            set x [expr {($c - 4.5) * $px}]
            set y [expr {$y0 + $r * $py}]
            if {$r == 0 || $c == 0 || $c == 9} {
                set s [expr {$c <= 4 ? -1 : 1}]
                sar_array_rect m6 [expr {$x + $s * 2.5}] [expr {$y - 0.82}] [expr {$x + $s * 4.89}] [expr {$y + 0.82}]
                sar_array_via via5 [expr {$x + $s * 4.26}] $y 0.62
            } else {
                sar_array_rect m6 [expr {$x - 0.82}] [expr {$y + 2.5}] [expr {$x + 0.82}] [expr {$y + 4.89}]
                sar_array_via via5 $x [expr {$y + 4.26}] 0.62
            }
        }
    }

    # Top plates: a TopMetal1 strap down the middle of each column, over its
    # own units only, then TopMetal2 down over the bottom dummy to the buses.
    # Columns on the side whose pin is in this half go to the low bus, the
    # others stop on the high bus.
    set yv [expr {$y0 + 5.45}]
    for {set c 1} {$c <= 8} {incr c} {
        set x [expr {($c - 4.5) * $px}]
        set side [string index $unit($c,1) 0]
        set low [expr {($side eq "p") == ($c <= 4)}]
        sar_array_rect m6 [expr {$x - 0.82}] [expr {$yv - 0.95}] [expr {$x + 0.82}] [expr {$ytop - $py}]
        sar_array_tv2 $x $yv
        if {$low} {
            sar_array_rect m7 [expr {$x - 1.0}] [expr {$ya - 1.0}] [expr {$x + 1.0}] $yv
        } else {
            sar_array_stack $x $yb 0 -1
            sar_array_rect m7 [expr {$x - 1.0}] [expr {$yb - 2.6}] [expr {$x + 1.0}] $yv
        }
    }

    # Buses. p is low on the left and high on the right, n the mirror image.
    set x1 [expr {-3.5 * $px}]
    sar_array_rect m7 [expr {-2.5 * $px - 1.0}] [expr {$ya - 1.0}] -2.0 [expr {$ya + 1.0}]
    sar_array_rect m7 2.0 [expr {$ya - 1.0}] [expr {2.5 * $px + 1.0}] [expr {$ya + 1.0}]
    sar_array_rect m5 $x1 [expr {$yb - 0.25}] -1.3 [expr {$yb + 0.25}]
    sar_array_rect m5 -0.25 [expr {$yb - 0.25}] [expr {-$x1}] [expr {$yb + 0.25}]

    # The one crossing: p comes down the axis on Metal5 under the TopMetal2
    # link of n, which leaves the high bus at x = -1.3.
    sar_array_rect m5 -0.25 [expr {$ya - 0.25}] 0.25 [expr {$yb + 0.25}]
    sar_array_rect m5 -4.91 [expr {$ya - 0.25}] 0.25 [expr {$ya + 0.25}]
    sar_array_stack -4.6 $ya 1 0
    sar_array_stack -1.3 $yb 0 -1
    sar_array_rect m7 -2.3 [expr {$yn - 1.0}] [expr {0.5 * $px + 1.0}] [expr {$yn + 1.0}]
    sar_array_rect m7 -2.3 [expr {$yn - 1.0}] -0.3 [expr {$yb - 1.6}]
    sar_array_rect m5 2.85 [expr {$yn - 0.25}] 4.91 [expr {$yn + 0.25}]
    sar_array_stack 4.6 $yn -1 0

    # Pins, with the top-plate and vss drops
    foreach {net xpin wpin} $sar_array_pins {
        set pinx($net) $xpin
        sar_array_rect m3 [expr {$xpin - $wpin / 2.0}] 0 [expr {$xpin + $wpin / 2.0}] 1.0
        set top($net) 1.0
    }
    foreach {net yc} [list topp $ya topn $yn] {
        set x $pinx($net)
        sar_array_rect m3 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 1.45
        sar_array_rect m4 [expr {$x - 0.15}] 1.0 [expr {$x + 0.15}] [expr {$yc + 0.15}]
        sar_array_via via3 $x 1.2 0.2
        sar_array_via via4 $x $yc 0.2
    }
    foreach x [list -21 21] {
        set ylow [expr {$y0 - 4.6}]
        sar_array_rect m3 [expr {$x - 0.6}] 0 [expr {$x + 0.6}] [expr {$ylow + 0.3}]
        sar_array_rect m4 [expr {$x - 0.15}] $ylow [expr {$x + 0.15}] [expr {$ylow + 0.55}]
        sar_array_via via3 $x [expr {$ylow + 0.1}] 0.2
        sar_array_via via4 $x [expr {$ylow + 0.4}] 0.2
    }

    # Bottom plates. Each unit's Metal5 runs on down over the row gap below it
    # to its net's Metal4 track there, and a Metal3 line from each pin runs up
    # through the tracks. The extension lies under the strap of the same
    # column, so the strap couples to a bottom plate of its own side, about
    # equally for every unit, and not to the tracks of other bits.
    set order {bp3 bn3 bp2 bn2 bp1 bn1 bp0 bn0 vrefp vrefn}
    for {set r 1} {$r < $rows - 1} {incr r} {
        set y [expr {$y0 + $r * $py}]
        set ylow [expr {$y - $py + 3.86}]
        set used {}
        foreach net $order {
            set xs {}
            for {set c 1} {$c <= 8} {incr c} {
                if {[sar_array_net $unit($c,$r)] eq $net} { lappend xs [expr {($c - 4.5) * $px}] }
            }
            if {$xs eq ""} continue
            set yt [expr {$y - 4.01 - 0.45 * [llength $used]}]
            lappend used $net
            foreach x $xs {
                sar_array_rect m5 [expr {$x - 3.6}] $ylow [expr {$x + 3.6}] [expr {$y - 3.5}]
                sar_array_via via4 $x $yt 0.2
            }
            lappend xs $pinx($net)
            set xs [lsort -real $xs]
            sar_array_rect m4 [expr {[lindex $xs 0] - 0.3}] [expr {$yt - 0.1}] [expr {[lindex $xs end] + 0.3}] [expr {$yt + 0.1}]
            sar_array_via via3 $pinx($net) $yt 0.2
            if {$yt + 0.15 > $top($net)} { set top($net) [expr {$yt + 0.15}] }
        }
    }
    foreach {net xpin wpin} $sar_array_pins {
        if {[string match top* $net] || $net eq "vss"} continue
        sar_array_rect m3 [expr {$xpin - 0.3}] 0 [expr {$xpin + 0.3}] $top($net)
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
