SAR bench operating point with kit flip-flops
=============================================

Failure
-------

With the overload detector first written into ``conv_ctrl`` and synthesised (commit e27c063, four
``sg13g2_dfrbpq_1`` flip-flops), the ``sar`` bench gave no figure at slow. Gmin and source
stepping failed, as they do at every corner of this bench, and the transient operating point that
ngspice falls back to then stopped with "timestep too small" at its first time point, every node
at NaN. At tt and fast the transient operating point still converged.

What was run, all at slow on copies of the deck that ``signoff sim`` wrote (schematic):

=====================================================================  ==========================
deck                                                                   transient operating point
=====================================================================  ==========================
bench and conversion control of 6ab491d, before the detector           converges
bench of 14c5335, detector synthesised (four ``sg13g2_dfrbpq_1``)      fails
the same with ``bs_out`` from a kit buffer, no ``xdirect``, no
``xrun1``                                                              no answer in 400 s
the same conversion control with the four flip-flops replaced by
``sg13g2_tielo`` on their outputs                                      converges
detector placed by hand with four ``sg13g2_dfrbp_1``                   fails
=====================================================================  ==========================

Cause
-----

In reset several stack nodes of the kit's flip-flops lie between two devices that are off (in
``sg13g2_dfrbpq_1`` the nodes between the ``RESET_B`` devices and the data, master and slave
devices), so only leakage holds them. With ``.option rshunt=1e12`` in a copy of the slow deck,
gmin stepping converged at once, and those nodes settled at 6 to 7 mV and 0.12 V. At tt a plain
``op`` of the deck also converges by gmin stepping once either the first integrator with its DAC
or the coarse SAR is taken out, so the DC problem of the whole deck is older than the detector,
and the flip-flops only tipped it over at slow.

Fix
---

The nodes belong to kit cells and cannot be driven from outside, and ``rshunt`` would only hide
them. The detector is now a block of its own built on the unit flip-flop, whose reset drives every
node (``spice/overload.spice``, ``doc/overload.rst``), and the conversion control has no
flip-flop again. The ``sar`` bench runs without ``rshunt`` (``doc/coarse_sar.rst``).

Schematic core without its wire loads
-------------------------------------

Once ``sar_core`` was drawn, its schematic lost its estimated wire loads, and the configuration
of the drawn core (``signoff/sar_core.toml``) simulates the ``sar`` bench on the schematics,
because the other blocks of that bench are not drawn. At slow its transient operating point then
stopped with "timestep too small" at the first time point, on ``vrefp``, in the first ``.ci/run``
with the drawn core. The same bench on the extracted core still converged that way. The bench now
runs with KLU, with which gmin stepping converges at slow on the schematic deck. KLU changes no
device and no node, and the ``sar`` figures with it are in ``doc/sar_layout.rst``.
