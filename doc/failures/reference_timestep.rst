Solver stalls in the whole-converter run
========================================

Every run in this note is of the schematic netlists. The 96-cycle ``dc`` runs of the first
landing stopped with "timestep too small" at random cycles, naming ``vrefp``. Seven of the twelve
runs of the first sign-off run stopped this way.

Cause
-----

We reproduced the stall of the sign-off run at tt and 0 V on the same deck (1.08785 us) and saved
every node up to it. The last accepted step was a 186 ps Gear-2 step while ``rdy`` fell through
0.8 V at 1.25 V/ns into the gate that raises ``cclk``. The next step failed Newton, and so did
every smaller one down to 6e-21 s. Later stalls, with other settings, fell at other events of
the period. The two that we traced node by node (this one, and slow at 0 V at 0.10 us) both began
with a step of 180 to 280 ps in which ``rdy`` fell slowly and ``cclk`` rose, so that a comparator
decision started inside one long step.

Two facts of ngspice explain why no smaller step recovers. After a failed Newton solve it cuts the
step by 8 and solves again starting from the last iterate of the failed attempt, not from the last
accepted point (``dctran.c``). The built-in device models predict their own starting voltages from
their stored states, but the OSDI devices, which include every PSP transistor and rppd resistor
here, are evaluated at that iterate (``osdiload.c``). Once one attempt has diverged, every retry
starts from the diverged point. ``vrefp`` is simply the first node in numbering order that fails
the convergence test.

These runs on the same decks agree with that:

* Interrupted with ``stop`` just before the stall and resumed, which restarts from the accepted
  point, the run went on past it.
* ``itl4=50`` and ``itl4=100`` stopped at exactly the same time, so more iterations from the
  diverged point do not help.
* With ``reltol=1e-4`` in place of ``3e-4`` the steps stay shorter, and four runs that had stalled
  early (slow 0 V at 0.10 us, tt -0.48 V at 0.69 us, a tt mismatch sample at 0.88 us and slow
  -0.48 V at 0.88 us) ran 6.5 periods.
* With four plain inverters after the slow stage of the ready delay, in place of two, the same
  four runs ran 6.5 periods at ``reltol=3e-4``.

What is fixed and what is not
-----------------------------

The ready delay of ``sar_core`` keeps one slow stage for the DAC settling time and drives ``rdy``
through four plain inverters (``doc/coarse_sar.rst``). A sharp ``rdy`` is meant to make the step
control shorten the step before ``cclk`` rises, so that no decision starts inside a long step.

Along the way the bench's reference capacitors were also moved below their ESR and ESL, so that
no node of the reference network sits near 0 V, where only ``vntol`` (1 uV) bounds its Newton
steps. That alone did not stop the stalls. The earlier attempts (ESR alone, ESL, KLU, gmin,
``itl4``, 20 pF of on-chip decoupling) each moved the stall because they changed the step history,
not its cause. KLU made it worse: eight of twelve runs stopped, so the bench keeps the default
solver.

The unit flip-flop node held by leakage was fixed at the same time
(``doc/failures/dac_drv_leakage_reset.rst``). The slow operating point still fails with the default
solver, and we have not found the node that it fails on. KLU finds it.

The sharper ``rdy`` did not end the stalls. In the ``.ci/run`` of the commit that added it, all
twelve ``dc`` runs stopped again: the fast runs at 0.78 to 1.37 us, two of them at the falling
clock edge, the tt runs at 1.27, 1.67 and 4.80 us and the mismatch samples at 0.30, 6.36 and
6.94 us, all on ``vrefp``, and all three slow runs could not find their operating point with the
default solver. The phases of these stalls show that other events of the period, the falling
clock edge among them, fail the same way. On the decks of those runs we tried two more settings
for 3.5 to 9.5 periods:

* ``cshunt=1e-17`` (10 aF from each of the 906 netlist nodes to ground, which moved k, bs and the
  integrator outputs by under 0.01 mV) passed the 0.30 us stall, but with the default solver four
  other decks stopped earlier than before.
* ``cshunt=1e-17`` with KLU found the slow operating point and ran three decks for 6.5 periods,
  but three of six others stopped within 0.9 us.

