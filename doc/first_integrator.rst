First integrator and bias
=========================

The first integrator is a fully differential active-RC integrator. Each input goes through an
18 kohm rppd resistor into a summing node, the 18 DAC units of that side land on the same node,
and C1 closes the loop from ``sump`` to ``outn`` and from ``sumn`` to ``outp``. OTA1 is a two-stage
Miller OTA with an NMOS input pair and a continuous-time CMFB. The bias cell is a constant-gm
reference that sources both OTAs' bias currents and makes vcm from the references.

Ports
-----

============  =====================================================================================
cell          ports, in netlist order
============  =====================================================================================
``ota1``      inp inn outp outn vcm ibias vdd vss
``int1_rc``   vinp vinn sump sumn outp outn trim[2] trim[1] trim[0] hold vdd vss
``bias``      vrefp vrefn ibias1 ibias2 vcm vdd vss
``int1``      vinp vinn sump sumn outp outn trim[2] trim[1] trim[0] hold vcm ibias vdd vss
============  =====================================================================================

OTA1 is non-inverting from ``inp`` to ``outp``, so ``int1`` ties ``sump`` to ``inp``, and
(outp - outn) integrates +(vinp - vinn)/(R C). ``ibias`` takes 5 uA sourced by the bias cell into a
diode to vss. A trim bit is set by 1.2 V. The complements are made inside ``int1_rc``. While
``hold`` is high, transmission gates short both capacitors. The hold is high from reset until one
period after the first converted DAC level is loaded, and it is also meant to restart the loop
after an overload, for one or two clock periods while the converter keeps running.

Sizing
------

Input resistor and capacitor
  R_in is one rppd 2.5 um wide and 173.4 um long, which gives 17.98 kohm at tt. It is within 0.17%
  of R_u/16 at every corner, measured against a real ``dac_unit`` in the ``trim`` bench. C1 is two
  fixed cap_cmim plates of 6.52 pF (together 0.8163 of 16 pF) and unit plates of 0.98 pF for the bits, so
  bits 0, 1 and 2 add 1, 2 and 4 units and code 3 gives 16.0 pF.

Trim switches
  The switches sit between each trim plate and the summing node. At 1.08 V and -20 C an NMOS at
  0.6 V barely conducts, so the PMOS side carries the switch there. Each bit is a transmission gate
  of 40 um PMOS and 10 um NMOS per unit plate, which is about 1.5 kohm per unit at slow and gives
  R C of about 1.5 ns for every bit. A minimum NMOS driven by the bit's complement ties each
  deselected plate to the output on its own side, so the unused capacitor is shorted and no plate
  floats at DC.

Hold switches
  Each side has a transmission gate from the output to the summing node, a 12 um NMOS in two
  fingers and a 60 um PMOS in six, both at 0.13 um. The largest current it carries while held is
  at reset, where the DAC sits at level 8. A full-scale input (0.3 V a side, 16.7 uA through
  18 kohm) adds to one unit step below mid-scale (0.6 V across R_u = 288 kohm, 2.08 uA), so the
  switch carries 18.75 uA. During an overload restart the SAR keeps converting, so the DAC is at k
  or k + 3 and the residue is a few LSB (7.5 uA at 120% of full scale with k at its end). At slow
  (1.08 V, -20 C) both devices get only 0.48 V of drive at 0.6 V. The NMOS alone is about
  124 kohm there, so the PMOS carries the switch, as in the trim switches. The first cut of 4 um
  and 8 um measured 6.1 kohm in the circuit at slow and held the output at 150 mV differential.

  We sized for the drop and not for the restart time. From 150 mV a side the output comes within
  5 mV of its held value in 99 ns at slow, and a copy three times as wide took 95 ns, because
  OTA1 then slews at about 2.8 mV/ns a side while its summing nodes are pulled 110 mV apart. The
  costs of the wider gate are small. At fast (1.32 V, 85 C) an open switch leaks at most 0.45 nA
  with 150 mV across it (0.06 nA before), about 330 Mohm across C1, which alone would limit the
  integrator's DC gain to about 86 dB, above OTA1's own 80.7 dB. Each terminal carries 40 fF
  instead of 9 fF, which took 0.1 to 0.2 degrees off the differential phase margin. At release
  the outputs move by 0.2 to 0.3 mV in common mode and the summing nodes by up to 13 mV, less than
  0.2 mV is left 100 ns later, and the matched sides give no differential step. A bootstrapped gate would need a
  charge pump to keep its boost through a reset of any length against leakage at fast, for
  conductance that the restart cannot use, so the plain gate is kept. The holdb inverter was
  widened to 1 um and 2 um and drives the 0.3 pF of PMOS gates in a 0.5 ns edge at slow.

  The second integrator keeps its 4 um and 8 um gates. Only R2 (1.2 Mohm) feeds its switch, so
  even with the first integrator's outputs 0.5 V from vcm the current is 0.42 uA, which leaves
  16 mV differential at slow. Its switch measures 5.5 to 6.4 kohm in the circuit at slow. From
  170 mV a side its output comes within 5 mV in 122 ns at slow. OTA2 sets that time, since a
  copy with the first integrator's 12 um and 60 um gates took as long (121 against 119 ns from
  130 mV a side). C2 is 1.47 pF at code 0 and 1.8 pF at code 3.

