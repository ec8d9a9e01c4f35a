OTA2 cascodes squeezed at fast
==============================

The cascode gate ``vcas`` of OTA2 is a diode above the tail, so the voltage across the input pair
is the difference of two gate voltages. In scratch scans of the open-loop copy of ``int2_loop``
(schematic, ideal 2.5 uA bias), a wider input pair (16 by 2 um) in weak inversion gave 33 to 38 dB
of peak gain at tt and slow, but at fast its smaller Vgs raised the tail and left the cascodes
15 to 90 mV across them, in triode, with 24 to 26 dB. A wider bias diode (1 to 1.5 um by 10 um)
freed the cascodes at fast and then starved the pair at slow (33 to 63 mV across it, 19 to 31 dB).
The difference of the two gate voltages moves too much over temperature for a wide pair.

We kept the first cut's 4 by 4 um pair, with a 0.5 by 10 um diode. The pair then keeps 0.13 to
0.26 V and the cascodes 0.14 to 0.33 V over tt, slow and fast, and the gain at 40 mV per side is
23.2 to 26.9 dB with the real bias cell.
