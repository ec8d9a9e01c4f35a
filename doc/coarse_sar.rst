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
DAC unit               cmim 6 x 6 um         55 fF, 0.88 pF a side, so that the parasitics of each
                                             top plate stay near 3%
sampler                N 2/0.13, P 4/0.13    14 kohm at 0.6 V at slow, where neither device has
                                             0.5 V of drive; 2.5 kohm at tt
comparator input pair  6/0.8 um              offset, with the latch pairs 3.5 mV sigma at slow
comparator latch       N and P 2/0.26 um     latch offset, four times the first cut's area
bottom-plate drivers   P 12, 6, 3, 1.5 um    about 500 ohm on the MSB; PMOS bulk on vdd, 1.5 times
                                             wider for the body effect
ready delay            N 0.3/16 um           DAC settling before each comparison; 12 um was the
                                             shortest that decided +0.51 V right at slow
=====================  ====================  ==========================================================

Estimated wire loads
--------------------

Each long net of the blocks that are not drawn carries the kit's ``cap_cpara``, sized from a
route length that we estimate from the floorplan. ``sar_core`` is drawn, and its extracted netlist
replaced the estimates of its inner nets (topp and topn 11 fF, bp3 and bn3 5 fF, clkb and clkd
6 fF). Its top plates came out at about 68 fF of wiring each, six times the estimate
(``doc/sar_layout.rst``). The routes outside it stay estimates in ``spice/coarse.spice``.

=============  ===================  ======================================================  =====
cell           net                  estimated route                                         load
=============  ===================  ======================================================  =====
``coarse``     clk                  100 um from the clock spine to the core                  10 fF
``coarse``     outp, outn           80 um from the core to ``conv_ctrl``                     8 fF
``coarse``     cclk, rdy            100 um between ``conv_ctrl`` and the core                10 fF
``sar_rc``     inp, inn             200 um from the input pins                               20 fF
``sar_rc``     outp, outn           40 um to the sampler                                     4 fF
``fine_comp``  clk                  100 um from the clock spine                              10 fF
``fine_comp``  bs, bsb              50 um to the direct-path flip-flop                       5 fF
=============  ===================  ======================================================  =====

We take 0.1 fF/um. The comparator inputs of ``fine_comp`` already see the 20 fF wire of ``summer``.

Testbenches
-----------

``sar`` converts six inputs:

=========  =====  ==  =================================================================
vin (V)    code   bs  purpose
=========  =====  ==  =================================================================
-0.55      0      1   end code, top-plate attenuation
+0.55      15     1   end code after a full-scale step, top-plate attenuation
-0.002     7, 8   0   2 mV under the MSB threshold, the slowest decision
+0.002     8, 7   1   2 mV over the MSB threshold
+0.085     9      0   10 mV over the code-9 threshold
-0.085     6      1   10 mV under the code-7 threshold
=========  =====  ==  =================================================================

The two inputs next to the MSB threshold may give either code and are not counted as errors.
Earlier forms of the bench also converted -0.3375 V and +0.2625 V (codes 3 and 11, 37.5 mV from
the nearest threshold). They added no check that the six inputs above do not make, and they cost
a quarter of the run, so they were dropped. The run ends 30 ns after the last falling edge, where
the last code is read, instead of just before a ninth rising edge.

Each input comes from a 50 ohm source per side and is loaded as in the converter: ``int1`` hangs on the pins with its rppd input resistors and OTA1, held at
trim code 3, the zoom DAC sits on its summing nodes, and the DAC's 18 unit flip-flops load d. The
bias cell gives vcm and OTA1's current. The fine bit bs is set 40 ns before each sampling edge, so
it has settled when the conversion starts and the window after the edge holds only the SAR's
decisions and the decoder's answer to them. In the converter bs arrives within 20 ns, well
before the SAR finishes, so the same window bounds the reference update there too.

The bench prints these figures:

===============  ==========================================================================
figure           meaning
===============  ==========================================================================
t_update_ns      worst over the conversions of the later of the fourth rising edge of ``rdy``
                 and the last d bit within 10% of the supply of its final level, from the
                 rising clock edge at the buffer output
t_bits_ns        worst time of the fourth rising edge of ``rdy``, the SAR's own last decision
k_errors         conversions whose k differs from the ideal code although the input is at
                 least 10 mV from a threshold, or whose d does not decode k with bs
atten_pct        loss of the DAC step at the comparator inputs at codes 0 and 15, the larger
===============  ==========================================================================

A conversion counts only when ``rdy`` rises exactly four times between its sampling edge and the
falling edge. The bench prints no figure at all unless the transient ran to its end and every
conversion counted, and it prints the two times only when ``k_errors`` is 0.
``atten_pct`` compares the top plates' differential voltage just before the sampling edge with
the one just before the falling edge, when the comparator is back in reset, against the ideal
DAC step of (k - 8) x 75 mV. It includes the references' drop through the bottom-plate switches.

