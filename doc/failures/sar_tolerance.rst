SAR codes wrong at a loose simulator tolerance
==============================================

To speed up the whole-converter run we tried ``reltol=1e-3`` in the ``dc`` bench. It cut the time
points of a four-cycle pilot by a factor of 2.6, and the integrator waveforms did not change. The
coarse SAR, however, returned k = 8, 11 and 12 for vin = +0.51 V, where the same deck at
``reltol=1e-4`` gave 14 every cycle, as the ``sar`` bench does. The binary capacitor DAC relies on
charge being conserved on its top plates, and the looser tolerance lets each step lose more charge
than a coarse LSB can absorb. A coarser setting also stalled on the reference nodes with "timestep
too small" unless ``chgtol`` was lowered. The whole-converter bench stays at ``reltol=1e-4``, and the
reference capacitors carry 20 mohm of ESR, which keeps the solver off their nodes.

The stall that the ESR seemed to fix came from the order of the reference capacitor and its ESR
(``doc/failures/reference_timestep.rst``). With that order changed, the ``dc`` bench runs at
``reltol=3e-4``, which gave the same k and bs as ``reltol=1e-4`` in every cycle of the schematic pilots at
-0.48 V and +0.51 V (``doc/simulation_time.rst``).
