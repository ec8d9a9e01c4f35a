# bathy-zoom

bathy-zoom is a continuous-time zoom ADC for the audio path of a battery-powered codec, built from
sg13_lv devices on IHP SG13G2 (1.2 V, 5.12 MHz clock, OSR 128, 20 kHz band). An asynchronous 4-bit
SAR finds the coarse code k early in each clock period, and a second-order CIFF continuous-time
modulator with a 1-bit quantizer then toggles its resistor DAC between the levels k and k + 3, so
the loop filter integrates only a residue of a few coarse LSBs. The output is y = k - 1 + 3 bs in
coarse LSB (75 mV differential), with 0 at negative full scale. The design follows "A
Continuous-Time Zoom ADC for Low-Power Audio Applications" (Gonen et al., IEEE JSSC 2020), with a
second-order loop, a 4-bit SAR and M = 1 in place of its third-order loop and 5-bit SAR.

```
 vinp/vinn --+--[R_in 18k]--> sum --> int1 (OTA1, C1 + trim) --> int2 (OTA2, C2 + trim) --+
             |                 ^                   |                                      |
             |                 |                   +---------------> summer <-------------+
             |   zoom DAC: 18 rppd units a side,                       |   ^ direct path
             |   each to vrefp or vrefn                                v   |
             |                 ^                                 fine_comp (rising edge)
             |                 |                                       | bs
             |   unit flip-flops x18 (falling edge) <-- D[17:0] <-- conv_ctrl <-- sar_core
             +--[sar_rc]-----------------------------------------------------> (sampler)
```

## Ports of the top cell

The top cell is `bathy_zoom` in `spice/bathy_zoom.spice`.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 V to 1.32 V) and ground |
| vinp, vinn | input | differential input, 1.2 Vpp full scale at 0.6 V common mode |
| vrefp, vrefn | input | references, 0.9 V and 0.3 V, decoupled at the pins |
| clk | input | 5.12 MHz clock; the SAR samples and the fine comparator fires on the rising edge |
| rst_n | input | reset, low active: DAC level 8, both integrators held; asserted at once, released on the rising edge after rst_n rises |
| trim1[2:0], trim2[2:0] | input | static trim codes of C1 and C2, nominal code 3 |
| k[3:0] | output | coarse code, changes at the falling edge |
| bs | output | fine bit, changes at the falling edge together with k |

The output sample is y = k - 1 + 3 bs, read as a pair (k, bs) before the next rising edge.

Reset takes effect as soon as rst_n falls, and the converter leaves it on the first rising edge of
clk after rst_n has risen, so the SAR always has a whole high phase for its first conversion. The
falling edge that follows loads the first converted DAC level, and both integrators are released
one period later. Hold rst_n low for at least one clock period (195.3 ns). Shorter pulses have not
been simulated.

Beyond full scale the fine loop runs out of its window and bs stops toggling. After ten periods of
equal bs an overload detector (`spice/overload.spice`) restarts the fine loop the way a reset
release does: both integrators are held for one period from the second falling edge after it,
while the SAR and the DAC go on converting, so k stays valid throughout. An input within
0.05 LSB of negative full scale can take one such restart while the loop settles after reset
(`doc/overload.rst`).

## Status

Every block is a transistor schematic, the conversion control is synthesised to the kit's standard
cells and simulated as their transistors, and the whole converter runs on transistors at tt, slow
and fast. The coarse SAR's analog core (`sar_core`) is drawn in Magic by the scripts in `layout/`,
passes the kit's DRC and LVS, and every bench that holds it simulates its extracted netlist
(capacitance only, `doc/sar_layout.rst`); the other blocks are schematics with estimated wire
loads. Every bench that holds an integrator first runs the trim
procedure at its own corner and sample (`scripts/trim.tcl`, `doc/first_integrator.rst`) and
then runs at the code that it picks. What is not met or not built is listed in `signoff/pending`,
which CI prints.

