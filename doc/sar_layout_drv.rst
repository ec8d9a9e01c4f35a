SAR bottom-plate drivers (layout)
=================================

``sar_drv`` holds XM9..XM32 of ``sar_core``: the P-side and N-side driver of every DAC bit and
the four inverters that make bb[3:0] from b[3:0]. ``layout/sar_drv.tcl`` draws it in Magic with
the kit's FET generator (proc ``draw_sar_drv``). The cell is 55.2 um wide and 23.4 um tall
(``sar_drv_height`` = 23.4), with its top edge at y = 0 and its axis at x = 0.

Placement
---------

The cell has two device rows. The PMOS row lies in one n-well under the top edge, and the NMOS
row lies below it. Between them is a gap that carries the gate links and the b and bb tracks.
Every driver has two fingers with the drain in the middle, and it is placed so that the drain lies
exactly under the bottom-plate pin of its bit (bp3 at x = -15 down to bp0 at x = -6, bn3 at
x = +15 down to bn0 at x = +6). A Metal3 strap of the pin's width runs straight down from the pin
over the PMOS drain to the NMOS drain, with stacked via1 and via2 on each drain stripe. The
sources run out on Metal1 to the vrefp bus above the PMOS row and to the vrefn bus below the
NMOS row. The gate contacts face the gap, so a single Metal1 link joins the P and N gates of a
driver without crossing a source.

The N side is the mirror image of the P side, because the two bottom-plate nets of a bit then see
the same driver, the same strap length and the same wiring to the references. Only the gate nets
differ (b[k] on the P side and bb[k] on the N side), which is why the four inverters sit at the
outer end of the N side (x = 19.8 to 25.2), where the bb tracks to the N-side gates are short.
A bit with a 0.5 um NMOS uses a single finger with its source on the outer side.

=============  ===============  ================  ============================
bit            PMOS (fingers)   NMOS (fingers)    inverter P / N
=============  ===============  ================  ============================
3              12 (2 x 6)       4 (2 x 2)         3 (2 x 1.5) / 1.5 (2 x 0.75)
2              6 (2 x 3)        2 (2 x 1)         2 (2 x 1) / 1 (2 x 0.5)
1              3 (2 x 1.5)      1 (2 x 0.5)       1 (2 x 0.5) / 0.5 (1)
0              1.5 (2 x 0.75)   0.5 (1)           1 (2 x 0.5) / 0.5 (1)
=============  ===============  ================  ============================

Widths are in um, every length is 0.13 um.

Supplies and the channel
------------------------

The strip ``|x| < 4.5 um`` carries no Metal3 and ``|x| < 4.0 um`` no Metal2, so topp and topn can run
through it on Metal3. Everything that has to reach the other side crosses it on Metal1: the
vrefp and vrefn buses, the b tracks, the ntap stripe (vdd) and the substrate tie (vss). The
reference buses are 1.2 um of Metal1 with 1.2 um of Metal2 on top outside the channel, since the
MSB drivers switch eight units. vrefp enters at x = -18 and vrefn at x = +18 from the top edge.

vdd comes up on Metal3 from the bottom pins at x = +-27 to a Metal2 line over the ntap stripe
at the bottom of the n-well, and on the N side on to a bar over the inverter PMOS. vss runs down
on Metal3 from the top pins at x = +-21 to the ptap stripe along the bottom, which the bottom pins
at x = +-24 also reach. The ntap stripe has its contacts between the gate links, which cross it on
Metal1.

The b[3:0] inputs are labelled on their Metal2 tracks just outside the P-side gate links, and
``sar_drv_ports`` gives the centre of a 0.4 um square on each:

=====  =====  ===========  ===========
net    layer  x (um)       y (um)
=====  =====  ===========  ===========
b[3]   M2     -15.55       -11.6
b[2]   M2     -12.55       -12.3
b[1]   M2     -9.55        -13.0
b[0]   M2     -6.55        -13.7
=====  =====  ===========  ===========

Generator notes
---------------

The kit generator takes ``w`` per finger, and with the gate contact on one end only it centres
the device on its bounding box, which moves the diffusion by 0.095 um towards the other end. The
script places each device from those two facts. ``gencell`` also places an instance of its own
at the box and refuses to place a second copy of a device on the first, so the devices are
generated in a scratch cell (``sar_drv_gen``, deleted at the end) and placed with ``getcell``.
``draw_sar_drv`` creates ``sar_drv`` afresh, because a ``load`` would read an old
``sar_drv.mag`` from the search path.

Verification
------------

The cell was checked alone from a Magic GDS with a subcircuit of XM9..XM32 (ports b[3:0], vrefp,
vrefn, bp3..bp0, bn3..bn0, vdd, vss) and ``signoff run build/scratch/sar_drv.toml --only
drc,lvs``. The kit's DRC deck found no violation, and LVS matched 24 devices and 16 ports. A
KLayout script over the same GDS found no Metal2 in ``|x| < 4.0 um`` and no Metal3 or higher metal
in ``|x| < 4.5 um``, and no shape other than the pins within 1 um of the top or bottom edge. Inside
``sar_core`` it passes DRC and LVS with the other two cells, and its wiring is part of the core's
extracted netlist (``doc/sar_layout.rst``).
