Whole-converter bench set-up
============================

Two set-up faults of the ``dc`` bench were found by the first full sign-off run (``.ci/run`` in a
fresh clone at commit 4d12524).

The bench's entry in ``signoff/bathy_zoom.toml`` named the deck but not its post script, so even
the runs that reached the end printed only the charges and the integrator extremes, and every
``dc`` row read "no line 'err_lsb = number' was printed". The entry now has
``post = "tclsh scripts/dc_post.tcl"``.

Earlier, KLU had taken 17% off a four-cycle pilot at tt, but at the slow corner its operating point
found a singular matrix on the DAC units' resistor nodes and failed at +0.51 V. The bench went back
to ngspice's default solver (without KLU the slow +0.51 V operating point still fails, see
``reference_timestep.rst``).
