Whole-converter simulation time
===============================

The ``dc`` bench simulates the whole converter on transistors for 96.5 clock periods (18.8 us),
and the locked rows need twelve such runs (three inputs at three corners, and three mismatch
samples). The plan gives each run 8 minutes of one core, and 20 minutes is the step on the way.
Every time below is the CPU time of one ngspice run on one thread of this machine, from the
schematic netlists. Most runs shared the 8 cores with seven to eleven others, which makes each
of them slower than a lone run, so ratios between runs of one table are worth more than the
seconds themselves.

Where the time goes
-------------------

A time point costs about 4 Newton iterations, accepted or rejected, and an iteration costs about
14 ms, of which 80% is the evaluation of the PSP devices (about 1,100 MOS with three internal nodes
each, 4,900 equations). The time therefore scales with the iterations a period. The first cut
spent 80% of its time points in the 20 ns after each rising edge, where the coarse SAR makes its
four decisions. We found the nodes that set the step by taking, at every accepted point of three
periods, the node with the largest second difference. The ready delay of the SAR (two
long-channel inverters, four slow ramps a decision) set about 160 of the 800 points a period, the
clock inverters of the three pointer flip-flops about 130, and the comparator and its DAC most of
the rest. About 100 points a period fall at the falling edge, where the unit flip-flops load.

The first-landing stall is in ``doc/failures/reference_timestep.rst``.

Pilots
------

Each pilot is the ``dc`` deck of the sign-off run at tt and vin = 0, with ``stop when`` after 6.5
or 10.5 periods and ``rusage all``.

Points are accepted time points a period after the rising edge (SAR 0 to 20 ns, high 20 to
97 ns, fall 97 to 117 ns, low 117 to 195 ns), and iterations are Newton iterations a period.

=====  ====================================================  ======  ====  ====  ====  ===  ==================================
pilot  netlist and settings                                  length  SAR   high  fall  low  iterations
=====  ====================================================  ======  ====  ====  ====  ===  ==================================
1      first landing, reltol=1e-4                            6.5     \-    \-    \-    \-   stalled at 1.088 us (5.1 periods)
2      unit flip-flop with static reset                      6.5     611   27    102   26   3,930
3      as 2, ready delay with one slow stage                 6.5     513   22    102   26   3,460
4      as 2, reltol=3e-4                                     6.5     402   23    70    22   3,240
5      as 2, trtol=14                                        6.5     472   25    80    23   3,450
6      as 2, KLU                                             6.5     611   27    101   26   3,910
7      as 2, itl4=30                                         6.5     \-    \-    \-    \-   same points and iterations as 2
8      as 3, reltol=1e-4 (reference for the settings)        10.5    513   22    100   25   3,540
9      as 3, reltol=3e-4, trtol=14, KLU, references          10.5    227   20    57    21   2,130
       reordered
=====  ====================================================  ======  ====  ====  ====  ===  ==================================

KLU changes no time point but cuts the solve time of an iteration from about 3.7 ms to 1.5 ms
(pilot 6 against 2, 13% of the CPU), and it finds the operating point at slow where the default
solver falls back to a transient one. Pilot 7 shows that no time point is rejected for want of
Newton iterations, so the rejected 30% are all truncation-error rejections. Pilot 9 against
pilot 8 takes 40% fewer iterations and half the CPU (409 s against 845 s for 10.5 periods, both
with ten runs on the machine).

The conversion control then went from 492 to 368 transistors, with set-reset step flags in place
of its three pointer flip-flops (``doc/coarse_sar.rst``). In a copy of the ``sar`` deck at tt with
``rusage all`` (schematic), the accepted time points fell from 6,932 to 6,273 and the Newton
iterations from 36,836 to 31,525, with both runs sharing the machine with other work.

Settings checked against reltol=1e-4
------------------------------------

The ``dc`` bench runs Gear-2 at ``reltol=3e-4 trtol=14`` with KLU and a step bound at the
comparator events (below). The tolerances were first checked with KLU on 10.5-period pilots
against the same netlist at ``reltol=1e-4`` with the default solver (pilot 8), comparing k, bs and
both integrator outputs T/8 before each rising edge:

