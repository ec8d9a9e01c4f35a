Comparator hysteresis from its SR latch
=======================================

The first ``fine_comp`` drove a NAND SR latch straight from the StrongARM outputs. The NAND input
that a latch output sees has a different capacitance depending on the state the SR latch holds, so
the StrongARM favoured its previous decision. In a scratch run at tt on the schematic with 1 mV of
alternating sign, it gave the same decision at every edge.

Two small inverters now buffer the StrongARM outputs into a NOR SR latch, so both latch outputs see
one inverter's gate whatever the state. ``fine_comp.sp`` then decided right at every edge at tt,
slow and fast.
