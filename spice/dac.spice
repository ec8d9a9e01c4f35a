* Zoom DAC: 18 unit flip-flops and 36 units
.subckt dac clk rst_n d[17] d[16] d[15] d[14] d[13] d[12] d[11] d[10] d[9] d[8] d[7] d[6] d[5] d[4] d[3] d[2] d[1] d[0] vrefp vrefn outp outn vdd vss

* One reset inverter for the ten clearing flip-flops (the setting ones need no rst). Its load is
* ten gates of 0.3/0.13 um and the row's wire. rst moves only at reset and at its release, which in
* the converter comes on a rising edge, a half period before the next loading edge.
xrstinv rst rst_n vdd vss sg13g2_inv_1

* d[i] set puts unit i on vrefp at outp and on vrefn at outn; units 0 to 7 reset set (L = 8)
xdrv0 clk rst_n d[0] q0 qb0 vdd vss dac_drv_set
xup0 qb0 vrefp vrefn outp vdd vss dac_unit
xun0 q0 vrefp vrefn outn vdd vss dac_unit

xdrv1 clk rst_n d[1] q1 qb1 vdd vss dac_drv_set
xup1 qb1 vrefp vrefn outp vdd vss dac_unit
xun1 q1 vrefp vrefn outn vdd vss dac_unit

xdrv2 clk rst_n d[2] q2 qb2 vdd vss dac_drv_set
xup2 qb2 vrefp vrefn outp vdd vss dac_unit
xun2 q2 vrefp vrefn outn vdd vss dac_unit

xdrv3 clk rst_n d[3] q3 qb3 vdd vss dac_drv_set
xup3 qb3 vrefp vrefn outp vdd vss dac_unit
xun3 q3 vrefp vrefn outn vdd vss dac_unit

xdrv4 clk rst_n d[4] q4 qb4 vdd vss dac_drv_set
xup4 qb4 vrefp vrefn outp vdd vss dac_unit
xun4 q4 vrefp vrefn outn vdd vss dac_unit

xdrv5 clk rst_n d[5] q5 qb5 vdd vss dac_drv_set
xup5 qb5 vrefp vrefn outp vdd vss dac_unit
xun5 q5 vrefp vrefn outn vdd vss dac_unit

xdrv6 clk rst_n d[6] q6 qb6 vdd vss dac_drv_set
xup6 qb6 vrefp vrefn outp vdd vss dac_unit
xun6 q6 vrefp vrefn outn vdd vss dac_unit

xdrv7 clk rst_n d[7] q7 qb7 vdd vss dac_drv_set
xup7 qb7 vrefp vrefn outp vdd vss dac_unit
xun7 q7 vrefp vrefn outn vdd vss dac_unit

xdrv8 clk rst_n rst d[8] q8 qb8 vdd vss dac_drv_clear
xup8 qb8 vrefp vrefn outp vdd vss dac_unit
xun8 q8 vrefp vrefn outn vdd vss dac_unit

xdrv9 clk rst_n rst d[9] q9 qb9 vdd vss dac_drv_clear
xup9 qb9 vrefp vrefn outp vdd vss dac_unit
xun9 q9 vrefp vrefn outn vdd vss dac_unit

xdrv10 clk rst_n rst d[10] q10 qb10 vdd vss dac_drv_clear
xup10 qb10 vrefp vrefn outp vdd vss dac_unit
xun10 q10 vrefp vrefn outn vdd vss dac_unit

xdrv11 clk rst_n rst d[11] q11 qb11 vdd vss dac_drv_clear
xup11 qb11 vrefp vrefn outp vdd vss dac_unit
xun11 q11 vrefp vrefn outn vdd vss dac_unit

xdrv12 clk rst_n rst d[12] q12 qb12 vdd vss dac_drv_clear
xup12 qb12 vrefp vrefn outp vdd vss dac_unit
xun12 q12 vrefp vrefn outn vdd vss dac_unit

xdrv13 clk rst_n rst d[13] q13 qb13 vdd vss dac_drv_clear
xup13 qb13 vrefp vrefn outp vdd vss dac_unit
xun13 q13 vrefp vrefn outn vdd vss dac_unit

xdrv14 clk rst_n rst d[14] q14 qb14 vdd vss dac_drv_clear
xup14 qb14 vrefp vrefn outp vdd vss dac_unit
xun14 q14 vrefp vrefn outn vdd vss dac_unit

xdrv15 clk rst_n rst d[15] q15 qb15 vdd vss dac_drv_clear
xup15 qb15 vrefp vrefn outp vdd vss dac_unit
xun15 q15 vrefp vrefn outn vdd vss dac_unit

xdrv16 clk rst_n rst d[16] q16 qb16 vdd vss dac_drv_clear
xup16 qb16 vrefp vrefn outp vdd vss dac_unit
xun16 q16 vrefp vrefn outn vdd vss dac_unit

xdrv17 clk rst_n rst d[17] q17 qb17 vdd vss dac_drv_clear
xup17 qb17 vrefp vrefn outp vdd vss dac_unit
xun17 q17 vrefp vrefn outn vdd vss dac_unit
.ends
