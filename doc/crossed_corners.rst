Crossed corners
===============

The locked corners move transistors, passives, supply and temperature together: slow is ss with
wcs passives at 1.08 V and -20 C, fast is ff with bcs passives at 1.32 V and 85 C. The
specification's ranges also allow the combinations in between, and some of them are harder for a
block than either locked corner. ``make crossed`` runs the shortest bench of each block at four
such corners from ``scripts/crossed.toml``, which defines its own corners, benches and rows and
does not include the locked file. It lives outside ``signoff/`` so that CI does not run it.

==============  =======  ======  ======  =========  =================================
corner          process  vdd     temp    res, cap   why
==============  =======  ======  ======  =========  =================================
ss_cold_bcs     ss       1.08 V  -20 C   bcs        slow cold MOS, fast passives
ff_hot_wcs      ff       1.08 V  85 C    wcs        fast hot MOS at low supply, slow
                                                    passives
ss_hot_bcs      ss       1.08 V  85 C    bcs        slow MOS hot, fast passives
ff_cold_wcs     ff       1.32 V  -20 C   wcs        fast MOS cold, slow passives
==============  =======  ======  ======  =========  =================================

The rows of ``scripts/crossed.toml`` carry the specification's limits for the same figures. Rows
for figures that have no limit of their own (comparator delay, DAC level error, UGF before trim)
are printed only.

Results
-------

The run below is ``make crossed`` (``signoff sim -j 2 --out build/crossed scripts/crossed.toml``
with the eight benches) at commit 594aea5, on the schematic with the estimated wire loads, after
the unit flip-flop was split into set and clear cells, the first integrator's hold switch was
widened and the ``sar`` bench was cut to six conversions. Every bench ran at every corner.

=============================  ============  ============  ============  ============  =========
figure                         ss_cold_bcs   ff_hot_wcs    ss_hot_bcs    ff_cold_wcs   limit
=============================  ============  ============  ============  ============  =========
int1_loop pm_dm_deg            62.0          64.9          62.0          64.8          55 min
int1_loop pm_cm_deg            58.5          64.0          58.2          63.8          55 min
int1_loop out_cm_mv            605.6         607.8         612.0         604.7
int1_startup cm_err_mv         5.6           7.8           12.0          4.7           20 max
int2_loop pm_dm_deg            95.7          94.8          96.2          93.5          55 min
int2_loop pm_cm_deg            79.9          81.9          105.6         75.8          55 min
int2_loop gain_at_swing_db     22.8          26.6          23.7          29.0          22 min
int2_loop vocm_mv              605.7         614.3         621.4         614.0
bias_startup t_start_us        0.042         0.006         0.034         0.051         5 max
bias_startup ibias1_ua         4.29          5.36          6.04          4.14
sar t_update_ns                19.8          16.5          22.6          9.8           90 max
sar k_errors                   0             0             0             0
sar atten_pct                  3.51          3.19          3.52          3.18
fine_comp delay_ns (1 mV)      1.09          0.48          0.87          0.36
dac_levels err_l0_mv           0.082         0.079         0.093         0.110
dac_levels rth_kohm            14.31         17.78         14.57         17.46
trim ugf_spread_pct (code 3)   +17.5         -22.2         +15.1         -20.2
=============================  ============  ============  ============  ============  =========

Against the earlier run at commit 1970a8b, OTA1's phase margin fell by 0.1 deg at three corners
with the wider hold switch, and the comparator's delay at 1 mV grew from 0.94, 0.38, 0.73 and
0.29 ns with the estimated wire loads added since (``doc/coarse_sar.rst``). Every other figure is
the same to the digit shown. The ``sar`` bench ran through at every crossed corner, including
ff_hot_wcs, where the eight-conversion form of 1970a8b had stopped (below).

Every bias current was inside its window, so ``bias_startup`` printed its figures at all four
corners.

Failures
--------

``sar`` at ff_hot_wcs stopped at 1.02 us with "timestep too small" (ngspice names vrefp, which is
only the first node in its numbering), about 4 ns after the sixth sampling edge, so the row has
no figure there.
It is the same kind of solver stall as the whole-converter run's (``doc/failures/reference_timestep.rst``).
The ``sar`` bench has since been rebuilt (``doc/coarse_sar.rst``) and bounds every step to 100 ps.
Run again at ff_hot_wcs on commit 2f94396 (``signoff sim scripts/crossed.toml sar --corner
ff_hot_wcs``), it ran through: ``t_update_ns`` 16.5, ``k_errors`` 0, top-plate attenuation 3.19%.
The run at 594aea5 above repeated all four crossed corners of ``sar`` with the six-conversion
bench, and none stopped.

The first run of ``make crossed``, on commit 46b8714, found OTA1 failing at both hot corners at
1.08 V: ``int1_startup`` gave 74.3 mV at ff_hot_wcs and 446.3 mV at ss_hot_bcs, and ``int1_loop``
found no crossover at ss_hot_bcs (``trim`` found no UGF there either). The first-stage loads ran
out of gate drive (``doc/failures/ota1_loads_hot.rst``). They were widened to W/L = 8, and the case
is kept in CI as the row ``int1_startup_low_supply`` of ``signoff/bathy_zoom.toml``, which repeats
``int1_startup`` at 1.08 V at every locked corner. In that first run the second integrator, the bias cell,
the SAR and the DAC gave the figures of the run at 1970a8b, and ``fine_comp`` decided right at every corner
with the drive still sized for the old summer (0.42 mV at the comparator instead of 1.07 mV).

Points to watch
---------------

- ``int2_gain_at_swing`` is 22.8 dB at ss_cold_bcs against its 22 dB limit. There the bias cell
  gives 2.15 uA to OTA2 and the fast passives shorten tau2 to 1.74 us, so the leak is 0.0081
  against the 0.009 that the loop tolerates.
- At ff_hot_wcs the first integrator's UGF is 22.2% low at code 3, beyond the locked corners'
  -21.1%. Code 0 moves the UGF by about +22.5%, so the trim still reaches it, with little left.
- OTA2's output common mode is 21 mV above vcm at ss_hot_bcs, where its CMFB loop gain at 1 kHz
  falls to 27 dB.
