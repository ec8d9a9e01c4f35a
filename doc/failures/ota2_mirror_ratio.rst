OTA2 mirrors scaled by width
============================

The first OTA2 made its 15 uA tail and 5 uA CMFB tail from the 2.5 uA bias diode by width alone
(12 um and 4 um against 2 um, all 2 um long). In a scratch run of the ``int2_loop`` circuit at tt on the schematic the main tail
ran at 22.8 uA and the CMFB tail at 5.5 uA, so the CMFB pair had to run far off balance and the
output common mode sat at 553 mV, 47 mV under vcm.

The tails are now built from 2 um fingers like the diode (6 and 2 fingers), and the loads from
4 um fingers like the CMFB diode. The output common mode came to 600.1 mV in the same scratch run.
