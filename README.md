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
0.05 LSB of negative full scale can take one such restart while the loop settles after reset.
An input just past the code-1 or code-15 threshold of the coarse SAR, where the top-plate
attenuation makes the coarse code one off, can also hold bs for ten periods and take restarts in
normal conversion, as a DC input of +0.495 V does at tt on the extracted SAR core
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

Every figure below is from `.ci/run` in a fresh clone of commit 1e2ad88, which ended SIGNOFF OPEN
for both configurations (exit 0) after 122 minutes (7,302 s) on 8 cores, with about two and a half
hours of one core of other runs beside it (`doc/simulation_time.rst`). Figures marked (x) come
from benches that simulate the extracted netlist of the drawn SAR core beside the schematics of
the other blocks; the others come from schematics alone. Noise is an estimate from `.noise`. All
twelve `dc` runs reached 96.5 periods. Every row that failed is on the pending list, all three
planted faults were caught, and the drawn core's own configuration ended SIGNOFF OPEN. Rows of the
model, the logic and the flow are not built yet. The trim procedure picked code 2 at tt, 0 at
slow and 6 at fast in every bench.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| int1_pm_dm, phase margin (deg) | >= 55 | 63.9 | 67.8 | 59.2 | met |
| int1_pm_cm, CMFB phase margin (deg) | >= 55 | 61.5 | 63.8 | 58.4 | met |
| int1_startup, CM error after start-up (mV) | <= 20 | 6.1 | 5.6 | 7.9 | met |
| int1_noise, input noise 20 Hz to 20 kHz (uVrms) | <= 12 | 9.16 | 8.84 | 9.71 | met |
| ugf_trimmed, signed UGF error after trim (%), limit on its magnitude | <= 8 | +1.11 | -4.27 | -1.12 | met |
| ugf_untrimmed, UGF spread at the nominal code (%) | reported | -4.8 | -21.1 | +16.4 | stretch |
| int2_pm_dm, phase margin (deg) | >= 55 | 94.5 | 96.0 | 93.0 | met |
| int2_pm_cm, CMFB phase margin (deg) | >= 55 | 79.8 | 80.1 | 86.3 | met |
| bias_startup, start-up time (us) | <= 5 | 0.047 | 0.049 | 0.029 | met |
| sar_time, SAR conversion and decoder (ns) (x) | <= 90 | | 23.9 | | met |
| dc_typical, error of the averaged code (LSB) (x) | <= 0.25 | 0.0095 | | | met (worst of three inputs, below) |
| dc_corners, the same at every corner (LSB) (x) | <= 0.25 | 0.0095 | 0.0068 | 0.0171 | met |
| dc_mismatch, three mismatch samples (LSB) (x) | <= 0.25 | 0.0135 | | | met |
| power_typical, supply and references (uW) (x) | <= 600 | 395 | | | met |

Rows of the project's own configuration:

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| int2_gain_at_swing, OTA2 gain at 40 mV a side (dB) | >= 22 | 26.4 | 23.2 | 26.9 | met |
| sar_k_errors, SAR code errors (x) | 0 | 0 | 0 | 0 | met |
| sar_offset_sigma, SAR comparator offset over 20 samples (mV) (x) | <= 5 | | 2.54 | | met |
| int1_startup_low_supply, CM error at 1.08 V (mV) | <= 20 | 6.2 | 5.6 | 8.7 | met |
| reset_code_errors, after a late reset release, +0.51 V (x) | 0 | | 0 | | met |
| reset_y1_peak, first integrator after that release (mV) (x) | <= 300 | | 90.6 | | met |
| overload_recovery, periods from +120% back to +0.3 V (x) | <= 20 | 6 | | | met |
| overload_recovery_negative, periods from -120% back to -0.3 V (x) | <= 20 | | 6 | | met |
| overload_detect_run, equal fine bits that restart the loop | 10 | 10 | 10 | 10 | met |
| overload_detect_restarts, restarts in a run of 14 and one of 9 | 1 | 1 | 1 | 1 | met |
| step_gain_*, gain of the trim step bench | 0.9 to 1.1 | 0.987 | 0.987 | 0.987 | met |

The drawn core itself (`signoff/sar_core.toml`) passed the kit's DRC with no error and matched its
schematic in LVS, and its planted fault was caught. The SAR on the extracted core took 16.7 ns at
tt and 14.4 ns at fast, and its top-plate attenuation was 6.1%, 5.6% and 6.7% at tt, slow and fast
(`doc/sar_layout.rst`). In `overload` the first integrator reached 507 mV at tt and 352 mV at slow
before the detector restarted the loop (`doc/overload.rst`).

The `dc` runs of that CI run gave these averaged codes over cycles 24 to 95, where the ideal
code is 8 + vin / 75 mV, at the trim code that each run picked.

| run | code | averaged code | error (LSB) | power (uW) |
|---|---|---|---|---|
| tt, -0.48 V | 2 | 1.6081 | 0.0081 | 395.46 |
| tt, 0 V | 2 | 8.0023 | 0.0023 | 395.33 |
| tt, +0.51 V | 2 | 14.7905 | 0.0095 | 392.89 |
| tt, 0 V, mismatch sample 1 | 2 | 7.9865 | 0.0135 | 399.41 |
| tt, 0 V, mismatch sample 2 | 2 | 7.9955 | 0.0045 | 395.24 |
| tt, 0 V, mismatch sample 3 | 2 | 7.9955 | 0.0045 | 382.51 |
| slow, -0.48 V | 0 | 1.6036 | 0.0036 | 254.32 |
| slow, 0 V | 0 | 7.9932 | 0.0068 | 254.74 |
| slow, +0.51 V | 0 | 14.7950 | 0.0050 | 251.55 |
| fast, -0.48 V | 6 | 1.6171 | 0.0171 | 607.19 |
| fast, 0 V | 6 | 8.0000 | 0.0000 | 607.38 |
| fast, +0.51 V | 6 | 14.7883 | 0.0117 | 604.50 |

## Running it

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem,
Yosys with `read_slang`, Magic, netgen, KLayout, Tcl 8.6, make, and `signoff`, the project's sign-off command. `signoff` is
a tool the project needs but does not contain. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means every failure is on the pending list.

One DC conversion of the whole converter on transistors, about 45 to 55 minutes of one core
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
