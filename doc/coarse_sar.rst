Coarse SAR
==========

The coarse SAR finds k = floor((vin + 0.6 V) / 75 mV), clipped to 0 to 15, once per clock period.
It samples the input on the top plates of a binary capacitor DAC while the clock is low, and from
the rising edge it runs four self-timed comparisons. ``conv_ctrl`` keeps the code in result latches
until the next conversion decides each bit again, turns it and the fine bit bs into the unit data
d, with L = k + 3 bs ones from bit 0, and shows it on k from the falling edge, when the unit
flip-flops outside load d. ``spice/coarse.spice`` joins the three parts:

=============  ====================================================================================
cell           ports, in netlist order
=============  ====================================================================================
``sar_rc``     inp inn outp outn vss
``sar_core``   inp inn vrefp vrefn vcm clk cclk b[3] b[2] b[1] b[0] outp outn rdy vdd vss
``conv_ctrl``  clk rst_n bs outp outn rdy cclk b[3] b[2] b[1] b[0] k[3] ... k[0] d[17] ... d[0] vdd vss
``coarse``     inp inn vrefp vrefn vcm clk rst_n bs k[3] ... k[0] d[17] ... d[0] vdd vss
=============  ====================================================================================

Operation
---------

The DAC has 8, 4, 2, 1 and 1 units per side. While clk is low the sampler tracks and the cleared
trial pointer puts 1000 on b, so the top plates sample vin with the MSB already on trial. A set bit
moves the bottom plates of its units from vrefp to vrefn on the p side and the other way on the n
side, which lowers (topp - topn) by 75 mV per unit. The comparison with code c is therefore against
the threshold -0.6 V + 75 mV c, and the first one needs no DAC step at all. The last unit of each
side stays on a reference (vrefp on the p side, vrefn on the n side). ``vcm`` is not used,
because every node that it could set would draw switched charge from its 100 kohm divider.

=========================  =======================================================================
step                       what happens
=========================  =======================================================================
clk low                    sampler on, b = 1000, cclk low, comparator in reset, result and d held
clk rises                  sampler opens, k closes, cclk rises, the comparator tests code 8
decision                   ``outp`` sets or ``outn`` clears the result latch of the bit on trial
``rdy`` rises (1 to 3)     cclk falls, the pointer moves on, b shows the result and the next trial
``rdy`` falls              comparator has reset, the next bit's result latch opens, cclk rises
                           for the next code
``rdy`` rises (4)          the pointer reaches done and cclk stays low
bs valid                   d settles to the decoded L = result + 3 bs
clk falls                  unit flip-flops load d, k opens to the result, the pointer clears and b
                           returns to 1000, while the result and d stay
=========================  =======================================================================

``rdy`` is ``outp | outn`` through one skewed inverter and four plain ones. Its rising edge follows
the decision within a few gate delays. Its falling edge is delayed by the long NMOS of the first
inverter (0.3 um by 16 um), which discharges slowly after the comparator has reset, and this is the
time the DAC gets to settle before the next comparison. The four plain inverters after it give the
``cclk`` gate and the step flags sharp edges. The first cut had two long-channel inverters with four
slow ramps a decision, and a slow fall of ``rdy`` into the ``cclk`` gate started each comparison
inside one long simulator step, which is where the whole-converter runs stalled
(``doc/failures/reference_timestep.rst``). Those four ramps also set about a fifth of the time points
of a period (``doc/simulation_time.rst``). With two plain inverters the runs still stalled.

The settling delay was sized on pilots of the ``dc`` deck (schematic) at slow and +0.51 V, where the input lies 15 mV
below the code-15 threshold. With the long NMOS at 4 um and 8 um the SAR returned k = 15, because
the DAC had not settled, and from 12 um on it returned 14, as the first cut's delay did. The cell
uses 16 um for margin. Those pilots ran with the first conversion control and two plain inverters
after the slow stage, and the two inverters added since only lengthen the delay.

``conv_ctrl`` has these ports and registers:

=============  ========  ==========================================================================
name           kind      function
=============  ========  ==========================================================================
clk            input     high: convert, low: track and clear the trial pointer
rst_n          input     low (asynchronous): result = 1000, k = 8, b = 1000, cclk low,
                         d = 0x000ff whatever bs is
bs             input     fine bit, valid within 20 ns of the rising edge at slow
outp, outn     input     comparator outputs, ``outp`` high when topp > topn, both low in reset
rdy            input     comparator ready, moves the trial pointer on at its rising edge
cclk           output    clk & rst_n & ~rdy until the pointer is done
step[7:1]      latch     trial pointer, seven set-reset flags cleared while clk is low, odd steps
                         set while rdy is high and even steps while it is low, each only after
                         the one before it (step 1, 3, 5 and 7 move the trial to bit 2, 1, 0 and
                         done)
result[3:0]    latch     set by ``outp`` and cleared by ``outn`` while the bit's window is open,
                         never cleared by clk
b[3:0]         output    SAR code: decided result bits, 1 on the bit on trial, 0 below
k[3:0]         latch     follows the result while clk is low, so it changes only at the falling
                         edge, and holds while clk is high
