Wiring of the first drawn SAR core
==================================

The first drawn SAR core passed DRC and LVS at the first run, but its extracted netlist made the
coarse SAR twice as slow and tripled its top-plate attenuation. Every figure here is from the
``sar`` bench on the extracted core (``signoff sim signoff/bathy_zoom.toml sar``), against the
schematic's 14.3 ns at tt, 20.0 ns at slow and 3.3% attenuation at tt.

Top plates
----------

The first array ran each column's TopMetal1 strap in the gap beside its units, over a vss Metal5
strip that shielded it from the bottom-plate tracks, and the two sides' straps passed each other's
units 1.64 um apart. The array alone put 75 fF of wiring on each top plate (32.6 fF to the vss
strips and 15.8 fF from topp to topn), and the comparator cell another 15 fF. The ``sar`` bench
gave 10.2% attenuation at tt and 11.1% at slow, which is 0.78 LSB at the end codes. The straps
now run over their own units, where they add nothing, the vss strips are gone and the column
pitch went from 10.6 to 13.8 um, so that the two sides' plates are 8.2 um apart. That left about
31 fF of wiring per top plate in the array and 1.2 fF from topp to topn (``doc/sar_layout_array.rst``).

Ready delay
-----------

The same core gave 26.2 ns at tt and 37.5 ns at slow. The ready delay's slow node ``rdyd1`` is
discharged by the 0.3 um by 16 um NMOS, so its delay grows in proportion to its capacitance, and
the comparator cell had routed it on full-width tracks with 8.8 fF of wiring, against a few fF of
device capacitance on the schematic. The delay runs four times a conversion. With the ready chain
redrawn as a row of local inverters, rdyd1 has 1.4 fF and the SAR took 18.25 ns at tt. The
whole-converter benches bound the simulator's step only up to 22 ns after the rising edge, where
the schematic's slowest conversion ended at 20 ns, so the comparator rows were redrawn with local
wiring as well (``doc/sar_layout_comp.rst``).
