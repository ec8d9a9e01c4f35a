Unit driver too large for the whole-converter run
=================================================

The first ``dac_drv`` was a static master-slave flip-flop with transmission-gate latches and its
own clock and reset inverters, 28 transistors. The converter holds 20 of them (18 DAC units, the
direct path and the start-up flag), so they and the logic made up 1,214 of the 1,450 MOS in the
whole-converter pilot, which took about 40 s of CPU a clock cycle at tt. With the PSP model at
about 6.6 us per device and Newton iteration, 96 cycles could not fit the run-time budget.

The cell is now a true single-phase clock flip-flop on the falling edge with three reset PMOS and
two output inverters, 16 transistors, so the 20 instances lose 240 MOS. ``dac_levels`` at tt on
the schematic gives 0.28 ns clock to output and 56 ps between ``q`` and ``qb`` (0.26 ns and 17 ps
before), and its own run time fell from 33 s to 25 s at tt.
