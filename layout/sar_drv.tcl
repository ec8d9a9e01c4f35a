# SAR bottom-plate drivers and b inverters (XM9..XM32 of sar_core)

proc sar_drv_box {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Place a kit FET of total width w with its drain stripe at xd and its
# diffusion top at ytop. The generator takes w per finger.
# Gate contacts face the gap between the rows, so sources are free to run
# out to the buses. A single finger keeps its source on the outer side.
proc sar_drv_fet {name type w nf xd ytop side} {
    set h [expr {double($w) / $nf}]
    if {$type eq "pmos"} {
        set contacts {topc 0 botc 1}
        set yorigin [expr {$ytop - $h / 2 - 0.095}]
    } else {
        set contacts {topc 1 botc 0}
        set yorigin [expr {$ytop - $h / 2 + 0.095}]
    }
    set xorigin [expr {$nf == 1 ? $xd + $side * 0.255 : $xd}]

    # Generate in a scratch cell, because gencell places its own instance
    load sar_drv_gen
    box 0 0 0 0
    magic::gencell sg13g2::sg13_lv_$type $name w $h l 0.13 nf $nf guard 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 {*}$contacts
    set def [instance list celldef $name]
    select cell $name
    delete
    load sar_drv
    set inst [getcell $def child 0 0 parent [format %.3fum $xorigin] [format %.3fum $yorigin]]
    select cell $inst
    identify $name
    select clear

    set ybot [expr {$ytop - $h}]
    if {$nf == 1} {
        set sources [list [expr {$xd + $side * 0.51}]]
    } else {
        set sources [list [expr {$xd - 0.51}] [expr {$xd + 0.51}]]
    }
    return [list $ybot $sources]
}

# Drain to Metal3: via1 and via2 stacked on the drain stripe. Metal2 is
# stretched to 0.5 um on short fingers for its minimum area.
proc sar_drv_drain {xd ytop ybot} {
    set v1 [expr {$ytop - 0.12}]
    set v2 [expr {$ybot + 0.12}]
    set mid [expr {($ytop + $ybot) / 2}]
    set half [expr {max(($v1 - $v2) / 2 + 0.05, 0.25)}]
    sar_drv_box v1 [expr {$xd - 0.1}] $v2 [expr {$xd + 0.1}] $v1
    sar_drv_box m2 [expr {$xd - 0.15}] [expr {$mid - $half}] [expr {$xd + 0.15}] [expr {$mid + $half}]
    sar_drv_box v2 [expr {$xd - 0.1}] $v2 [expr {$xd + 0.1}] $v1
}

# Gate bar joining the contacts, on the side facing the gap
proc sar_drv_gate {type nf xd yedge side} {
    if {$type eq "pmos"} {
        set y1 [expr {$yedge - 0.30}]
        set y2 [expr {$yedge - 0.14}]
    } else {
        set y1 [expr {$yedge + 0.14}]
        set y2 [expr {$yedge + 0.30}]
    }
    if {$nf == 1} {
        set x1 [expr {$side > 0 ? $xd - 0.15 : $xd - 0.385}]
        set x2 [expr {$side > 0 ? $xd + 0.385 : $xd + 0.15}]
    } else {
        set x1 [expr {$xd - 0.385}]
        set x2 [expr {$xd + 0.385}]
    }
    sar_drv_box m1 $x1 $y1 $x2 $y2
}

proc sar_drv_via1 {x y} {
    sar_drv_box v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc sar_drv_via2 {x y} {
    sar_drv_box v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc sar_drv_label {name layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
}

proc draw_sar_drv {} {
    global sar_drv_ports sar_drv_height

    # Start from an empty cell, never from a sar_drv.mag on the search path
    cellname create sar_drv
    load sar_drv
    units microns
    set bottom -23.4
    set sar_drv_height [expr {-$bottom}]

    # rows
    set ptop -3.2
    set ntop -17.0
    lassign {-2.4 -1.2} pb1 pb2
    lassign {-20.8 -19.6} nb1 nb2
    set gapp -10.9

    # bit  PMOS w  NMOS w  inverter P  inverter N  inverter drain x
    set bits {
        3  12   4    3   1.5  19.8
        2   6   2    2   1.0  22.0
        1   3   1    1   0.5  23.6
        0   1.5 0.5  1   0.5  25.2
    }

    # n-well over both PMOS rows, ntap stripe along its bottom
    sar_drv_box nwell -16.5 -2.6 26.5 $gapp
    sar_drv_box ntap -16.2 -10.55 26.2 -10.15

    # vrefp bus across the top, vrefn bus under the NMOS row. Metal2 stays
    # out of |x| < 4 and the buses cross the channel on Metal1 alone.
    sar_drv_box m1 -18.6 $pb1 16.6 $pb2
    sar_drv_box m1 -16.6 $nb1 18.6 $nb2
    foreach {x1 x2} {-18.6 -4.2 4.2 16.6} {
        sar_drv_box m2 $x1 $pb1 $x2 $pb2
        sar_drv_box v1 [expr {$x1 + 0.15}] -2.25 [expr {$x2 - 0.15}] -1.35
    }
    foreach {x1 x2} {-16.6 -4.2 4.2 18.6} {
        sar_drv_box m2 $x1 $nb1 $x2 $nb2
        sar_drv_box v1 [expr {$x1 + 0.15}] -20.65 [expr {$x2 - 0.15}] -19.75
    }

    # vdd and vss bars over the inverters
    sar_drv_box m1 19.0 $pb1 27.6 $pb2
    sar_drv_box m2 19.0 $pb1 27.6 $pb2
    sar_drv_box v1 19.15 -2.25 26.0 -1.35
    sar_drv_box m1 19.0 $nb1 26.0 $nb2
    sar_drv_box m2 19.0 $nb1 26.0 $nb2
    sar_drv_box v1 19.15 -20.65 25.85 -19.75

    # substrate tie and vss bus along the bottom
    sar_drv_box ptap -24.5 -21.75 24.5 -21.35
    sar_drv_box ptapc -24.4 -21.63 24.4 -21.47
    sar_drv_box m1 -24.6 -22.3 24.6 -21.2
    foreach {x1 x2} {-24.6 -4.2 4.2 24.6} {
        sar_drv_box m2 $x1 -22.3 $x2 -21.2
        sar_drv_box v1 [expr {$x1 + 0.15}] -22.15 [expr {$x2 - 0.15}] -21.85
    }

    # b tracks (all bits) and bb tracks (N side) between the rows
    foreach {k wp wn wip win xinv} $bits {
        set yb($k) [expr {-11.6 - 0.7 * (3 - $k)}]
        set ybb($k) [expr {-14.4 - 0.7 * (3 - $k)}]
    }

    set links {}
    set ports {}
    foreach {k wp wn wip win xinv} $bits {
        set x [expr {6 + 3 * $k}]
        set nfn [expr {$wn < 1 ? 1 : 2}]

        # drivers, P side (gate b) then its mirror image on the N side (gate bb)
        foreach side {-1 1} {
            set xd [expr {$side * $x}]
            set tag [expr {$side < 0 ? "p" : "n"}]
            lassign [sar_drv_fet drv${tag}p$k pmos $wp 2 $xd $ptop $side] pbot psrc
            lassign [sar_drv_fet drv${tag}n$k nmos $wn $nfn $xd $ntop $side] nbot nsrc
            foreach xs $psrc {
                sar_drv_box m1 [expr {$xs - 0.13}] [expr {$ptop - 0.2}] [expr {$xs + 0.13}] $pb2
            }
            foreach xs $nsrc {
                sar_drv_box m1 [expr {$xs - 0.13}] $nb2 [expr {$xs + 0.13}] [expr {$nbot + 0.2}]
            }
            sar_drv_drain $xd $ptop $pbot
            sar_drv_drain $xd $ntop $nbot
            sar_drv_box m3 [expr {$xd - 0.3}] $nbot [expr {$xd + 0.3}] 0
            sar_drv_gate pmos 2 $xd $pbot $side
            sar_drv_gate nmos $nfn $xd $ntop $side
            sar_drv_box m1 [expr {$xd - 0.15}] [expr {$ntop + 0.3}] [expr {$xd + 0.15}] [expr {$pbot - 0.3}]
            lappend links $xd
            set ytrack [expr {$side < 0 ? $yb($k) : $ybb($k)}]
            sar_drv_via1 $xd $ytrack
            sar_drv_label [expr {$side < 0 ? "bp$k" : "bn$k"}] m3 [expr {$xd - 0.3}] -1.0 [expr {$xd + 0.3}] 0
        }

        # inverter b[k] to bb[k], N side beyond the drivers
        set nfin [expr {$win < 0.75 ? 1 : 2}]
        lassign [sar_drv_fet invp$k pmos $wip 2 $xinv $ptop 1] pbot psrc
        lassign [sar_drv_fet invn$k nmos $win $nfin $xinv $ntop 1] nbot nsrc
        foreach xs $psrc {
            sar_drv_box m1 [expr {$xs - 0.13}] [expr {$ptop - 0.2}] [expr {$xs + 0.13}] $pb2
        }
        foreach xs $nsrc {
            sar_drv_box m1 [expr {$xs - 0.13}] $nb2 [expr {$xs + 0.13}] [expr {$nbot + 0.2}]
        }
        sar_drv_drain $xinv $ptop $pbot
        sar_drv_drain $xinv $ntop $nbot
        sar_drv_box m3 [expr {$xinv - 0.15}] $nbot [expr {$xinv + 0.15}] $ptop
        sar_drv_gate pmos 2 $xinv $pbot 1
        sar_drv_gate nmos $nfin $xinv $ntop 1
        sar_drv_box m1 [expr {$xinv - 0.15}] [expr {$ntop + 0.3}] [expr {$xinv + 0.15}] [expr {$pbot - 0.3}]
        lappend links $xinv
        sar_drv_via1 $xinv $yb($k)
        sar_drv_via2 $xinv $ybb($k)

        # b[k]: P-side driver gate, across the channel on Metal1, to the inverter
        set y $yb($k)
        set xl [expr {-$x - 0.8}]
        sar_drv_box m2 $xl [expr {$y - 0.2}] -4.05 [expr {$y + 0.2}]
        sar_drv_box m1 -4.6 [expr {$y - 0.15}] 4.6 [expr {$y + 0.15}]
        sar_drv_via1 -4.35 $y
        sar_drv_via1 4.35 $y
        sar_drv_box m2 4.05 [expr {$y - 0.2}] [expr {$xinv + 0.2}] [expr {$y + 0.2}]
        sar_drv_label b\[$k\] m2 $xl [expr {$y - 0.2}] [expr {$xl + 0.5}] [expr {$y + 0.2}]
        lappend ports [list b\[$k\] metal2 [format %.3f [expr {$xl + 0.25}]] [format %.3f $y]]

        # bb[k]: inverter drain to the N-side driver gate
        set y $ybb($k)
        sar_drv_box m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$xinv + 0.2}] [expr {$y + 0.2}]
    }
    set sar_drv_ports $ports

    # ntap contacts between the gate links, joined by the vdd line on Metal2
    set edges [list -16.1]
    foreach x [lsort -real $links] {
        lappend edges [expr {$x - 0.45}] [expr {$x + 0.45}]
    }
    lappend edges 26.1
    foreach {x1 x2} $edges {
        if {$x2 - $x1 < 0.4} continue
        sar_drv_box ntapc $x1 -10.43 $x2 -10.27
        sar_drv_box m1 $x1 -11.1 $x2 -10.2
        foreach {c1 c2} {-100 -4.35 4.35 100} {
            set a [expr {max($x1, $c1) + 0.1}]
            set b [expr {min($x2, $c2) - 0.1}]
            if {$b - $a >= 0.2} {
                sar_drv_box v1 $a -10.95 $b -10.65
            }
        }
    }
    foreach {x1 x2} {-27.6 -4.2 4.2 27.6} {
        sar_drv_box m2 $x1 -11.0 $x2 -10.6
    }

    # vertical supplies on Metal3 with their interface pins
    foreach s {-1 1} {
        set x [expr {21 * $s}]
        sar_drv_box m3 [expr {$x - 0.6}] -22.3 [expr {$x + 0.6}] 0
        sar_drv_box v2 [expr {$x - 0.45}] -22.15 [expr {$x + 0.45}] -21.35
        sar_drv_label vss m3 [expr {$x - 0.6}] -1.0 [expr {$x + 0.6}] 0

        set x [expr {24 * $s}]
        sar_drv_box m3 [expr {$x - 0.6}] $bottom [expr {$x + 0.6}] -21.2
        sar_drv_box v2 [expr {$x - 0.45}] -22.15 [expr {$x + 0.45}] -21.35
        sar_drv_label vss m3 [expr {$x - 0.6}] $bottom [expr {$x + 0.6}] [expr {$bottom + 1}]

        set x [expr {27 * $s}]
        set ytop [expr {$s < 0 ? -10.6 : -1.2}]
        sar_drv_box m3 [expr {$x - 0.6}] $bottom [expr {$x + 0.6}] $ytop
        sar_drv_box v2 [expr {$x - 0.45}] -10.9 [expr {$x + 0.45}] -10.7
        sar_drv_label vdd m3 [expr {$x - 0.6}] $bottom [expr {$x + 0.6}] [expr {$bottom + 1}]
    }
    sar_drv_box v2 26.55 -2.25 27.45 -1.35
    sar_drv_box v2 20.55 -20.65 21.45 -19.75

    # vrefp and vrefn pins
    sar_drv_box m3 -18.6 -2.4 -17.4 0
    sar_drv_box v2 -18.45 -2.25 -17.55 -1.35
    sar_drv_label vrefp m3 -18.6 -1.0 -17.4 0
    sar_drv_box m3 17.4 -20.8 18.6 0
    sar_drv_box v2 17.55 -20.65 18.45 -19.75
    sar_drv_label vrefn m3 17.4 -1.0 18.6 0

    cellname delete sar_drv_gen
    load sar_drv
    select top cell
}
