Overload recovery
=================

A second-order single-bit loop that has run out of its window keeps its fine bit at one value, and
once both integrators have wound up it does not come back by itself (``doc/failures/overload_windup.rst``).
A detector therefore watches bs and restarts the loop when it stops toggling.

Detector
--------

The detector is a block of its own beside the conversion control (``spice/overload.spice``).
On every falling edge it compares bs, the fine comparator's decision of this period, with
``bs_out``, the output flip-flop's copy of the decision before. A 4-bit XNOR shift register counts
the periods in which they are equal and clears on the first change. At ten equal bits it drops
``resume`` for one period. ``resume`` is the data input of ``xrun1``, the first flip-flop of the
start-up chain, so the restart goes the way of a reset release:

============================  ==============================================================
falling edge                  event
============================  ==============================================================
n                             the tenth equal bit, ``resume`` falls
n + 1                         ``run1`` falls
n + 2                         ``hold`` rises and both integrators are shorted; ``run1`` rises
n + 3                         ``hold`` falls and the loop runs again from empty integrators
============================  ==============================================================

The register is built from the converter's own unit flip-flop (``dac_drv_clear``, 16 devices)
with four NOR gates for the clear, an AOI gate each for the compare and the feedback, and a NAND
for the limit, 104 transistors in all. The same counter written in ``rtl/conv_ctrl.sv`` and
synthesised (commit e27c063) took 188, because each of the kit's flip-flops with reset has 32 devices, and every
device is evaluated at every time point of every whole-converter run (``doc/simulation_time.rst``).
The unit flip-flop takes its data 110 to 190 ps before its falling edge at slow and fast (its
own deck, ``doc/second_integrator_and_dac.rst``), so ``bs_out`` and the count may change right
after the edge. ``benches/overload_detect.sp`` drives the block with a run of
fourteen and a run of nine equal bits at every corner: it must restart once, after the tenth bit
of the first run (rows ``overload_detect_run`` and ``overload_detect_restarts``).

The SAR and the DAC keep converting through the hold, so k stays right and only the fine loop
restarts. While the integrators are held the summer sees only the direct path, which makes bs
toggle, so the count clears by itself. A bs that does not toggle at all restarts the loop every
15 periods, the length of the shift register's sequence. The hold goes through the first
integrator's hold switch, which was widened to settle C1 within a period at slow
(``doc/failures/hold_switch_slow.rst``).

For inputs whose coarse code is right, the limit of ten sits between what normal conversion does
and what recovery needs. In steady state the ideal loop of ``model/loop_design.tcl -runs``, which
takes an ideal coarse code, never holds bs for more than 4 periods at any DC input from 0 to
16 LSB, and the transistor ``dc`` runs of the ``.ci/run`` of 6ab491d for more than 7 at +0.51 V.
While the loop settles from held integrators it holds bs for up to 11 periods within 0.05 LSB of
negative full scale, so an input that close to full scale may take one restart after reset before
it settles. A longer limit lets the integrators wind up further before the restart and lengthens
the recovery.

Where the coarse code is one off, the limit does not separate the two. The top-plate attenuation
of the drawn SAR core (6.1% at tt, ``doc/sar_layout.rst``) shrinks the seven DAC steps between
the MSB threshold and the code-15 or code-1 threshold, which moves each of those two thresholds
about 0.4 LSB towards mid-scale (7 times 6.1%, an estimate from the attenuation, not a threshold
measured here). An input just past one of them gets k = 15 (or 0) where
floor((vin + 0.6 V) / 75 mV) gives 14 (or 1), and the fine loop then runs close to the edge of its
window, 0.6 LSB from it at 14.6 LSB. There bs can hold for ten periods and the detector restarts
the loop in normal conversion, as it does for a DC input of +0.495 V (14.6 LSB) at tt in a
whole-converter transistor run on the extracted core whose deck is not in this repository. The
``dc`` bench does not reach this case: its +0.51 V (14.8 LSB) leaves the loop at least 0.8 LSB
inside its window whichever of 14 and 15 the SAR returns. The model rows still to come
(``sndr_peak`` and ``sndr_peak_mismatch``) drive a -1 dBFS sine, whose peaks of 7.13 LSB from
mid-scale pass through these codes.

Bench
-----

``benches/overload.sp`` holds the input about 18 periods beyond full scale (120%, 0.72 V
differential) from reset, then returns it to 0.3 V a quarter period after the twentieth falling
edge and records 38 more periods. Recovery is counted from the first read after the return to the
first period from which every window of 16 periods to the end of the record converts, which means
that the triangular average of y lies within 0.5 LSB of the input, no run of bs is longer than 8
periods and the first integrator stays within 300 mV differential. In steady state the ideal
loop's triangular averages over 16 periods stay within 0.083 LSB of a DC input and those over 8
within 0.30 LSB (``model/loop_design.tcl -windows``), so 16 periods leave room for the longer runs
of the transistor loop without letting a wrong average through. A loop whose bs is stuck fails the criterion
whatever its output code (``tests/test_recovery.tcl``). The bench runs at tt from +120% back to
+0.3 V and at slow from -120% back to -0.3 V, rows ``overload_recovery`` and
``overload_recovery_negative`` (at most 20 periods each).

Results
-------

In the ``.ci/run`` of commit 58ad0a1 on a clean clone (schematic), the first integrator reached
507 mV differential at tt and the second 334 mV before the detector restarted the loop, where
normal conversion keeps them within about 160 and 60 mV. The detector restarted the loop in period
13 of the record, during the overload. Back at +0.3 V from period 20, bs held 1 for five more
periods while the stored state drained, the detector restarted the loop again in period 26, and
from there it converted: 6 periods of recovery (row ``overload_recovery``, at most 20). At slow
from the negative side the integrators reached 352 and 173 mV, the restarts came in periods 12
and 26, and the loop converted after 6 periods (row ``overload_recovery_negative``). From period
27 on, bs held one value for at most 4 periods at tt and 6 at slow. The detector alone
(``overload_detect``) restarted after exactly ten equal bits and only once at every corner.
