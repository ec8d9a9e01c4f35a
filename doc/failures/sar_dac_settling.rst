SAR DAC not settled before the next comparison
==============================================

With ``rdy`` delayed by about 1 ns on both edges and bottom-plate drivers of 4 um (PMOS) on the MSB,
the ``sar`` bench at tt converted vin = -0.3375 V to 4 instead of 3. The second comparison (code 4)
came 0.9 ns after the MSB and bit 2 started to switch, while the bottom plates were still 80 mV
and 190 mV from their final levels, and the top plates had overshot because bit 2 switched a gate
delay before bit 3. The comparator saw +34 mV where the settled value is -42 mV. A one-conversion
run at slow showed the same fault after the drivers were doubled.

The drivers are now twice as wide and their PMOS sit in a well at vrefp, and the ``rdy`` delay is
skewed: its weak falling edge (0.3 um by 3 um devices) gives the DAC about 3 ns at tt and 4 ns at
slow before ``cclk`` rises again, while the rising edge stays short for the bit registers' setup
time. All eight conversions of the bench are then right at tt and slow.

The same fault came back when the ready delay was cut to one slow stage, so that ``cclk`` would get
sharp edges. With a 0.3 um by 4 um NMOS in that stage, pilots of the ``dc`` deck (schematic) at
slow and +0.51 V, 15 mV below the code-15 threshold, returned k = 15 where the first cut returned
14, and 8 um did the same. From 12 um on it returned 14, and the cell now uses 16 um.