To show that the bench can fail, the deck that ``signoff sim`` wrote at slow for the first version
of this bench (first-cut comparator, no step bound and no ``atten_pct``) was copied, the gate of
the comparator's tail device was tied to vss, so that the comparator never evaluates, and ngspice
was run on the copy by hand. The same deck unchanged gave 17.4 ns and no code error. ``rdy`` did not rise in any of the eight conversions, k
stayed at its reset value 8, and the bench printed "no figures" and no ``t_update_ns`` or
``k_errors``. The previous form of the bench printed about 21 ns for any SAR, because bs moved d
20.5 ns after every edge.

``sar_offset`` finds the comparator's input-referred offset in each mismatch sample. ``sar_rc``
and ``sar_core`` convert with b held at 1000, so every trial is the MSB decision against 0 V and
the DAC does not move. The clock runs at twice the converter's rate, and ``cclk`` comes from a kit
buffer 1 ns after the sampling edge and stays high for 20 ns. Kit inverters stand in for
``conv_ctrl``'s four gates on each comparator output. The input follows a binary search. After
each decision an ideal integrator moves the differential input by 16, 8, 4, 2, 1 and then 0.5 mV,
down after a high decision and up after a low one, so seven conversions bracket any offset within
31 mV. Each input is read on the top plates just before its sampling edge, so neither the lag of
``sar_rc`` nor incomplete tracking enters the figure, while the sampler's charge injection and the
comparator's kickback do. The offset is the mean of the highest input decided low and the lowest
input decided high. The bench prints ``offset_mv`` only when every trial decided, some low and
some high, and every input decided high lies above every input decided low. Row
``sar_offset_sigma`` takes the sigma of 20 samples at slow, where the pair has the least
overdrive, against the 5 mV of the plan.

Until this form the bench ran a ramp from -25 mV to +25 mV, 1 mV a conversion, 50 conversions a
sample. At slow the sampled input lags a step of the search by about a tenth, because tracking
does not settle at twice the clock rate. A search that ended on a 1 mV step therefore left
brackets of 0.66 to 1.76 mV between the sampled values at slow, and the 0.5 mV step was added.
With it the brackets were 0.31 to 1.21 mV over the 20 samples, against about 1 mV for the ramp.

Error budget
------------

The coarse code is used from T/2 to 3T/2 after its sample, and the zoom window leaves 1.5 alpha -
0.5 LSB, about 0.7 LSB with alpha = 0.8, for every coarse error together. We add the errors at
their worst, at slow, and in coarse LSB (75 mV differential). The first column is the drawn core's
extracted netlist, the second the schematic with its estimated wire loads:

===========================================  ==========  ==========  ==================================
error                                        extracted   schematic   source
===========================================  ==========  ==========  ==================================
3 sigma comparator offset                    0.102       0.138       ``sar_offset``, slow, 20 samples
                                                                     (2.54 and 3.45 mV sigma)
mean comparator offset                       0.014       0.004       the same runs (+1.05, +0.29 mV)
top-plate attenuation, 7a                    0.390       0.218       ``sar`` at slow, ``atten_pct``
                                                                     (5.57% and 3.11%)
slope of a full-scale 20 kHz sine            0.328       0.328       75.4 mV/us over 1.5 T + 33 ns
gain mismatch of the SAR and the fine DAC    0.08        0.08        1% of the plan over 8 LSB
total                                        0.914       0.768       against 0.70
===========================================  ==========  ==========  ==================================

The time constant of ``sar_rc`` with the sampler and the DAC is an Elmore estimate from the kit's
values (4.1 and 4.5 kohm, 3.0 and 3.3 pF, 0.9 pF of DAC, 2.5 and 14 kohm of switch), 18 ns at tt
and 33 ns at slow. The gain mismatch is the 1% of the plan, which the ratio of R_in to the unit
resistors must hold. It has not been measured here.

On the extracted core the budget misses by 0.21 LSB, most of it from the top plates' wiring in
the drawn array (``doc/sar_layout.rst``). On the schematic it missed by 0.07 LSB. With the first-cut comparator the same sum was 0.86 LSB (6.54 mV
sigma, +1.7 mV mean and 2.39% attenuation, from the same benches at slow). The larger input pair
and latch devices took 0.14 LSB off the offset terms and added 0.05 LSB of attenuation
(``doc/failures/sar_comparator_offset.rst``). The comparator can give little more. By the same
numbers, doubling the pair again would save at most 0.04 LSB of offset and add about 0.07 LSB of
attenuation (an estimate, not simulated). What is left has to come from outside the comparator, for example a larger DAC unit,
which shrinks the attenuation in proportion (8 um by 8 um units would take 7a from 0.22 to about
0.12 LSB), or from an alpha above 0.8 once the model measures it. A model run with a full-scale
20 kHz sine and a +3 sigma offset (10.6 mV) is still to come and will show how much of the window
is really used.

Results
-------

