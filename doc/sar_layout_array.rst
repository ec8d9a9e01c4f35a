SAR capacitor array layout
==========================

``sar_array`` holds the 32 cap_cmim units of the SAR DAC (XC1 to XC32, 6 um by 6 um, about 58.6 fF
each) and a ring of 28 dummy units, on a grid of 10 columns by 6 rows. ``layout/sar_array.tcl``
draws it with ``draw_sar_array``. Every unit, dummies included, is a use of one cell from the kit's
generator. The cell is 138 um wide and 77 um high, from x = -69 to +69 and y = 0 to 77.

Pattern
-------

The grid below is the placement table of the script, top row first. ``p`` and ``n`` give the side
and the digit gives the bit, ``t`` is the unit whose bottom plate stays on vrefp (p) or vrefn (n),
and ``d`` is a dummy with both plates on vss.

::

    d  d  d  d  d  d  d  d  d  d
    d  n3 p3 n2 p3 n3 p2 n3 p3 d
    d  n3 p2 nt p1 n1 pt n2 p3 d
    d  n2 p3 n1 p0 n0 p1 n3 p2 d
    d  n3 p3 n3 p2 n2 p3 n3 p3 d
    d  d  d  d  d  d  d  d  d  d

The two sides take alternate columns, so a gradient across the array shifts both sides alike, and
the n half is the mirror image of the p half about x = 0. Taken alone, the 16 units of one side
form a 4 by 4 grid at twice the column pitch. In that grid bits 3, 2 and 1 have their centroid
exactly at the centre, and bit 0 and the reference unit sit on either side of it, one step away on
the diagonal. Every active unit has a neighbour on each of its four sides, either another unit or
a dummy, so the edge units etch like the inner ones. The n units are named after their p mirror
image plus 16 (XC1 and XC17 are a pair).

Routing
-------

Each column has a TopMetal1 strap, 1.64 um wide, straight down its middle. Over a unit the strap
lies on the unit's own top plate and adds nothing, so the only wiring inside the array is the strap
across each row gap. Below row 1 the strap takes a TopVia2 and continues on TopMetal2 over the
bottom dummy to the buses below the array.

The buses are mirror images in the two halves. On the left the p bus is the low one (TopMetal2 at
y = 3) and the n bus the high one (Metal5 at y = 10), on the right the other way round. The columns
of the side whose pin is in that half run down to the low bus and pass over the other side's high
bus at right angles, TopMetal2 over Metal5. The other two columns stop on the high bus through a
TopVia1 and TopVia2 stack. The two sides cross once, near x = 0: p leaves its high bus and comes down
the axis on Metal5 to its pin stack at x = -3, and n leaves its high bus at x = -1.3 and runs to the
right on TopMetal2 at y = 7, over that Metal5. topp drops to its pin from y = 3 and topn from y = 7.
This crossing is the only place where the two sides are not exact mirror images.

The 13.8 um column pitch keeps the top plates of neighbouring columns, which are of opposite sides,
8.2 um apart, so their side coupling drops out. At the 10.6 um pitch tried first, plate-to-plate
coupling alone gave about 4.8 fF between topp and topn.

The Metal5 of the dummy ring ties every dummy bottom plate, and every dummy top plate is tied to it
through a TopVia1 on a short stub outside the MIM. The stubs of the bottom row point sideways, out of
the way of the TopMetal2 drops. Both vss pins drop onto this ring.

Each bottom plate continues on Metal5 down over the row gap below its unit, to 0.25 um from the
bottom plate of the next row (M5.e), and takes a via4 to its net's Metal4 track there. There is one
track for each net present in that row (up to eight), and a Metal3 line from each pin runs straight
up through the tracks and takes a via3 on its own. Every via4 is at least 0.81 um from every MIM,
because a via4 must not land under a MIM bottom plate. The Metal5 extension lies under the strap of
its own column, so the strap sees a bottom plate of its own side rather than the tracks of other
bits, and every unit gets about the same extra coupling from it. The eight tracks set the row pitch
of 11.2 um.

Pins
----

Interface A pins are Metal3, 1 um high from the bottom edge, as in the floorplan of the SAR core.
``sar_array_ports`` gives vrefp, vrefn and vss at y = 1.5 um on their Metal3 lines.

