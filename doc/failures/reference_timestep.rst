Solver stalls on the reference nodes
====================================

Whole-converter pilots (``dc`` at tt, vin = -0.48 V and +0.51 V) and the ``sar`` bench at tt
stopped with "timestep too small" on ``vrefp``, each time a few nanoseconds after a rising edge,
while the SAR's bottom-plate drivers were switching. The bench models each reference as 5 ohm into
100 nF. With an ideal capacitor, and with 20 mohm of ESR, the runs stopped between 0.1 and 1.5 us.
In the ``sar`` bench a larger Newton iteration limit (``itl4=100``) left the stall at the same
time, and a larger gmin brought it earlier. In the ``dc`` pilot at -0.48 V, 20 pF of on-chip
decoupling on each reference brought it from 1.27 us to 0.11 us. With 200 mohm of ESR, which is in the range of
a real 100 nF decoupling capacitor with its mounting, the ``sar`` bench ran through at every corner
with the same figures as before (t_update 20.8 to 21.0 ns, no code errors). The whole converter
still stopped at 3.8 us at vin = 0 V with the ESR alone. With 1 nH of ESL added in series, as a
mounted capacitor has, the same run went through 4.2 us. The ``dc`` bench uses both, the ``sar``
bench the ESR.

The same pilots showed a bottom plate of the MSB array kicked to 1.05 V, 0.15 V above vrefp. The
bottom-plate PMOS had their well on vrefp, so that junction would be forward-biased. Their bulk is
now on vdd, and they are 1.5 times wider to make up for the body effect.

The ESL did not cure it. In the first full sign-off run (all twelve ``dc`` runs), tt at 0 V stopped
at 1.09 us and slow at -0.48 V at 5.2 us, both on ``vrefp``, and slow at +0.51 V found no
operating point at all (gmin and source stepping failed, then the transient start stalled). A
rerun of the tt deck with ``itl4=100`` was stopped before it finished, so it says nothing.
The cause is still open. Each cap_cmim carries a 55 mohm series resistor in the kit's model, which
makes the SAR's capacitor array very stiff, and that is the next suspect. These runs stand in
``signoff/pending``.