===============  ==================================  ===========================================
case             k and bs, cycles 1 to 10            largest difference of y1p, y1n, y2p, y2n
===============  ==================================  ===========================================
tt, -0.48 V      equal every cycle (k = 1)           0.043 mV
tt, +0.51 V      equal every cycle (k = 14)          0.031 mV
slow, +0.51 V    equal every cycle (k = 15)          0.060 mV
tt, 0 V          equal for cycles 1 to 4             up to 95 mV from cycle 5
===============  ==================================  ===========================================

At 0 V the sampled input sits exactly on the SAR's code-8 threshold, so its first decision is
settled by numerical noise. Both runs agree until cycle 5, where one decided k = 7 and the other
k = 8, and from there the loop takes another, equally valid path. Any change of the numerics does
this at 0 V, so that case is judged by its averaged code in the 96-cycle runs instead.

After KLU was dropped, the same comparison was made on 6.5-period pilots of the final netlist:
tt at -0.48 V and slow at -0.48 V at ``reltol=3e-4 trtol=14`` against ``reltol=1e-4`` (with two
plain inverters in the ready delay in place of four) gave the same k and bs in every cycle and
integrator outputs within 0.011 and 0.035 mV, and the tt mismatch sample 1 at 0 V with the default
solver against KLU at ``reltol=1e-4`` gave the same k (7) and bs in every cycle and outputs within
0.005 mV.

Stalls in the first full runs
------------------------------

With the settings above and two plain inverters after the slow stage of the ready delay, the
first 96-cycle sign-off runs still stalled: eight of twelve with KLU, and four within the first
five periods with the default solver (``doc/failures/reference_timestep.rst``). We took the decks
of those four early stalls and ran 6.5 periods of each with three changes:

==========================  ==============  ============================  ===========================
deck (stall time)           ``itl4=100``    ``reltol=1e-4``, two          ``reltol=3e-4``, four
                                            inverters                     inverters
==========================  ==============  ============================  ===========================
slow, 0 V (0.10 us)         same stall      ran, 24,587 iterations        ran, 15,941 iterations
tt, -0.48 V (0.69 us)       same stall      ran, 23,222                   ran, 15,811
tt, sample 2 (0.88 us)      same stall      ran, 23,621                   ran, 16,310
slow, -0.48 V (0.88 us)     same stall      ran, 24,595                   ran, 16,074
==========================  ==============  ============================  ===========================

The converter now has the four inverters. With Gear-2 at ``reltol=3e-4 trtol=14`` it takes about
2,450 iterations a period. A 3.5-period pilot with only one other run on the machine took 13.4 ms
an iteration, so a 96.5-period run would need about 50 minutes of one core.

Trapezoidal integration
-----------------------

The decks of the runs that had stalled in the CI run at commit 02da9c6 (below) were run again
with other settings. A 96.5-period run of fast +0.51 V at Gear-2 and ``reltol=1e-4`` stopped at
1.67 us, so the tighter tolerance alone is no cure. Trapezoidal integration at ``reltol=3e-4
trtol=14`` ran every deck that we tried through 6.5 periods, and with fewer iterations than
Gear-2:

==========================  ==========================  =====================================
deck                        Gear-2 (CI run)             trapezoidal, 6.5 periods
==========================  ==========================  =====================================
tt, mismatch sample 1       stalled at 0.30 us          ran, 12,417 iterations
fast, +0.51 V               stalled at 0.78 us          ran, 9,993
fast, 0 V                   stalled at 1.08 us          ran, 15,268
tt, 0 V                     stalled at 1.27 us          ran, 12,904
==========================  ==========================  =====================================

Against the 1e-4 Gear-2 run of fast +0.51 V the trapezoidal run gave the same k and bs in cycles
1 to 6 and integrator outputs within 0.13 mV. Trapezoidal integration with KLU stalled in three
of six decks (tt 0 V at 0.50 us, fast -0.48 V at 0.30 us, slow +0.51 V at 0.69 us), so the bench
keeps the default solver. At about 2,000 iterations a period a 96.5-period run would take about
43 minutes of one core.

