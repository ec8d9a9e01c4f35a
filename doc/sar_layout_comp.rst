Comparator cell of the SAR core
===============================

``layout/sar_comp.tcl`` defines ``draw_sar_comp``, which draws ``sar_comp`` in the open Magic
session: the clock inverters and top-plate samplers (XM1 to XM8), the comparator with its output
inverters (XM33 to XM47) and the ready logic and delay (XM48 to XM61) of ``xschem/sar_core.sch``.
The cell is 55.2 um wide and 87.6 um tall, from x = -27.6 to +27.6 and y = -87.6 to 0. Every
device comes from the kit's generator. In the comparator rows the gates are contacted on top only.

Floorplan
---------

The devices sit in eight rows, P side at negative x. Each row has a half-channel of Metal3 tracks
above it for its gates and one below it for its sources and drains, reached by vertical Metal2
stubs. A half-channel holds one track a net, and a P/N pair shares one track when the two halves
do not overlap. Where the two halves of a pair overlap (topp/topn, dp/dn, xp/xn) they take two
adjacent tracks between two guard tracks of the row's supply, and the pair's order is exchanged
each time it is met again, so both nets have the same neighbours. Tracks that belong to no pair
and are not symmetric about x = 0 (the clocks, nor1 and rdyb) are kept behind one more guard,
and a channel whose last track carries a pair ends with a guard as well. Nets that visit more than one half-channel are joined by vertical Metal4 spines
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
5      N     XM45, dummy, XM36 (latch), XM33 (tail), XM37 (latch), dummy, XM47
6      P     XM44, XM42, XM40 (precharge), dummy, XM38, XM39 (latch), dummy, XM41, XM43, XM46
7      P     XM48 (NOR, x = -1.3), XM49 (NOR, x = +1.3)
8      N     XM50 (NOR, x = -1.0), XM51 (NOR, x = +1.0)
=====  ====  ================================================================

