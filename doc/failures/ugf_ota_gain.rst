UGF short of nominal at the nominal trim code
=============================================

At tt the ``trim`` bench read 525.9 kHz at code 3, 4.8% under 552.6 kHz, with R_in within 0.1% of
nominal. A trim aimed at R_in C1 alone keeps this error on top of the code's rounding. With OTA1 replaced by an ideal amplifier in a scratch copy of the bench, the
UGF came to 552.0 kHz, so the error is OTA1's finite gain-bandwidth (a gain of 47.8 at 552 kHz)
against the resistors on the summing node, and not the trim switches or the capacitor array.

OTA1 keeps its gain-bandwidth, which its power share sets. The trim procedure aims at 0.982 of the
UGF that its step fit predicts instead. Aimed at 1.0, the same fit at tt (297.37 ns) would have
kept code 3 and its -4.8%. With 0.982 it picks code 2, and ``ugf_trimmed`` reads +1.1, -4.3 and -1.2%
at tt, slow and fast (``doc/first_integrator.rst``).