Input stage
  M1 and M2 are 260 um by 2 um (520 um2) and run at 20 uA in weak inversion, with gm of 0.54 mS
  (gm/Id of 28). The PMOS loads are 40 um by 5 um, with MP5 and MP6 of the CMFB twice that. Their
  gm stays well under the pair's, because in this kit the PMOS flicker noise is higher than the
  NMOS. The first cut with loads at a third gave more flicker noise than the OTA's share (see
  ``doc/failures/load_flicker.rst``). The loads were 24 um by 6 um until the crossed corners
  showed that at 1.08 V and 85 C they could not carry the pair's current with the gate drive that
  the CMFB can give (see ``doc/failures/ota1_loads_hot.rst``).

Second stage and compensation
  MP3 and MP4 are 60 um by 0.5 um at 77 uA, with gm2 of 1.0 mS. They are kept narrow so that their
  Vsg (0.47 V at tt) leaves the first-stage loads in saturation at the fast corner. Cc is 3.0 pF
  with a 1 kohm rppd in series, about 1/gm2.

CMFB
  The output common mode is sensed by two 300 kohm rppd resistors bypassed by 1.8 pF each. An NMOS
  pair compares it with vcm, and its current drives diode MP5, which sets the gates of the
  first-stage loads. MP5 is two loads wide and the CMFB tail is 80 uA, so balance sits at half the
  tail. The pair runs at the input pair's current density so that both tails see the same drain
  voltage, and 4 kohm of degeneration (RD1, RD2, copied by RT in the main tail) lowers its gm to
  about 0.2 mS, for a CM crossover of 1.6 to 2.2 MHz. Every NMOS mirror uses 4 um fingers, because
  mirrors with wider fingers gave the wrong ratios (see ``doc/failures/cmfb_balance.rst``). RG is a
  600 ohm resistor between the sense node and the CMFB gate. It is where the loop bench opens the
  CM loop.

Bias
  The core is an NMOS pair of ratio 8 in weak inversion with a 30.7 kohm rppd, so the current is
  n Vt ln(8)/R and OTA1's gm tracks 1/R. It gives 2.5 uA at tt. ibias1 (5 uA, two PMOS) and ibias2
  (2.5 uA, one PMOS) are copies of it. The start-up holds ``st`` high through a 0.5 um by 20 um
  PMOS while the core is off, so MS3 pulls the PMOS gate down into the NMOS diode. The running core
  pulls ``st`` to ground. vcm comes from two 200 kohm rppd resistors between vrefp and vrefn
  (100 kohm source) with 4 pF of cap_cmim.

Power at tt is 322 uW for OTA1 with its CMFB (``int1_loop``) and 16 uW for the bias cell
(``bias_startup``). Both follow the constant-gm current, so they rise to 503 uW and 25 uW at fast.

Trim
----

One 3-bit code trims both integrators. R_in, R2 and the DAC units are all rppd and C1 and C2 are
cap_cmim, so both time constants move together over process and temperature. Before any bench that
holds an integrator runs, ``scripts/run_bench.tcl`` measures the first integrator at that bench's
own corner and mismatch sample, picks the code and runs the deck with it. Every such deck carries
exactly one line ``.param trim1_code=3 trim2_code=3`` and drives its trim pins from those two
parameters (bit b is ``floor(code / 2^b)`` mod 2), and the entry point replaces that line with the
picked code for both. Code 3 is nominal, so each deck still runs as a plain deck.

