CMFB balance set by two mismatched mirrors
==========================================

The CMFB balances when its pair carries the current that the first-stage loads need, which is set
by the main tail. In the first cut the tails and output sinks had 8 um fingers against a 4 um
diode, so the main tail ran at 9.9 times ibias instead of 8, and the CMFB tail sat at a lower
drain voltage than the main tail. The pair then had to run 7 uA off balance, and
``int1_startup`` at tt gave ``cm_err_mv`` = 75 on the schematic.

The mirrors now use 4 um fingers and 4 um length, the CMFB pair runs at the input pair's current
density, and RT copies the CMFB degeneration drop into the main tail, so both tails see the same
drain voltage. ``cm_err_mv`` is now 7.8 at tt and 14.3 at fast.