A 96.5-period run of fast +0.51 V at ``reltol=1e-4`` stopped at 1.67 us as well. Trapezoidal
integration at ``reltol=3e-4 trtol=14`` ran the four decks that had stopped at 0.30 to 1.27 us
under Gear-2 through 6.5 periods, but in the CI run that followed ten of the twelve runs stopped
within 1.7 us and the slow ones failed their operating point (``doc/simulation_time.rst``). Each
change moved the stalls, and none removed them.

How far a failed solve goes
---------------------------

We dumped every node of the failed slow operating point and of a transient stall. Every node was
NaN, and before that the rppd models warned that their internal nodes stood more than their
``vmax`` (about 1e10 V) from the body. So the failed Newton solve does not stop near the answer.
It runs away to voltages that no device model can evaluate, and every retry then starts from NaN.
More iterations for the retries (``itl4``) did not help, and we expect a first step short enough
for its Newton solve to converge to help more.

Step bound where a comparator can fire
--------------------------------------

A hard bound of 50 ps on every step (``.tran`` maximum step) ran the four decks that had stalled
earliest past their stall times (3 to 6.5 periods), but took about 4,000 time points a period,
ten times the unbounded run. The events that stall are few and sit at known phases of the period:
the fine comparator and the SAR's decisions from the rising edge to about 20 ns after it, and
the unit flip-flops, which load at the falling edge. The ``dc`` bench therefore bounds the step only
there. Two behavioural sources, each into its own 1 pF capacitor to ground and connected to
nothing in the converter, carry a sine and a cosine from 2 ns before each rising edge to 25 ns
after it and from 2 ns before to 6 ns after each falling edge, and are 0 V elsewhere. The
truncation-error control of their capacitors then limits the steps in those windows to a fraction
of the sine's period. On a calibration deck the largest step was 35 ps at 2 GHz and 44 ps at
1.6 GHz, and it scales as one over the frequency.

At 1.6 GHz both decks that had stalled first in our earlier pilots (tt mismatch sample 1 at 0.30
us, fast +0.51 V at 0.78 us) ran 5 periods, at 1.8 times the iterations of the unbounded run. The
bench uses 1 GHz and KLU. On the 4.5-period 1 GHz pilots the steps in the windows had a median of
57 ps and were about 80 ps at most, except one step a period of 150 to 570 ps that ended on the
clock source's corner 0.5 ns before the rising edge. KLU gave the same k, bs and integrator outputs
as the default solver (within 1e-6 mV over 4.5 periods) in 16% less CPU and finds the operating
point at slow, where the default solver fails. We estimate the two together at about 1.1 times the
CPU of the unbounded run with the default solver, from the 1 GHz pilot and the KLU saving measured
at 0.7 GHz; 1 GHz with KLU was not piloted (``doc/simulation_time.rst``). The bound moved k, bs and
the integrator outputs by under 0.03 mV on 4.5-period pilots.

The deselected trim plates of ``int1_rc`` were also left floating at DC, as those of ``int2_rc``
had been (``doc/failures/int2_trim_floating.rst``). A minimum NMOS driven by the bit's complement
now ties each free plate to the output on its own side, so the unused capacitor is shorted and
holds no charge. That change alone did not make the default solver find the slow operating point.

In the ``.ci/run`` of commit ec4fd61, with the bound and KLU, the six tt runs (three inputs and
three mismatch samples) reached their 96 cycles, and the slow runs found their operating point. The
run at fast and +0.51 V stopped at 10.26 us, 52.5 periods in and 7 ns after a rising edge, inside
the bound. So the bounded steps make the stall rarer but do not remove it, and the over-long step
is not the whole cause. The slow runs and fast -0.48 and 0 V were ended after about 47 minutes of
CPU without a stall, to give the cores to the tt runs. In the ``.ci/run`` of commit 61a1a4b, with
the same netlists and deck, all eleven other runs ended, and fast +0.51 V stopped at exactly 10.26
us again. ``dc_corners`` stays in ``signoff/pending`` until every run at every corner ends.

The event, and why the step control let it through
---------------------------------------------------

