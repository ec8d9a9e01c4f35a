Comparator cell of the SAR core
===============================

``layout/sar_comp.tcl`` defines ``draw_sar_comp``, which draws ``sar_comp`` in the open Magic
session: the clock inverters and top-plate samplers (XM1 to XM8), the comparator with its output
inverters (XM33 to XM47) and the ready logic and delay (XM48 to XM61) of ``xschem/sar_core.sch``.
The cell is 55.2 um wide and 68.7 um tall, from x = -27.6 to +27.6 and y = -68.7 to 0. Every
device comes from the kit's generator. In the comparator rows each device has its gates contacted
on one side only.

Floorplan
---------

The devices sit in eight rows, P side at negative x. Gate stubs (Metal2) run from a row into a
half-channel of Metal3 tracks on its gate side, source and drain stubs into one on the other side.
Rows 2, 4 and 6 are drawn upside down, with their gates below, so each of them shares its drain
half-channel with the row above it:

=====  ====  =======  ==========================================================
row    kind  gates    devices, left to right
=====  ====  =======  ==========================================================
1      P     above    XM6 (sampler), XM1, XM3 (clock inverters), XM8 (sampler)
2      N     below    XM5 (sampler), XM2, XM4 (clock inverters), XM7 (sampler)
3      N     above    input pair, first half
4      N     below    input pair, second half
5      N     above    XM45, dummy, XM36 (latch), XM33 (tail), XM37 (latch), dummy, XM47
6      P     below    XM44, XM42, XM40 (precharge), dummy, XM38, XM39 (latch), dummy, XM41, XM43, XM46
7      P     above    XM48 (NOR, x = -1.3), XM49 (NOR, x = +1.3)
8      N     above    XM50 (NOR, x = -1.0), XM51 (NOR, x = +1.0)
=====  ====  =======  ==========================================================

Every row has its own tie strip on its drain side (ptap for N rows, ntap in the row's n-well for
P rows), and every source on a supply reaches that strip on Metal1, so no supply takes a track.
The strips are joined to the vss spines at x = -24 and +24 and the vdd spines at -27 and +27,
which run on Metal4 over the whole height, so the two pins of each supply are joined inside the
cell.

A track is only as long as the stubs and spine it joins. The tracks are 0.3 um wide at a 1.0 um
pitch. In a shared half-channel the two rows of samplers and of the latch have their nets in the
same columns, so they share every track, and the clock inverter outputs (clkb, clkd) and the latch
nodes (xp, xn, dp, dn) are joined straight across the channel. The two rows of the input pair have
dp and dn in exchanged columns, so a stub of one row would have to pass a stub of the other. There
the tail has one track in the middle and dp and dn have a track for each row on that row's side.

A P/N pair whose two halves do not overlap in x shares one track. Where they overlap (topp/topn
at the pair's gates, dp/dn in the pair's half-channel, xp/xn at the latch gates) they take two
adjacent tracks, and their order is exchanged each time the pair is met again. In the gate
half-channels of rows 5 and 6, cclk lies outside the xp and xn tracks. With cclk between them,
xp and xn differed by 2.3%, because each then had the outer place in a different channel. A
half-channel whose outer track is a single half of a pair is kept 1.5 um further from the next
one, so the next channel's nets do not couple to that half alone. Tracks that are not symmetric
about x = 0 (clk, clkb, clkd, rdyb) lie nearest their row, except where a shared pair track can
take the outer place (clkb and clkd in the sampler channel).

Nets that visit more than one half-channel are joined by vertical Metal4 spines:

=========  ===================  =========  ===================
net        spine x (um)         net        spine x (um)
=========  ===================  =========  ===================
topp/topn  -3 / +3 (from pins)  dp/dn      -1.0 / +1.0
inp/inn    -6.4 / +6.4          xp/xn      -4.0 / +4.0
clk        -0.6                 cclk       -7.6 and +7.6
clkb       0                    outp/outn  -9 / +9
clkd       +0.6                 rdyb       0
tail       0
=========  ===================  =========  ===================

The NOR inputs are mirrored about x = 0, so outp and outn share one track in rows 7 and 8. The
ready delay (XM52 to XM61) is drawn below row 8 without channels, as described next.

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
strip of XM53. The rdyb spine of rows 7 and 8 comes down on Metal4 at x = 0, between the outp and
outn tracks, and a Metal3 run at the level of the delay takes it across to that wire. The source
of XM53 reaches the p-tap strip on Metal2, because the gate strip leaves no room for Metal1
beside the source column.

Input pair and latch
--------------------

