# SAR comparator, top-plate samplers and ready delay (cell sar_comp)

# Gate stubs (Metal2) run from each row into a half-channel of Metal3 tracks on its gate side,
# drain stubs into one on the other side. A row marked flip is drawn upside down, so that it
# shares its drain half-channel with the row above. Sources on a supply reach the row's tie strip
# on Metal1 and take no track. Nets that visit several half-channels are joined by Metal4 spines
# (sar_comp_spines). The top-plate pins come down on Metal4 at x = -3 and +3.

# rows from the top: kind, {instance w l nf x gate {columns left to right}}, then for a
# flipped row the nets that may share a track with the row above (* for all)
set sar_comp_rows {
    {p {
        {m6  2.0  0.13 2 -4.5  clkd {inp topp inp}}
        {m1  1.0  0.13 2 -1.3  clk  {vdd clkb vdd}}
        {m3  1.0  0.13 2  1.3  clkb {vdd clkd vdd}}
        {m8  2.0  0.13 2  4.5  clkd {inn topn inn}}
    }}
    {n {
        {m5  1.0  0.13 2 -4.5  clkb {inp topp inp}}
        {m2  0.5  0.13 2 -1.3  clk  {vss clkb vss}}
        {m4  0.5  0.13 2  1.3  clkb {vss clkd vss}}
        {m7  1.0  0.13 2  4.5  clkb {inn topn inn}}
    } flip *}
    {n {
        {m34d0 0.75 0.8 2 -8.25 -    {vss vss vss}}
        {m34a  0.75 0.8 2 -4.95 topp {tail dp tail}}
        {m35a  0.75 0.8 2 -1.65 topn {tail dn tail}}
        {m34b  0.75 0.8 2  1.65 topp {tail dp tail}}
        {m35b  0.75 0.8 2  4.95 topn {tail dn tail}}
        {m35d0 0.75 0.8 2  8.25 -    {vss vss vss}}
    }}
    {n {
        {m34d1 0.75 0.8 2 -8.25 -    {vss vss vss}}
        {m35c  0.75 0.8 2 -4.95 topn {tail dn tail}}
        {m34c  0.75 0.8 2 -1.65 topp {tail dp tail}}
        {m35d  0.75 0.8 2  1.65 topn {tail dn tail}}
        {m34d  0.75 0.8 2  4.95 topp {tail dp tail}}
        {m35d1 0.75 0.8 2  8.25 -    {vss vss vss}}
    } flip tail}
    {n {
        {m45  0.5  0.13 1 -5.8  xp   {outp vss}}
        {m36d 1.0  0.26 1 -4.2  -    {vss vss}}
        {m36  1.0  0.26 2 -2.6  xn   {dp xp dp}}
        {m33  1.5  0.13 2  0.0  cclk {vss tail vss}}
        {m37  1.0  0.26 2  2.6  xp   {dn xn dn}}
        {m37d 1.0  0.26 1  4.2  -    {vss vss}}
        {m47  0.5  0.13 1  5.8  xn   {vss outn}}
    }}
    {p {
        {m44  1.0  0.13 1 -8.4  xp   {outp vdd}}
        {m42  0.5  0.13 1 -6.9  cclk {dp vdd}}
        {m40  0.5  0.13 1 -5.3  cclk {xp vdd}}
        {m38d 1.0  0.26 1 -3.7  -    {vdd vdd}}
        {m38  1.0  0.26 2 -2.0  xn   {vdd xp vdd}}
        {m39  1.0  0.26 2  2.0  xp   {vdd xn vdd}}
        {m39d 1.0  0.26 1  3.7  -    {vdd vdd}}
        {m41  0.5  0.13 1  5.3  cclk {vdd xn}}
        {m43  0.5  0.13 1  6.9  cclk {vdd dn}}
        {m46  1.0  0.13 1  8.4  xn   {vdd outn}}
    } flip *}
    {p {
        {m48 1.0  0.13 2 -1.3  outp  {vdd nor1 vdd}}
        {m49 1.0  0.13 2  1.3  outn  {rdyb nor1 rdyb}}
    }}
    {n {
        {m50 0.5  0.13 1 -1.0  outp  {rdyb vss}}
        {m51 0.5  0.13 1  1.0  outn  {vss rdyb}}
    }}
}