The ``.ci/run`` of commit 7fc44a0, with trapezoidal integration, then stopped as often as Gear-2:
ten of the twelve runs stalled within 1.7 us (the tt runs at 0.59, 1.17 and 1.66 us, fast -0.48
and 0 V at 0.49 and 1.47 us, mismatch samples 2 and 3 at 0.30 and 0.68 us) and the three slow
runs failed their operating point. The other two had run about 6 minutes of CPU when we ended
the run. The pilots had passed by chance, and the bench went back to Gear-2.

Step bound and KLU
------------------

The bench now bounds the step from 2 ns before each rising edge to 25 ns after it (SAR) and from
2 ns before to 6 ns after each falling edge (fall), with two behavioural sources that connect to
nothing in the converter (``doc/failures/reference_timestep.rst``). These pilots ran 4.5 periods
of two ``dc`` decks, tt mismatch sample 1 at 0 V and fast at +0.51 V, with eight runs on the
machine at once. Points are accepted time points a period after the first half period, split by
those windows, and iterations and CPU are for the whole pilot.

=========================  =========  ====  ====  ====  ==========  ==========
settings                   deck       SAR   fall  rest  iterations  CPU (s)
=========================  =========  ====  ====  ====  ==========  ==========
no bound, default solver   sample 1   309   53    33    12,306      211
no bound, default solver   fast 0.51  308   62    33    15,363      261
0.7 GHz, default solver    sample 1   468   116   104   15,249      264
0.7 GHz, default solver    fast 0.51  480   121   104   15,584      260
0.7 GHz, KLU               sample 1   468   116   104   15,248      221
0.7 GHz, KLU               fast 0.51  480   121   104   15,553      219
1 GHz, default solver      sample 1   560   148   115   17,119      282
1 GHz, default solver      fast 0.51  581   152   115   17,910      294
=========================  =========  ====  ====  ====  ==========  ==========

None of these stalled. Both decks had stalled at 0.30 and 0.78 us in our earlier pilots, before
the ``int1_rc`` trim plates were tied, so the unbounded runs passing here shows once more that a
change of the netlist moves the stalls. We have not traced why the rest column grows with the
bound. At 0.7 GHz KLU gave the same k, bs and
integrator outputs as the default solver to within 1e-6 mV, and the 1 GHz bound moved them by
under 0.03 mV against the unbounded run. The bench takes 1 GHz with KLU, which we estimate
at about 1.1 times the CPU of the unbounded run (1 GHz with KLU was not piloted). In our earlier pilots of the previous netlist, 1.6 GHz took 1.8 times the
iterations of the unbounded run and a 50 ps bound on every step about 4,000 points a period.

With KLU and the 1 GHz bound the operating point converges at slow for all three inputs (gmin
stepping, then one period of transient on each). In the 1 GHz pilots the steps in the windows
had a median of 57 ps and were about 80 ps at most, except one step a period of 150 to 570 ps
ending on the clock source's corner 0.5 ns before the rising edge.

Step control on the logic nodes
-------------------------------

The stalls come from single steps that span a chain of logic nodes switching one after another,
which the truncation-error test does not see while ``chgtol`` is at its default of 1e-14 C
(``doc/failures/reference_timestep.rst``). These 6.5-period pilots compare the bound with
``chgtol``. Pilots 10 to 13 ran on the netlists of commit 463d709, the others after the reset
was moved to a rising edge, which adds three flip-flops and an inverter. All are at tt and 0 V,
with ``reltol=3e-4 trtol=14`` and KLU unless the table says otherwise, and with eight to eleven
runs on the machine.

Points are accepted time points a period, split by time after the rising edge: SAR 0 to 20 ns,
high 20 to 97.6 ns, fall 97.6 to 117 ns, low 117 to 195.3 ns.

=====  ===================================================  ====  ====  ====  ===  =====  ==========  ====================
pilot  settings                                             SAR   high  fall  low  total  iterations  CPU (s)
=====  ===================================================  ====  ====  ====  ===  =====  ==========  ====================
10     1 GHz bound (the bench of commit 463d709)            414   181   156   29   780    21,717      289
11     no bound                                             274   20    66    21   382    16,407      218
12     no bound, ``reltol=1e-3``                            \-    \-    \-    \-   \-     \-          stalled at 1.172 us
13     1 GHz bound, new reset                               414   181   156   29   780    21,782      267
14     as 13, windows to 22 ns after the rising edge and    415   126   109   49   699    20,348      256
       3 ns after the falling edge
