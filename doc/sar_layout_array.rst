SAR capacitor array layout
==========================

``sar_array`` holds the 32 cap_cmim units of the SAR DAC (XC1 to XC32, 6 um by 6 um, about 58.6 fF
each) and a ring of 28 dummy units, on a grid of 10 columns by 6 rows. ``layout/sar_array.tcl``
draws it with ``draw_sar_array``. Every unit, dummies included, is a use of one cell from the kit's
generator. The cell is 106 um wide and 73 um high, from x = -53 to +53 and y = 0 to 73.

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

Each column has its own TopMetal1 strap, in the column gap on the side away from the axis, and a
1.64 um stub from every unit's top plate reaches it. The straps run down between the bottom dummies
to two Metal5 buses below the array. On the left the p bus is the lower one and the n bus the
upper one, on the right the other way round, and the two cross once at x = 0 (p on TopMetal1 over
n on Metal5). The lower bus of each half drops to the Metal3 pin (topp at x = -3, topn at +3).
This crossing is the only place where the two sides are not exact mirror images. The column pitch
of 10.6 um is set by the straps, which need 1.64 um of space to the TopMetal1 of the units on both
sides.

A vss Metal5 strip lies under every strap, 0.6 um from the bottom plates, so that a strap sees
vss below it rather than the bottom-plate tracks. The strips join the Metal5 of the dummy ring,
which ties every dummy bottom plate, and every dummy top plate is tied to it through a TopVia1 on a
short stub outside the MIM. Both vss pins drop onto this ring.

Each bottom plate has a Metal5 tab down to a Metal4 track below its row, one track for each net
present in that row (up to eight). The via4 on the tab is at least 0.81 um from every MIM, because
a via4 must not land under a MIM bottom plate. A Metal3 line from each pin runs straight up through
the tracks and takes a via3 on its own. This keeps all bottom-plate wiring below Metal5, away from
the top plates, and is what sets the row pitch of 11.2 um.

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
only MIM.e, on the 0.2 um band between the Vmim and the MIM edge where each stub leaves its own top
plate. That TopMetal1 belongs to the same capacitor, and the kit's deck accepts it.

The figures below are from ``signoff extract build/scratch/sar_array.toml sar_array``, a Magic
extraction of the array alone (no drivers or comparator beside it, substrate left untied), in fF.
They are the wiring capacitances of each top plate, with the cap_cmim devices themselves left out.

==================================== ======= =======
to                                   topp    topn
==================================== ======= =======
vss (dummies, strips, ring)          32.6    32.5
the other top plate                  15.8    15.8
substrate                            13.5    13.2
own bit 3                            4.98    4.97
own bit 2                            2.72    2.73
own bit 1                            1.51    1.51
own bit 0                            0.76    0.76
own reference unit                   0.73    0.74
other side's bit 3                   1.09    1.11
other side's bit 2                   0.53    0.53
other side's bit 1                   0.20    0.20
other side's bit 0                   0.08    0.07
other side's reference unit          0.29    0.29
total                                74.8    74.5
==================================== ======= =======

The capacitance to a side's own bits scales with the number of units (0.62 fF a unit on bit 3,
0.76 fF on bit 0), so it is mostly the fringe of the units themselves and changes the bit weights
by less than 0.3%. The two top plates differ by 0.3 fF in total, most of it at the crossing.

The total of about 75 fF on each top plate is well above the 11 fF that the schematic assumes
(XC40 and XC41 in ``xschem/sar_core.sch``), and together with the 15.8 fF between the two plates
it lowers the DAC step by roughly 8% against the sampled input. This has not been simulated. A
variant without the vss strips under the straps, extracted the same way, gave 64.2 fF on topp, but
its coupling to the other side's bottom plates roughly doubled (2.03 fF to bn3), so the strips were
kept. Most of the coupling between topp and topn comes from the straps that run past the units of
the other side.