# spine x of every net that leaves its half-channel (cclk gets one each side)
set sar_comp_spines {
    topp -3.0  topn 3.0  inp -6.4  inn 6.4
    clk -0.6  clkb 0.0  clkd 0.6
    tail 0.0  dp -1.0  dn 1.0  xp -4.0  xn 4.0  cclk {-7.6 7.6}
    outp -9.0  outn 9.0  rdyb 0.0
}

# Ready delay as a row of inverters, P over N with one poly gate each, drains joined on
# Metal2 and each output taken on Metal1 to the next gate. XM53 (0.3/16 um) lies in a row of
# its own below, with its drain end under XM52, so rdyd1 is one short Metal2 run.
set sar_comp_delay {
    {m52 0.6 m53 0.3}
    {m54 0.6 m55 0.3}
    {m58 0.6 m59 0.3}
    {m60 1.0 m61 0.5}
    {m56 2.0 m57 1.0}
}

# place a generated device with its diffusion's lower left corner at (x, y)
proc sar_comp_device {type name w l x y args} {
    box 0 0 0 0
    magic::gencell sg13g2::$type $name w $w l $l nf 1 viagate 0 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$type eq "sg13_lv_pmos"} {
        set dx 0.31
        set dy [expr {[lindex $args 3] ? 0.37 : 0.31}]
    } else {
        set dx 0.0
        set dy 0.18
    }
    move to [sar_comp_snap [expr {$x - $dx}]]um [sar_comp_snap [expr {$y - $dy}]]um
    select clear
}

