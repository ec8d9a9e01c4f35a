Solver stalls on the reference nodes
====================================

The 96-cycle ``dc`` runs of the first landing stopped with "timestep too small" at random cycles,
naming ``vrefp`` or ``crefp_esr``. The bench models each reference as 5 ohm into a 100 nF
capacitor with 1 nH of ESL and 200 mohm of ESR, and it had the ESR between the capacitor and
ground.

Cause
-----

We reproduced the stall of the sign-off run at tt and 0 V on the same deck (1.08785 us) and saved
every node up to it. The last accepted step was a 186 ps Gear-2 step while ``rdy`` fell through
0.8 V into the gate that raises ``cclk`` and into the clock inverters of the three pointer
flip-flops. From there every smaller step failed, down to 6e-21 s. Two observations place the
fault in the reference network rather than in a device:

* The same deck, interrupted with ``stop`` just before that point and resumed, which changes the
  step history there, ran on past it. The circuit's state at that point can be solved.
* With looser tolerances and KLU, 10.5-period pilots stalled at 1.27 us and 1.66 us, and ngspice
  named ``crefp_esr``, the node between the 100 nF and its ESR. The same two pilots with the ESR
  and ESL moved above the capacitor, so that the capacitor goes straight to ground, ran through.

With the ESR at the bottom, ``crefp_esr`` sits within microvolts of 0 V, where only ``vntol``
(1 uV) bounds its Newton steps. Once an edge has cut the step, 100 nF over a step of femtoseconds
is a conductance of 1e8 S and more on that node, and rounding alone moves it by more than 1 uV, so
no smaller step can converge. The node above the ESR sits at the reference voltage, where the
relative tolerance gives it 30 to 90 uV. The series ESR and ESL are the same physical capacitor in
either order.

Fix
---

The ``dc`` bench now has each capacitor to ground below its ESR and ESL. The ``sar`` bench already
had that order, which is why it ran through at every corner once it had ESR. The earlier attempts
(ESR alone, ESL, KLU, gmin, ``itl4``, 20 pF of on-chip decoupling) each moved the stall because
they changed the step history, not its cause.

Two circuit faults were found in the same runs and fixed with it: the slow ready edges into the
``cclk`` gate (``doc/coarse_sar.rst``) and the unit flip-flop node held by leakage
(``doc/failures/dac_drv_leakage_reset.rst``).
