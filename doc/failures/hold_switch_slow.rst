First integrator's hold switch at slow
======================================

The hold switches of the first integrator (4 um NMOS and 8 um PMOS at 0.13 um) were sized for
about 20 mV at 15 uA, which needs about 1.3 kohm, but that was checked only at typical. At slow
(1.08 V, -20 C) both devices get 0.48 V of drive at the 0.6 V summing node, the NMOS hardly
conducts, and the gate measured 6.1 kohm in the circuit (schematic, a deck of ``int1_rc`` with
OTA1, the bias cell and 18 units a side, ``doc/first_integrator.rst``). With a full-scale input against the
reset level 8 (18.75 uA) the held output was 150 mV differential, and from 155 mV a side the
output took 235 ns to come within 5 mV of its held value, more than a clock period. A whole
converter at slow (the review's ``reset_late`` run, schematic) started with the first integrator
at 136 mV differential while held. No row
failed, because ``reset_y1_peak`` allows 300 mV.

The cause was a switch sized at the wrong corner. The PMOS, which carries the switch at slow,
is now 60 um and the NMOS 12 um, which gives 0.8 kohm, 25.5 mV and 99 ns at slow. The restart
time is now set by OTA1's slew, so a wider gate would not help (see ``doc/first_integrator.rst``,
hold switches).
