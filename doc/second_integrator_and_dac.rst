Second integrator, summer, fine comparator and DAC
==================================================

The second integrator is a fully differential active-RC integrator like the first one, with
R2 = 1.2 Mohm and C2 = 1.8 pF per side at trim code 3 (tau2 = 2.16 us) around a single-stage OTA.
The summer is a passive rppd network that adds both integrator outputs and the direct path into
the fine comparator, a StrongARM latch with an SR latch behind it. The zoom DAC is 18 unit
flip-flops, each driving one rppd unit on either side.

Ports
-----

=================  ==============================================================================
cell               ports, in netlist order
=================  ==============================================================================
``ota2``           inp inn outp outn vcm ibias vdd vss
``int2_rc``        inp inn sump sumn outp outn trim[2] trim[1] trim[0] hold vdd vss
``int2``           inp inn outp outn trim[2] trim[1] trim[0] hold vcm ibias vdd vss
``summer``         v1p v1n v2p v2n dp dn outp outn vss
``fine_comp``      clk inp inn bs bsb vdd vss
``dac_drv_set``    clk rst_n d q qb vdd vss
``dac_drv_clear``  clk rst_n rst d q qb vdd vss
``dac_unit``       ctl vrefp vrefn out vdd vss
``dac``            clk rst_n d[17] ... d[0] vrefp vrefn outp outn vdd vss
=================  ==============================================================================

OTA2 is non-inverting from ``inp`` to ``outp``, so ``int2`` ties ``sump`` to ``inp`` and
(outp - outn) integrates +(inp - inn)/(R2 C2). ``ibias`` takes 2.5 uA at tt (1.75 uA at slow,
3.5 uA at fast) sourced by the bias cell into a diode to vss. A trim bit is set by vdd. ``bs`` goes high when ``inp`` > ``inn`` at the rising
edge and holds until the next one. Both unit flip-flops load ``d`` at the falling edge of
``clk``. While ``rst_n`` is low, ``dac_drv_set`` forces ``q`` high and ``dac_drv_clear`` forces it
low, whatever the clock does. ``rst`` of ``dac_drv_clear`` is ``rst_n`` inverted, from one inverter
shared by every cell on that reset net. In ``dac``, d[i] set
puts unit i of ``outp`` on vrefp (its ``ctl`` is ``qb``) and unit i of ``outn`` on vrefn, so ``outp``
is 0.3 + 0.6 L/18 V and ``outn`` is 0.9 - 0.6 L/18 V, each behind R_u/18. Units 0 to 7 are
``dac_drv_set`` and units 8 to 17 ``dac_drv_clear``, so reset gives L = 8.

Second integrator
-----------------

Scaling
  The first cut had tau2 = 360 ns, which put 181 mV per side of y2 on OTA2 in the loop's worst
  case, beyond the 128 to 140 mV where its gain halved. tau2 is now six times longer, so the same
  worst case is 30 mV per side, and the summer's y2 weight is six times larger (R_s2 = 0.181 R_s1)
  so that c0, c1 and c2 are unchanged (see ``doc/loop_coefficients.rst``). A longer tau2 also helps
  the gain budget, because the integrator's leak T / (A tau2) is what the loop sees. A gain of 24
  to 37 with 360 ns gave a leak of 0.015 to 0.023 per period, which the loop model prices at 2 dB
  of SQNR. With 2.16 us the same gain gives 0.002 to 0.004.

OTA2 input stage
  M1 and M2 are 4 um by 4 um and carry 7.5 uA each from a 15 uA tail. With W/L = 1 they sit in
  moderate inversion, with the tail at about 0.18 V at tt. Wider pairs in weak inversion gave more
  gm but raised the tail, which squeezed the cascodes at fast.

Cascodes
  In this kit the NMOS has an intrinsic gain of only 27 to 44 at 0.3 V across it (see
  ``doc/failures/ota2_low_gain.rst``), and the pair's own output conductance (1.6 uS a side at tt)
  was the largest one at the output. MC1 and MC2 (8 by 0.5 um) cascode the pair. Their gate
  ``vcas`` is one diode (MB, 0.5 by 10 um, 0.6 uA from M15 to M17) above the tail, so the pair
  keeps 0.13 to 0.26 V across it and the cascodes 0.14 to 0.33 V over tt, slow and fast. The
  output conductance is now mostly the load: R_s2 into the summer, the 2 Mohm CM sense and the
  PMOS loads. A cascode gate tied to a fixed voltage was not tried, because the tail moves by
  70 mV over the corners.

