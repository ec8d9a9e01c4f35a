Drawn SAR core
==============

``sar_core`` is the only drawn block. Magic draws it from the Tcl scripts in ``layout/``: three
cells stacked on one axis, with the P side of every differential pair at negative x, and a top
script that places them, bridges the 3 um gaps between them with straight Metal3 and labels the
ports. ``make layout`` writes ``build/layout/sar_core.gds`` and ``make doc/sar_core_layout.png``
the picture below. Neither the GDS nor Magic's files are kept in the repository.

.. image:: sar_core_layout.png

=====================  ==============  ================================================  ==========================
script                 cell            devices of ``xschem/sar_core.sch``                note
=====================  ==============  ================================================  ==========================
``sar_array.tcl``      ``sar_array``   XC1 to XC32, 28 dummy units                       ``doc/sar_layout_array.rst``
``sar_drv.tcl``        ``sar_drv``     XM9 to XM32, bottom-plate drivers, b inverters    ``doc/sar_layout_drv.rst``
``sar_comp.tcl``       ``sar_comp``    XM1 to XM8 and XM33 to XM61                       ``doc/sar_layout_comp.rst``
``sar_core.tcl``       ``sar_core``    the three cells, their links and the ports        this note
=====================  ==============  ================================================  ==========================

The array is on top, 138 um by 77 um: 32 units of 6 um by 6 um in a 4 by 8 block with a ring of
dummies, the two sides in alternate columns, and each side's bits common-centroid within its own
units. The drivers are under it, each one right below the Metal3 pin of its bottom plate, and the
comparator is at the bottom, with the samplers next to the top-plate pins and the input pair
common-centroid between dummies. The two top plates run down a channel through the driver cell
that carries no Metal2 or above. ``vcm`` reaches no device of the core and has a labelled stub
for the level above. The core covers 24,164 um2 of bounding box (``sar_core.area_um2``).

Checks
------

``signoff/sar_core.toml`` is the configuration of kind analog for the core. In its run on commit
6eb5e46, the kit's KLayout deck found no DRC violation, and LVS matched the
schematic after netgen had merged the fingers and dropped the dummies. The planted fault
``tests/faults/sar_array_unit_swapped.patch`` writes one MSB unit of the P side as an N-side unit
in the array's placement table, and LVS refuses it.

The configuration's one row is ``sar_time`` at slow from the ``sar`` bench. That bench holds the
conversion control, ``sar_rc``, the first integrator and the bias cell beside the core, because the
SAR converts only in its loop with the conversion control and from the real input network and
references. Those blocks stay schematics, and signoff counts a row of kind analog as met only when
every block of its bench is drawn, so the row is pending there with a ``tool:`` reason. The same
bench in ``signoff/bathy_zoom.toml`` simulates the extracted core and holds ``sar_time`` there.

Extracted netlist
-----------------

Every bench that holds ``sar_core`` simulates the netlist that signoff extracts with Magic
(capacitance only, the kit's wire capacitances, coupling included), so the core's estimated wire
loads are gone from the schematic. The extracted core holds 110 transistors and 12 shorted dummy
transistors where the schematic has 61 transistors, because each finger of a drawn device is a
device of its own, and about 300 coupling capacitors. Wiring capacitance of the main nets, summed
over every extracted capacitor on the net, against the estimates that the schematic carried:

=============  ===========  ==============  =================================================
net            estimate     extracted       where it is
=============  ===========  ==============  =================================================
topp, topn     11 fF        67.5, 67.9 fF   53 fF in the array, 22 fF of it to own bottom plates
bp3, bn3       5 fF         97.5, 111 fF    Metal4 tracks under every row of the array
clk            10 fF        3.7 fF          inside the core; the route to it stays estimated
clkb, clkd     6 fF         9.1, 6.4 fF
outp, outn     8 fF         5.0, 5.0 fF     inside the core; the route on stays estimated
rdyd1          none         1.4 fF          slow node of the ready delay
=============  ===========  ==============  =================================================

About 22 fF of each top plate's wiring is coupling to its own bottom plates, which adds to the
units' weights (about 2.5% to each, nearly alike) rather than attenuating the DAC step. The rest
attenuates it.

SAR on the extracted core
-------------------------

Each figure is from one ``signoff sim signoff/bathy_zoom.toml BENCH --corner CORNER`` run on the
extracted core of commit 6eb5e46 (the ``sar`` bench with KLU), against the schematic with its
estimated wire loads (``doc/coarse_sar.rst``). The default solver gave the same figures within
0.01 ns on commit 116cd89. The route loads of clk, outp and outn outside the core, which the
schematic of the core had carried, are estimates in ``spice/coarse.spice`` now, as are those of
cclk and rdy.

=======  ======================  ======================  =====================  ============
corner   t_update, schematic     t_update, extracted     attenuation (sch.)     k errors
=======  ======================  ======================  =====================  ============
tt       14.30 ns                16.67 ns                6.09% (3.32%)          0
slow     20.01 ns                23.94 ns                5.57% (3.11%)          0
fast     12.62 ns                14.38 ns                6.72% (3.59%)          0
=======  ======================  ======================  =====================  ============

``sar_offset`` at slow over its 20 samples gave a sigma of 2.54 mV and a mean of +1.05 mV on the
extracted core, against 3.45 mV and +0.29 mV on the schematic. The attenuation roughly doubles,
which takes the coarse error budget further past its limit (``doc/coarse_sar.rst``). The
conversion is 2 to 4 ns slower, which still leaves 66 ns of the 90 ns limit at slow, but the slow
conversions now end after the 22 ns window in which the whole-converter benches bound the step,
so that window now stays open until the conversion ends (``doc/simulation_time.rst``).

The first drawn core was much worse on both counts (``doc/failures/sar_layout_wiring.rst``).