XM34 (A) and XM35 (B) are each split into four instances of two 0.75 um fingers with a
shared drain in the middle and the tail on both sides. The two rows are laid out so that the cell
is common-centroid and also mirror-symmetric with A and B exchanged, with a dummy (all terminals
on vss, gate tied to the diffusion on Metal1) at each end of each row::

    x (um)   -8.25  -4.95  -1.65  +1.65  +4.95  +8.25
    row 3      D      A      B      A      B      D
    row 4      D      B      A      B      A      D

Row 4 is drawn upside down like the other shared rows, which changes nothing in x. The latch
devices are mirrored about x = 0 in the same orientation: XM36 and XM37 (N, two 1 um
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
inp, inn                 Metal3    (-6.4, -9.2), (+6.4, -9.2)
clk                      Metal3    (-0.6, -4.4)
cclk                     Metal3    (-7.6, -34.9)
outp, outn               Metal3    (-9.0, -42.2), (+9.0, -42.2)
rdy                      Metal2    (+13.47, -64.795)
=======================  ========  =================================================

The inner ports are labelled on their tracks and listed with these centres in
``sar_comp_ports``.

Verification
------------

DRC and LVS were run on the whole core for every committed version of the cell (``make layout``,
then ``signoff run signoff/sar_core.toml --only drc,lvs``). KLayout DRC gave zero errors and LVS
matched each time.

The wiring capacitances below are from a Magic extraction of the whole core
(``signoff extract signoff/sar_core.toml sar_core``), as the sum of all coupling capacitors on each
net. Device junction and gate capacitance is not included. topp and topn include the array and
the top-plate wires through the drivers, so only their change belongs to this cell. The first
column is the earlier cell, with one full-width Metal3 track per net in every half-channel and
supply guard tracks between them, the second is the present cell.

=========  ===============  ===============
net        before (fF)      now (fF)
=========  ===============  ===============
tail       23.57            12.55
cclk       20.24            7.92
dp/dn      16.93 / 16.88    9.93 / 9.87
xp/xn      15.40 / 15.47    8.05 / 7.96
clkb/clkd  14.24 / 11.12    9.12 / 6.39
clk        4.35             3.68
topp/topn  72.73 / 73.29    67.49 / 67.88
inp/inn    7.37 / 7.37      5.58 / 5.58
outp/outn  9.42 / 9.53      4.96 / 4.96
nor1       4.24             2.94
rdyb       14.50            10.17
=========  ===============  ===============

Most of what is left on tail, dp and dn is inside the input pair, where each drain column lies
between two tail columns (dp to tail is 3.3 fF). Most of what is left on rdyb is the 16 um gate
strip and poly of XM53 itself. Every pair matches within 1.1% (xp/xn), topp/topn within 0.6%.

Conversion time
---------------

The ``sar`` bench was run on the extracted core
(``signoff sim signoff/bathy_zoom.toml sar --corner CORNER --out build/sim_NAME``), once on each
layout. Every conversion gave its code with four decisions.

=======================================  ======  ===========  ============  =========  ===================
layout                                   corner  t_update_ns  sar_k_errors  wall time  run folder
=======================================  ======  ===========  ============  =========  ===================
ready delay in rows 7, 8                 tt      30.40        0             8 min      earlier run
full-width tracks and guards             tt      18.25        0             7.5 min    ``sim_sar_tt``
no supply tracks, 0.44 um tracks         tt      16.71        0             7.6 min    ``sim_sar_tt_v1``
latch rows share a half-channel          tt      16.54        0             8.2 min    ``sim_sar_tt_v5``
all three row pairs share, 0.8 um pitch  tt      16.34        0             7.7 min    ``sim_sar_tt_v7``
present cell, 1.0 um pitch               tt      16.30        0             9.6 min    ``sim_sar_tt_v8``
present cell, 1.0 um pitch               slow    23.31        0             7.7 min    ``sim_sar_slow_v8``
=======================================  ======  ===========  ============  =========  ===================

The schematic gives 14.3 ns at tt and 20.0 ns at slow, so the extracted core is still 14% slower
at tt and 17% slower at slow. The slow figure is beyond the 22 ns after the rising edge in which
``benches/converter.inc`` bounds the simulator's step. Halving the wiring of rows 1 to 6 gained
1.95 ns at tt, 1.54 ns of it with the first step (supply tracks and guards removed). The later
steps took another 6 fF or so off each comparator net for 0.4 ns. Where the remaining 2 ns go was
not found, because the bench saves no comparator or driver nodes. The ``vin = +-2 mV``
conversions, whose margin is under 10 mV and which the bench does not count, gave code 7 for
+2 mV in ``sim_sar_tt_v5`` and code 8 for -2 mV in ``sim_sar_slow_v8``.
