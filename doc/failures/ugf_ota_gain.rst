UGF short of nominal at the nominal trim code
=============================================

At tt the ``trim`` bench read 525.9 kHz at code 3, 4.8% under 552.6 kHz, with R_in within 0.1% of
nominal. A trim that fitted R_in C1 alone would have left this error in place at every corner, and
about 6.7% at fast. With OTA1 replaced by an ideal amplifier in a scratch copy of the bench, the
UGF came to 552.0 kHz, so the error is OTA1's finite gain-bandwidth (a gain of 47.8 at 552 kHz)
against the resistors on the summing node, and not the trim switches or the capacitor array.

OTA1 keeps its gain-bandwidth, which its power share sets. The trim procedure aims at 0.982 of the
UGF that its step fit predicts instead, which brings ``ugf_trimmed`` to 1.1, 4.3 and 1.2% at tt, slow
and fast (``doc/first_integrator.rst``).