15     as 14, ``reltol=1e-3``                               \-    \-    \-    \-   \-     \-          stalled at 1.085 us
16     no bound, ``chgtol=1e-15``                           536   23    85    22   667    22,308      276
17     no bound, ``chgtol=1e-16``                           880   27    119   30   1056   31,633      386
18     no bound, ``chgtol=1e-15``, ``reltol=1e-3``           \-    \-    \-    \-   \-     \-          stalled at 195.1 ns
=====  ===================================================  ====  ====  ====  ===  =====  ==========  ====================

With ``chgtol=1e-15`` the step control puts its points where the logic switches (pilot 16 has
more points than the bound in the SAR's 20 ns and almost none in the quiet part of the high
phase) at about the cost of the bound. ``reltol=1e-3`` saves up to half the CPU, but it stopped in
all three pilots that tried it, so the bench keeps ``reltol=3e-4``. Without the bound, three of
the twelve 96-cycle runs still stopped (``doc/failures/reference_timestep.rst``), so the bench now
runs Gear-2 at ``reltol=3e-4 trtol=14 chgtol=1e-15`` with KLU and the 1 GHz bound. On the deck of
one of those stalls (fast, +0.51 V, 2 us) that took 608 s of CPU against 488 s for the bound
alone.

``reltol=3e-4 trtol=14 chgtol=1e-15`` was checked against ``reltol=1e-4`` (same ``chgtol`` and
KLU, default ``trtol``, neither with the bound) on 6.5-period pilots of the ``dc`` decks of commit
6767b6e, with the trim codes that the procedure picked (2 at tt, 0 at slow). The bound itself had
moved k, bs and the outputs by under 0.03 mV (above).

===============  ==========================  ===================================  =====================
case             k and bs, cycles 1 to 6     largest difference of y1p, y1n,      CPU (s), 3e-4 / 1e-4
                                             y2p, y2n
===============  ==========================  ===================================  =====================
tt, -0.48 V      equal every cycle (k = 1)   0.009 mV                             329 / 568
tt, 0 V          equal every cycle (k = 8)   0.012 mV                             275 / 484
tt, +0.51 V      equal every cycle (k = 14)  0.021 mV                             337 / 564
slow, +0.51 V    equal every cycle (k = 14)  0.065 mV                             357 / 616
===============  ==========================  ===================================  =====================

At 0 V the two settings agreed through cycle 6 here. Since the input sits on the MSB's threshold,
a later decision can still go the other way on any change of numerics (see above), so that case
is judged by its averaged code in the 96-cycle runs.

The 96-cycle runs
-----------------

The ``.ci/run`` at commit 02da9c6, which has the netlists and the ``dc`` deck of the final
commit, started all twelve runs at once on the 8 cores. Not one reached its 96 cycles: the tt
runs stopped at 1.27, 1.67 and 4.80 us, the fast ones at 0.78 to 1.37 us and the mismatch samples
at 0.30, 6.36 and 6.94 us, after at most about 20 minutes of CPU each, and the slow ones failed
their operating point. The whole CI run took 23 minutes because of that. A run that reaches the
end is estimated above at about 50 minutes of one core, so twelve of them would take 80 to 90
minutes on 8 cores, inside the 110 minutes that the configuration gives each run and close to the
120 minutes that CI gets. Neither the 20-minute step nor the 8-minute budget is met.

The ``.ci/run`` at commit ec4fd61 ran the twelve decks with KLU and the 1 GHz step bound, all
started at once on the 8 cores. After 31 minutes each run had about 20 minutes of CPU. The run
at fast and +0.51 V stopped at 10.26 us. At about 47 minutes of CPU the slow runs and fast -0.48
and 0 V, which had not stalled, were ended, and the six tt runs went on alone. They reached the
end 93 to 95 minutes after they started, at about 70 minutes of CPU each (a figure read from
``ps`` 2 to 3 minutes before each ended). That is 3.5 times the 20-minute step and nearly nine
times the 8-minute budget.

