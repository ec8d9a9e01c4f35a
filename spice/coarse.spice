* Coarse SAR: anti-kickback RC, SAR core and its conversion control
.subckt coarse inp inn vrefp vrefn vcm clk rst_n bs k[3] k[2] k[1] k[0]
+ d[17] d[16] d[15] d[14] d[13] d[12] d[11] d[10] d[9]
+ d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] vdd vss
xrc inp inn rcp rcn vss sar_rc
xcore rcp rcn vrefp vrefn vcm clk cclk bit3 bit2 bit1 bit0 outp outn rdy vdd vss sar_core
xctrl clk rst_n bs outp outn rdy cclk bit3 bit2 bit1 bit0 k[3] k[2] k[1] k[0]
+ d[17] d[16] d[15] d[14] d[13] d[12] d[11] d[10] d[9]
+ d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] vdd vss conv_ctrl

* estimated wire loads between the SAR core and its control, about 100 um each, and of the
* clock from its spine; the drawn core's extracted netlist holds only its own wiring
xw_cclk cclk vss cparasitic C=10f
xw_rdy rdy vss cparasitic C=10f
xw_outp outp vss cparasitic C=8f
xw_outn outn vss cparasitic C=8f
xw_clk clk vss cparasitic C=10f
.ends coarse
