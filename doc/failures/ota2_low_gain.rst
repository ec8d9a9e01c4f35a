OTA2 gain limited by the NMOS pair
==================================

A simple NMOS pair with PMOS loads gave only 24 to 26 dB of open-loop gain with the summer load in
``int2_loop`` at tt on the schematic. Longer and wider pairs (up to 16 by 8 um) added about 1 dB.
A scan of one device showed why. At 0.3 V from drain to source, which is all that the pair gets
with its outputs at 0.6 V and its gates at 0.6 V, the kit's NMOS reaches gm/gds of only 27 at 1 um
and 44 at 8 um.

A cross-coupled NMOS pair with its own tail, mirrored from ibias, now cancels about 40% of the
output conductance in differential mode. With its tail starved the same run gives 25.4 dB at tt,
and with it the peak gain is 29.7 dB at tt, 31.4 dB at slow and 27.5 dB at fast. A first try with
a 2 by 2 um pair cancelled nearly all of it (49 to 62 dB peak) and left 24 to 66 mV of swing, so
the pair and its tail are now 0.5 by 8 um. The 40 dB aimed at is still not met.

The pair is now cascoded (see ``doc/failures/ota2_cascode_bias.rst``), and the second integrator
was rescaled so that the loop needs only 22 dB at its worst-case swing.