### Results

Every figure below is from the schematic netlists on transistors, from `.ci/run` in a fresh clone
of commit 58ad0a1 (`signoff run -j 16 signoff/bathy_zoom.toml`), which took 85 minutes
(5,077 s) on 8 cores and ended SIGNOFF OPEN (exit 0): every row that failed is on the pending
list, and both planted faults were caught. Noise is an estimate from `.noise`. Rows of the model,
the logic and the flow are not built yet. The trim procedure picked code 2 at tt, 0 at slow and 6
at fast in every bench.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| int1_pm_dm, phase margin (deg) | >= 55 | 63.9 | 67.8 | 59.2 | met |
| int1_pm_cm, CMFB phase margin (deg) | >= 55 | 61.5 | 63.8 | 58.4 | met |
| int1_startup, CM error after start-up (mV) | <= 20 | 6.1 | 5.6 | 7.9 | met |
| int1_noise, input noise 20 Hz to 20 kHz (uVrms) | <= 12 | 9.16 | 8.84 | 9.71 | met |
| ugf_trimmed, UGF error after trim (%) | <= 8 | 1.11 | 4.27 | 1.12 | met |
| ugf_untrimmed, UGF spread at the nominal code (%) | reported | -4.8 | -21.1 | +16.4 | stretch |
| int2_pm_dm, phase margin (deg) | >= 55 | 94.5 | 96.0 | 93.0 | met |
| int2_pm_cm, CMFB phase margin (deg) | >= 55 | 79.8 | 80.1 | 86.3 | met |
| bias_startup, start-up time (us) | <= 5 | 0.047 | 0.049 | 0.029 | met |
| sar_time, SAR conversion and decoder (ns) | <= 90 | | 20.0 | | met on the schematic; the row asks for the drawn core |
| dc_typical, error of the averaged code (LSB) | <= 0.25 | 0.0149 | | | met (worst of three inputs, below) |
| dc_corners, the same at every corner (LSB) | <= 0.25 | 0.0149 | 0.0059 | 0.0171 | met |
| dc_mismatch, three mismatch samples (LSB) | <= 0.25 | 0.0158 | | | met |
| power_typical, supply and references (uW) | <= 600 | 393 | | | met |

Rows of the project's own configuration:

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| int2_gain_at_swing, OTA2 gain at 40 mV a side (dB) | >= 22 | 26.4 | 23.2 | 26.9 | met |
| sar_k_errors, SAR code errors | 0 | 0 | 0 | 0 | met |
| sar_offset_sigma, SAR comparator offset over 20 samples (mV) | <= 5 | | 3.45 | | met |
| int1_startup_low_supply, CM error at 1.08 V (mV) | <= 20 | 6.2 | 5.6 | 8.7 | met |
| reset_code_errors, after a late reset release, +0.51 V | 0 | | 0 | | met |
| reset_y1_peak, first integrator after that release (mV) | <= 300 | | 66.0 | | met |
| overload_recovery, periods from +120% back to +0.3 V | <= 20 | 6 | | | met |
| overload_recovery_negative, periods from -120% back to -0.3 V | <= 20 | | 6 | | met |
| overload_detect_run, equal fine bits that restart the loop | 10 | 10 | 10 | 10 | met |
| overload_detect_restarts, restarts in a run of 14 and one of 9 | 1 | 1 | 1 | 1 | met |
| step_gain_*, gain of the trim step bench | 0.9 to 1.1 | 0.987 | 0.987 | 0.987 | met |

The same run printed OTA1 at 322 uW (tt), 201 uW (slow) and 502 uW (fast), OTA2 at 24, 14 and
38 uW, the bias cell at 16, 10 and 25 uW, and OTA2's output common mode at 613, 605 and 625 mV.
The noise splits into OTA1 flicker (6.8, 6.5, 7.3 uVrms) and the resistors with OTA1's thermal
noise (6.2, 6.0, 6.4 uVrms). The first integrator was held at -3.4 mV differential at the end of
the hold in `reset_late`. In `overload` the first integrator reached 507 mV at tt and 352 mV at
slow before the detector restarted the loop (`doc/overload.rst`).

