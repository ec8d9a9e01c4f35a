CMFB pair starved of its tail
=============================

To slow the CM loop we first made the CMFB pair narrow and long (2 um by 4 um). At its 0.6 V gate it
could not pass its share of the tail current, the tail transistor fell into triode, and the loop
settled with the sense node at 0.85 V. ``int1_startup`` at tt gave ``cm_err_mv`` = 252 on the
schematic.

The pair is now wide (200 um by 1 um) and in weak inversion, and its gm is lowered by source
degeneration instead.