proc sar_comp_via1 {x y} {
    sar_comp_paint via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# draws the delay below y0 and returns {bottom rdyb_y rdy_x rdy_y}
proc sar_comp_ready {y0 x0} {
    global sar_comp_delay
    set pitch 1.25
    set n_tap [expr {$y0 - 0.6}]
    set p_bottom [expr {$n_tap - 2.9}]
    set n_top [expr {$p_bottom - 0.8}]
    set p_tap [expr {$n_top - 1.8}]
    set long_top [expr {$p_tap - 0.8}]

    sar_comp_tap n $n_tap 27.0
    sar_comp_paint nwell -23.0 [expr {$p_bottom - 0.35}] 23.0 [expr {$n_tap + 0.6}]
    sar_comp_tap p $p_tap 24.0

    set k 0
    foreach stage $sar_comp_delay {
        lassign $stage pname pw nname nw
        set xg [expr {$x0 + $k * $pitch}]
        set xs [expr {$xg - 0.255}]
        set xd [expr {$xg + 0.255}]

        # P device, source up to the n-tap strip
        if {$k == 0} {
            sar_comp_device sg13_lv_pmos $pname $pw 0.13 [expr {$xg - 0.405}] $p_bottom topc 0 botc 1
        } else {
            sar_comp_device sg13_lv_pmos $pname $pw 0.13 [expr {$xg - 0.405}] $p_bottom topc 0 botc 0
        }
        set p_top [expr {$p_bottom + $pw}]
        sar_comp_paint metal1 [expr {$xs - 0.15}] [expr {$p_top - 0.1}] [expr {$xs + 0.15}] $n_tap
        sar_comp_paint metal2 [expr {$xs - 0.1}] [expr {$p_top - 0.1}] [expr {$xs + 0.1}] [expr {$p_top + 0.5}]

        if {$k == 0} {
            # XM53 in its own row, drain end under XM52's drain
            set right [expr {$xd + 0.15}]
            sar_comp_device sg13_lv_nmos $nname $nw 16 [expr {$right - 16.68}] [expr {$long_top - $nw}] topc 1 botc 0
            set xl [expr {$right - 16.68 + 0.15}]
            foreach x [list $xl $xd] {
                sar_comp_paint metal1 [expr {$x - 0.15}] [expr {$long_top - 0.55}] [expr {$x + 0.15}] [expr {$long_top - 0.1}]
            }
            # source end to the p-tap strip on Metal2, clear of the gate strip
            sar_comp_paint metal2 [expr {$xl - 0.1}] [expr {$long_top - 0.55}] [expr {$xl + 0.1}] [expr {$p_tap + 0.15}]
            sar_comp_via1 $xl $p_tap

            # rdyb: XM52 gate pad down to XM53 gate strip
            set xb [expr {$xg - 0.4}]
            sar_comp_paint metal1 [expr {$xg - 0.6}] [expr {$p_bottom - 0.62}] [expr {$xg + 0.13}] [expr {$p_bottom - 0.14}]
            sar_comp_via1 $xb [expr {$p_bottom - 0.45}]
            sar_comp_paint metal1 [expr {$xg - 0.6}] [expr {$long_top + 0.1}] [expr {$xg - 0.2}] [expr {$long_top + 0.45}]
            sar_comp_paint metal2 [expr {$xb - 0.1}] [expr {$long_top + 0.1}] [expr {$xb + 0.1}] [expr {$p_bottom - 0.305}]
            sar_comp_via1 $xb [expr {$long_top + 0.3}]
            set rdyb_y [expr {$n_top - 0.5}]
            sar_comp_paint metal2 [expr {$xb - 0.15}] [expr {$rdyb_y - 0.2}] [expr {$xb + 0.15}] [expr {$rdyb_y + 0.2}]
            sar_comp_paint via2 [expr {$xb - 0.1}] [expr {$rdyb_y - 0.1}] [expr {$xb + 0.1}] [expr {$rdyb_y + 0.1}]
            sar_comp_paint metal3 [expr {$xb - 0.25}] [expr {$rdyb_y - 0.22}] [expr {$xb + 0.25}] [expr {$rdyb_y + 0.22}]
            set drain_low [expr {$long_top - 0.25}]
        } else {
            # N device, source down to the p-tap strip, gate joined to the P gate in poly
            sar_comp_device sg13_lv_nmos $nname $nw 0.13 [expr {$xg - 0.405}] [expr {$n_top - $nw}] topc 1 botc 0
            set n_low [expr {$n_top - $nw}]
            sar_comp_paint metal1 [expr {$xs - 0.15}] $p_tap [expr {$xs + 0.15}] [expr {$n_low + 0.1}]
            sar_comp_paint metal2 [expr {$xs - 0.1}] [expr {$n_low - 0.5}] [expr {$xs + 0.1}] [expr {$n_low + 0.1}]
            sar_comp_paint metal1 [expr {$xd - 0.15}] [expr {$n_low - 0.25}] [expr {$xd + 0.15}] [expr {$n_low + 0.1}]
            sar_comp_paint poly [expr {$xg - 0.065}] [expr {$n_top + 0.3}] [expr {$xg + 0.065}] [expr {$p_bottom - 0.1}]
            set drain_low [expr {$n_top - 0.3}]
        }

        # output: drains on Metal2, then a Metal1 run at pad height to the next gate
        sar_comp_paint metal2 [expr {$xd - 0.1}] $drain_low [expr {$xd + 0.1}] [expr {$p_bottom + 0.3}]
        set xv [expr {$xg + 0.47}]
        if {$k < [llength $sar_comp_delay] - 1} {
            sar_comp_paint metal2 [expr {$xd - 0.1}] [expr {$n_top + 0.14}] [expr {$xv + 0.15}] [expr {$n_top + 0.43}]
            sar_comp_via1 $xv [expr {$n_top + 0.285}]
            sar_comp_paint metal1 [expr {$xv - 0.145}] [expr {$n_top + 0.14}] [expr {$xv + 0.145}] [expr {$n_top + 0.43}]
            sar_comp_paint metal1 $xv [expr {$n_top + 0.14}] [expr {$xg + $pitch}] [expr {$n_top + 0.3}]
        } else {
            sar_comp_paint metal2 [expr {$xd - 0.1}] [expr {$n_top + 0.08}] [expr {$xg + 0.72}] [expr {$n_top + 0.53}]
            set rdy [list [sar_comp_snap $xv] [sar_comp_snap [expr {$n_top + 0.305}]]]
        }
        incr k
    }
    return [list [expr {$long_top - 1.0}] $rdyb_y {*}$rdy]
}

proc sar_comp_snap {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc sar_comp_paint {layer x1 y1 x2 y2} {
    set a [sar_comp_snap [expr {min($x1, $x2)}]]
    set b [sar_comp_snap [expr {min($y1, $y2)}]]
    set c [sar_comp_snap [expr {max($x1, $x2)}]]
    set d [sar_comp_snap [expr {max($y1, $y2)}]]
    box ${a}um ${b}um ${c}um ${d}um
    paint $layer
}

# Metal1 tie strip under a row, stacked up to the supply spines at x = +-xs
proc sar_comp_tap {kind y xs} {
    set half 22.6
    sar_comp_paint ${kind}tap -$half [expr {$y - 0.2}] $half [expr {$y + 0.2}]
    sar_comp_paint ${kind}tapc [expr {0.1 - $half}] [expr {$y - 0.08}] [expr {$half - 0.1}] [expr {$y + 0.08}]
    sar_comp_paint metal1 [expr {-$xs - 0.35}] [expr {$y - 0.15}] [expr {$xs + 0.35}] [expr {$y + 0.15}]
    foreach x [list -$xs $xs] {
        sar_comp_paint metal2 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
        sar_comp_paint metal3 [expr {$x - 0.3}] [expr {$y - 0.25}] [expr {$x + 0.3}] [expr {$y + 0.25}]
        foreach via {via1 via2 via3} {
            sar_comp_paint $via [expr {$x - 0.2}] [expr {$y - 0.1}] [expr {$x + 0.2}] [expr {$y + 0.1}]
        }
    }
}

# Order the tracks of a half-channel from the row outward: each pair whose two halves overlap
# on two adjacent tracks, then shared and symmetric tracks, with the tracks that are neither
# first or last. Supplies take no track.
proc sar_comp_order {stubs} {
    global sar_comp_spines sar_comp_flip
    array set spine_x $sar_comp_spines
    array set partner {topp topn topn topp inp inn inn inp dp dn dn dp xp xn xn xp
        outp outn outn outp}

    set nets {}
    foreach s $stubs {
        set net [lindex $s 0]
        if {$net ni {vss vdd} && $net ni $nets} { lappend nets $net }
    }
    foreach net $nets {
        set xs {}
        foreach s $stubs {
            if {[lindex $s 0] eq $net} { lappend xs [lindex $s 1] }
        }
        lassign [split $net /] base suffix
        if {$suffix ne ""} {
            foreach {a b} [array get partner] { set partner($a/$suffix) $b/$suffix }
        }
        if {[info exists spine_x($base)]} { lappend xs {*}$spine_x($base) }
        set span($net) [list [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]]
    }

    set crossed {}
    set even {}
    set rest {}
    set done {}
    foreach net $nets {
        if {$net in $done} continue
        lappend done $net
        if {[info exists partner($net)] && $partner($net) in $nets} {
            set other $partner($net)
            lappend done $other
            lassign $span($net) a b
            lassign $span($other) c d
            if {$b + 0.3 < $c || $d + 0.3 < $a} {
                lappend even [list $net $other]
            } else {
                lappend crossed $net $other
            }
        } else {
            lassign $span($net) a b
            if {abs($a + $b) < 0.06} {
                lappend even [list $net]
            } else {
                lappend rest [list $net]
            }
        }
    }

    # Tracks that are not symmetric lie nearest the row, away from the pairs of the next
    # channel, unless a shared pair track is there to take the outer place.
    set tracks {}
    set pair_track 0
    foreach track $even {
        if {[llength $track] == 2} { set pair_track 1 }
    }
    if {!$pair_track} {
        lappend tracks {*}$rest
        set rest {}
    }
    foreach {a b} $crossed {
        # exchange the pair's order each time it is met, so that neither net always lies nearer the row
        set key [lsort [list $a $b]]
        if {[info exists sar_comp_flip($key)]} {
            if {$sar_comp_flip($key) eq $a} { lassign [list $b $a] a b }
        }
        set sar_comp_flip($key) $a
        lappend tracks [list $a] [list $b]
    }
    lappend tracks {*}$even {*}$rest
    return [list $tracks [array get span]]
}

proc draw_sar_comp {} {
    global sar_comp_rows sar_comp_spines sar_comp_ports

    global sar_comp_flip
    array unset sar_comp_flip
    load sar_comp
    box 0 0 0 0
    set pitch 1.0
    set supply {vss 24.0 vdd 27.0}
    array set spine_x $sar_comp_spines

    # pins on interface B
    foreach {net x w} {vss -24 1.2 vss 24 1.2 vdd -27 1.2 vdd 27 1.2 topp -3 0.6 topn 3 0.6} {
        sar_comp_paint metal3 [expr {$x - $w / 2}] -1.6 [expr {$x + $w / 2}] 0
        set cut [expr {$w / 2 - 0.15}]
        sar_comp_paint via3 [expr {$x - $cut}] -1.45 [expr {$x + $cut}] -1.2
        box [sar_comp_snap [expr {$x - 0.2}]]um -0.4um [sar_comp_snap [expr {$x + 0.2}]]um 0um
        label $net c metal3
    }

    # place rows and collect stubs as {net x y_device}
    set y -2.4
    set channels {}
    set outer {}
    set paired {topp topn inp inn dp dn xp xn outp outn}
    set count [llength $sar_comp_rows]
    for {set r 0} {$r < $count} {incr r} {
        lassign [lindex $sar_comp_rows $r] kind devices flip shared
        set next_flip [expr {[lindex [lindex $sar_comp_rows [expr {$r + 1}]] 2] eq "flip"}]

        # g = 1: gates above the devices; g = -1: row upside down, gates below and its
        # drain stubs up into the previous row's drain half-channel
        set g [expr {$flip eq "flip" ? -1 : 1}]
        set gate_stubs {}
        set drain_stubs {}
        set wmax 0
        set planned {}
        set planned_drains {}
        foreach dev $devices {
            lassign $dev name w l nf x gate columns
            set wmax [expr {max($wmax, $w)}]
            if {$gate ne "-"} { lappend planned [list $gate $x] }
            for {set k 0} {$k <= $nf} {incr k} {
                lappend planned_drains [list [lindex $columns $k] [expr {$x + ($k - $nf / 2.0) * ($l + 0.38)}]]
            }
        }
        set gate_order [sar_comp_order $planned]

        if {$g > 0} {
            # one half of a pair facing the next channel would couple to it alone, so move apart
            set facing [lindex [lindex $gate_order 0] end]
            if {([llength $outer] == 1 && [lindex $outer 0] in $paired)
                    || ([llength $facing] == 1 && [lindex $facing 0] in $paired)} {
                set y [expr {$y - 1.5}]
            }
            set gate_top $y
            set edge [expr {$y - $pitch * max([llength [lindex $gate_order 0]] - 1, 0) - 1.2}]
        } else {
            # Nets named in the row's list share tracks with the row above. Any other net of
            # both rows gets a track of each row (net/2 for this one), so that no stub of one
            # row has to pass a stub of the other.
            set common {}
            set above {}
            foreach stub $held_stubs {
                set net [lindex $stub 0]
                if {$net ni {vss vdd} && $net ni $above} { lappend above $net }
            }
            foreach stub $planned_drains {
                set net [lindex $stub 0]
                if {$net in $above && ($shared eq "*" || $net in $shared) && $net ni $common} {
                    lappend common $net
                }
            }
            set rename {}
            foreach stub $planned_drains {
                set net [lindex $stub 0]
                if {$net in $above && $net ni $common} { dict set rename $net $net/2 }
            }
            set part_above {}
            set part_common {}
            foreach stub $held_stubs {
                if {[lindex $stub 0] in $common} { lappend part_common $stub } else { lappend part_above $stub }
            }
            set part_below {}
            foreach stub $planned_drains {
                set net [lindex $stub 0]
                if {$net in $common} {
                    lappend part_common $stub
                } else {
                    if {[dict exists $rename $net]} { set net [dict get $rename $net] }
                    lappend part_below [list $net {*}[lrange $stub 1 end]]
                }
            }
            lassign [sar_comp_order $part_above] tracks_above spans_above
            lassign [sar_comp_order $part_common] tracks_common spans_common
            lassign [sar_comp_order $part_below] tracks_below spans_below
            set shared_order [list [concat $tracks_above $tracks_common [lreverse $tracks_below]] \
                [concat $spans_above $spans_common $spans_below]]
            set shared_top [expr {$held_tap - 0.8}]
            set last [expr {$shared_top - $pitch * max([llength [lindex $shared_order 0]] - 1, 0)}]
            set edge [expr {$last - 0.8 - $wmax - 0.8}]
        }

        foreach dev $devices {
            lassign $dev name w l nf x gate columns
            set type [expr {$kind eq "p" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
            box 0 0 0 0
            magic::gencell sg13g2::$type $name w $w l $l nf $nf topc 1 botc 0 viagate 0
            select cell $name
            if {$g < 0} {
                upsidedown
                select cell $name
            }
            lassign [box values] x1 y1 x2 y2
            set y_low [expr {$g > 0 ? $edge + 0.37 - ($y2 - $y1) : $edge - 0.37}]
            move to [sar_comp_snap [expr {$x - ($x2 - $x1) / 2}]]um [sar_comp_snap $y_low]um
            select clear
            set p [expr {$l + 0.38}]

            # The kit's gate vias sit too close to the drain vias at l = 0.13, so the gate
            # pads are joined on Metal1 and taken out to one via clear of the row.
            set reach [expr {($nf - 1) * $p / 2 + 0.13}]
            if {$gate eq "-"} {
                # dummy: gate pad widened over the outer columns and tied to them on Metal1
                set reach [expr {$nf * $p / 2 + 0.13}]
                for {set k 0} {$k <= $nf} {incr k} {
                    set column [expr {$x + ($k - $nf / 2.0) * $p}]
                    sar_comp_paint metal1 [expr {$column - 0.13}] [expr {$edge - $g * $w / 2}] [expr {$column + 0.13}] [expr {$edge + $g * 0.5}]
                }
            }
            sar_comp_paint metal1 [expr {$x - $reach}] [expr {$edge + $g * 0.14}] [expr {$x + $reach}] [expr {$edge + $g * 0.75}]
            if {$gate ne "-"} {
                sar_comp_paint via1 [expr {$x - 0.1}] [expr {$edge + $g * 0.5}] [expr {$x + 0.1}] [expr {$edge + $g * 0.7}]
                lappend gate_stubs [list $gate $x [expr {$edge + $g * 0.45}]]
            }

            # drain and source columns, Metal1 lengthened for the area rule on narrow devices;
            # supply columns run on to the tie strip
            set tap_y [expr {$edge - $g * ($wmax + 0.8)}]
            for {set k 0} {$k <= $nf} {incr k} {
                set column [expr {$x + ($k - $nf / 2.0) * $p}]
                set net [lindex $columns $k]
                set far [expr {$net in {vss vdd} ? $tap_y : $edge - $g * ($w + 0.25)}]
                sar_comp_paint metal1 [expr {$column - 0.13}] $far [expr {$column + 0.13}] [expr {$edge - $g * ($w - 0.1)}]
                if {$net ni {vss vdd}} {
                    if {$g < 0 && [dict exists $rename $net]} { set net [dict get $rename $net] }
                    lappend drain_stubs [list $net $column [expr {$edge - $g * $w / 2}]]
                } else {
                    # the generator's Metal2 pad alone is under the area rule
                    sar_comp_paint metal2 [expr {$column - 0.1}] [expr {$edge - $g * ($w / 2 + 0.7)}] [expr {$column + 0.1}] [expr {$edge - $g * ($w / 2 - 0.1)}]
                }
            }
        }

        # tie strip and well
        set tap_y [expr {$edge - $g * ($wmax + 0.8)}]
        if {$kind eq "p"} {
            sar_comp_tap n $tap_y 27.0
            sar_comp_paint nwell -23.0 [expr {$tap_y - $g * 0.6}] 23.0 [expr {$edge + $g * 0.45}]
        } else {
            sar_comp_tap p $tap_y 24.0
        }

        if {$g > 0} {
            lappend channels [list $gate_top -1 $gate_stubs $gate_order]
            if {$next_flip} {
                set held_stubs $drain_stubs
                set held_tap $tap_y
                continue
            }
            set drain_order [sar_comp_order $drain_stubs]
            set outer [lindex [lindex $drain_order 0] end]
            lappend channels [list [expr {$tap_y - 0.8}] 1 $drain_stubs $drain_order]
            set y [expr {$tap_y - 0.8 - $pitch * max([llength [lindex $drain_order 0]] - 1, 0) - 0.9}]
        } else {
            lappend channels [list $shared_top 1 [concat $held_stubs $drain_stubs] $shared_order]
            set gate_first [expr {$edge - 1.2}]
            lappend channels [list $gate_first 1 $gate_stubs $gate_order]
            set outer [lindex [lindex $gate_order 0] end]
            set y [expr {$gate_first - $pitch * max([llength [lindex $gate_order 0]] - 1, 0) - 0.9}]
        }
    }
    lassign [sar_comp_ready $y 8.0] bottom rdyb_y rdy_x rdy_y
    array set track_ys {}
    lappend track_ys(rdyb) [list $rdyb_y 0 0]

    # rdyb comes down at x = 0, between outp and outn, and runs to XM52 on Metal3
    sar_comp_paint metal3 -0.25 [expr {$rdyb_y - 0.22}] 7.85 [expr {$rdyb_y + 0.22}]

    # tracks, stubs and vias
    foreach channel $channels {
        lassign $channel y0 dir stubs order
        lassign $order tracks spans
        array unset span
        array set span $spans
        set count [llength $tracks]
        array unset where
        set k 0
        foreach track $tracks {
            set yt [expr {$dir < 0 ? $y0 - $pitch * ($count - 1 - $k) : $y0 - $pitch * $k}]
            foreach net $track {
                if {![info exists where($net)]} { set where($net) $yt }
                lassign $span($net) a b
                sar_comp_paint metal3 $a [expr {$yt - 0.15}] $b [expr {$yt + 0.15}]
                lappend track_ys([lindex [split $net /] 0]) [list $yt $a $b]
            }
            incr k
        }
        foreach s $stubs {
            lassign $s net x yd
            set yt $where($net)
            set end [expr {$yd < $yt ? $yt + 0.15 : $yt - 0.15}]
            sar_comp_paint metal2 [expr {$x - 0.1}] $yd [expr {$x + 0.1}] $end
            sar_comp_paint via2 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
        }
    }

    # spines
    foreach {net xs} $supply {
        foreach x [list -$xs $xs] {
            sar_comp_paint metal4 [expr {$x - 0.5}] -1.05 [expr {$x + 0.5}] $bottom
        }
    }
    foreach {net xs} $sar_comp_spines {
        set ys [lmap entry $track_ys($net) {lindex $entry 0}]
        set hi [expr {[tcl::mathfunc::max {*}$ys] + 0.25}]
        if {$net in {topp topn}} { set hi -1.05 }
        set lo [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        foreach x $xs {
            sar_comp_paint metal4 [expr {$x - 0.15}] $lo [expr {$x + 0.15}] $hi
            foreach yt $ys {
                sar_comp_paint via3 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
            }
        }
    }

    # remaining ports, labelled on their first track at the spine
    set sar_comp_ports {}
    box [sar_comp_snap [expr {$rdy_x - 0.2}]]um [sar_comp_snap [expr {$rdy_y - 0.2}]]um \
        [sar_comp_snap [expr {$rdy_x + 0.2}]]um [sar_comp_snap [expr {$rdy_y + 0.2}]]um
    label rdy c metal2
    lappend sar_comp_ports [list rdy metal2 $rdy_x $rdy_y]
    foreach net {inp inn clk cclk outp outn} {
        set yt [lindex [lindex $track_ys($net) 0] 0]
        set x [lindex $spine_x($net) 0]
        box [sar_comp_snap [expr {$x - 0.2}]]um [sar_comp_snap [expr {$yt - 0.2}]]um \
            [sar_comp_snap [expr {$x + 0.2}]]um [sar_comp_snap [expr {$yt + 0.2}]]um
        label $net c metal3
        lappend sar_comp_ports [list $net metal3 [sar_comp_snap $x] [sar_comp_snap $yt]]
    }
    select top cell
}