d[17:0]        output    d[i] = (i < result) | ((i < result + 3) & bs)
=============  ========  ==========================================================================

d comes from the result, which changes only when a comparison decides, so d holds from the end
of one conversion to the first decision of the next, the whole low phase. The unit flip-flops and
k therefore load a steady value at the falling edge, with the whole low phase as hold margin. The
result latches are set-reset latches on the comparator's two outputs rather than flip-flops
clocked by ``rdy``. The window of bit 3 is open from the clear to step 1. The window of each lower
bit opens at the step set by the falling edge of ``rdy``, when both comparator outputs are low, and
closes at the next step, so the outputs of one decision, which are still high while ``rdy`` rises,
never reach the next bit. The k latches work the same way from the two result rails.

The trial pointer is built the same way. A ready pulse sets one flag on each edge, and a flag can
only be set after the one before it, so a pulse moves the pointer on by exactly one bit and no
node inside ``conv_ctrl`` toggles on every edge of ``rdy``. Every flag is set and cleared once a
conversion, which keeps the decode of b and of the windows free of glitches.

Synthesis
---------

``scripts/synth.tcl`` reads the RTL with ``read_slang`` and maps it to the typical sg13g2 Liberty.
yosys-slang numbers the module ports by name, so the script wraps the module in one that lists them
in the order of the RTL header. ``scripts/verilog_to_spice.tcl`` writes the result as a subcircuit
of kit cells. Almost every gate is a kit cell instantiated in the RTL: the latches, so that
synthesis leaves their loops alone, and the unit decoder, because ABC mapped the same equations to
162 transistors against 150 for the gates as placed. Synthesis itself only adds the clear
(``sg13g2_nand2_1`` and ``sg13g2_inv_1``) and the cclk gate (``sg13g2_nor3_1``).

The unit decoder splits L = result + 3 bs as 4 (result[3:2] + bs) + (result[1:0] - bs). With the
row signals row[m] = (result[3:2] + bs > m), the column signals low[n] = (result[1:0] - bs > n)
and borrow = (result[1:0] - bs < 0), every unit bit is a single gate::

    d[4m + n] = row[m] | (row[m - 1] & low[n])      n = 0, 1, 2
    d[4m + 3] = row[m + 1] | (row[m] & ~borrow)

The rows and columns are made inverted from both rails of the result latches, so that each d is
an ``sg13g2_o21ai_1``, or a two-input gate at the ends. For example, result = 0110 with bs = 1
gives L = 9, row[3:0] = 0011, low[2:0] = 001 and no borrow, so d[8] = row[2] | (row[1] & low[0])
= 1 and d[9] = row[2] | (row[1] & low[1]) = 0.

The logic has 68 cells and 368 transistors, counted from ``build/logic/conv_ctrl.spice`` of ``make
logic`` and the transistors of each cell in the kit's SPICE library:

=======================  =====  ===========
part                     cells  transistors
=======================  =====  ===========
step flags               14     68
result windows           3      12
result latches           8      56
b                        4      22
k latches                8      48
clear and cclk           3      12
unit decoder             28     150
total                    68     368
=======================  =====  ===========

The b gates are the ``_2`` cells, which have the same transistor count, because b drives the DAC's
bottom-plate switches. The conversion control before this one had 80 cells and 492 transistors,
with a Johnson trial pointer of three ``sg13g2_dfrbpq_1`` (96 transistors) clocked by ``rdy`` and
about 200 transistors of unit decoder. The first cut, with a one-hot step register, a code
register and a k register in 12 flip-flops, had 67 cells and 682 transistors.

Sizes
-----

=====================  ====================  ==========================================================
device                 size                  reason
=====================  ====================  ==========================================================
``sar_rc`` R           rppd 1 x 15.5 um      4 kohm at tt, small against the 18 kohm input resistors
``sar_rc`` C           cmim 45 x 45 um       3 pF, over three times the DAC, so the sampler's charge
                                             hardly moves the input
DAC unit               cmim 6 x 6 um         55 fF, 0.88 pF a side, so that the 20 fF on each top
                                             plate stays under 3%
sampler                N 2/0.13, P 4/0.13    14 kohm at 0.6 V at slow, where neither device has
                                             0.5 V of drive; 2.5 kohm at tt
comparator input pair  3/0.4 um              5 mV of offset sigma from the kit's 3.9 mV um
bottom-plate drivers   P 12, 6, 3, 1.5 um    about 500 ohm on the MSB; PMOS bulk on vdd, 1.5 times
                                             wider for the body effect
ready delay            N 0.3/16 um           DAC settling before each comparison; 12 um was the
                                             shortest that decided +0.51 V right at slow
=====================  ====================  ==========================================================

Error budget
------------

The sar_rc time constant, with the sampler's on-resistance and the DAC as its load, is about
18 ns at tt and 33 ns at slow (Elmore estimate from the kit's values: 4.1 and 4.5 kohm, 3.0 and
3.3 pF, 0.9 pF of DAC, 2.5 and 14 kohm of switch).

