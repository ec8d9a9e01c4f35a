Start-up overload of the loop filter
====================================

The first whole-converter pilot at vin = +0.51 V (``dc`` at tt, eight cycles) never came out of
overload. After reset the DAC holds level 8 until the first falling edge, so the first integrator
saw a residue of 7.8 LSB for a whole period and its outputs ran to about 1.0 V. The bench had also
forced both integrators and their summing nodes to 0.6 V with ``.ic``, and releasing the summing
nodes stepped both outputs up through C1. The second integrator then integrated the large first
state, and since the first integrator's swing cannot cancel the second's clipped contribution at
the summer, bs stayed at 1 for every cycle of the run.

Both integrators now have a start-up hold: a transmission gate across each integrating capacitor,
closed while ``hold`` is high. A flip-flop of the DAC's own kind, reset with the others, raises
``run`` at the first falling edge after reset, which is the edge that loads the first converted D.
The loop therefore starts from zero states with the DAC already at k or k + 3, and the bench no
longer needs ``.ic``. The first cut of the switches (1 um by 0.5 um) left 0.16 V across them from
the reset residue current, so they were widened to 4 um and 8 um at minimum length.
The first integrator's were still too weak at slow and are now 12 um and 60 um (see
``hold_switch_slow.rst``).