In the ``.ci/run`` at commit 61a1a4b, with the same netlists and deck, all twelve started at once
again. Fast +0.51 V stopped at 10.26 us as before, and the other eleven ended 88 to 97 minutes
after the start. The two that ended last had 62 minutes of CPU 7 minutes before their end. The
whole CI run took 97 minutes on the 8 cores.

In the ``.ci/run`` of commit 2f94396, with the bound and ``chgtol=1e-15``, all twelve runs started
at once with the other benches. None stalled, and all twelve reached their 96 cycles, the last
after nearly 3 hours of wall clock, with more than 90 minutes of CPU each. The whole CI run took 174
minutes. The
``overload`` run of the same CI run hit its 60-minute wall-clock time-out. One 96-cycle run
therefore costs more than 90 minutes of one core on this machine when it shares it, several times
the 20-minute step.

Looser tolerances and a narrower bound
--------------------------------------

That ``.ci/run`` exceeded the two hours that CI gets, so the ``dc`` settings were loosened again,
each step measured on a pilot. Every pilot here is the ``dc`` deck of the ``.ci/run`` of 2f94396
at tt and 0 V (trim code 2), 6.5 periods, with seven to ten runs on the machine at once. The CPU of
one Newton iteration went from 10 to 16 ms with the load of the machine (89% of it device
evaluation), so the table compares iterations. Points are accepted time points a period, split
as above (SAR 0 to 20 ns, high 20 to 97.6 ns, fall 97.6 to 117 ns, low 117 to 195.3 ns after the
rising edge). "Narrow" windows run from 2 ns before the rising edge to 22 ns after it and from 2
ns before the falling edge to 3 ns after it, in place of 25 and 6 ns after.

=====  =========================================================  ====  ====  ====  ===  =====  ==========
pilot  settings                                                   SAR   high  fall  low  total  iterations
=====  =========================================================  ====  ====  ====  ===  =====  ==========
19     bench of 2f94396: 1 GHz bound, ``reltol=3e-4 trtol=14      681   172   186   39   1078   30,456
       chgtol=1e-15``, KLU
20     as 19, ``vntol=1e-5 abstol=1e-10``                         680   171   186   40   1076   29,161
21     as 19, ``vntol=1e-4 abstol=1e-9``                          681   168   185   44   1078   28,131
22     as 19, 0.5 GHz bound                                       627   113   141   35   917    27,411
23     as 19, no bound                                            \-    \-    \-    \-   \-     stalled at 0.883 us
24     as 19, narrow windows                                      682   131   141   44   999    28,941
25     as 24, 0.5 GHz                                             624   87    119   32   863    26,349
26     as 24, 0.7 GHz                                             642   103   127   37   910    27,186
27     as 25, ``chgtol=2e-15``                                    526   87    108   31   753    23,144
28     as 25, ``reltol=5e-4``                                     489   70    97    29   684    21,519
29     as 25, ``reltol=5e-4 chgtol=2e-15``                        404   65    89    25   584    18,871
30     as 25, ``reltol=5e-4 chgtol=3e-15``                        363   70    85    24   542    17,539
31     as 30, ``trtol=20``                                        298   55    73    22   448    15,713
32     as 30, ``vntol=1e-4``                                      362   69    84    24   540    16,625
33     as 30, 0.35 GHz                                            355   62    80    24   521    17,483
34     as 30, ``chgtol=5e-15``                                    319   63    79    26   488    16,270
=====  =========================================================  ====  ====  ====  ===  =====  ==========

Two pilots bounded the step by the voltage of nodes in place of time windows: the sine's
amplitude was one while the slow node of the ready delay (and, in the first, ``cclk``) stood
between its rails, with short windows at the clock edges only. At the default ``chgtol`` with
1 GHz this took 27,999 iterations, and with ``chgtol=1e-15`` at 0.5 GHz 30,876, no fewer than the
time windows, so the bench keeps those.

Most of the saving comes from ``reltol``, ``chgtol`` and ``trtol``, which shorten the comparator
and logic events (the SAR column), and less from the bound, which sets the quiet stretches inside
its windows. At 0.5 GHz the steps in the SAR window had a median of 32 ps and a largest of about
200 ps (pilot 29), against 20 and 81 ps at 1 GHz (pilot 19). The ``abstol`` and ``vntol`` pilots
show that Newton's convergence test costs little; ``abstol`` also enters the truncation-error
test, so it stays at its default.

