Comparator cell of the SAR core
===============================

``layout/sar_comp.tcl`` defines ``draw_sar_comp``, which draws ``sar_comp`` in the open Magic
session: the clock inverters and top-plate samplers (XM1 to XM8), the comparator with its output
inverters (XM33 to XM47) and the ready logic and delay (XM48 to XM61) of ``xschem/sar_core.sch``.
The cell is 55.2 um wide and 87.9 um tall, from x = -27.6 to +27.6 and y = -87.9 to 0. Every
device comes from the kit's generator with its gate contacted on top only.

Floorplan
---------

The devices sit in eight rows, P side at negative x. Each row has a half-channel of Metal3 tracks
above it for its gates and one below it for its sources and drains, reached by vertical Metal2
stubs. A half-channel holds one track a net, and a P/N pair shares one track when the two halves
do not overlap. Nets that visit more than one half-channel are joined by vertical Metal4 spines
(topp and topn at x = -3 and +3 straight from their pins, dp and dn at -6.6 and +6.6, xp and xn at
-1.0 and +1.0, outp and outn at -9 and +9, and cclk at both -10 and +10). The vss spines run at
x = -24 and +24 and the vdd spines at -27 and +27 over the whole height, and every tie strip and
supply track is joined to both, so the two pins of each supply are joined inside the cell.

=====  ====  ================================================================
row    kind  devices, left to right
=====  ====  ================================================================
1      P     XM6 (sampler), XM1, XM3 (clock inverters), XM8 (sampler)
2      N     XM5 (sampler), XM2, XM4 (clock inverters), XM7 (sampler)
3      N     input pair, first half
4      N     input pair, second half
5      N     XM45, XM36 (latch), XM33 (tail), XM37 (latch), XM47
6      P     XM44, XM42, XM40 (precharge), XM38, XM39 (latch), XM41, XM43, XM46
7      P     XM48, XM49 (NOR), XM52, XM54, XM58, XM60, XM56
8      N     XM53 (0.3/16 um, x = -12), XM50, XM51, XM55, XM59, XM61, XM57
=====  ====  ================================================================

The ready logic is kept in the bottom two rows, away from the input pair and below the latch.
Every row has its own tie strip below it (ptap for N rows, ntap in the row's n-well for P rows).

Input pair and latch
--------------------

XM34 (A) and XM35 (B) are each split into four instances of two 0.75 um fingers with a
shared drain in the middle and the tail on both sides. The two rows are laid out so that the cell
is common-centroid and also mirror-symmetric with A and B exchanged, with a dummy (all terminals
on vss) at each end of each row::

    x (um)   -8.25  -4.95  -1.65  +1.65  +4.95  +8.25
    row 3      D      A      B      A      B      D
    row 4      D      B      A      B      A      D

The latch devices are mirrored about x = 0 in the same orientation: XM36 and XM37 (N, two 1 um
fingers each) at -2.6 and +2.6 with the tail device between them, XM38 and XM39 (P) at -2.0 and
+2.0. The precharge devices and output inverters are mirrored likewise.

Ports
-----

=======================  ========  =================================================
net                      layer     place
=======================  ========  =================================================
topp, topn               Metal3    interface B pins, 0.6 um wide at x = -3 and +3
vss                      Metal3    interface B pins, 1.2 um wide at x = -24 and +24
vdd                      Metal3    interface B pins, 1.2 um wide at x = -27 and +27
inp, inn                 Metal3    (-6.4, -9.3), (+6.4, -9.3)
clk                      Metal3    (-0.6, -3.1)
cclk                     Metal3    (-10.0, -39.2)
outp, outn               Metal3    (-9.0, -45.6), (+9.0, -45.6)
rdy                      Metal3    (+6.6, -73.9)
=======================  ========  =================================================

The inner ports are labelled on their tracks and listed with these centres in
``sar_comp_ports``.

Verification
------------

The cell was checked alone against its 37 devices from ``build/xschem/sar_core.spice``, with
``signoff run build/scratch/sar_comp.toml --only drc,lvs``. KLayout DRC gave zero errors and
LVS matched. No simulation has been run on the extracted netlist.

The wiring capacitances below were taken from ``build/extracted/sar_comp.spice`` written by
``signoff extract`` (Magic extraction of this cell alone, without the array and the drivers).
They are the sums of the coupling capacitors on each net. Device junction and gate capacitance
is not included.

=========  ==========  ==========
net pair   P (fF)      N (fF)
=========  ==========  ==========
topp/topn  15.5        15.3
dp/dn      14.5        14.7
xp/xn      11.3        12.9
=========  ==========  ==========

Of the top-plate totals, 4.1 fF is coupling to inp or inn through the samplers and 2.3 fF is
between topp and topn. The xp/xn difference comes from the track order in rows 5 and 6, where
the xn track lies next to the cclk track (3.6 fF against 2.1 fF for xp).

The cell is taller than it needs to be, because every half-channel holds one track per net and
the supply tracks run across the full width. The supply spines and tie stacks also lie farther
out than the devices need.
