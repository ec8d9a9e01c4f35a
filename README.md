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
| rst_n | input | asynchronous reset, low active: DAC level 8, both integrators held |
| trim1[2:0], trim2[2:0] | input | static trim codes of C1 and C2, nominal code 3 |
| k[3:0] | output | coarse code, changes at the falling edge |
| bs | output | fine bit, changes at the falling edge together with k |

The output sample is y = k - 1 + 3 bs, read as a pair (k, bs) before the next rising edge. Both
integrators are held until the first falling edge after reset, which loads the first converted
DAC level.

## Status

This is the first whole-converter cut: every block is a transistor schematic, the conversion
control is synthesised to the kit's standard cells and simulated as their transistors, and the
whole converter is simulated at the typical corner. Nothing is drawn yet. What is not met or not
built is listed in `signoff/pending`, which CI prints.

RESULTS_TABLE

## Running it

The machine needs the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice, xschem,
Yosys with `read_slang`, Tcl 8.6, make, and `signoff`, the project's sign-off command. `signoff` is
a tool the project needs but does not contain. Only a run whose last line reads SIGNOFF PASS is
signed off; SIGNOFF OPEN means every failure is on the pending list.

One DC conversion of the whole converter on transistors (about CONVERT_MINUTES minutes of CPU):

    make dc VIN=0.25 CORNER=tt

It prints the triangular average of the output over cycles 24 to 95, its error against the input
in coarse LSB, and the power from the supply and both references. An input outside +-0.6 V or a
corner other than tt, slow and fast is refused with a message.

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
