Loop coefficients
=================

The fine modulator is a second-order CIFF loop with a 1-bit quantizer. The comparator samples the
summer at the rising edge, and the DAC units take the new bit at the falling edge, so the DAC pulse
of sample n runs from T/2 to 3T/2 after it. A direct path from a flip-flop of the same kind as the
unit drivers (the one that also gives the output ``bs``) into the summer restores the loop's
first-sample response. The coefficients below were chosen for that delay before any transistor was
sized.

Derivation
----------

We target the discrete-time noise transfer function NTF(z) = (1 - z^-1)^2, whose loop filter is
L(z) = (2 z^-1 - z^-2) / (1 - z^-1)^2. With the residue normalised to half the zoom window
(1.5 coarse LSB) and the feedback bit v = +-1, the quantizer input is

  q = c1 y1 + c2 y2 - c0 v,   y1 = (1/T) int (u - v) dt,   y2 = (1/T) int y1 dt.

Sampling the response of each path to one DAC pulse from T/2 to 3T/2 gives

==================  ==========================================
path                sampled response
==================  ==========================================
direct, c0          z^-1
first integrator    c1 (0.5 z^-1 + z^-2 / (1 - z^-1))
second integrator   c2 (z^-1 / 8 + z^-2 / (1 - z^-1)^2)
==================  ==========================================

Equating powers of z with L(z) gives c0 + c1/2 + c2/8 = 2, 3 c2/4 - 2 c0 = -1 and
c0 - c1/2 + c2/8 = 0, so c1 = 2, c2 = 1 and c0 = 7/8. ``model/loop_design.tcl`` does the same for a
general NTF denominator 1 + d1 z^-1 + d2 z^-2. Milder NTFs with an out-of-band gain of 1.6 to 1.7
(d1 = -1.0, d2 = 0.4 and d1 = -1.1, d2 = 0.45) gave 1.3 to 1.6 dB less in-band SQNR in the same
script at rc = 1, for swings only 10 to 20% smaller, so we kept the plain double integrator.

Scaling
-------

Only the ratios of c0, c1 and c2 matter to a 1-bit quantizer, so the time constants are set by the
swings. One unit of residue is 112.5 mV differential.

==========================  ============================  =========================================
quantity                    value                         reason
==========================  ============================  =========================================
tau1 = R_in C1              18 kohm x 16 pF = 288 ns      one unit of y1 is 112.5 mV x T/tau1 = 76.3 mV
tau2 = R2 C2                1.2 Mohm x 1.8 pF = 2.16 us   one unit of y2 is 76.3 mV x T/tau2 = 6.9 mV
summer R_s1 : R_s2 : R_s0   1 : 0.181 : 35.9              weights 2/76.3 mV, 1/6.9 mV, 0.875/1.2 V
==========================  ============================  =========================================

The first cut had tau2 = 360 ns and R_s2 = 1.085 R_s1. Its worst-case y2 of 181 mV per side
compressed OTA2, so tau2 was made six times longer and R_s2 six times smaller. The products
c2 x (one unit of y2) / R_s2 are unchanged, so the loop is the same.

The direct path is driven by the flip-flop's rails, so its differential swing is 1.2 V, and it
enters the summer with the opposite sign to the integrators (``dp`` from ``qb``, ``dn`` from ``q``).
Both integrators are non-inverting in the differential sense (capacitor from ``sump`` to ``outn``).
The trim scales C1 and C2 together, so the ratios hold at every code.

Behavioural check
-----------------

``tclsh model/loop_design.tcl -sqnr`` runs the ideal zoom loop (ideal SAR, ideal integrators, the
half-period delay plus an extra delay, both RC constants scaled by rc). Its output, from the
behavioural model and not from any circuit:

==========  ===========  =====================  ==========  ==========  ============
rc          extra delay  worst DC error (LSB)   max abs y1  max abs y2  SQNR (dB)
==========  ===========  =====================  ==========  ==========  ============
0.92        0            0.002                  1.98        3.92        92.2
0.92        0.2 T        0.008                  3.38        8.73        88.9
1.00        0            0.002                  1.89        3.57        92.6
1.00        0.1 T        0.003                  2.39        4.62        91.1
1.00        0.2 T        0.007                  2.90        6.73        89.2
1.08        0.2 T        0.005                  2.47        4.78        89.9
==========  ===========  =====================  ==========  ==========  ============

The DC error is the triangular average of cycles 24 to 95 against the input, at 1.6, 8.0, 14.8,
0.3 and 15.7 LSB. The swings are for a -1 dBFS sine and, at the worst case (3.38 and 8.73 units),
come to 129 mV per side at the first integrator and 30 mV per side at the second (181 mV with the
first cut's tau2). The normalised figures do not depend on tau2, and a rerun of
``tclsh model/loop_design.tcl`` after the change gave the same DC errors and swings as this table.

With ``-leak`` the script also gives the SQNR with a leaky second integrator, a pole of
T / (A tau2) per period for an OTA of DC gain A. The table and the gain limit that follows from it
are in ``doc/second_integrator_and_dac.rst``. A leak of up to 0.009 costs no more than the run-to-run
spread, and the first cut's 0.015 to 0.023 cost 1.5 to 2.5 dB. The SQNR is from 16,384 samples of a -1 dBFS sine with a Hann window.
At 92.6 dB the quantisation noise is about 8.8 uVrms, above the 5.5 uVrms share that the noise
budget gives it. With the other shares unchanged the total is about 19 uVrms (86.3 dB), which still
meets the 84 dB row, but the share is kept as an open point for the model.
