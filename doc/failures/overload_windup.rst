Loop wind-up after an overload
==============================

Failure
-------

The ``overload`` bench of the corners work drove +0.72 V (120% of full scale) for six periods of
loop and then +0.3 V, and its row read 11 periods. In the ``.ci/run`` of commit 6ab491d at tt
(schematic) the loop had not come back at all. k was 12 from the first period after the return,
but bs then stayed at 1 for 6 periods and at 0 for the 16 periods to the end of the record, while
the first integrator slewed from +327 mV to -504 mV differential and back up through +263 mV. In the
``dc`` runs bs never holds one value for more than 7 periods. The row passed because
y = k - 1 + 3 bs stays within its 2.5 LSB tolerance whether bs toggles or not, and the record ended
before y1 left the 300 mV window again.

Cause
-----

While the input is beyond the top DAC level, the first integrator ramps and the second integrates
that ramp. Once the input is back, the zoom window of three LSB removes the stored charge only at
about 103 mV a period of y1, and the second integrator's state drives the loop past zero into the
other rail, so the time to come back grows with the length of the overload. This is the wind-up of
any second-order single-bit loop. The bench could not see it because it judged the output code,
which the coarse code alone keeps within tolerance.

Fix
---

A detector beside the conversion control counts the periods in which bs has not changed
(``spice/overload.spice``). After ten equal bits it drops ``resume`` for one period, and the
start-up flip-flops hold both integrators through their hold switches for one period from the
second falling edge after that, as after a reset. During the hold the direct path
makes bs toggle, so the count clears by itself. A bs that does not toggle at all restarts the loop
every 15 periods, and a loop that is back in range converts from empty integrators. The ideal loop of
``model/loop_design.tcl -runs`` never holds bs for more than 4 periods once settled and for 11
while it settles from held integrators within 0.05 LSB of negative full scale, so such an input can
take one restart while it settles after reset.

The bench now runs the loop about 18 periods beyond full scale and counts recovery only once the
loop converts: every 16 periods from then to the end of a 38-period record must average within
0.5 LSB of the input, with no run of bs longer than 8 periods and y1 within 300 mV. It runs at tt
from +120% back to +0.3 V and at slow from -120% back to -0.3 V. A stuck bs fails this criterion
(``tests/test_recovery.tcl``). The results are in ``doc/overload.rst``.
