Progress stops that fired early, and a partial run that gave a figure
=====================================================================

Failure
-------

The ``.ci/run`` of 487827d ended SIGNOFF FAIL on ``dc_corners``: the ``dc`` run at slow and 0 V
gave an averaged code of 2.3566 (5.6434 LSB of error). ``signoff sim signoff/bathy_zoom.toml dc
--corner slow --at vin=0.0 --samples 0`` of the same commit gave exactly the same figures here, in
29.5 minutes of one core against about an hour for a whole run. Its ``dc_progress.txt`` ended at
cycle 52, and its log held no error.

Cause
-----

Two faults met. ngspice writes ``$&mark`` into ``stop when time > $&mark`` with six significant
digits. The mark of cycle 56, 56.25 T or 10,986.328 ns, became 1.09863e-05, so the run stopped
0.3 ns before the mark. The deck's loop takes a stop short of the mark for a stall and leaves,
so the transient ended at 10.99 us with no error line, which ``run_bench.tcl`` would have
caught. The marks on the rising edges, before 1609a99, were multiples of 781.25 ns and mostly
exact in six digits, so this had not been met.

``linearize`` then filled the vectors from 10.99 us to 96.5 T with zeros, and ``dc_post.tcl``
averaged cycles 24 to 95 from that table, reading k = 0 for the last 40 cycles. A partial run
gave a figure.

Fix
---

The marks are rounded to whole nanoseconds, which six digits carry exactly. The deck prints its
last time point as ``end_time``, and ``dc_post.tcl`` gives no figure unless that is 96.5 T
(``measure::check_run_end``, with tests on a complete log, one cut at 56.25 periods and one a
cycle short). The loop was checked on a small RC deck with the same control block: all 23 stops
and an end time of 96.5 T.
