Reset released late in a high phase
===================================

With the first top netlist, rst_n released the conversion control and the unit flip-flops at
once, and the hold of both integrators opened on the first falling edge after that. If rst_n
rose in the last nanoseconds of a high phase, the SAR had no time to convert before that edge,
the units loaded the reset level, and the integrators started integrating its residue.

The ``reset_late`` bench (slow, +0.51 V, rst_n rising 1 ns before the clock starts to fall)
shows it. With that top netlist the first integrator's differential output reached 348.3 mV
after the release, against 300 mV for twice OTA1's stated swing (schematic, the bench's deck with
the earlier ``spice/bathy_zoom.spice``, run once by hand).

The converter now leaves reset on the rising edge after rst_n returns (a unit flip-flop clocked
by the inverted clock), and a second flip-flop opens the hold one period after the first
converted level is loaded. The same bench then reads 97.7 mV and no output more than 2.5 LSB
from the input (``.ci/run`` of commit 2f94396).
