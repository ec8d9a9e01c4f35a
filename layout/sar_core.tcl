# sar_core: capacitor array, bottom-plate drivers and comparator stacked on one axis
set here [file dirname [file normalize [info script]]]
source $here/sar_array.tcl
source $here/sar_drv.tcl
source $here/sar_comp.tcl

snap internal
drc off

draw_sar_array
draw_sar_drv
draw_sar_comp

# Comparator at the bottom, drivers 3 um above it, array 3 um above the drivers
set gap 3.0
set drv_bottom $gap
set drv_top [expr {$drv_bottom + $sar_drv_height}]
set array_bottom [expr {$drv_top + $gap}]

load sar_core
box 0 0 0 0
getcell sar_comp child 0 0 parent 0um 0um
getcell sar_drv child 0 0 parent 0um ${drv_top}um
getcell sar_array child 0 0 parent 0um ${array_bottom}um

proc bar {net x width y0 y1 {layer metal3}} {
    set half [expr {$width / 2.0}]
    box [expr {$x - $half}]um ${y0}um [expr {$x + $half}]um ${y1}um
    paint $layer
}

proc pin {net layer x y} {
    box [expr {$x - 0.2}]um [expr {$y - 0.2}]um [expr {$x + 0.2}]um [expr {$y + 0.2}]um
    paint $layer
    label $net c $layer
}

# Top plates straight down the drivers' channel
foreach {net x} {topp -3 topn 3} {
    bar $net $x 0.6 -0.5 [expr {$array_bottom + 0.5}]
}

# Comparator to drivers
foreach {net x width} {vss -24 1.2 vss 24 1.2 vdd -27 1.2 vdd 27 1.2} {
    bar $net $x $width -0.5 [expr {$drv_bottom + 0.5}]
}

# Drivers to array
foreach {net x width} {
    vss -21 1.2  vrefp -18 1.2  bp3 -15 0.6  bp2 -12 0.6  bp1 -9 0.6  bp0 -6 0.6
    vss  21 1.2  vrefn  18 1.2  bn3  15 0.6  bn2  12 0.6  bn1  9 0.6  bn0  6 0.6
} {
    bar $net $x $width [expr {$drv_top - 0.5}] [expr {$array_bottom + 0.5}]
}

# Ports, labelled in the top cell
pin vrefp metal3 -18 [expr {$drv_top + 1.5}]
pin vrefn metal3 18 [expr {$drv_top + 1.5}]
pin vss metal3 -24 1.5
pin vdd metal3 -27 1.5
foreach port $sar_comp_ports {
    lassign $port net layer x y
    pin $net $layer $x $y
}
foreach port $sar_drv_ports {
    lassign $port net layer x y
    pin $net $layer $x [expr {$y + $drv_top}]
}

# vcm reaches no device of the core; its pin is a stub for the level above
pin vcm metal3 -31 1.5

save sar_core
gds write sar_core.gds
quit -noprompt