The `dc` runs of that CI run gave these averaged codes over cycles 24 to 95, where the ideal
code is 8 + vin / 75 mV, at the trim code that each run picked. All twelve ended without a stall.

| run | code | averaged code | error (LSB) | power (uW) | supply, references (uW) |
|---|---|---|---|---|---|
| tt, -0.48 V | 2 | 1.6149 | 0.0149 | 393.19 | 377.40, 15.79 |
| tt, 0 V | 2 | 7.9910 | 0.0090 | 390.80 | 376.79, 14.01 |
| tt, +0.51 V | 2 | 14.7883 | 0.0117 | 391.43 | 377.25, 14.18 |
| tt, 0 V, mismatch sample 1 | 2 | 7.9842 | 0.0158 | 394.74 | 380.54, 14.20 |
| tt, 0 V, mismatch sample 2 | 2 | 7.9910 | 0.0090 | 395.85 | 379.87, 15.99 |
| tt, 0 V, mismatch sample 3 | 2 | 7.9955 | 0.0045 | 380.71 | 366.26, 14.45 |
| slow, -0.48 V | 0 | 1.6059 | 0.0059 | 252.21 | 237.41, 14.80 |
| slow, 0 V | 0 | 8.0023 | 0.0023 | 250.58 | 237.27, 13.30 |
| slow, +0.51 V | 0 | 14.7950 | 0.0050 | 250.54 | 237.34, 13.19 |
| fast, -0.48 V | 6 | 1.6171 | 0.0171 | 604.84 | 587.93, 16.91 |
| fast, 0 V | 6 | 8.0000 | 0.0000 | 602.76 | 587.40, 15.36 |
| fast, +0.51 V | 6 | 14.7860 | 0.0140 | 602.74 | 587.43, 15.31 |

## Running it

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem,
Yosys with `read_slang`, Magic, netgen, KLayout, Tcl 8.6, make, and `signoff`, the project's sign-off command. `signoff` is
a tool the project needs but does not contain. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means every failure is on the pending list.

One DC conversion of the whole converter on transistors, about 45 minutes of one core
(`doc/simulation_time.rst`; `doc/failures/reference_timestep.rst` has the solver stalls and the
settings that avoid them):

    make dc VIN=0.25 CORNER=tt

Every four cycles it prints the cycle reached and an estimate of the time left. At the end it
prints the triangular average of the output over cycles 24 to 95, its error against the input in
coarse LSB, and the power from the supply and both references. A run that stalls ends with the
cycle and time it reached and the solver's message, and exits with status 2. An input outside
+-0.6 V or a corner other than tt, slow and fast is refused with a message.

The block benches at the crossed corners (slow cold transistors with fast passives and the
reverse, outside CI, about 15 minutes on two cores; results in `doc/crossed_corners.rst`):

    make crossed

The drawn SAR core, written by Magic from `layout/` to `build/layout/sar_core.gds`, and the
picture of it in `doc/sar_core_layout.png` (KLayout):

    make layout
    make doc/sar_core_layout.png

The project's own tests (the Tcl measurements):

    make test

CI (`.ci/run`) builds everything from source, runs `make test`, then `signoff run` on each
configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | leaf cells, one block a schematic |
| `spice/` | levels above the leaf cells, up to the top cell `bathy_zoom` |
| `rtl/` | the conversion control in SystemVerilog |
| `scripts/` | synthesis, the netlist writer, the measurements and the main job |
| `benches/` | ngspice testbenches, one a row group |
| `layout/` | the Magic scripts that draw the SAR core |
| `model/` | the loop design script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the Tcl measurements, their cases, and the planted faults |
| `doc/` | design notes, the review table and the failure notes |