Step bench
  ``benches/int1_step.sp`` is the circuit of the ``trim`` bench (bias cell, 18 units a side at
  level 9, the next stages' resistors, wire loads) with one more rppd of R_in's size (2.5 um by
  173.4 um) across each C1. The integrator becomes a lag of gain about 1 whose time constant is
  R_in C1. A 50 mV differential step is applied at 1 us and the differential output is written
  up to 5 us, which is 14 time constants at slow.

Fit
  ``trim::fit_lag`` (``scripts/trim.tcl``) takes the baseline from before the step and the final
  value from the last tenth of the record, and fits a straight line to the log of the fraction
  still to go, between 60% and 5%. Above 60% the response is bent by OTA1's own delay. A record
  is refused, and the bench fails, when it is missing or garbled, when it has not settled at its
  end (the two halves of its last tenth differ by more than 0.01% of the step, or 0.1% of the
  output's move), when it ends less than 8 time constants after the step, or when the fit leaves
  more than 0.02 of log residue.

Broken integrator
  The lag's gain is close to R_lag / R_in. The step benches read 0.986 to 0.987, and every bench
  prints it as ``step_gain``. A settled step whose gain lies outside 0.9 to 1.1 comes from an
  integrator that does not work, so no code can be picked. The deck then runs at code 3 and
  prints its figures, so that its own rows judge the broken circuit, and the rows
  ``step_gain_*`` of the project's configuration fail. With OTA1's CMFB pair swapped (the planted
  fault, run by ``signoff run --only faults`` on a scratch configuration holding only
  ``int1_startup`` and that fault) the step gain is -0.0027 at tt and slow and 0.024 at fast, and
  ``int1_startup`` reads 587, 470 and 702 mV, so the fault is caught. Before this check, the fast
  run fitted a 132 ns lag to that response and picked code 7, and a bench that stopped at the fit
  gave signoff no figure, which its fault check counts as no catch.

Pick
  The capacitance of each code follows from the plates of ``int1_rc``: two fixed plates of
  65.9 um and unit plates of 25.53 um (0.98 pF), with the kit's area and edge capacitance. Codes 0
  to 7 give 0.816 to 1.246 of code 3 in steps of 6.1%. ``int2_rc`` has the same ratios within
  0.1%. For a fitted tau the predicted UGF of code n is 0.982 / (2 pi tau C(n)/C(3)), and
  the code closest to 552.6 kHz (1 / (2 pi x 18 kohm x 16 pF)) is picked. The step is about 15
  seconds of one core, and the ``dc`` bench can use the same entry point with
  ``--post "tclsh scripts/dc_post.tcl"``.

The UGF error at the nominal code
  At tt the nominal code gives 525.9 kHz, 4.8% under nominal, although R_in is within 0.1%. With
  OTA1 replaced by an ideal amplifier of gain 5e5 (two controlled sources in a copy of the
  ``trim`` bench at tt, not committed) the same bench read 552.0 kHz, so the trim switches, the
  plates' parasitics, the 50 ohm sources and the bench's nominal account for only 0.1%. The rest
  is OTA1's finite gain-bandwidth against the summing node's load. The integrator's gain is
  divided by 1 + (1 + Z_C Y)/A, where Y is all that hangs on a summing node. At the UGF, R_in and
  the 18 units (16 kohm together) make Z_C Y = -2.1j, and the node's 8 pF add 0.5. OTA1's gain
  there is 47.8 (a scratch run of ``int1_loop`` at tt and code 3, so about 26 MHz of
  gain-bandwidth). Far above its dominant pole its phase is close to -90 degrees, which turns the
  -2.1j into a real 2.1/47.8 and lowers the gain by 4.4%. Removing it at its cause would take several times OTA1's gain-bandwidth, which its power
  share does not allow, so we take it into the target instead.

  The same finite gain stretches the lag of the step bench (its time constant reads 297.4 ns at
  tt against 287.5 ns of R_in C1), so the fit already sees most of the error. What remains is
  nearly a constant. At code 3 the ``trim`` bench's UGF is 0.9826, 0.9834 and 0.9803 of
  1 / (2 pi tau) from the fit at tt, slow and fast, so the procedure aims at 0.982. The factor
  moves by less than 0.2% over the corners, and the prediction at the picked code was within
  0.9% of the measured UGF in every run below.

Results
-------

Every figure below is from the schematic, from ``signoff sim signoff/bathy_zoom.toml BENCH
--corner CORNER`` with the bench and corner named in the table, each run with the trim procedure
in front. The code, the fitted tau, the predicted UGF error and the step gain are printed by
every bench and were the same in all five (``int1_loop``, ``int1_startup``, ``int1_noise``,
``trim`` and ``int2_loop``).

==========================  ===================  ========  ========  ========  =========
figure                      bench                tt        slow      fast      limit
==========================  ===================  ========  ========  ========  =========
trim1_code, trim2_code      every bench          2         0         6
trim_tau_ns                 every bench          297.37    358.88    242.93
trim_predicted_pct          every bench          +1.33     -3.41     -1.68
step_gain                   every bench          0.987     0.987     0.986     0.9 to 1.1
ugf_err_pct                 trim                 1.10      4.28      1.22      8 max
ugf_err_signed_pct          trim                 +1.10     -4.28     -1.22
ugf_spread_pct (code 3)     trim                 -4.84     -21.07    +16.23    reported
rin_ratio_n_pct             trim                 -0.04     -0.17     -0.01     1 max
pm_dm_deg                   int1_loop            64.4      68.3      59.7      55 min
pm_cm_deg                   int1_loop            61.2      63.7      58.2      55 min
fc_dm_mhz                   int1_loop            15.4      11.8      19.3
fc_cm_mhz                   int1_loop            1.93      1.62      2.19
ota_gain_db (at 10 Hz)      int1_loop            83.0      82.5      82.9      60 min
ota1_power_uw               int1_loop            322       201       503
cm_err_mv                   int1_startup         7.8       6.5       14.3      20 max
vn_uv                       int1_noise           9.01      8.64      9.64      12 max
vn_ota_flicker_uv           int1_noise           6.61      6.29      7.24
vn_thermal_uv               int1_noise           6.12      5.93      6.36
tau2_ns                     int2_loop            336.6     351.3     348.1
==========================  ===================  ========  ========  ========  =========

Two mismatch samples at tt (``signoff sim signoff/bathy_zoom.toml trim --corner tt --samples 2``)
also picked code 2 and read 1.11 to 1.18%. The locked rows ask for no mismatch samples of the
``trim`` bench. The step deck of a sample gets the same header as the bench deck, so the same
corner and seed, but its draws are not necessarily those of the bench's devices, because the two
netlists differ.

At slow the range ends at code 0, so 4.3% is left there. The larger C1 at fast (code 6) costs
1.8 degrees of differential phase margin against code 3. ``tau2_ns`` is R2 C2 at the picked code
against 360 ns nominal (-6.5, -2.4 and -3.3%), because the code aims at the first integrator's
UGF and not at R2 C2.

The bias cell's figures are from runs made before the start-up hold switches were added across
C1 (see ``doc/failures/startup_overload.rst``).

==========================  ===================  ========  ========  ========  =========
figure                      bench                tt        slow      fast      limit
==========================  ===================  ========  ========  ========  =========
t_start_us                  bias_startup         0         0         0         5 max
ibias1_ua                   bias_startup         4.99      3.50      7.05
bias_power_uw               bias_startup         16.0      10.1      24.6
==========================  ===================  ========  ========  ========  =========

Wire loads and the wider loads
------------------------------

The table above is the first cut. The same benches were run again with the estimated wire loads
in the leaves (100 fF on each summing node in ``int1_rc``, see
``doc/second_integrator_and_dac.rst``), the 1.2 Mohm R2 of the rescaled second integrator as the
next stage's load, and then with OTA1's first-stage loads at 40 by 5 um. All runs are
``signoff sim signoff/bathy_zoom.toml BENCH`` at tt, slow and fast, schematic.

===========================  ===================  ===================  ===================
figure                       first cut            wire loads           wire loads, W/L 8
===========================  ===================  ===================  ===================
pm_dm_deg                    63.8, 66.0, 61.5     63.6, 65.9, 61.4     63.4, 65.7, 61.1
pm_cm_deg                    61.1, 63.3, 58.5     61.1, 63.3, 58.5     61.4, 63.4, 58.7
ota_gain_db                  82.4, 80.7, 82.9     82.4, 80.7, 84.4     80.2, 78.5, 82.1
cm_err_mv                    7.8, 6.5, 14.3       7.8, 6.5, 14.3       6.1, 5.6, 7.9
vn_uv                        9.02, 8.67, 9.61     9.02, 8.67, 9.61     9.16, 8.86, 9.69
vn_ota_flicker_uv            6.62, 6.31, 7.22     6.62, 6.31, 7.22     6.76, 6.51, 7.26
ugf_spread_pct (code 3)      -4.8, -21.1, +16.2   -4.8, -21.1, +16.2   -4.8, -21.1, +16.4
===========================  ===================  ===================  ===================

Each cell gives tt, slow and fast. The middle column still had the first cut's 100 fF summing-node
loads in the benches and R2 at 600 kohm, so the wire loads in the leaves moved the margins by no more
than 0.2 deg. The wider loads cost 2 dB of OTA1 gain and 0.1 uVrms of noise, and halve the
common-mode error at fast. The new row ``int1_startup_low_supply`` repeats ``int1_startup`` at
1.08 V at every corner and gives 6.2, 5.6 and 8.7 mV, where the first cut's loads gave 438.6 mV
at fast (``doc/failures/ota1_loads_hot.rst``).

Bias start-up
-------------

``bias_startup`` runs two bias cells. The first sees the 1 us supply ramp with OTA1 as its load.
The second has its core gates clamped off (``ng`` to vss and ``pg`` to vdd, by two kit switches
of 4 um by 0.13 um) until 8 us, long after the supply has settled, so it starts from the core's
zero-current state, which the start-up circuit must leave. ``t_start_us`` is the later of the two
settling times to within 10% of the final current, from the end of the ramp and from the release.
A cell that settles during the ramp counts as 0 us after it.

The bench prints its figures only while ibias1 of both cells ends inside a window of +-15% about
2 n Vt ln(8) / R_B. R_B is a copy of the core's rppd at the corner, Vt is taken at the corner's
temperature, and n = 1.41 is fitted to 4.99 uA at tt. The window follows the resistor and
temperature corners, so it serves crossed corners as well, while a core left at zero current or
pushed off its point by a start-up that keeps injecting lands outside it. At slow the cell gives
9% less than the formula and at fast 8% more, so 15% leaves room for the core's own spread.

``signoff sim signoff/bathy_zoom.toml bias_startup --corner CORNER``, schematic, with the
estimated wire loads:

===========================  ==========  ==========  ==========
figure                       tt          slow        fast
===========================  ==========  ==========  ==========
window (uA)                  4.24-5.74   3.28-4.43   5.56-7.53
ibias1_ua, ramp              4.99        3.50        7.05
ibias1_ua, released          4.99        3.50        7.03
ibias1 while clamped (nA)    0.19        0.02        2.1
t_after_ramp_us              0           0           0
t_after_release_us           0.047       0.050       0.028
t_start_us (max 5)           0.047       0.050       0.028
bias_power_uw                16.0        10.1        24.6
===========================  ==========  ==========  ==========

The ramp case settles 0.67 to 0.80 us into the ramp, as before.

The bench was run once against the first cut's faults, each in a scratch copy of the clone that
was not committed (``signoff sim signoff/bathy_zoom.toml bias_startup --corner CORNER``):

=============================================  ====================  =====================
fault                                          ibias1 (uA)           result
=============================================  ====================  =====================
start-up pull-down MS2 of 2 by 0.5 um          9.32, 8.18, 10.12     no figure at any corner
start-up switch MS3 gated by vss (always off)  released cell: 4.99,  t_start_us 2.21 at tt,
                                               0, 7.03               no figure at slow,
                                                                     0.19 at fast
=============================================  ====================  =====================

The currents are at tt, slow and fast. With the pull-down of the first cut the core sits at 9.32 uA
at tt, outside its window, so the row cannot pass. With MS3 off the core still leaves its
zero-current state by leakage at tt and fast (in 2.2 and 0.19 us), but at slow it stays at zero,
and the row fails there. The ramp case alone would have passed at every corner in both faults.

The loop bench breaks both loops by Tian's method. The differential probe sits between OTA1's
outputs and the integrator network. For the CM loop the bench alters RG to an open circuit and puts
its probe between ``cms`` and ``cmg`` in its place. Both loops carry the full load: R_in, 18 real
DAC units per side at level 9, the second integrator's 600 kohm input resistor and the summer's
500 kohm branch on each output, and estimated wire loads.

The noise bench splits the flicker noise of OTA1's signal devices from the rest, which is the
thermal noise of R_in, the units and OTA1. The rest (6.3 uVrms at fast) is close to the planned
5.5 uVrms for the resistors plus 3 uVrms of OTA thermal. The OTA's flicker is 7.2 uVrms at fast,
above its 6 uVrms share, and the total still meets 12 uVrms. An extra rppd of R_in's size against an
ideal resistor shows that the kit's poly resistors make noise.

Hold switches
-------------

The switch figures are from the schematic, from a short deck in ``build/`` that was not
committed. It holds ``int1_rc`` with OTA1, the bias cell, 18 real units a side and the next
stages' loads as ``int1_loop`` wires them, at the code the trim procedure picks at each corner
(2, 0 and 6), and runs with plain ngspice on each corner's models. The resistance comes from a
1 uA differential test current at the held summing nodes (0.604 to 0.609 V). The held output is
read with a full-scale input (+0.6 V differential) and the DAC at level 8. The restart ramps C1
to about 150 mV a side with the hold open, then applies that input and level and raises
``hold``, and its time runs from the hold edge until both outputs stay within 5 mV of their
values 600 ns later. Leakage and capacitance are of one gate alone at 0.6 V with ``hold`` low.

==============================================  ========  ================  ================
figure                                          corner    4 um and 8 um     12 um and 60 um
==============================================  ========  ================  ================
switch resistance at 0.6 V (ohm)                tt        1073              199
switch resistance at 0.6 V (ohm)                slow      6064              798
switch resistance at 0.6 V (ohm)                fast      380               84
held output, 18.75 uA (mV differential)         tt        38.8              6.1
held output, 18.75 uA (mV differential)         slow      150.0             25.5
held output, 18.75 uA (mV differential)         fast      14.3              2.2
restart from 155 mV a side to 5 mV (ns)         slow      235               99
restart from 140 to 155 mV a side to 5 mV (ns)  tt, fast                    44, 65
leakage with 150 mV across, open (nA)           fast      0.06              0.45
capacitance at each terminal, open (fF)         fast      9                 40
==============================================  ========  ================  ================

The benches that hold the first integrator were run again on the new switch with
``signoff sim signoff/bathy_zoom.toml BENCH --corner CORNER``, schematic, each with the trim
procedure in front, which picked the same codes (2, 0 and 6, step gain 0.987). Every row was met.
Only the phase margins moved. ``int1_loop`` at slow on the old switch read 67.94 and
63.80 degrees.

==========================  ===================  ========  ========  ========  =========
figure                      bench                tt        slow      fast      limit
==========================  ===================  ========  ========  ========  =========
pm_dm_deg                   int1_loop            63.93     67.82     59.20     55 min
pm_cm_deg                   int1_loop            61.54     63.78     58.37     55 min
ota_gain_db (at 10 Hz)      int1_loop            80.7      80.3      80.7      60 min
cm_err_mv                   int1_startup         6.14      5.58      7.91      20 max
cm_err_mv at 1.08 V         int1_startup         6.17      5.58      8.70      20 max
vn_uv                       int1_noise           9.16      8.84      9.71      12 max
ugf_err_pct                 trim                 1.11      4.27      1.12      8 max
ugf_spread_pct (code 3)     trim                 -4.83     -21.07    +16.35    reported
==========================  ===================  ========  ========  ========  =========

``int2_rc`` kept its devices, so ``int2_loop`` was not run again. The whole-converter benches ran
on the new switch in the ``.ci/run`` of commit 58ad0a1 (schematic): ``reset_late`` at slow held
the first integrator at -3.4 mV differential at the end of the hold, and every ``dc`` row was met
(README).

Open points
-----------

The DM crossover is 12 MHz at slow against the 15 MHz aim, because the constant-gm bias lowers the
current at the cold corner.