The settings of pilots 31 and 32 together, ``reltol=5e-4 trtol=20 chgtol=3e-15 vntol=1e-4`` with
KLU and the narrow windows at 0.5 GHz, were then run on all twelve ``dc`` decks of that CI run for
their whole 96.5 periods. Two stopped: fast -0.48 V at 0.495 us and tt +0.51 V at 1.473 us. In the
first the steps had grown to 180 to 195 ps along the ramp of the ready delay's slow stage, 7 ns
after the rising edge, and the next step failed Newton, the same event as in
``doc/failures/reference_timestep.rst``. The other ten were ended then, about 10 minutes after the start. So the 0.5 GHz
bound is too weak, and the bench keeps 1 GHz with the narrow windows and the looser options. With
those, all twelve decks ran 10.5 periods without a stall, at 25,400 to 26,300 iterations each (about
2,460 a period against 4,690 for pilot 19), and about 420 s of CPU each with thirteen runs on the
machine. The tt 0 V deck took 341, 72, 88 and 25 accepted points a period in the SAR, high, fall
and low phases (526 in all, against 1,078 for pilot 19).

The same settings were checked against ``reltol=1e-4`` (``chgtol=1e-15``, KLU, default ``trtol``
and ``vntol``, no bound) on the first six cycles of those decks, comparing k, bs and both
integrator outputs T/8 before each rising edge:

===============  ==========================  ===================================
case             k and bs, cycles 1 to 6     largest difference of y1p, y1n,
                                             y2p, y2n
===============  ==========================  ===================================
tt, -0.48 V      equal every cycle (k = 1)   0.013 mV
tt, 0 V          equal every cycle (k = 8)   0.014 mV
tt, +0.51 V      equal every cycle (k = 15)  0.017 mV
slow, +0.51 V    equal every cycle (k = 14)  0.074 mV
===============  ==========================  ===================================

The 0 V case sits on the MSB threshold (above), so a later decision there can still go either way
on any change of numerics; it is judged by its averaged code in the 96-cycle runs.

In the ``.ci/run`` of commit 1ff88f2 on a clean clone, with these settings, all twelve 96-cycle
runs started at once with the other benches and all ended without a stall, 87 to 97 minutes after
the start, with about 46 to 53 minutes of CPU each (read from ``ps`` shortly before each ended).
The ``overload`` and ``reset_late`` runs of the same settings also ended. The averaged codes moved by
at most 0.0023 LSB against the run of 2f94396 (mismatch sample 1, 7.9887 to 7.9910), and the
whole CI run took 97 minutes, inside its two hours. A second ``.ci/run`` on a clean clone of
commit 260d773 (notes only changed) took 81 minutes and printed the same figures. One 96-cycle run still takes more than twice
the 20-minute step, and CI twice the 45 minutes of the plan. About 89% of the CPU is device
evaluation of about 1,100 PSP transistors, 800 of them in the conversion control and the unit
flip-flops, and the SAR's decisions hold about 60% of the time points; neither has been cut in
this step.

Design cut of the second review
-------------------------------

Every MOS of the netlist is evaluated at every Newton iteration, whether it switches or not, so
the CPU of a run goes with the device count times the iterations. This landing changed the logic
in three ways: the unit flip-flop lost its own reset inverter and was split into a set and a clear
cell of 16 devices each (``doc/second_integrator_and_dac.rst``), the first integrator's hold switch
was widened (``doc/failures/hold_switch_slow.rst``), and the overload detector was added
(``doc/overload.rst``). The pilots below are the ``dc`` deck at tt and 0 V cut at 6.5 periods,
as before. CPU is comparable only within a pair that ran side by side on the machine, so each
figure names its partner.

=====  ===========================================  ======  ====  ====  ====  ===  =====  ==========  ===============
pilot  netlist                                      MOS     SAR   high  fall  low  total  iterations  CPU (s)
=====  ===========================================  ======  ====  ====  ====  ===  =====  ==========  ===============
35     commit 6ab491d                               1,078   341   72    88    25   526    15,636      178.7 (37),
                                                                                                      156.0 (38)