Figures from the schematic netlists with the estimated wire loads and the present comparator, each
from one run of ``signoff sim signoff/bathy_zoom.toml BENCH --corner CORNER``.

``sar`` with the six inputs of the present bench, on commit 594aea5 (conversion control of 368
transistors, split unit flip-flops), and the CPU of the eight-input bench of 6ab491d against the
six-input one. The CPU was read from ``/proc`` with six to eight other runs on the machine, on
the intermediate commit 14c5335 whose conversion control held a synthesised overload counter,
except the eight-input time at slow, which is from 6ab491d:

======  =============  ===========  ========  ==========  ==============  ==============
corner  t_update (ns)  t_bits (ns)  k_errors  atten (%)   CPU, 8 inputs   CPU, 6 inputs
======  =============  ===========  ========  ==========  ==============  ==============
tt      14.30          14.30        0         3.32        872 s           607 s
slow    20.01          20.01        0         3.11        690 s           569 s
fast    12.62          12.62        0         3.59        770 s           517 s
======  =============  ===========  ========  ==========  ==============  ==============

The eight-input bench gave the same times, codes and attenuation at every corner (20.00 ns at
slow). Every conversion decided four times, and d settled before the fourth edge of ``rdy`` except
at +0.085 V, where its last bit settled 0.03 to 0.04 ns after that edge, which ``t_update_ns``
includes. The input 2 mV under the MSB threshold gave 7 at tt and fast and 8 at slow, which the
bench does not count as an error. The six inputs do not cover every code: the eight of the
earlier bench gave 8 of the 16 result codes and 13 of the 15 trial codes, and the two inputs that
were dropped (codes 3 and 11, 37.5 mV from any threshold) added none of those. With the overload
counter synthesised into the conversion control, the bench had no operating point at slow
(``doc/failures/sar_slow_operating_point.rst``).

The slowest conversion is one of the two next to the MSB threshold, the one 2 mV under it at tt
(14.30 ns against 14.07 to 14.21 ns for the others) and the one 2 mV over it at slow (20.01 ns
against 19.84 to 19.97 ns). The fixed ready delay sets most of the time, so the six conversions
lie within 0.2 ns of each other.

The 100 ps step bound made the eight-input run about half again as long (14.5 minutes at slow
against 9.5 minutes without it, which gave the same codes) in an earlier run with the first-cut
conversion control.

The larger comparator made the conversion at slow 1.1 ns longer (17.4 ns with the first-cut
comparator in a scratch copy of the same deck), far inside the 90 ns of ``sar_time``. Its power was
not simulated. By estimate, the larger devices add about 60 fF of switched capacitance, which at
four decisions a period costs under 2 uW against the SAR's 40 uW share.

``sar_offset`` at slow, 20 samples, from the 50-conversion ramp of 6ab491d and from the
seven-conversion search of the present bench (``--samples 20``; the search on commit 594aea5,
the CPU of both on the runs described above):

=======  ==========  =========  ===========  =========
bench    sigma (mV)  mean (mV)  largest      CPU (s)
=======  ==========  =========  ===========  =========
ramp     3.52        +0.37      -8.60 mV     1647
search   3.45        +0.29      -8.02 mV     199
=======  ==========  =========  ===========  =========

The two benches differ by at most 0.62 mV in any sample, inside the resolution of either. The
first-cut comparator gave 6.54 mV sigma, +1.7 mV mean and 13.6 mV at most on the ramp
(``build/sim_off_slow_a``). At tt and fast only two samples were run on the ramp
(``build/sim_off_tt``, ``build/sim_off_fast``), which gives the spread of those corners no sigma.
Samples 1 and 2 read +1.50 and -2.47 mV at tt and +0.55 and -2.42 mV at fast, where the same
samples read +2.31 and -1.67 mV at slow.

``fine_comp`` with its wire loads (``build/sim_fc_CORNER``):

======  ==========  =============  ==========  ============
corner  vin (mV)    delay (ns)     power (uW)  kick (mV)
======  ==========  =============  ==========  ============
tt      1.06        0.53           0.21        14.7
slow    1.03        1.14           0.17        11.5
fast    1.08        0.34           0.30        18.3
======  ==========  =============  ==========  ============

The wire loads lengthened the decision at 1 mV from 0.44, 0.96 and 0.28 ns, still far inside the
20 ns that bs is allowed, and left the kick-back as it was.

Earlier forms of the bench timed the last move of any d bit with bs moving 20 ns after each
edge, and read 20.7 to 21.3 ns at every corner while the SAR's own decisions took 13.5 to 20.3 ns.
Those runs had no wire loads, ideal 18 kohm input resistors and the first-cut comparator.

The bench does not check hold, so a copy of the fast deck of an earlier form also tracked every d
bit from each falling edge to 0.5 ns before the next rising edge, and k from each rising edge to
the next falling edge. No d bit moved by 10% of the supply in that window in any of the seven low
phases that the deck covers, and k did not move while clk was high. This check has not been
repeated with the present bench.
