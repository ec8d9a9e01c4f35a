Whole-converter simulation time
===============================

The ``dc`` bench simulates the whole converter on transistors for 96.5 clock periods (18.8 us),
and the locked rows need twelve such runs (three inputs at three corners, and three mismatch
samples). The plan gave each run 8 minutes of one core. Every time below is the CPU time of one
ngspice run on one thread of this machine, from the schematic netlists, with other runs sharing the
machine.

Pilots
------

=====  ==========================================  ========  ======  =================  ============
pilot  netlist                                     MOS       cycles  CPU                per cycle
=====  ==========================================  ========  ======  =================  ============
1      first cut, 28-transistor unit drivers,      1,450     4.5     190 s (with        about 40 s
       682-transistor conv_ctrl                                      start-up)
2      same, eight cycles, ``rusage`` in the deck  1,450     8.5     401 s analysis     about 47 s
3      16-transistor unit drivers, start-up hold,  1,240     3.5     114 s (94 s with   about 25 s
       reference ESR                                                 KLU)
4      as 3, 30 cycles, three runs sharing the     1,240     30.5    about 17.5 min     about 35 s
       machine with four others
=====  ==========================================  ========  ======  =================  ============

Pilot 1 was ``signoff sim signoff/bathy_zoom.toml dc --corner tt --samples 0 --at vin=0.51`` with
the transient cut to 4.5 periods. In pilot 2 about 70% of the accepted time points fell in the
20 ns after each rising edge, where the coarse SAR makes its four decisions, and another 20% at the
falling edge, where the unit flip-flops load. The PSP model costs about 6.6 us a transistor for
each Newton iteration here (a 1,000-transistor test deck), so the time scales with the transistor
count times the time points.

What we changed
---------------

* The unit flip-flop went from 28 to 16 transistors (``doc/failures/dac_drv_size.rst``), and the
  conversion control from 682 to 492 (``doc/coarse_sar.rst``).
* The conversion control then went from 492 to 368 transistors, with set-reset step flags in place
  of its three flip-flops. In a copy of the ``sar`` deck at tt with ``rusage all`` (schematic), the
  accepted time points fell from 6,932 to 6,273, the Newton iterations from 36,836 to 31,525 and
  the CPU time from 465 s to 354 s, with both runs sharing the machine with other work.
* KLU in place of the default sparse solver took 17% off pilot 3, but at the slow corner its
  operating point found a singular matrix on the DAC units' resistor nodes and failed, so the
  ``dc`` bench keeps the default solver.
* A looser tolerance (``reltol=1e-3``) cut the time points 2.6 times but gave wrong SAR codes
  (``doc/failures/sar_tolerance.rst``), so the bench stays at ``reltol=1e-4``. A larger time-step
  tolerance (``trtol=14``) and a larger maximum step did not cut the CPU time.

The 96-cycle run
----------------

The first full sign-off run (``.ci/run`` in a fresh clone at commit 4d12524) started all twelve
``dc`` runs at once on the 8 cores (``signoff run -j 16``). Seven of them stopped on the solver
stall of ``doc/failures/reference_timestep.rst``; the others had used more than 65 minutes of CPU
each when this note was written, about 40 s a cycle with every core busy. The 8-minute budget is
missed by a factor of seven or more, and CI takes far longer than its 30-minute aim. The rest of the time points sit in
the SAR's self-timed decisions, so the next step is the SAR logic itself (fewer internal edges a
decision), and then a drawn and extracted netlist of the same size.