Output conductance
  A cross-coupled NMOS pair (M12, M13, 0.5 by 8 um) with its own tail mirrored from ``ibias``
  (M14, 0.5 by 8 um) cancels part of the output conductance in differential mode only. A tail of
  twice this size gave 36 to 60 dB of peak gain at slow in a scratch scan, too close to a latch, so
  it stays at the first cut's size.

Loads and CMFB
  The PMOS loads M3 and M4 are 12 um by 2 um, three fingers of the CMFB diode M8. The output
  common mode is sensed by two 2 Mohm rppd resistors (0.5 by 3900 um), each bypassed by 100 fF of
  cap_cmim so that the resistors' own distributed pole stays out of the loop. The NMOS pair M5 and
  M6 compares the sense node with ``vcm`` and drives the diode M8, whose gate sets the loads. The
  tails use the bias diode's 2 um fingers and the loads M8's 4 um fingers, because width-scaled
  mirrors gave a tail of 22.8 uA instead of 15 uA (see ``doc/failures/ota2_mirror_ratio.rst``).

Power
  The OTA draws 23.6 uW at tt from its own supply (14.1 uW at slow, 37.5 uW at fast), plus the
  bias cell's 2.5 uA.

RC network
  Each R2 is two rppd segments of 0.5 by 1178 um, 1.197 Mohm at tt. C2 is a fixed cap_cmim of
  31.3 by 31.3 um (0.816 of nominal) and steps of 8.49, 12.04 and 17.04 um square (110, 221 and
  441 fF), so code 3 gives tau2 = 2158 ns at tt. Each step is switched at the summing node by a
  transmission gate of 1 um NMOS and 2 um PMOS. At the slow corner the NMOS has 0.48 V of gate
  drive at 0.6 V, so the PMOS carries most of the current. An unused step is tied to vss by a small
  NMOS instead of floating, because a floating plate made the operating point fail (see
  ``doc/failures/int2_trim_floating.rst``).

Estimated wire loads
  Until the blocks are drawn, each leaf carries the kit's ``cap_cpara`` on its long nets, at about
  0.1 fF per um of estimated route. The lengths are in the schematics' comments.

  ==========  ==========================  ========  ================================
  leaf        nets                        load      route
  ==========  ==========================  ========  ================================
  ota1        outp, outn                  20 fF     200 um to C1, int2 and summer
  ota1        vcm                         10 fF     100 um from the bias cell
  int1_rc     sump, sumn                  100 fF    1 mm along the 18 DAC unit ends
  int1_rc     outp, outn                  10 fF     100 um around C1
  ota2        outp, outn                  15 fF     150 um to C2 and the summer
  ota2        vcm                         10 fF     100 um from the bias cell
  int2_rc     inp, inn                    30 fF     300 um from the first integrator
  int2_rc     sump, sumn                  10 fF     100 um around R2 and C2
  summer      v1p, v1n                    30 fF     300 um from the first integrator
  summer      v2p, v2n                    20 fF     200 um from the second integrator
  summer      dp, dn                      30 fF     300 um from the direct-path flip-flop
  summer      outp, outn                  20 fF     to the comparator
  bias        vcm                         100 fF    1 mm to both OTAs and the SAR
  bias        ibias1, ibias2              50 fF     500 um to each OTA
  ==========  ==========================  ========  ================================

  The first integrator's benches used to put 100 fF on each summing node and 50 fF on each output
  themselves. The summing-node load now sits in ``int1_rc``, and the benches keep 60 fF on each
  output for the inputs of ``int2_rc`` and ``summer``, which they replace by rppd loads.

Summer
------

Per side, ``outp`` is fed from ``v1p`` through R_s1 = 500 kohm and from ``v2p`` through
R_s2 = 0.181 R_s1, 90 kohm (all rppd 0.5 um wide). The direct path is a bridged T, so that no 18 Mohm
resistor is needed. ``dp`` and ``dn`` each go through 500 kohm into a middle node, the two middle
nodes are joined by 29.5 kohm, and each middle node goes through another 500 kohm to its output.
Its transfer resistance is Ra + Rb + 2 Ra Rb / Rsh = 35.7 R_s1. The bridge sits between the two
sides, so the common mode of ``dp`` and ``dn`` sees 1 Mohm. Each output carries a 20 fF estimated
wire load to the comparator.

Fine comparator
---------------

