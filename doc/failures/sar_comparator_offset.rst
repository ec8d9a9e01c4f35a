SAR comparator offset over its budget
=====================================

The first cut of the SAR's StrongARM had a 3 um by 0.4 um input pair and 1 um by 0.13 um latch
devices. Its offset was only estimated by hand (6 to 7 mV sigma). The ``sar_offset`` bench at slow,
20 mismatch samples, gave 6.54 mV sigma and a mean of +1.7 mV (schematic, with the estimated wire
loads, ``signoff sim signoff/bathy_zoom.toml sar_offset --corner slow --samples 20``). That is over
the 5 mV of the plan, and 3 sigma alone takes 0.26 LSB of the 0.7 LSB that the zoom window leaves.

The input pair sets most of it. Four samples rerun with latch devices of 16 times the area (same
seeds, scratch copies of the deck) moved the offset by 0 and 2 mV where the first cut gave 5.3
and -1.7 mV. The pair is now 6 um by 0.8 um and the latch devices 2 um by 0.26 um, four times the
area of each. On the same four seeds the offsets went from 5.3, -1.7, -6.6 and -3.6 mV to 2.3, -1.7,
-3.7 and -1.6 mV. The same bench with 20 samples then gave 3.52 mV sigma and a mean of +0.37 mV,
which meets row ``sar_offset_sigma``.

A larger pair loads the top plates. The ``sar`` bench at slow read 2.39% of top-plate attenuation
with the first-cut comparator (scratch copy) and 3.11% with the new one, which moves the outer
thresholds by 0.05 LSB more. The offset terms fell by 0.14 LSB, but the coarse-error budget
still sums to 0.77 LSB against 0.70 (``doc/coarse_sar.rst``). A still larger pair would add more
attenuation than it removes offset, so what is left has to come from outside the comparator.
