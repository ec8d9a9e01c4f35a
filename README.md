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
             |        dac_drv x18 (falling edge) <-- D[17:0] <-- conv_ctrl <-- sar_core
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

## Status

Every block is a transistor schematic, the conversion control is synthesised to the kit's standard
cells and simulated as their transistors, and the whole converter runs on transistors at tt, slow
and fast. Nothing is drawn yet. The whole-converter `dc` runs at tt reach their 96 cycles and meet
`dc_typical`, `dc_mismatch` and `power_typical`. The run at fast and +0.51 V still stops on a solver
stall, so `dc_corners` has no figure there. What is not met or not built is listed in
`signoff/pending`, which CI prints.

### Results

Every figure below is from the schematic netlists on transistors, from `.ci/run` in a fresh clone
at commit 61a1a4b (`signoff run -j 16 signoff/bathy_zoom.toml`), whose netlists and benches
simulate exactly as those of the present commit. Noise is an estimate from `.noise`.
Rows of the model, the logic and the flow are not built yet.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| int1_pm_dm, phase margin (deg) | >= 55 | 63.7 | 66.0 | 61.5 | met |
| int1_pm_cm, CMFB phase margin (deg) | >= 55 | 61.1 | 63.3 | 58.5 | met |
| int1_startup, CM error after start-up (mV) | <= 20 | 7.8 | 6.5 | 14.3 | met |
| int1_noise, input noise 20 Hz to 20 kHz (uVrms) | <= 12 | 9.0 | 8.7 | 9.6 | met |
| ugf_trimmed, UGF error at the nominal code (%) | <= 8 | 4.8 | 21.1 | 16.2 | pending: no trim procedure yet |
| ugf_untrimmed, UGF spread at the nominal code (%) | reported | -4.8 | -21.1 | +16.2 | stretch |
| int2_pm_dm, phase margin (deg) | >= 55 | 94.5 | 93.5 | 96.0 | met |
| int2_pm_cm, CMFB phase margin (deg) | >= 55 | 71.6 | 71.6 | 72.8 | met |
| bias_startup, start-up time (us) | <= 5 | 0 | 0 | 0 | met (within 10% before the ramp ends) |
| sar_time, conversion and D settled (ns) | <= 90 | | 21.3 | | met on the schematic; the row asks for the drawn core |
| dc_typical, error of the averaged code (LSB) | <= 0.25 | 0.0117 | | | met (worst of three inputs, below) |
| dc_corners, the same at every corner (LSB) | <= 0.25 | 0.0117 | 0.0059 | 0.0104, stopped at +0.51 V | pending: ngspice stalls (below) |
| dc_mismatch, three mismatch samples (LSB) | <= 0.25 | 0.0068 | | | met |
| power_typical, supply and references (uW) | <= 600 | 388 | | | met |

The `sar` bench has since been rebuilt so that it times the SAR's own decisions and prints nothing
for a SAR that stalls, and the comparator's pair was enlarged for offset (`doc/coarse_sar.rst`).
Its `signoff sim` runs on the schematic give `sar_time` 18.5 ns at slow and no code error at tt, slow
and fast (row `sar_k_errors`), and row `sar_offset_sigma` reads 3.52 mV at slow over 20 samples.
The `.ci/run` above printed OTA1 at 322 uW (tt), 201 uW (slow) and 503 uW (fast), OTA2 at 23, 19
and 26 uW, the bias cell at 16, 10 and 25 uW, and OTA2's output common mode at 605, 603 and 609 mV.
The noise splits into OTA1 flicker (6.6, 6.3, 7.2 uVrms) and the resistors with OTA1's thermal
noise (6.1, 5.9, 6.3 uVrms).

The `dc` runs gave these averaged codes over cycles 24 to 95, where the ideal code is
8 + vin / 75 mV:

| run | code | error (LSB) | power (uW) | supply, references (uW) |
|---|---|---|---|---|
| tt, -0.48 V | 1.6104 | 0.0104 | 388.05 | 372.45, 15.60 |
| tt, 0 V | 8.0015 | 0.0015 | 386.29 | 372.20, 14.09 |
| tt, +0.51 V | 14.7883 | 0.0117 | 386.51 | 372.40, 14.11 |
| tt, 0 V, mismatch sample 1 | 7.9932 | 0.0068 | 375.71 | 361.67, 14.04 |
| tt, 0 V, mismatch sample 2 | 8.0000 | 0.0000 | 386.56 | 371.02, 15.53 |
| tt, 0 V, mismatch sample 3 | 8.0000 | 0.0000 | 384.53 | 368.89, 15.64 |
| slow, -0.48 V | 1.6059 | 0.0059 | 248.71 | 233.86, 14.85 |
| slow, 0 V | 7.9977 | 0.0023 | 246.48 | 233.41, 13.07 |
| slow, +0.51 V | 14.7995 | 0.0005 | 246.77 | 233.68, 13.10 |
| fast, -0.48 V | 1.6104 | 0.0104 | 597.44 | 581.05, 16.39 |
| fast, 0 V | 8.0000 | 0.0000 | 595.66 | 580.68, 14.98 |

The run at fast and +0.51 V stopped with "timestep too small" at 10.26 us (52.5 periods), 7 ns
after a rising edge, at exactly the same time in two CI runs. The whole `.ci/run` took 97 minutes
on 8 cores. The stall, a Newton failure on a fast event from which ngspice cannot recover, the
step bound and KLU that the bench now uses, and what else has been tried, are in
`doc/failures/reference_timestep.rst`, and the simulation time in `doc/simulation_time.rst`.

## Running it

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem,
Yosys with `read_slang`, Tcl 8.6, make, and `signoff`, the project's sign-off command. `signoff` is
a tool the project needs but does not contain. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means every failure is on the pending list.

One DC conversion of the whole converter on transistors (about 70 minutes of CPU, see
`doc/simulation_time.rst`; the run can stop on the solver stall described above):

    make dc VIN=0.25 CORNER=tt

It prints the triangular average of the output over cycles 24 to 95, its error against the input
in coarse LSB, and the power from the supply and both references. An input outside +-0.6 V or a
corner other than tt, slow and fast is refused with a message.

The block benches at the crossed corners (slow cold transistors with fast passives and the
reverse, outside CI, about 15 minutes on two cores; results in `doc/crossed_corners.rst`):

    make crossed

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
| `model/` | the loop design script |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the Tcl measurements, their cases, and the planted faults |
| `doc/` | design notes, the review table and the failure notes |