The StrongARM has a 2 um clocked tail, a 2 um by 0.2 um input pair (kept small to limit
kick-back into the summer's output, about 170 kohm), 1 um cross-coupled devices and four 0.5 um
PMOS reset switches. ``op`` falls when ``inp`` > ``inn``. Two small inverters buffer ``op`` and ``on`` into a NOR SR
latch, so the latch outputs see the same load whatever state the SR latch holds. The first cut
drove a NAND SR latch directly and decided wrongly at 1 mV (see
``doc/failures/fine_comp_hysteresis.rst``). The cell has 23 transistors.

Unit driver and DAC unit
------------------------

The unit flip-flop is a true single-phase clock flip-flop that loads ``d`` on the falling edge,
with a static reset and two output inverters. It comes as two cells of 16 transistors, one for each
reset level: ``dac_drv_set`` (``q`` high in reset) and ``dac_drv_clear`` (``q`` low). They differ
only in their reset devices. The design replaced a 28-transistor static master-slave cell that made
the whole-converter run too slow (see ``doc/failures/dac_drv_size.rst``). The first single-phase
cell had 16 transistors, the static reset made it 20 (``doc/failures/dac_drv_leakage_reset.rst``),
taking its reset inverter out of the cell made it 18, and splitting ``dac_drv`` by reset level
gave the two 16-transistor cells (see the end of this section). The clock drives four small gates (three of
0.3/0.13 um and one of 0.15/0.3 um), about half the gate area of the old cell and no clock
inverter.

==============  ================================================================================
node            behaviour
==============  ================================================================================
``first``       not d while ``clk`` is high; while ``clk`` is low it can only rise
``second``      cleared while ``clk`` is high; set after the falling edge when ``first`` is low
``state``       not ``second`` while ``clk`` is low; floats while ``clk`` is high
``q``, ``qb``   ``q`` is an inverter on ``state`` (0.8/1.6 um), ``qb`` an inverter on ``q``
                (1.6/3.2 um)
==============  ================================================================================

Three nodes are dynamic. ``first`` floats while ``clk`` is low and ``d`` is high, ``second``
floats high while ``clk`` is low once ``d`` has fallen after the edge, and ``state`` floats while
``clk`` is high. Each normally floats for half a period at most. The input stage uses 1 um long
``d`` devices, so ``first`` moves slowly when ``d`` changes just after the edge and the hold time
is negative. The clearing NMOS on ``second`` is 0.15/0.3 um. Note that in this kit a longer NMOS
leaks more at ff and 85 C (a 0.15/0.6 um device let ``second`` fall from 1.32 V to 0.85 V in
195 ns), while a minimum-length one pulled ``second`` down to 0.72 V at fast in the reset fight
of the 16-transistor cell, which M17 has since removed.

Each cell resets with three devices, all of minimum size:

=========  ==================  ====================================================================
device     cell                function in reset
=========  ==================  ====================================================================
M10        both                PMOS on ``rst_n``, pulls ``first`` high, so ``first`` is driven and
                               ``second`` cannot be set while ``clk`` is low
M11        ``dac_drv_set``     PMOS on ``rst_n``, drives ``second`` to vdd
M17        ``dac_drv_set``     NMOS on ``rst_n`` in series with the clearing NMOS M6, opens the
                               clearing path so that it does not fight M11 while ``clk`` is high
M18        ``dac_drv_clear``   NMOS on ``rst``, drives ``second`` to vss
M12        ``dac_drv_clear``   PMOS on ``rst_n`` across the clocked PMOS M8, so that the state
                               stage drives ``state`` high while ``clk`` is high
=========  ==================  ====================================================================

Each cell drives ``second`` with the one device type that passes its rail fully, so no node is left
at a threshold (``doc/failures/dac_drv_leakage_reset.rst``). In ``dac_drv_set``, ``state`` is then
pulled low by M9 whatever the clock does, and in ``dac_drv_clear`` the clearing NMOS pulls the same
way as M18. Every storage node is driven by a conducting path during reset, whatever ``clk`` and
``d`` do. One ratioed fight is accepted while ``rst_n`` is low, ``clk`` is high and ``d`` is high: the ``first``
pull-up against the input stage, which leaves ``first`` at 0.91 V at slow and costs 18, 26 and
33 uA per cell at slow, tt and fast, during reset only.

The 16-transistor cell, before the static reset, was checked with a scratch deck (not committed)
of 35 drivers on one ``sg13g2_buf_4`` clock, each output loaded with a DAC unit's two switches or a
full ``dac_unit``. Figures are from the schematic:

===========================================  ========  ========  ========
figure                                       tt        slow      fast
===========================================  ========  ========  ========
clk to q, q edges (ps)                       235-247   396-566   156-167
q to qb skew (ps)                            49-57     98-109    34-36
d may change before the edge by (ps)         104       58        95
second, floating high, after 195 ns (V)      1.25      1.15      1.11
second, floating low, after 195 ns (V)       -0.06     -0.07     0.09
state, floating low, after 195 ns (V)        -0.04     -0.04     0.10
===========================================  ========  ========  ========

The hold figure is the earliest change of ``d`` before the falling clock edge (half supply at the
cell) that still loads the old value, for both directions of ``d``, on a 25 ps grid. Both values
were loaded at every corner. ``second`` can sit above the supply because ``first`` rising couples
into it. With the clock stopped low or high for 489 to 587 ns, every ``q`` kept its value. ``rst_n`` forced ``q`` to ``init`` for both levels with the clock running, stopped high
and stopped low, and ``q`` held ``init`` after ``rst_n`` rose while ``clk`` was high or low, until
the next falling edge.

The reset inverter (M19 and M20, making ``rst`` from ``rst_n``) was then taken out of the cell. The
cell has 22 instances in the converter (the 18 in ``dac``, and ``xsync``, ``xrun1``, ``xrun2`` and
``xdirect`` in ``bathy_zoom``), and most of the run time is the evaluation of every PSP device at
every Newton iteration, switching or not (``doc/simulation_time.rst``). The cell then took ``rst``
beside ``rst_n``, and one inverter drives each group of cells on a reset net: a ``sg13g2_inv_1`` in
``dac`` for its 18 flip-flops (on ``rst_sync`` in the converter), a ``sg13g2_inv_1`` on ``rst_n`` for
``xsync``, and for ``xrun1``, ``xrun2`` and ``xdirect`` on ``rst_sync`` the ``qb`` output of
``xsync``, ``rst_syncb``, which is already ``rst_sync`` inverted (a 1.6/3.2 um inverter) and was
not used. ``int2_loop`` holds its flip-flop in reset with ``rst_n`` on 0, so its ``rst`` is tied to
vdd. Counted from the top cell down, the converter goes from 1,078 to 1,038 MOS: 396 in the
flip-flops in place of 440, and 4 in the two new inverters. A pilot of the ``dc`` deck at tt and
0 V over 4.5 periods (trim code 3, schematic, not committed) gave the same edges of ``rst_sync``,
``run1``, ``hold`` and ``bs`` within 0.05 ns and the same samples, in 105 s of one core against
112 s (one run each on a shared machine, so only a rough figure). Only M18 sees ``rst``, and ``rst`` moves only at reset and at its release; at slow one
``sg13g2_inv_1`` with 18 cells and 100 fF of wire moves it 0.49 ns after ``rst_n`` falls and 0.40 ns
after it rises. In the converter the release comes on a rising edge, half a period before the
next loading edge.

No other device was cut at that step:

- M11 and M18 stay a pair. ``init`` is on vdd in some cells and on vss in others, and one device
  passes only one rail fully, which leaves the other level at a threshold, held by leakage
  (``doc/failures/dac_drv_leakage_reset.rst``).
- M10 alone drives ``first`` in reset while ``clk`` is low and ``d`` is high, and keeps ``second``
  from being set against ``init`` on vss.
- While ``clk`` is high in reset, M17 is needed for ``init`` on vdd and M12 for ``init`` on vss.
  With ``init`` fixed, two of M11, M12, M17 and M18 do nothing (M12 and M18 for vdd, M11 and M17
  for vss), so a cell for each rail would have 16 transistors. That was the next step (below).
- Each stage has the three devices that a single-phase stage needs, and ``q`` and ``qb`` need their
  two inverters.

Before and after the change, on the schematic: ``dac_levels`` at tt, slow and fast gave the same
figures (0.29, 0.48 and 0.19 ns clock to output, 56, 100 and 36 ps between ``q`` and ``qb``,
errors within 0.001 mV at tt and fast), except 0.03 uW less driver power at fast, the leak of 18
small inverters against one, and 0.007 mV (12 ppm of the level) less error at L = 0 and L = 18 at
slow, within reltol = 1e-4: the new cell reads the same at reltol = 1e-5, as did the
16-transistor cell. ``int2_loop`` at tt printed the same figures to the last digit (94.51 and
79.76 deg of phase margin, 26.44 dB at the swing). ``fine_comp`` does not read ``dac_drv``. A
scratch deck (not committed) held the cell alone, each output on a full ``dac_unit`` at vcm, with its
``rst`` from its own ``sg13g2_inv_1``; the clock came through a ``sg13g2_buf_4`` with 100 fF for
the delays and was ideal with 100 ps edges for the window and the floating nodes, and ``d`` had
100 ps edges:

===============================================================  =========  =========  =========
figure                                                           slow       tt         fast
===============================================================  =========  =========  =========
clk to q, q edges (ps)                                           399-433    239-262    158-173
clk to qb, qb edges (ps)                                         481-534    289-318    192-209
latest change of d before the edge still loaded, rise/fall (ps)  175/130    135/150    115/180
earliest change of d before the edge not loaded, rise/fall (ps)  170/125    130/145    110/175
===============================================================  =========  =========  =========

The window was read on a 5 ps grid, 19 ns after the edge. Every node that floats was then left
floating for a whole period (195.3 ns) at fast (ff, 1.32 V, 85 C), with ``init`` on vss and on vdd:
``first`` high ended at 1.29 and 1.30 V, ``second`` low at 0.06 and 0.17 V, ``second`` high at
1.01 and 1.12 V, ``state`` low at 0.10 V and ``state`` high at 1.31 V; no ``q`` moved, and each
loaded correctly when the clock resumed. The 20- and 18-transistor cells gave the same figures in
every case, the delays within 0.3 ps, the window on the same grid points and the floating nodes
within 1 mV. In an operating point at slow with ``rst_n`` low, for each combination of ``init``,
``clk`` and ``d``, every node sat at a rail but ``first`` (0.91 V in the fight above), and ``q`` on
``init``. With 18 cells at slow and the clock running, ``q`` followed ``init`` through a reset over
two falling edges, one across a rising edge, one within a high phase and one within a low phase,
held it after each release until the next falling edge, and then loaded ``d``. An operating point
of the whole converter at slow, from the ``dc`` deck with its options, converged with KLU and with
the default solver, before and after, with every flip-flop node that was printed at a rail.

With the reset level fixed by the instance, two of M11, M12, M17 and M18 did nothing in each cell,
so ``dac_drv`` was split into ``dac_drv_set`` (M12 and M18 removed) and ``dac_drv_clear`` (M11 and
M17 removed, M6 to vss directly), and ``dac_drv`` was deleted. Neither cell has an ``init`` port,
and ``dac_drv_set`` has no ``rst`` either. Units 0 to 7 of ``dac`` are ``dac_drv_set``, and units 8
to 17, ``xsync``, ``xrun1``, ``xrun2`` and ``xdirect`` are ``dac_drv_clear``. The flip-flop in
``int2_loop`` had ``init`` on vdd and is now ``dac_drv_set``. The inverter in ``dac`` now drives
the ten ``rst`` gates of the clearing cells. No inverter could go, because every reset net has at
least one clearing cell. Counted from the top cell down on this netlist, the converter goes from
1,226 to 1,182 MOS (``dac`` from 398 to 362), 352 of them in the 22 flip-flops in place of 396.

No transient of the whole converter was run with the new cells while they were designed. They
ran later in the 6.5-period pilot 38 of ``doc/simulation_time.rst`` and in the ``.ci/run`` of
commit 58ad0a1, where every ``dc``, ``reset_late`` and ``overload`` row was met (schematic,
README). The scratch deck of the cell alone
was run on both cells, and the same deck on the 18-transistor cell for comparison. For the window,
both directions of ``d`` were run on both cells, on the same 5 ps grid. Figures are from the
schematic:

==============================================  ===========  ===========  ===========
figure, ``dac_drv_set`` / ``dac_drv_clear``     slow         fast         18 devices
==============================================  ===========  ===========  ===========
clk to q, q edges (ps)                          372-421 /    149-172 /    399-433,
                                                380-435      153-173      158-173
clk to qb, qb edges (ps)                        453-521 /    183-207 /    481-534,
                                                462-536      186-209      192-209
d rises before the edge, loaded / not (ps)      175/170      115/110      175/170, 115/110
d falls before the edge, loaded / not (ps)      150/145 /    190/185 /    130/125, 180/175
                                                145/140      185/180
==============================================  ===========  ===========  ===========

Both cells load on the falling edge and the hold time stays negative. A falling ``d`` must now
come 15 to 20 ps earlier at slow and 5 to 10 ps earlier at fast to be loaded (150 ps before the
edge in place of 130 ps at slow), and the hold time is that much more negative. ``second`` has one reset drain in place of two, so it is most likely set
sooner from a ``first`` that is still rising. Rising edges of ``q`` come up to 27 ps earlier at
slow, for the same reason, and falling edges within 2 ps. The output inverters are unchanged, so
``q`` and ``qb`` keep their slopes and their skew.

Every floating node was then left a whole period at ff, 1.32 V, 85 C:

=====================  ======================================  ================
node                   ``dac_drv_set`` / ``dac_drv_clear``     18 devices,
                       (V)                                     init vdd / vss
=====================  ======================================  ================
``first`` high         1.30 / 1.29                             1.30 / 1.29
``second`` low         0.20 / 0.07                             0.17 / 0.06
``second`` high        1.09 / 0.99                             1.12 / 1.01
``state`` low          0.04 / 0.10                             0.10 / 0.10
``state`` high         1.31 / 1.31                             1.31 / 1.31
=====================  ======================================  ================

No ``q`` moved, and each loaded correctly when the clock resumed. ``second`` high in
``dac_drv_clear`` loses 20 mV more, because M6 now leaks to vss without M17 below it. In the
operating point at slow with ``rst_n`` low, for both cells and each combination of ``clk`` and
``d``, every storage node sat at a rail but ``first`` (0.91 V in the fight above), and ``q`` on
its reset level, as before. Stack nodes that drive no gate may sit between two devices that are
off, as ``first_tail``, ``second_top`` and ``second_tail`` already did. In ``dac_drv_set`` that now
includes ``state_top`` while ``clk`` is high (1.04 V at slow), since M12 is gone. With 18 cells at
slow and the clock running, every ``q`` sample of the reset sequence above had the same level as
with the 18-transistor cell. The deck was not run at tt. ``sar`` and the whole-converter benches
ran on these cells later, in the ``.ci/run`` of commit 58ad0a1 (README).

On the schematic, ``dac_levels`` at tt, slow and fast gave the same levels (within 0.0004 mV at
tt and equal at slow and fast), 0.29, 0.47 and 0.20 ns from clock to output against 0.29, 0.48
and 0.19 ns, 56, 100 and 36 ps between ``q`` and ``qb`` as before, and 0.52, 0.38 and 1.17 uW of
driver power against 0.59, 0.42 and 1.27 uW. The 0.01 ns at fast is the falling ``q`` edge of
unit 0, read at the bench's 2 ns step limit. The deck above, with a 2 ps step, puts that edge
within 2 ps of the 18-transistor cell. ``int2_loop`` at tt printed the same figures (26.44 dB at
the swing). ``make test`` passed.

``dac_levels`` took 27 and 25 s of one core at slow and fast against 38 and 34 s, but 56 s at tt
against 33 s. In a scratch copy of the deck with ``rusage``, the transient took 7,223 iterations
against 7,210, and the time went into the third operating point, after ``vop`` returns to vcm,
where dynamic and true gmin stepping failed and source stepping took 3,500 iterations against
about 220. That operating point starts from the one at 0.7 V, and it is fragile with either cell:
with the second one at 0.71 V in place of 0.7 V the 18-transistor cell failed gmin stepping in the
same way. An operating point of the whole converter from the ``dc`` deck with its options (scratch
copy, not committed) converged with dynamic gmin stepping at tt and at slow, with KLU and with the
default solver, as it did with the 18-transistor cell. Every flip-flop storage node was at a rail
but ``first`` of ``xsync`` (1.02 V at tt, 0.91 V at slow), whose ``d`` and ``clk`` are high in
reset.

``dac_unit`` keeps four series rppd segments of 2.5 by 693.7 um (6,937 um2). ngspice gives
287.9 kohm for a unit at tt with its switch (``dac_levels`` reads 15.99 kohm for 18 in parallel),
so the segment length was left as it was. The NMOS switch was widened from 2 to 3 um. In a scratch
operating point of one unit at each corner, both switches then stay under 0.3% of R_u at slow
(PMOS 675 ohm, NMOS 837 ohm against 314.6 kohm) and differ by no more than 170 ohm (0.06%) at any
corner. Each unit carries a 5 fF estimated wire load at its switch node.

Results
-------

All figures are from the schematic. ``int2_loop`` takes OTA2's bias current and vcm from the real
bias cell (one cell for the loop copy and one for the open-loop copy, each with a copy of OTA1's
bias diode on its other output), and the first integrator's outputs are the bias cell's vcm. It
breaks the differential loop with Tian's double injection at the OTA gates. T also crosses 0 dB
rising near 1/(2 pi R2 C2), because C2 opens the loop at DC, so the margin is read at the last
crossing. The CMFB loop has no port at its sense gate, so it is broken with a Middlebrook voltage
injection in series with the ``vcm`` gate of the CMFB pair, which sees only vsense - vcm:
T = H/(1 - H), with H the sense node over the injected voltage. In the first cut, a scratch copy
of ``ota2`` with the sense gate cut read 3.8 deg more at tt than this injection, so the bench's
figure is slightly pessimistic. The swing is the per-side output range over which the open-loop
gain, with the summer load, stays at least half its peak.

The deck carries the line ``.param trim1_code=3 trim2_code=3`` and drives the trim pins of
``int2_rc`` from ``trim2_code``, bit i being floor(code / 2^i) mod 2, so the trim procedure can
put its own code there.

Gain at the loop's swing
  ``gain_at_swing_db`` is the incremental open-loop gain, with the summer load, at 40 mV per side
  (80 mV differential) on both sides of the balance point, the smaller of the two. The loop's worst
  case is 8.73 units of y2 at rc = 0.92 with 0.2 T of extra delay, 30 mV per side with
  tau2 = 2.16 us, and 40 mV covers the 0.82 RC of the fast corner before trim. The row
  ``int2_gain_at_swing`` asks for at least 22 dB. The reason is the leak that the loop tolerates.
  ``tclsh model/loop_design.tcl -leak`` gives the SQNR with a leak of T / (A tau2) per period in
  the second integrator (behavioural model, 16,384 samples, not a circuit):

  ===============  =====  ======  ======  ======  ======  ======
  rc, delay        0      0.003   0.006   0.009   0.012   0.0175
  ===============  =====  ======  ======  ======  ======  ======
  0.92, 0.2 T      88.9   88.4    88.5    88.3    87.6    86.8
  1.00, 0.1 T      91.1   91.4    90.7    90.7    90.3    88.8
  1.08, 0.2 T      89.9   90.5    89.4    89.4    89.5    88.3
  ===============  =====  ======  ======  ======  ======  ======

  Up to a leak of 0.009 the change stays within the run-to-run spread of about 0.5 dB, and the
  first cut's 0.015 to 0.023 cost 1.5 to 2.5 dB. With the shortest tau2 before trim
  (0.82 x 2.16 us = 1.77 us), a leak of 0.009 needs A = 12.3, so the limit is 22 dB.

``signoff sim signoff/bathy_zoom.toml int2_loop --corner CORNER``, with the estimated wire loads:

============================  ======  ======  ======
figure                        tt      slow    fast
============================  ======  ======  ======
pm_dm_deg                     94.5    95.4    94.5
loop crossover, DM (MHz)      7.35    5.25    8.42
pm_cm_deg                     79.6    79.9    86.9
loop crossover, CM (MHz)      3.41    2.96    3.56
CM loop gain at 1 kHz (dB)    43.7    43.4    35.0
vocm_mv                       613.2   605.1   624.5
gain_peak_db                  27.6    24.8    27.8
gain_at_swing_db (min 22)     26.4    23.2    26.9
swing_mv (half-peak gain)     174     241     121
ota2_power_uw                 23.6    14.1    37.5
R2 (kohm)                     1196.7  1307.0  1089.1
tau2 at code 3 (ns)           2158    2591    1769
leak T / (A tau2)             0.0043  0.0052  0.0050
R_s1 (kohm)                   498.8   544.8   454.0
R_s2 / R_s1                   0.1810  0.1810  0.1810
R_s0 / R_s1                   35.71   35.72   35.71
============================  ======  ======  ======

Before the wire loads were added the same runs gave the same figures except the crossovers (7.69,
5.50 and 8.80 MHz DM, 3.54, 3.07 and 3.68 MHz CM) and pm_cm_deg at fast (87.0). The lower gain
at slow comes from the bias cell's 1.75 uA there. The first cut's bench fed an ideal 2.5 uA and
gave 31.4 dB of peak gain at slow for that reason. The output common mode sits 13 mV (tt) to
25 mV (fast) above vcm, because the cascode bias current MB returns into the tail, so the loads
carry 0.6 to 0.8 uA more than the pair.

The comparator was checked with ``benches/fine_comp.sp``, which drives the real summer so that the
comparator sees about 1 mV of alternating sign at four rising edges, and times ``bs`` from the
clock's rising edge at half the supply. With the rescaled summer the drive of ``v1`` was raised
from 3.2 to 8.1 mV per mV at the comparator. ``signoff sim signoff/bathy_zoom.toml fine_comp``
at tt, slow and fast, schematic, with the estimated wire loads:

===========================  ======  ======  ======
figure                       tt      slow    fast
===========================  ======  ======  ======
vin_mv at the edges          1.07    1.07    1.07
delay_ns (worst of three)    0.44    0.92    0.29
power_uw                     0.18    0.14    0.32
kick_mv, CM dip at inputs    18.8    15.1    23.4
===========================  ======  ======  ======

``bs`` moved the right way at each of the three timed edges, and the delay is far inside 20 ns. The
kick-back is mostly common mode and has settled long before the next edge. With the first cut's summer it
was 14.7, 11.5 and 18.3 mV. The cause of the rise was not looked into.

``benches/dac_levels.sp`` resets the DAC (L = 8), then loads all bits cleared (L = 0) and all set
(L = 18) with the clock running, with both outputs held at vcm. The Thevenin voltage of each side
is vcm plus its current times the source resistance found in the operating point. It was run the
same way as the comparator deck. Errors are of outp - outn against 0.6 (2L/18 - 1) V. The table is from
``signoff sim signoff/bathy_zoom.toml dac_levels --corner CORNER`` with ``dac_drv_set`` and
``dac_drv_clear``:

===========================  ======  ======  ======
figure                       tt      slow    fast
===========================  ======  ======  ======
source resistance (kohm)     15.99   17.48   14.55
error at L = 0 (mV)          +0.117  +0.069  +0.128
error at L = 8 (mV)          +0.012  +0.007  +0.014
error at L = 18 (mV)         -0.121  -0.074  -0.133
clk_to_q_ns, unit 0          0.29    0.47    0.20
q_qb_skew_ps, unit 0         56      100     36
drivers clocked, idle (uW)   0.52    0.38    1.17
===========================  ======  ======  ======

The 18-transistor ``dac_drv`` gave the same figures but for +0.116 mV at L = 0 at tt, 0.48 and
0.19 ns, and 0.59, 0.42 and 1.27 uW.

The 16-transistor cell gave the same levels, 0.28, 0.47 and 0.19 ns, 56, 101 and 36 ps, and 0.62,
0.45 and 1.29 uW. The 20-transistor cell gave the figures of the table but for 1.30 uW at fast and
+0.076 and -0.081 mV at slow (see the end of "Unit driver and DAC unit").

At tt the error is 0.02% of the 1.2 V span, about 0.002 of a DAC level. It is linear in L, so it
is a gain error of the whole ladder (switch resistances and reference pins), not a level error.
The q and qb delays are from the falling clock edge at half the supply, the worst of both edges.
With the 28-transistor flip-flop the same bench gave 0.26, 0.44 and 0.18 ns, 17, 32 and 12 ps of
skew, and 0.46, 0.34 and 1.12 uW. The new cell spends more on ``second``, which is cleared and set
again every period while a unit holds 1, and its ``qb`` comes one inverter after ``q``.

Bench run times on one core: ``int2_loop`` 4.4 s at tt and 7.0 s at slow, ``fine_comp`` 4 s,
``dac_levels`` 23 to 29 s (33 to 40 s with the old flip-flop). The DAC alone, with 360
transistors then (398 with the 18-transistor cell and its reset inverter, 362 with the split
cells) and 144 rppd segments,
takes that long for 2.3 us of transient at a 2 ns step limit, which is worth watching in the
whole-converter run.

Open points
-----------

- OTA2's peak gain is 24.8 to 27.8 dB, short of the 40 dB first aimed at. The loop needs less
  with the longer tau2, but the real-number model should take the gain and its swing from
  ``int2_loop`` at each corner.
- The summer's output resistance falls from about 170 to 76 kohm with the smaller R_s2, which
  speeds the summer node. Its delay has not been measured again.
- The comparator's offset with mismatch has not been checked.
- In the 16-transistor cell, a ``dac_drv`` with ``init`` on vss that held 1 and saw a reset that
  started and ended within one low clock phase kept ``second`` at about the PMOS threshold, and
  with the clock stopped low ``q`` went back to 1 after ``rst_n`` rose at slow. M18 of
  ``dac_drv_clear`` now drives ``second`` to vss in that case. In the scratch deck of the
  18-transistor cell and of the split cells at slow, with the clock running, a 50 ns reset within
  a low phase put ``second`` at 0 V, and ``q`` stayed at 0 after ``rst_n`` rose until the next
  falling edge. It has not been run at tt and fast or with the clock stopped, so ``rst_n`` should
  still stay low across at least one rising clock edge, or start low at power-up as in ``dc.sp``.
