CI past its two hours
=====================

Every run in this note is of the schematic netlists.

Failure
-------

The ``.ci/run`` of commit 2f94396 on a clean clone took 174 minutes on 8 cores, past the two hours
that CI gets, although every run in it ended. Its twelve 96-cycle ``dc`` runs, started at once
with the other benches, each took more than 90 minutes of CPU and ended 170 to 174 minutes after
the start. The other benches together took about a tenth of the machine's time.

Cause
-----

The settings that ended the stalls (``doc/failures/reference_timestep.rst``) cost time points:
``chgtol=1e-15`` puts 20 to 30 ps steps on every comparator and logic event of the SAR's
decisions, and the 1 GHz bound held every step under about 80 ps for 33 ns of each period, most
of it quiet. A 6.5-period pilot took 1,078 accepted points a period and 30,456 Newton iterations,
and an iteration costs 10 to 16 ms with the machine loaded, nearly all of it device evaluation.

Fix
---

The bench keeps the 1 GHz bound and a ``chgtol`` below the default, and the rest was loosened by
measurement (``doc/simulation_time.rst``, pilots 19 to 34): the bound's windows end 22 ns after
the rising edge and 3 ns after the falling edge, and the options are ``reltol=5e-4 trtol=20
chgtol=3e-15 vntol=1e-4`` with KLU. The same deck then takes about half the Newton iterations a
period. A 0.5 GHz bound with these options let steps of about 200 ps into the SAR's ready chain,
and two of the twelve 96-cycle decks stopped within 1.5 us; at 1 GHz all twelve decks ran 10.5
periods, with the same k and bs as ``reltol=1e-4`` (``doc/simulation_time.rst``).

The ``.ci/run`` of commit 1ff88f2 on a clean clone then took 97 minutes and ended SIGNOFF OPEN, with
all twelve ``dc`` runs ended at about 46 to 53 minutes of CPU each. That is inside the two hours,
but still twice the 45 minutes of the plan.

A later ``.ci/run`` of 6ab491d took 116 minutes with other runs on the machine. The landing that
added the overload detector and the longer ``overload`` bench paid for them with leaner unit
flip-flops and shorter ``sar`` and ``sar_offset`` benches, and its ``.ci/run`` of commit 58ad0a1
took 85 minutes (``doc/simulation_time.rst``).
