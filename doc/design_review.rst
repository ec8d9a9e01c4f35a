Design review
=============

The plan was reviewed before any circuit was designed, and again from a second reading of the plan
and the specification. Each row below is a fault that a reviewer showed with a concrete case, the
fix now in the design, and the test or run that covers it. Runs marked *later* belong to parts that
are not built yet, and those parts stand in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The decoder never received bs.
     - With D = thermometer(k) alone, at vin = +0.51 V (k = 14) the DAC sat at level 14, the
       residue stayed at +1.8 LSB and the first integrator reached its rail within 20 cycles.
     - high
     - ``bs`` is an input of ``conv_ctrl``, and D_i = (i < k) | ((i < k + 3) & bs) is loaded at the
       falling edge.
     - Row ``dc_typical`` at vin = +0.51 V (k = 14): 14.7883 against 14.8, an error of 0.0117 LSB (schematic, ``.ci/run`` of commit 58ad0a1, the run that the README quotes). A 30-cycle pilot at +0.51 V settled at k = 14 with bs toggling and averaged 14.83 LSB against 14.8, and the 96-cycle run at fast and +0.51 V of the first sign-off run (commit 4d12524) reached the end with an error of 0.014 LSB. The logic bench that checks D against k and bs, and the flow's constraint on bs, come *later*.
   * - 2
     - OTA2's output common mode had no reference.
     - A resistive CMFB with no vcm input sets the outputs at vdd - Vsg,p, about 0.40 V at 1.08 V,
       and a 250 mV swing then takes the low output under the input pair's sources.
     - high
     - ``ota2`` has a ``vcm`` input, and its resistive sense is compared against it.
     - ``int2_loop`` prints the output common mode and swing at every corner: 613, 605 and 625 mV, and 174, 241 and 121 mV per side at tt, slow and fast (schematic, ``.ci/run`` of commit 58ad0a1). Row ``dc_corners``.
   * - 3
     - The whole-converter run had no CPU budget.
     - About 1,850 PSP devices and 30 switching events a cycle gave an estimated 27 minutes for a
       96-cycle run, so the twelve runs of the locked rows took about 54 minutes on 8 cores.
     - high
     - A budget of 8 minutes a run on one core, one run shared by every ``dc`` row, and a
       four-cycle pilot timed before the blocks are frozen.
     - Pilots and the 96-cycle time in ``doc/simulation_time.rst``. The 8-minute budget is missed by far (about 46 minutes of CPU for each 96-cycle run in the ``.ci/run`` of commit 58ad0a1, see R1 and R15), and that note keeps the record.
   * - 4
     - The noise row rested on an unsized input pair and an unstated R_in.
     - A 100 um2 NMOS pair gives 12.6 uVrms of flicker noise alone, and a 40 kohm DAC 8.7 uVrms of
       resistor noise at 85 C.
     - high
     - R_in = 18 kohm and R_u = 288 kohm, an input pair of 520 um2 a device in weak inversion.
     - Row ``int1_noise`` at every corner: 9.16, 8.84 and 9.71 uVrms at tt, slow and fast, of which OTA flicker 6.8, 6.5 and 7.3 and the rest 6.2, 6.0 and 6.4 (schematic, ``.noise`` estimate, ``.ci/run`` of commit 58ad0a1; ``doc/first_integrator.rst``).
   * - 5
     - The over-range was spent twice.
     - A 393 ns ``sar_rc`` delay lets a full-scale 20 kHz sine drift 0.39 LSB, and a 10 mV 3-sigma
       offset adds 0.40 LSB, past the 0.7 LSB that the window leaves.
     - medium
     - Offset sigma 5 mV, top-plate attenuation under 3%, tau_rc under 40 ns and 1% gain mismatch.
     - *later*: a model run with a full-scale 20 kHz sine and a +3-sigma SAR offset. The SAR's
       offset is 3.45 mV sigma at slow over 20 samples (row ``sar_offset_sigma``), and row
       ``dc_mismatch`` reads 0.0158 LSB at worst over three samples (schematic, ``.ci/run`` of
       commit 58ad0a1; ``doc/coarse_sar.rst``).
   * - 6
     - OTA1's budget left out its summing-node load.
     - Each unit carries about 0.33 pF at each end, so a 15 MHz crossover needs 300 to 350 uW.
     - medium
     - R_in is one resistor, the summing node is budgeted at 8 pF, OTA1 has 350 uW, and each unit is
       four series segments.
     - Rows ``int1_pm_dm`` and ``int1_pm_cm`` with 18 real units on each summing node: 63.9, 67.8 and 59.2 deg and 61.5, 63.8 and 58.4 deg at tt, slow and fast, OTA1 322 uW at tt. Row ``power_typical``: 393 uW at worst at tt (schematic, ``.ci/run`` of commit 58ad0a1).
   * - 7
     - The trim step and range contradicted each other.
     - A binary array C0 (1 + n s) spans 1 + 7 s, so 0.80 to 1.22 needs s = 7.5%, not 6%.
     - medium
     - C = Cfix (1 + 0.075 n) with Cfix = 0.8163 Cnom, so codes 0 to 7 span 0.816 to 1.245 and code 3
       is nominal.
     - ``trim`` at the nominal code: -4.8, -21.1 and +16.4% at tt, slow and fast, and codes 0 and 7 move the unity-gain frequency by +22.5% and -20% (schematic). Row ``ugf_trimmed`` with the trim procedure in front: +1.11, -4.27 and -1.12% at codes 2, 0 and 6 (schematic, ``.ci/run`` of commit 58ad0a1).
   * - 8
     - The quantisation share was too small.
     - A behavioural run of the ideal loop gave 5.3 uVrms in band at -1 dBFS, not the 1.55 uVrms of
       the linear formula.
     - medium
     - The share is 5.5 uVrms in the plan. ``model/loop_design.tcl`` gives about 8.8 uVrms for the
       chosen loop (see ``doc/loop_coefficients.rst``), so the share is still open.
     - *later*: row ``sndr_peak`` on the model.
   * - 9
     - The start-up state was undefined.
     - With the integrating capacitors open at the operating point both OTAs start at a rail and the
       unit flip-flops have no reset, which left 0.06 to 0.09 LSB in the triangular average.
     - medium
     - ``rst_n`` clears ``conv_ctrl`` and every unit flip-flop to L = 8, and every bench starts both
       integrators at 0.6 V.
     - Every ``dc`` run starts from reset with both integrators held until the first converted D is loaded (``doc/failures/startup_overload.rst``). Row ``model_agreement`` comes *later* with the model.
   * - 10
     - k and bs could be read one cycle apart.
     - If k changed at the falling edge and bs 20 ns after the rising edge, a reader at the falling
       edge paired the new bs with the old k. A -1 dBFS 1 kHz sine moves k about 30 times a period,
       which would leave about 140 uVrms of harmonics (about 69 dB SNDR).
     - high
     - k is registered in ``conv_ctrl`` and bs in a flip-flop of the DAC's own kind, both on the
       falling edge that loads D, and the pair is read at the next rising edge.
     - The ``dc`` bench reads k and bs together T/8 before each rising edge. The logic bench with a changing k comes *later*.
   * - 11
     - The SNDR rows could pass without the DAC unit mismatch, the largest error.
     - Units drawn at 66 um2 instead of 6,600 um2 have a sigma of 0.2%, which gives about 70 uVrms and
       74.5 dB, while a model fed only by the integrator and SAR benches reports 90.5 dB and
       ``dc_mismatch`` (0.25 LSB) cannot see it.
     - high
     - The model's parameters each name their bench, and the currents of all 36 units are measured
       in every corner and mismatch draw. Undersized units are a planted fault that must move the
       model's SNDR.
     - *later*: the model, and that planted fault, both in ``signoff/pending``.

