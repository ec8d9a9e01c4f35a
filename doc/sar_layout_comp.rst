Comparator cell of the SAR core
===============================

``layout/sar_comp.tcl`` defines ``draw_sar_comp``, which draws ``sar_comp`` in the open Magic
session: the clock inverters and top-plate samplers (XM1 to XM8), the comparator with its output
inverters (XM33 to XM47) and the ready logic and delay (XM48 to XM61) of ``xschem/sar_core.sch``.
The cell is 55.2 um wide and 94.2 um tall, from x = -27.6 to +27.6 and y = -94.2 to 0. Every
device comes from the kit's generator with its gate contacted on top only.

Floorplan
---------

The devices sit in eight rows, P side at negative x. Each row has a half-channel of Metal3 tracks
above it for its gates and one below it for its sources and drains, reached by vertical Metal2
stubs. A half-channel holds one track a net, and a P/N pair shares one track when the two halves
do not overlap. Where the two halves of a pair overlap (topp/topn, dp/dn, xp/xn) they take two
adjacent tracks between two guard tracks of the row's supply, and the pair's order is exchanged
each time it is met again, so both nets have the same neighbours. Tracks that belong to no pair
and are not symmetric about x = 0 (the clocks and the ready chain) are kept behind one more guard,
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
7      P     XM48 (NOR, x = -7), XM52, XM54, XM58, XM60, XM56, XM49 (NOR, x = +7)
8      N     XM53 (0.3/16 um, x = -13.5), XM50 (x = -4), XM55, XM59, XM61, XM57, XM51 (x = +4)
=====  ====  ================================================================

The ready logic is kept in the bottom two rows, away from the input pair and below the latch.
The NOR inputs (XM48/XM49 and XM50/XM51) are mirrored about x = 0, so outp and outn share one
track in rows 7 and 8, and the delay chain sits between them.
Every row has its own tie strip below it (ptap for N rows, ntap in the row's n-well for P rows).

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
rdy                      Metal3    (+2.6, -79.5)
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
topp/topn  17.49       17.55
dp/dn      16.93       16.88
xp/xn      15.39       15.47
outp/outn  8.39        8.23
=========  ==========  ==========

Every pair matches within 0.4% except outp/outn (1.9%), where the ready chain lies beside outn
only (rdyd4 0.14 fF on outn, rdyb 0.41 fF and rdyd1 0.10 fF on outp). The guards cost wiring
capacitance: the previous track order gave 15.5/15.3 fF on the top plates and 11.3/12.9 fF on
xp/xn. Of the top-plate totals, 8.2 fF is to vss (guards and substrate), 4.1 fF is coupling to
inp or inn through the samplers and 2.3 fF is between topp and topn. A variant without the guard
on the row side of the input-pair gate tracks gave 15.9/15.7 fF, which misses the 1% match.

The cell is taller than it needs to be, because every half-channel holds one track per net and
the supply tracks run across the full width. The supply spines and tie stacks also lie farther
out than the devices need.