The top-plate attenuation was read from the comparator inputs in a one-conversion run of the
``sar`` deck at vin = -0.3375 V (schematic). The thresholds came out 1.6% to 2.1% closer to zero
than ideal at tt, and 1.5% at slow, so the outer thresholds move by at most 0.15 LSB.

The comparator offset has not been simulated. The input pair alone gives 3.6 mV per device and
5.0 mV for the pair. The latch pairs (1 um by 0.13 um, 15 mV and 9 mV for the NMOS and PMOS pairs)
add roughly a third of their offset at the input, so we estimate 6 to 7 mV of sigma, above the
5 mV of the plan. Larger latch devices would bring it down, at some cost in speed.

Results
-------

Figures from the ``sar`` bench on the schematic (``signoff sim signoff/bathy_zoom.toml sar --corner
tt``, then ``slow`` and ``fast``, runs in ``build/signoff/bathy_zoom.sim.sar/spec/sar``).
The bench converts eight inputs from 50 ohm sources, including steps between -0.55 V and +0.55 V
and inputs 2 mV either side of the MSB threshold, with bs changing 20 ns after each rising edge.
Each d drives a ``dac_drv`` (the 16-transistor single-phase flip-flop), and ``sar_core`` has its
bottom-plate PMOS bulks on vdd. ``t_update_ns`` runs from the rising edge at the clock buffer to
the last d bit within 10% of its final level, so it includes bs. ``t_bits_ns`` is the same for the
SAR code alone. ``k_errors`` counts codes that differ from the ideal one for inputs at least 10 mV
from a threshold.

======  =============  ===========  ========  =======  ===============
corner  t_update (ns)  t_bits (ns)  k_errors  CPU (s)  accepted points
======  =============  ===========  ========  =======  ===============
tt      21.0           15.4         0         349      6,273
slow    21.3           20.3         0         346
fast    20.9           13.7         0         358      6,291
======  =============  ===========  ========  =======  ===============

These runs had the first ready delay and the 16-transistor ``dac_drv``. With the final cells
(ready delay with one 16 um stage and four plain inverters, 20-transistor ``dac_drv``) the bench
at slow gave ``t_update_ns`` = 21.3, ``t_bits_ns`` = 17.4 and no code error, in the ``.ci/run`` at
commit 02da9c6 (schematic). The same bench with the previous ``conv_ctrl`` (492 transistors) gave
these figures:

======  =============  ===========  ========  =======  ===============
corner  t_update (ns)  t_bits (ns)  k_errors  CPU (s)  accepted points
======  =============  ===========  ========  =======  ===============
tt      20.8           15.1         0         463      6,932
slow    21.0           19.8         0         479      6,719
fast    20.7           13.5         0         489      6,894
======  =============  ===========  ========  =======  ===============

The first three columns and the CPU time come from ``signoff sim``, except for the previous
``conv_ctrl`` at slow and fast, where they come from a copy of the deck that ``signoff sim`` wrote,
with the previous netlist in place of the new one. ``signoff sim`` does not report time points, so
the accepted time points come from copies of the deck with ``rusage all`` after the transient,
which gave the same codes and times. The copy at tt took 354 s with the new ``conv_ctrl`` and 465 s
with the previous one, and 31,525 against 36,836 Newton iterations. No such copy was run for the
new ``conv_ctrl`` at slow. The CPU time is the user time of one single-threaded ngspice run
(``/usr/bin/time``). The machine was shared with about ten other ngspice runs, so the times vary
by several percent, and they are longer than in earlier runs: the previous ``conv_ctrl`` took 312 s
at tt in an earlier run of the same deck. Before the change of bottom-plate drivers, the deck at tt
took 298 s with the 492-transistor ``conv_ctrl`` and 337 s with the first one (682 transistors).

An earlier run at slow with the present bottom-plate drivers stopped at 821 ns, as the clock source
crossed half the supply at the fifth rising edge, with a time step too small on vrefp. Both of the
slow runs above ran through to the end.

Every conversion gave the ideal code at tt and fast. At slow the input 2 mV under the MSB threshold
came out as 8 instead of 7, with either ``conv_ctrl``. The sampler's charge injection and the
comparator's kickback leave a few mV of systematic error, and the bench does not count inputs that
close to a threshold. With bs arriving at 20 ns, ``t_update_ns`` is set by bs and the decoder at
every corner, and the SAR itself finishes well inside the 90 ns of the specification. The new
``conv_ctrl`` adds 0.1 to 0.3 ns to ``t_update_ns`` and 0.2 to 0.5 ns to ``t_bits_ns``.

The bench does not check hold, so a copy of the fast deck also tracked every d bit from each
falling edge to 0.5 ns before the next rising edge, and k from each rising edge to the next falling
edge. With the new ``conv_ctrl``, no d bit moved by 10% of the supply in that window in any of the
seven low phases that the deck covers, and k did not move while clk was high. The previous
``conv_ctrl`` passed the same check in an earlier run. With the first ``conv_ctrl`` in the same
deck (before the driver change), d moved 0.37 ns after the falling edge.