Review of the first landing
---------------------------

The first whole-converter cut was reviewed again from its files and runs, with short benches
rerun on edited copies and the ``dc`` stall reproduced on a 6.5-period pilot. Rows R1 to R10 are
its findings, and the figures of their failing cases come from that review's runs of the schematic
netlists. Runs marked *later* belong to work that has not landed, and each of those items stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The whole-converter run stalls and is far over its CPU budget.
     - A 6.5-period pilot at tt took 777 accepted time points a period at 48 ms each, so a 96-cycle
       run took about 56 minutes of one core. Every stall was one event 13.6 ns after a rising
       edge, as ``rdy`` fell slowly into the gate that raises ``cclk``. At slow and +0.51 V the
       operating point failed on a unit flip-flop node that only leakage held.
     - high
     - The stall was traced node by node to one step that spans a chain of logic nodes switching
       one after another: ``rdy`` falling, the step flags, ``cclk`` rising and the comparator
       starting. ngspice's truncation-error test ignores charges under ``chgtol`` (1e-14 C by
       default), which is more than a logic node moves, so the step control never shortened the
       step there, and a failed Newton solve is retried from its diverged iterate
       (``doc/failures/reference_timestep.rst``). The whole-converter benches bound the step to
       under about 80 ps with a 1 GHz behavioural source from 2 ns before each rising edge to
       22 ns after it and around each falling edge, and run ``reltol=5e-4 trtol=20
       chgtol=3e-15 vntol=1e-4`` with KLU: a ``chgtol`` under the default puts time points where
       the logic switches, and the bound stops a step growing along the slow ramp of the ready
       delay. A 0.5 GHz bound let 200 ps steps through, and two of twelve runs stopped. Earlier
       changes stay: ``rdy`` has one slow stage and four plain inverters, the unit flip-flop
       resets through a transmission gate, the conversion control has 368 transistors, the
       reference capacitors sit below their ESR and ESL, and the deselected trim plates of
       ``int1_rc`` are tied to their outputs. The settings were checked against ``reltol=1e-4``
       on the schematic (same k and bs over the first six cycles, outputs within 0.074 mV) and cut the iterations a period to about half
       (``doc/simulation_time.rst``, ``doc/failures/ci_time.rst``).
     - The twelve ``dc`` runs (schematic) of the ``.ci/run`` of commit 1ff88f2, all of which
       ended, and again those of commit 58ad0a1. The CPU of one 96-cycle run is still about 46
       minutes, more than twice the 20-minute step, and the CI run of 58ad0a1 took 85 minutes
       against the 45 of the plan (``doc/simulation_time.rst``, R15); ``reltol=1e-3`` stalled in
       every pilot that tried it.
   * - R2
     - ``sar`` cannot fail ``sar_time``.
     - Its figure is the last move of any d bit, and bs moves d 20.5 ns after every rising edge,
       so a SAR that never decides still prints about 21 ns. ``k_errors`` gates nothing.
     - high
     - bs now settles 40 ns before each sampling edge, so the timed window holds only the SAR's
       four decisions and the decoder after them. ``t_update_ns`` is the later of the fourth
       rising edge of ``rdy`` and the last d bit within 10% of its final level. The bench prints
       its figures only when the transient ends and every conversion has exactly four ``rdy``
       edges before the falling edge. ``k_errors`` also counts a d that does not decode k with bs,
       and is row ``sar_k_errors`` (max 0, every corner).
     - ``sar`` at slow: 20.0 ns, no code error at any corner (schematic, ``.ci/run`` of commit
       58ad0a1, ``doc/coarse_sar.rst``). Run once by hand on a scratch copy with the
       comparator's tail gate on vss: no ``rdy`` edge in any of the eight conversions, k stayed at
       8, and the bench printed no figure, so ``sar_time`` and ``sar_k_errors`` both fail there.
   * - R3
     - ``bias_startup`` passes a broken start-up.
     - It times settling to whatever current the cell ends at and clips a negative time to 0. The
       first-cut pull-down gave 9.32 uA instead of 4.99 uA and still read 0 us.
     - medium
     - The figure is printed only while ibias1 of both cells ends within 15% of the constant-gm
       current for the corner's resistor and temperature, and a second cell is released from its
       core gates clamped off.
     - ``bias_startup``, run once on scratch copies: the first-cut pull-down gave no figure at any
       corner, and MS3 held off gave no figure at slow (``doc/first_integrator.rst``).
   * - R4
     - Ideal stand-ins in two benches.
     - ``int2_loop`` feeds OTA2 an ideal 2.5 uA where the bias cell gives 1.75 uA at slow and
       3.5 uA at fast, and ``sar`` uses ideal 18 kohm resistors for R_in.
     - medium
     - ``int2_loop`` takes bias and vcm from two real bias cells. ``sar``: the input pins are
       loaded by ``int1`` itself (its rppd R_in and OTA1, held at trim code 3) with the zoom DAC
       on its summing nodes, the DAC's unit flip-flops load d, and vcm and OTA1's current come
       from the bias cell.
     - ``int2_loop`` at tt, slow and fast (``doc/second_integrator_and_dac.rst``), and ``sar`` at
       tt, slow and fast (``doc/coarse_sar.rst``).
   * - R5
     - No estimated wire loads on the long nets.
     - The ``dc`` bench has none on the summing nodes, y1, y2, clk across the unit array, d, vcm
       or the reference rails.
     - low
     - ``cap_cpara`` on the long nets of ``ota1``, ``int1_rc``, ``ota2``, ``int2_rc``,
       ``summer`` and ``bias``, sized at about 0.1 fF/um of estimated route, and of ``sar_core``
       (top plates 11 fF, clk, clkb, clkd, outp, outn), ``sar_rc`` (inputs 20 fF, outputs 4 fF)
       and ``fine_comp`` (clk, bs, bsb). The top netlist adds the nets between the cells that no
       leaf carries: the reference rails (100 fF each), the clock (120 fF), the 18 unit data
       lines (30 fF each) and the fine bit (20 fF), from a floor plan of the unit array of about
       0.6 by 0.7 mm, and the coarse level 10 fF on each of ``cclk`` and ``rdy``.
     - The benches that hold those leaves at tt, slow and fast (``doc/second_integrator_and_dac.rst``,
       ``doc/coarse_sar.rst``), and ``dc``, ``reset_late`` and ``overload``, which hold the top
       netlist, in the ``.ci/run`` of this landing.
   * - R6
     - The coarse-error budget no longer closes.
     - A hand-estimated offset sigma of 6 to 7 mV, 2.1% top-plate attenuation, the slope of a
       full-scale 20 kHz sine over 1.5 T + 33 ns and 2 mV at slow sum to 0.76 to 0.80 LSB against
       the 0.70 LSB that the window leaves.
     - medium
     - Bench ``sar_offset`` finds the offset of each mismatch sample on a slow ramp at slow, row
       ``sar_offset_sigma`` (max 5 mV sigma, 20 samples). The first cut measured 6.54 mV, so the
       comparator's input pair and latch devices were made four times larger
       (``doc/failures/sar_comparator_offset.rst``).
     - Row ``sar_offset_sigma``: 3.45 mV sigma and +0.29 mV mean at slow over 20 samples, against
       6.54 mV for the first cut (schematic, ``.ci/run`` of commit 58ad0a1). Partly closed: the
       recomputed budget sums to 0.77 LSB against
       0.70 LSB, mostly from the input slope (0.33 LSB) and the 3.1% top-plate attenuation
       (0.22 LSB), and stays open in ``signoff/pending`` (``doc/coarse_sar.rst``). *later*: the
       model run with a full-scale 20 kHz sine and a +3-sigma offset.
   * - R7
     - OTA2 compresses inside the swing that the loop needs.
     - The half-gain swing is 128 mV (slow) and 140 mV (fast) per side against the 181 mV that
       the behavioural loop needs at -1 dBFS.
     - medium
     - tau2 six times longer (2.16 us) with R_s2 six times smaller, so y2 is 30 mV per side at
       the worst case, and OTA2's pair cascoded.
     - Row ``int2_gain_at_swing`` (at least 22 dB at 40 mV per side, from the loop model's leak
       tolerance): 26.4, 23.2 and 26.9 dB at tt, slow and fast. *later*: the model reads it.
   * - R8
     - Reset release is not synchronised.
     - If rst_n rises in the last nanoseconds of a high phase at slow, the units load L = 8 + 3 bs
       whatever the input, and the hold releases on that same edge.
     - medium
     - rst_n clears the converter at once, but a flip-flop clocked on the rising edge releases
       the internal reset only on the rising edge after rst_n returns, so the SAR always has a
       whole high phase for its first conversion. A second flip-flop on the hold releases both
       integrators one period after the first converted level is loaded. The README asks for a
       reset of at least one clock period, which covers at least one whole low phase of the
       internal reset. Shorter pulses were not simulated.
     - Rows ``reset_code_errors`` and ``reset_y1_peak`` of the project's configuration, from the
       ``reset_late`` bench (rst_n rising 1 ns before the falling clock edge, slow, +0.51 V):
       0 code errors and a peak of 66.0 mV against 300 mV (schematic, ``.ci/run`` of commit
       58ad0a1; 97.7 mV before the hold switch was widened, R13). The same deck with the previous top netlist, which released the hold on the first
       falling edge, read 348.3 mV and fails (run once by hand).
   * - R9
     - Overload recovery is never shown.
     - Nothing shows that the loop comes back after an input beyond full scale.
     - medium
     - The ``overload`` bench drives 0.72 V (120% of full scale) from reset for six periods of
       loop, then 0.30 V, and counts the periods until every output is within 2.5 LSB of the
       input and the first integrator within 300 mV for the rest of the 23 outputs read. The
       row ``overload_recovery`` allows 20 periods (3.9 us).
     - Row ``overload_recovery`` at tt read 11 periods on commit 3b2d34b, but the loop had not
       come back (R16). The bench and the design were then rebuilt: 6 periods at tt and 6 at slow
       in the ``.ci/run`` of commit 58ad0a1 (R16, ``doc/overload.rst``). *later*: the model at
       every corner.
   * - R10
     - The trim aims at RC while the row measures the unity-gain frequency.
     - At tt the nominal code gives -4.8% with R_in within 0.1% of nominal, so about 5% of the
       error is not RC spread.
     - medium
     - The error is OTA1's finite gain-bandwidth against the resistors on the summing node. With
       an ideal amplifier in its place the ``trim`` bench reads -0.1% at tt, and OTA1's gain of
       47.8 at 552 kHz accounts for 4.4%. It is taken into the target: the step fit of R_in C1
       already carries most of it, and the procedure aims at 0.982 of 1 / (2 pi tau), the ratio
       that the ``trim`` bench gave at every corner within 0.2% (``doc/first_integrator.rst``).
     - Row ``ugf_trimmed``: +1.11, -4.27 and -1.12% at tt, slow and fast, at codes 2, 0 and 6
       (schematic, ``.ci/run`` of commit 58ad0a1).