36     as 35, detector synthesised into             1,266   344   71    90    25   530    15,858      \-
       ``conv_ctrl`` (556 devices)
37     as 36, lean unit flip-flops and the wider    1,182   344   72    89    25   530    15,849      201.9 (35)
       hold switch
38     as 37, detector as a block of unit           1,098   341   72    89    25   527    15,753      161.7 (35)
       flip-flops (104 devices), ``conv_ctrl`` at
       368 again
=====  ===========================================  ======  ====  ====  ====  ===  =====  ==========  ===============

MOS counts the transistors of ``bathy_zoom`` from the composed deck. The detector synthesised from
RTL cost 188 devices, since each of the kit's flip-flops with reset has 32, and it put pilot 37
13% over pilot 35. Built from unit flip-flops it costs 104, which the leaner unit flip-flops
nearly pay for: pilot 38 takes 0.7% more iterations and 3.6% more CPU than pilot 35. Scaled from
pilot 38's 162 s for 6.5 periods, a 96-cycle run alone would take about 45 minutes of one core.

Where the points of the SAR window come from, per nanosecond after the rising edge in pilot 35:
about 10.4 to 11.2 points a nanosecond wherever nothing switches, which is the floor that the
1 GHz bound sets over the 24 ns of its window, and 25 to 33 at the four decisions. So about 250 of
the 341 points of that window are the bound's, and cutting devices or decoder edges leaves them.
The bound is there because steps grow along the slow ramp of the SAR's ready delay
(``doc/failures/reference_timestep.rst``); a ready delay without such a ramp, which would let the
bound go, is the next cut.

The ``.ci/run`` of commit 58ad0a1 on a clean clone, with the netlists of pilot 38, the benches
below and the longer ``overload`` bench at tt and slow (``doc/overload.rst``), took 85 minutes
(5,077 s) on 8 cores and ended SIGNOFF OPEN. All twelve ``dc`` runs ended without a stall. Read
from ``ps`` 79 minutes after the start, each had 43 to 44 minutes of CPU, and they ended a few
minutes later. The two ``overload`` runs, 58.5 periods each, had about 23 minutes of CPU after
49 minutes and ended before 59. That is inside the 100 minutes that CI may take, and still nearly
twice the 45 minutes of the plan. A second ``.ci/run`` on a clean clone of commit bd6a7d9, which
changed notes and the loop design script only, took 88 minutes (5,287 s) and printed the same
figures for every row.

SAR block benches
-----------------

The ``sar`` bench simulates the coarse SAR with its loads on a 100 ps step bound, and
``sar_offset`` runs once for each of the 20 mismatch samples of its row. Both now make fewer
conversions with the same checks and step settings (``doc/coarse_sar.rst``). ``sar`` converts six
inputs instead of eight and ends 30 ns after the last falling edge, 1.15 us instead of 1.61 us.
``sar_offset`` finds each offset by a binary search of seven conversions instead of a ramp of
fifty, 0.65 us instead of 4.92 us a sample. With six to eight other runs on the machine, the three
``sar`` corners took about 28 minutes of one core instead of 39, and the 20 samples of
``sar_offset`` 3.3 minutes instead of 27 (CPU of the ngspice processes from ``/proc``, schematic,
table in ``doc/coarse_sar.rst``).

The landing of commit bb6bdbb ran its own ``.ci/run`` and passed in 6,306 s (105 minutes), with
the same netlists and benches as our two clean-clone runs of 85 and 88 minutes. That machine ran
CI about a fifth slower than ours, and past the 100 minutes.

Drawn SAR core
--------------

Every bench that holds ``sar_core`` now simulates its extracted netlist (``doc/sar_layout.rst``).
It holds 122 transistors where the schematic has 61, since every finger of a drawn device is a
device of its own and the 12 dummies are kept, and about 300 coupling capacitors. Pilot 40 is the
``dc`` deck at tt and 0 V cut at 6.5 periods on the extracted core, with the step window below,
and pilot 39 the same deck of commit bb6bdbb, run side by side:

