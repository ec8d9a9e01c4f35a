* bathy-zoom top level: zoom ADC, first-cut transistor netlist
.subckt bathy_zoom vdd vss vinp vinn vrefp vrefn clk rst_n
+ trim1[2] trim1[1] trim1[0] trim2[2] trim2[1] trim2[0] k[3] k[2] k[1] k[0] bs

* Reset release on a rising edge
* rst_n clears everything at once, but the converter leaves reset only on the rising edge after
* rst_n returns, so the SAR always gets a whole high phase for its first conversion, wherever in
* the period rst_n rises.
* Each dac_drv_clear takes rst, the complement of its rst_n, from one inverter per reset net:
* xrstinv for rst_n, and for rst_sync the qb driver of xsync itself (1.6/3.2 um), whose rst_syncb
* is rst_sync inverted. The DAC has its own inverter for its ten clearing flip-flops.
xclkinv clkb clk vdd vss sg13g2_inv_1
xrstinv rst rst_n vdd vss sg13g2_inv_1
xsync clkb rst_n rst vdd rst_sync rst_syncb vdd vss dac_drv_clear

* bias currents and common mode
xbias vrefp vrefn ibias1 ibias2 vcm vdd vss bias

* first integrator; the DAC array with L units on vrefn feeds sump
xint1 vinp vinn sump sumn y1p y1n trim1[2] trim1[1] trim1[0] hold vcm ibias1 vdd vss int1
xdac clk rst_sync d[17] d[16] d[15] d[14] d[13] d[12] d[11] d[10] d[9] d[8] d[7] d[6] d[5] d[4]
+ d[3] d[2] d[1] d[0] vrefp vrefn sumn sump vdd vss dac

* second integrator and feed-forward summer
xint2 y1p y1n y2p y2n trim2[2] trim2[1] trim2[0] hold vcm ibias2 vdd vss int2
xsummer y1p y1n y2p y2n bsb bs qp qn vss summer

* Both integrators are held, their capacitors shorted, until one period after the first falling
* edge that loads a converted D, so the loop starts from the same state after any reset. The
* overload detector restarts the loop the same way by dropping resume for a period.
xrun1 clk rst_sync rst_syncb resume run1 run1b vdd vss dac_drv_clear
xrun2 clk rst_sync rst_syncb run1 run hold vdd vss dac_drv_clear

* fine comparator, and the direct-path flip-flop that also gives bs
xcomp clk qp qn bsf bsfb vdd vss fine_comp
xdirect clk rst_sync rst_syncb bsf bs bsb vdd vss dac_drv_clear

* coarse SAR and conversion control
xcoarse vinp vinn vrefp vrefn vcm clk rst_sync bsf k[3] k[2] k[1] k[0]
+ d[17] d[16] d[15] d[14] d[13] d[12] d[11] d[10] d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0]
+ vdd vss coarse

* overload detector: resume falls after ten equal fine bits and restarts the loop
xoverload clk rst_sync rst_syncb bsf bsfb bs bsb resume vdd vss overload

* Estimated wire loads of the long nets between the cells, 0.1 fF per um of route, until the top
* level is drawn. The leaves carry the loads of the nets they drive (summing nodes, integrator
* outputs, vcm and bias lines).
* The unit array is taken as 36 units of four folded 694 um segments, about 0.6 by 0.7 mm, with
* the flip-flops along its top edge and the integrators, SAR and control beside it.
* reference rails along the array, 1 mm
xw_vrefp vrefp vss cparasitic C=100f
xw_vrefn vrefn vss cparasitic C=100f
* clock to the SAR, comparator, control and the 22 flip-flops, 1.2 mm
xw_clk clk vss cparasitic C=120f
* unit data from the control to each flip-flop, 0.3 mm
xw_d0 d[0] vss cparasitic C=30f
xw_d1 d[1] vss cparasitic C=30f
xw_d2 d[2] vss cparasitic C=30f
xw_d3 d[3] vss cparasitic C=30f
xw_d4 d[4] vss cparasitic C=30f
xw_d5 d[5] vss cparasitic C=30f
xw_d6 d[6] vss cparasitic C=30f
xw_d7 d[7] vss cparasitic C=30f
xw_d8 d[8] vss cparasitic C=30f
xw_d9 d[9] vss cparasitic C=30f
xw_d10 d[10] vss cparasitic C=30f
xw_d11 d[11] vss cparasitic C=30f
xw_d12 d[12] vss cparasitic C=30f
xw_d13 d[13] vss cparasitic C=30f
xw_d14 d[14] vss cparasitic C=30f
xw_d15 d[15] vss cparasitic C=30f
xw_d16 d[16] vss cparasitic C=30f
xw_d17 d[17] vss cparasitic C=30f
* fine bit to the control and the direct path, 0.2 mm
xw_bsf bsf vss cparasitic C=20f
* The reset nets (rst_n, rst_sync and their inverses rst and rst_syncb) carry no load: they move
* only at reset and at its release, away from the loading edges.
.ends bathy_zoom