Review of the second landing
----------------------------

The corners work was reviewed again from its files and runs after three landings, with every short
bench rerun at tt, slow and fast in a clean clone and single benches run on edited copies. Rows R11
to R16 are its findings, and R17 was found later. The figures of the failing cases come from that
review's runs of the schematic netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 7 22 25

   * - #
     - finding
     - failing case
     - severity
     - fix
     - covered by
   * - R11
     - Static timing cannot see the result latches' set path.
     - ``conv_ctrl`` builds its step flags and result latches from cross-coupled kit gates. OpenSTA
       cuts its 49 combinational loops where it chooses and finds no path from ``outp`` to any
       ``d`` or to ``cclk`` at slow or fast, so the flow's slack rows would pass on nothing.
     - high
     - *later*, with the flow: the kit's latch cells or ``set_disable_timing`` on each feedback
       arc, and ``set_max_delay`` from ``outp``, ``outn``, ``rdy`` and ``bs`` to ``d`` and ``k``.
     - *later*: ``report_checks -from outp -to d[*]`` at slow and fast, a slowed decoder gate in a
       copy, rows ``flow_setup`` and ``flow_hold`` (``signoff/pending``).
   * - R12
     - The kit's cell models do not compile in Icarus.
     - Icarus 13 stops on ``sg13g2_stdcell.v`` with or without ``-gno-specify``, so the reset test
       of ``conv_ctrl`` cannot run.
     - medium
     - *later*, with the logic bench: a functional copy of the cell models without their specify
       blocks, written by the build and never committed.
     - *later*: row ``logic_reset`` in CI (``signoff/pending``).
   * - R13
     - The first integrator's hold switch was five times weaker at slow than its comment.
     - 6.1 kohm at slow in the circuit against about 1.3 kohm meant, so 150 mV differential held
       at 18.75 uA and 235 ns to settle from 155 mV a side.
     - low
     - 12 um NMOS and 60 um PMOS: 0.8 kohm at slow, 25.5 mV held, 99 ns to settle
       (``doc/failures/hold_switch_slow.rst``). ``reset_late`` prints y1 at the end of the hold.
     - The switch deck and the int1 benches at tt, slow and fast (``doc/first_integrator.rst``).
       ``reset_late`` at slow in the ``.ci/run`` of commit 58ad0a1: y1 at -3.4 mV differential at the end of the hold (136 mV before), and a peak of 66.0 mV after its release (97.8 mV before).
   * - R14
     - The review table quoted older runs than the README.
     - ``power_typical`` and ``dc_mismatch`` were given no figure, and noise, phase margins and
       the SAR time came from older runs than the README's.
     - low
     - Every figure of the review tables that the README also gives is now the README's, from the
       ``.ci/run`` that it names.
     - This table read against the README's results.
   * - R15
     - The whole converter costs about 55 minutes of one core, and CI 81 to 116 of its 120.
     - 880 of the 1,078 MOS of the converter are logic and DAC switches, every one evaluated at
       every Newton iteration, and the SAR window holds about 60% of the time points.
     - high
     - The unit flip-flop went from 20 to 16 devices (shared reset inverter, one cell for each
       reset level), the overload detector was built from unit flip-flops (104 devices instead of
       188 from the kit), and ``sar`` and ``sar_offset`` make six and seven conversions instead of
       eight and fifty. The converter has 1,098 MOS with the detector, and a 6.5-period pilot takes
       0.7% more iterations and 3.6% more CPU than that of 6ab491d run beside it
       (``doc/simulation_time.rst``). About 250 of the 341 points of the SAR window are the floor
       of the 1 GHz step bound, which only a ready delay without a slow ramp can remove.
     - ``doc/simulation_time.rst``. The ``.ci/run`` of commit 58ad0a1 on a clean clone took
       85 minutes, every ``dc`` run ended with about 46 minutes of CPU.
   * - R16
     - The overload row passed a loop that had not recovered.
     - After six periods at 120% of full scale, bs stayed at 1 for 6 periods and at 0 for the 16
       to the end of the record, and y1 slewed from +327 to -504 mV, while the row read 11 periods
       from the output code alone.
     - high
     - A detector restarts the loop from held integrators after ten equal fine bits, and the bench
       counts recovery only once every 16 periods to the end of the record average within 0.5 LSB
       with no run of bs over 8 and y1 within 300 mV, after about 18 periods at 120% of full scale,
       at tt from the positive side and at slow from the negative (``doc/overload.rst``,
       ``doc/failures/overload_windup.rst``). Row ``overload_detect_run`` and a planted fault
       check the detector alone at every corner.
     - Rows ``overload_recovery`` and ``overload_recovery_negative`` in the ``.ci/run`` of commit
       58ad0a1: 6 periods at tt and 6 at slow, after the first integrator had reached 507 and 352 mV (``doc/overload.rst``). *later*: the model's overload case at every corner.
   * - R17
     - The detector restarts the loop inside full scale.
     - An input just past a code-15 or code-1 threshold moved by top-plate attenuation holds bs
       ten periods.
     - medium
     - Not fixed yet. README and ``doc/overload.rst`` say so.
     - *later*: the model at -1 dBFS.

Notes kept from the review
--------------------------

The trim switches and the SAR's sampler sit at 0.6 V, where an NMOS gets only 0.48 V of gate
drive at 1.08 V. Both were sized at the slow corner: the trim switches are transmission gates
(``doc/first_integrator.rst``), and the ``sar`` bench converts without a code error at slow.