The NOR inputs are mirrored about x = 0, so outp and outn share one track in rows 7 and 8.
Every row has its own tie strip below it (ptap for N rows, ntap in the row's n-well for P rows).
The ready delay (XM52 to XM61) is drawn below row 8 without channels, as described next.

Ready delay
-----------

The delay is a row of five inverters at a 1.25 um pitch, gates at x = 8.0 (XM52/XM53), 9.25
(XM54/XM55), 10.5 (XM58/XM59), 11.75 (XM60/XM61) and 13.0 (XM56/XM57). Each stage has its P
device above its N device with the gates on one x, joined by a poly strip, and only the N gate is
contacted. The two drains are joined by a vertical Metal2 wire on the drain column, and a short
Metal1 run at the height of the N gate contacts takes the output to the next stage. An n-tap
strip lies above the P devices and a p-tap strip below the N devices, and every source reaches its
strip on Metal1.

XM53 (0.3/16 um) does not fit in the row, so it lies in a row of its own under the p-tap strip,
from x = -8.3 to +8.4, with its drain end directly under the drain of XM52. rdyd1 is then one
Metal2 wire from XM52's drain down to XM53's drain plus the Metal1 run to XM54/XM55. XM52 has
its gate contacted below it and a Metal2 wire at x = 7.6 takes rdyb from there down to the gate
strip of XM53. The rdyb spine of rows 7 and 8 comes down on Metal4 at the same x and lands on
that wire. The source of XM53 reaches the p-tap strip on Metal2, because the gate strip leaves no
room for Metal1 beside the source column.

Input pair and latch
--------------------

XM34 (A) and XM35 (B) are each split into four instances of two 0.75 um fingers with a
shared drain in the middle and the tail on both sides. The two rows are laid out so that the cell
is common-centroid and also mirror-symmetric with A and B exchanged, with a dummy (all terminals
on vss, gate tied to the diffusion on Metal1) at each end of each row::

    x (um)   -8.25  -4.95  -1.65  +1.65  +4.95  +8.25
    row 3      D      A      B      A      B      D
    row 4      D      B      A      B      A      D

The latch devices are mirrored about x = 0 in the same orientation: XM36 and XM37 (N, two 1 um
fingers each) at -2.6 and +2.6 with the tail device between them, XM38 and XM39 (P) at -2.0 and
+2.0. Each latch device has a one-finger dummy of its own size at its outer end (N at -4.2 and
+4.2 on vss, P at -3.7 and +3.7 on vdd), so LVS drops them. The precharge devices and output
inverters are mirrored likewise.

Ports
-----

=======================  ========  =================================================
net                      layer     place
=======================  ========  =================================================
topp, topn               Metal3    interface B pins, 0.6 um wide at x = -3 and +3
vss                      Metal3    interface B pins, 1.2 um wide at x = -24 and +24
vdd                      Metal3    interface B pins, 1.2 um wide at x = -27 and +27
inp, inn                 Metal3    (-6.4, -10.0), (+6.4, -10.0)
clk                      Metal3    (-0.6, -3.1)
cclk                     Metal3    (-10.0, -44.1)
outp, outn               Metal3    (-9.0, -51.9), (+9.0, -51.9)
rdy                      Metal2    (+13.47, -83.695)
=======================  ========  =================================================

The inner ports are labelled on their tracks and listed with these centres in
``sar_comp_ports``.

Verification
------------

DRC and LVS were run on the whole core (``make layout``, then
``signoff run signoff/sar_core.toml --only drc,lvs``). KLayout DRC gave zero errors and LVS
matched.

The wiring capacitances below are from a Magic extraction of the whole core
(``signoff extract signoff/sar_core.toml sar_core``), as the sum of all coupling capacitors on each
net. Device junction and gate capacitance is not included. topp and topn include the array and
the top-plate wires through the drivers, so only their change belongs to this cell. The first
column is the cell with the ready delay in rows 7 and 8 and channels between them, the second is
the present cell.

=========  ===============  ===============
net        before (fF)      now (fF)
=========  ===============  ===============
rdyd1      8.76             1.40
rdyb       17.75            14.50
rdyd2      7.35             1.05
rdyd3      6.66             1.06
rdyd4      7.29             1.37
rdy        4.86             1.43
nor1       8.65             4.24
outp/outn  8.39 / 8.23      9.42 / 9.53
topp/topn  72.73 / 73.29    72.73 / 73.29
dp/dn      16.93 / 16.88    16.93 / 16.88
xp/xn      15.39 / 15.47    15.40 / 15.47
tail       23.57            23.57
cclk       20.24            20.24
clkb/clkd  14.24 / 11.12    14.24 / 11.12
=========  ===============  ===============

Most of what is left on rdyb is the 16 um gate strip and poly of XM53 itself. The comparator rows
are unchanged, so cclk, tail, dp/dn, xp/xn, the clocks and the top plates keep their earlier
wiring. Each of those nets has one Metal3 track in every half-channel it visits, plus a Metal4
spine. Of the top-plate wiring inside this cell, 8.2 fF is to vss (guards and substrate), 4.1 fF is
coupling to inp or inn through the samplers and 2.3 fF is between topp and topn (cell extracted
alone). Every pair matches within 0.5% except outp/outn (1.2%).

Conversion time
---------------

The ``sar`` bench was run at tt on the extracted core
(``signoff sim signoff/bathy_zoom.toml sar --corner tt``), once on each layout. All six
conversions gave their ideal code with four decisions.

==========================  ===============  ============  ==============
layout                      t_update_ns      sar_k_errors  ngspice wall time
==========================  ===============  ============  ==============
ready delay in rows 7, 8    30.40            0             about 8 min
present cell                18.25            0             about 7.5 min
==========================  ===============  ============  ==============

The schematic gives 14.3 ns at tt, so the extracted core is still about 28% slower. The rest
of the difference lies in the comparator rows (cclk, tail, dp/dn, xp/xn, clkb, clkd and the top
plates), which were not redrawn. The slow corner was not run on the present cell.