We ran the fast +0.51 V deck of that sign-off run again with every node saved from 10.24 us, and
it stopped at 10.2610 us as before. The last accepted steps were 57 to 70 ps, inside the bound.
At the last accepted point ``rdy`` was falling through 0.87 V at 7.8 V/ns, driven by the last
inverter of the ready delay (``rdyd4`` rising at 11.6 V/ns), and the step flags of the conversion
control and the gate that raises ``cclk`` had begun to switch. The step that failed would have
held the fall of ``rdy``, the step flags, the rise of ``cclk`` and the start of the comparator's
decision. Two shorter cases ended on the same kind of event. A 6.5-period pilot with
``reltol=1e-3``, which lengthens the bounded steps to about 110 ps, stopped at 1.085 us with
``rdyd4`` rising and ``rdy`` about to fall, 11 ns after a rising edge. The ``overload`` deck, run
without the bound, stopped at 390.4 ns after steps of 100 and 200 ps, with the next step across
the falling clock edge, where the clock buffer and every clocked node switch.

So a run stops when one step spans a chain of small logic nodes that switch one after another.
The truncation-error test of ngspice does not see such a chain coming. It holds the error of every
charge against ``reltol`` times the charge plus ``chgtol``, and ``chgtol`` is 1e-14 C by default.
A logic node of a few fF that swings 1.2 V moves 1 to 5 fC, less than ``chgtol``, so the error of
every gate node in the converter counts as nothing, and only the larger capacitors (the SAR's
array, the integrators, the reference network and the bound's two sources) shorten the step. We
checked this on a chain of four minimum kit inverters driven by a 1 ns ramp. With the default
``chgtol`` the whole chain switched inside one 427 ps step, with or without 2 fF added at each
node, and the 1.5 ns from the start of the ramp held 5 time points. With ``chgtol=1e-15`` they
held 12, and with ``1e-16`` 18. The
OSDI transistors' own charges take part in that test, since the count changed with no added
capacitor.

``chgtol=1e-15`` alone was not enough. The ``overload`` deck that had stopped at 390.4 ns without
the bound ran past it to 1.2 us, and 6.5-period pilots at four inputs and corners ran through,
but in a ``.ci/run`` of commit 6767b6e (no bound, ``chgtol=1e-15``) three of the twelve ``dc``
runs stopped within 2.1 us: fast -0.48 V at 1.865 us, fast +0.51 V at 0.108 us and slow +0.51 V
at 2.060 us, each about 10 ns after a rising edge. The other nine were ended after about 12
minutes of CPU to free the machine. We saved every node of the fast +0.51 V case. The steps had
grown from 70 to 280 ps along the slow ramp of the ready delay's first stage (``rdyd1`` falling
at 0.13 V/ns), which no charge test can object to, and the step that failed began as ``rdyd2``
crossed 0.5 V, so it spanned the four inverters, ``rdy``, the step flags and ``cclk``.

So the bench keeps the bound of the earlier runs and adds ``chgtol=1e-15``. On the deck of the
fast +0.51 V stall, to 2 us, the bound alone, ``chgtol=1e-16`` alone and the bound with
``chgtol=1e-15`` all ran through, at 488, 615 and 608 s of CPU. ``chgtol=1e-15`` with
``reltol=1e-3`` still stopped, at the first falling clock edge (195.1 ns), so the bench keeps
``reltol=3e-4``. The cost and the check of these settings against ``reltol=1e-4`` are in
``doc/simulation_time.rst``.

Those settings took more than 90 minutes of CPU a run, and CI ran past its two hours
(``doc/failures/ci_time.rst``). The bench now keeps the 1 GHz bound in shorter windows and runs
``reltol=5e-4 trtol=20 chgtol=3e-15 vntol=1e-4``. With a 0.5 GHz bound and the same options the
steps grew to 180 to 195 ps along the ramp of the ready delay's slow stage and two of twelve
96-cycle decks stopped on this event (fast -0.48 V at 0.495 us, tt +0.51 V at 1.473 us). At 1 GHz
all twelve ran through in the ``.ci/run`` of commit 1ff88f2 (``doc/simulation_time.rst``).

Extracted SAR core and the progress stops
-----------------------------------------

In the ``.ci/run`` of commit 6eb5e46, the first with the extracted SAR core in every bench, the
run at fast and 0 V stopped at 9.48148 us on ``vrefp``, 8.8 ns after the rising edge of cycle 48,
inside the step window. That edge was also one of the progress stops of the deck, which then sat
on the rising edges, where the SAR starts. The deck of that run, cut at 52.5 periods, stopped at
the same time again on its own (the stall is repeatable), and ran through to 10.25 us both with
the stops moved to the middle of the low phase and with no stops at all (about 1,360 to 1,450 s
of CPU each). The stops now sit in the middle of the low phase, where nothing switches. The other
eleven runs of that CI run are not yet run again with the moved stops.
