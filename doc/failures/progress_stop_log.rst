Progress stops read as failed runs
==================================

Failure
-------

The first form of the ``dc`` bench's progress (``stop when`` at every fourth cycle, then
``resume``) failed every run that used it. In a test copy of the bench cut to 10.5 periods, run
through ``make dc`` at tt (schematic), ``scripts/run_bench.tcl`` stopped the run with "ngspice:
'run simulation interrupted'".

Cause
-----

ngspice prints "simulation interrupted" each time a stop condition is met, and the log check of
``run_bench.tcl`` treats that line as a failure, since an interrupted transient must never give a
figure.

Fix
---

The check now counts the stop conditions met ("condition met: stop") and the interruptions, and
passes only when the two are equal. An interruption without a stop of the deck's own still fails
the run (``tests/cases/log_interrupted.txt``), as does a timestep failure after a stop
(``tests/cases/log_timestep.txt``).