====== ========= ========= ====== ========= =========
net    x (um)    width     net    x (um)    width
====== ========= ========= ====== ========= =========
vss    -21       1.2       vss    21        1.2
vrefp  -18       1.2       vrefn  18        1.2
bp3    -15       0.6       bn3    15        0.6
bp2    -12       0.6       bn2    12        0.6
bp1    -9        0.6       bn1    9         0.6
bp0    -6        0.6       bn0    6         0.6
topp   -3        0.6       topn   3         0.6
====== ========= ========= ====== ========= =========

Checks and parasitics
---------------------

``signoff run build/scratch/sar_array.toml --only drc,lvs`` on the array alone gave zero DRC errors in
the kit's KLayout deck and an LVS match (32 devices, 13 ports). Magic's own full DRC style reports
only MIM.e, on the 0.2 um band between the Vmim and the MIM edge where a strap or stub leaves its own
top plate. That TopMetal1 belongs to the same capacitor, and the kit's deck accepts it.

The figures below are from ``signoff extract build/scratch/sar_array.toml sar_array``, a Magic
extraction of the array alone (no drivers or comparator beside it, substrate left untied), in fF.
They are the wiring capacitances of each top plate, with the cap_cmim devices themselves left out.

==================================== ======= =======
to                                   topp    topn
==================================== ======= =======
vss (dummies, ring)                  8.45    8.66
the other top plate                  1.17    1.17
substrate                            20.42   20.67
own bit 3                            11.00   10.99
own bit 2                            5.69    5.69
own bit 1                            2.92    2.92
own bit 0                            1.55    1.56
own reference unit                   1.46    1.46
other side's bit 3                   0.23    0.23
other side's bit 2                   0.13    0.13
other side's bit 1                   0.06    0.06
other side's bit 0                   0.06    0.07
other side's reference unit          0.10    0.09
total other than own units           30.63   31.09
total                                53.24   53.72
==================================== ======= =======

The coupling to a side's own bits comes to 1.38 fF a unit on bit 3 and 1.55 fF on bit 0, most of it
the strap over the bottom-plate extension and the fringe of the units themselves. It raises every
unit by about 2.5% and shifts the bit weights against each other by less than 0.3% of a unit. The
two top plates differ by 0.46 fF in total, which is 0.9% of their wiring and 0.05% of their whole
capacitance. The difference comes from the crossing, the only part that is not mirrored.

Most of what is left is fringe to the substrate, from the TopMetal2 drops and buses below the array
(about 0.06 fF per um of wire in Magic's rules) and from the plates' own edges, and coupling of the
outer units to the dummy ring. The 1.17 fF between the two top plates comes from the bus region
below the array, where the two sides cross. Against the 11 fF that the schematic had
assumed for the whole core, each top plate carries about 31 fF in the array alone. Its effect on
the SAR is in ``doc/sar_layout.rst``.

Variants tried, each extracted the same way, in fF for topp (topn within 0.5 fF). The first row is
the previous layout, with the straps in the column gaps over vss Metal5 strips.

============================================== ====== ========= ======= ===== ========== ==========
layout                                         pitch  other     topp to to    to other   to
                                               (um)   than own  topn    vss   side bits  substrate
============================================== ====== ========= ======= ===== ========== ==========
straps in the column gaps over vss strips      10.6   64.1      15.8    32.6  2.19       13.5
straps over own units, no strips               10.6   33.1      5.97    8.46  1.80       16.8
as above, bottom plates widened 1.59 um        10.6   32.6      5.97    8.67  2.79       15.2
straps over own units                          14.6   34.0      1.17    8.73  1.16       22.9
as above, straps 5.6 um wide                   14.6   36.1      1.17    9.86  1.89       23.2
bottom plates extended under the straps        10.6   29.9      5.97    8.33  1.11       14.5
bottom plates extended under the straps        14.6   31.1      1.17    8.62  0.51       20.8
bottom plates extended under the straps        13.8   30.6      1.17    8.45  0.58       20.4
============================================== ====== ========= ======= ===== ========== ==========

The last row is the drawn layout. At 10.6 um it has 0.7 fF less wiring other than its own units, but
the 6 fF between the two top plates counts about twice in the differential attenuation, so the wider
pitch was kept.
