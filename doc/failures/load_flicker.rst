PMOS load flicker
=================

The first cut used first-stage loads of 30 um by 3 um, at a third of the input pair's gm. Their
flicker noise alone was 5.1 uVrms each at the input, and ``int1_noise`` at tt gave ``vn_uv`` = 10.5
on the schematic, with OTA1's flicker above its 6 uVrms share.

The loads are now 24 um by 6 um, at a fifth of the pair's gm and with 1.6 times the area. This
lowered the total to 9.0 uVrms at tt. The larger load gates slowed the CMFB node, which is why the
CMFB pair is degenerated.
