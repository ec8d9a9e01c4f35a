SAR bits lost to a setup race
=============================

In the first cut of ``sar_core``, ``rdy`` was ``outp | outn`` through a NOR and one inverter. The
next-state logic of the bit registers in ``conv_ctrl`` (a mux or AND-OR behind ``outp``) is about
as long, so at tt the D input of the bit on trial reached its flip-flop only some 50 ps before
``rdy`` clocked it. The flip-flop kept the comparator's reset level, and every bit after the MSB
came out 0 (vin = +0.55 V gave k = 8). This was seen in a scratch run of the ``sar`` bench at tt,
and the gate-level netlist passed the same sequence in Icarus, so the logic itself was right.

``rdy`` now goes through two long-channel inverters (0.3 um and 0.6 um by 1 um) before its driver.
That puts about 1 ns at tt between ``outp`` and ``rdy``, which also gives the capacitor DAC time to
settle before ``cclk`` rises again.
