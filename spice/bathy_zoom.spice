* bathy-zoom top level: zoom ADC, first-cut transistor netlist
.subckt bathy_zoom vdd vss vinp vinn vrefp vrefn clk rst_n
+ trim1[2] trim1[1] trim1[0] trim2[2] trim2[1] trim2[0] k[3] k[2] k[1] k[0] bs

* bias currents and common mode
xbias vrefp vrefn ibias1 ibias2 vcm vdd vss bias

* first integrator; the DAC array with L units on vrefn feeds sump
xint1 vinp vinn sump sumn y1p y1n trim1[2] trim1[1] trim1[0] hold vcm ibias1 vdd vss int1
xdac clk rst_n d[17] d[16] d[15] d[14] d[13] d[12] d[11] d[10] d[9] d[8] d[7] d[6] d[5] d[4]
+ d[3] d[2] d[1] d[0] vrefp vrefn sumn sump vdd vss dac

* second integrator and feed-forward summer
xint2 y1p y1n y2p y2n trim2[2] trim2[1] trim2[0] hold vcm ibias2 vdd vss int2
xsummer y1p y1n y2p y2n bsb bs qp qn vss summer

* Both integrators are held, their capacitors shorted, until the first falling edge after reset
* loads a converted D, so the loop never integrates the reset level's residue
xrun clk rst_n vdd vss run hold vdd vss dac_drv

* fine comparator, and the direct-path flip-flop that also gives bs
xcomp clk qp qn bsf bsfb vdd vss fine_comp
xdirect clk rst_n bsf vss bs bsb vdd vss dac_drv

* coarse SAR and conversion control
xcoarse vinp vinn vrefp vrefn vcm clk rst_n bsf k[3] k[2] k[1] k[0]
+ d[17] d[16] d[15] d[14] d[13] d[12] d[11] d[10] d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0]
+ vdd vss coarse
.ends bathy_zoom