=====  ===========================================  ======  ====  ====  ====  ===  =====  ==========  ========
pilot  netlist                                      MOS     SAR   high  fall  low  total  iterations  CPU (s)
=====  ===========================================  ======  ====  ====  ====  ===  =====  ==========  ========
39     commit bb6bdbb, schematic ``sar_core``       1,098   341   72    89    25   527    15,753      171.8
40     extracted ``sar_core``                       1,159   317   73    92    24   506    15,260      182.2
=====  ===========================================  ======  ====  ====  ====  ===  =====  ==========  ========

The extracted core takes 3% fewer iterations, because its slower conversion moves a few decisions
out of the first 20 ns where the SAR column counts them, but each iteration costs about 9% more,
and the run 6% more CPU. Scaled from the 88 minutes of bd6a7d9, CI would take about 93 minutes on
our machine.

The SAR's conversion is 2 to 3 ns slower on the extracted core and at slow ends about 24 ns after
the rising edge, past the 22 ns of the step window. Decisions outside the window are what stalled
the long runs (``doc/failures/reference_timestep.rst``). The window now also stays open while a
conversion runs, that is while clk is high and the step pointer of the conversion control has not
reached done, as smooth functions of the two node voltages in the bound's sources
(``benches/converter.inc``). On 6.5-period pilots at slow and +0.51 V on an earlier extraction,
the largest step from 20 to 24 ns after the rising edge went from 161 to 110 ps, and the run took
1% fewer iterations and 1% more CPU (183.1 against 181.4 s, side by side). At tt and fast the
conversion ends inside the fixed window and nothing changes.

The ``.ci/run`` of commit 6eb5e46 on a clean clone, the first with the extracted core in every
bench, took 84 minutes (5,040 s) on 8 cores and ended SIGNOFF FAIL. The ``dc`` run at fast and
0 V stopped with "timestep too small" after 48.5 cycles, about 50 minutes in
(``doc/failures/reference_timestep.rst``), which saved the machine about 25 minutes of one core,
so a run with all twelve would have taken about 87 minutes. Three copies of that run's deck ran
beside the last 9 minutes of it. The other eleven ``dc`` runs ended.

The landing of commit 487827d ran its ``.ci/run`` in 5,335 s (89 minutes) and failed on the
``dc`` run at slow and 0 V, which ended at 56.25 periods because a progress stop fired early and
still gave a figure (``doc/failures/progress_stop_precision.rst``). That run stopped about 25
minutes of one core short, so the landing machine would have taken about 93 minutes for the whole
of that commit. Run alone here, the same deck reached that point in 29.5 minutes of one core.

The ``.ci/run`` of commit 1e2ad88 on a clean clone, with the marks on whole nanoseconds, ended
SIGNOFF OPEN (exit 0) after 7,302 s (122 minutes). All twelve ``dc`` runs reached 96.5 periods.
It shared the 8 cores with other work for most of its length: two whole-converter ``overload``
runs (about 31 minutes of one core each), nine ``overload_detect`` runs, and about 60 runs of the
real-number model of 1 to 3 minutes each, about two and a half hours of one core in all, so this
figure is not comparable with the unloaded runs above, and no unloaded run of this commit was
made. The marks themselves change nothing in the simulation but where the run pauses.

The landing of commit 79a0d30, which changed only the README and this file against 1e2ad88, passed
its ``.ci/run`` in 5,715 s (95 minutes).

The ``.ci/run`` of commit aa606f8 on a clean clone, which changed only documents against 79a0d30,
ended SIGNOFF OPEN for both configurations (exit 0) after 3,191 s (53 minutes), with nothing else
running on the 8 cores. All twelve ``dc`` runs reached 96.5 periods and printed the same codes,
errors and powers as the run of 1e2ad88, and each ended 49 to 52 minutes after its deck was
written. Read from ``ps`` 45 minutes after they started, each had 24 to 25 minutes of CPU. The
slow 0 V deck of 1e2ad88 took 29.5 minutes of one core to reach 56.25 periods alone on the machine
behind the figures above, about 0.52 minutes a period, against about 0.29 here (the reading at
45 minutes, with the last 5 minutes at the same rate). This machine needs about half the CPU for
the same decks, so the 53 minutes is not comparable with the earlier times.
