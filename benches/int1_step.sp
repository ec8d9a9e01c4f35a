int1_step: step response of the first integrator with an rppd of R_in across C1

.include spice/int1.spice

.param trim1_code=3 trim2_code=3
.param vstep=50m
.param tstep=1u

* supplies and references
vdd vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 5
crefp vrefp 0 100n
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 5
crefn vrefn 0 100n

* bias cell, with a diode standing in for OTA2's bias input
xbias vrefp vrefn ibias1 ibias2 vcm vdd 0 bias
xota2_diode ibias2 ibias2 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1

* differential step about common mode through 50 ohm a side, 1 ns edge
vinp_src vinp_s 0 pwl(0 {vcm} {tstep} {vcm} {tstep + 1n} {vcm + vstep/2})
vinn_src vinn_s 0 pwl(0 {vcm} {tstep} {vcm} {tstep + 1n} {vcm - vstep/2})
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* trim bits
vtrim1_2 trim1_2 0 {vdd * floor(trim1_code / 4)}
vtrim1_1 trim1_1 0 {vdd * (floor(trim1_code / 2) - 2 * floor(trim1_code / 4))}
vtrim1_0 trim1_0 0 {vdd * (trim1_code - 2 * floor(trim1_code / 2))}

* first integrator, turned into a lag by an rppd of R_in's size across each C1
xint1 vinp vinn sump sumn outp outn trim1_2 trim1_1 trim1_0 0 vcm ibias1 vdd 0 int1
xrlag_p sump outn 0 rppd w=2.5e-6 l=173.4u m=1 b=0
xrlag_n sumn outp 0 rppd w=2.5e-6 l=173.4u m=1 b=0

* DAC at level 9, half the units on each reference, ctl held by sources
vctl_hi ctl_hi 0 {vdd}
vctl_lo ctl_lo 0 0
xup1 ctl_hi vrefp vrefn sump vdd 0 dac_unit
xup2 ctl_hi vrefp vrefn sump vdd 0 dac_unit
xup3 ctl_hi vrefp vrefn sump vdd 0 dac_unit
xup4 ctl_hi vrefp vrefn sump vdd 0 dac_unit
xup5 ctl_hi vrefp vrefn sump vdd 0 dac_unit
xup6 ctl_hi vrefp vrefn sump vdd 0 dac_unit
xup7 ctl_hi vrefp vrefn sump vdd 0 dac_unit
xup8 ctl_hi vrefp vrefn sump vdd 0 dac_unit
xup9 ctl_hi vrefp vrefn sump vdd 0 dac_unit
xup10 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup11 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup12 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup13 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup14 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup15 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup16 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup17 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup18 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xun1 ctl_hi vrefp vrefn sumn vdd 0 dac_unit
xun2 ctl_hi vrefp vrefn sumn vdd 0 dac_unit
xun3 ctl_hi vrefp vrefn sumn vdd 0 dac_unit
xun4 ctl_hi vrefp vrefn sumn vdd 0 dac_unit
xun5 ctl_hi vrefp vrefn sumn vdd 0 dac_unit
xun6 ctl_hi vrefp vrefn sumn vdd 0 dac_unit
xun7 ctl_hi vrefp vrefn sumn vdd 0 dac_unit
xun8 ctl_hi vrefp vrefn sumn vdd 0 dac_unit
xun9 ctl_hi vrefp vrefn sumn vdd 0 dac_unit
xun10 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun11 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun12 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun13 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun14 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun15 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun16 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun17 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun18 ctl_lo vrefp vrefn sumn vdd 0 dac_unit

* next stages, the second integrator's 600 kohm input resistor into its virtual ground
* and the summer's 500 kohm branch into the comparator node, both held at vcm
vnext next 0 {vcm}
xrint2_p outp next 0 rppd w=0.5e-6 l=1154u m=1 b=0
xrint2_n outn next 0 rppd w=0.5e-6 l=1154u m=1 b=0
xrsum_p outp next 0 rppd w=0.5e-6 l=962u m=1 b=0
xrsum_n outn next 0 rppd w=0.5e-6 l=962u m=1 b=0

* estimated wire loads
xcw_sump sump 0 cparasitic C=100f
xcw_sumn sumn 0 cparasitic C=100f
xcw_outp outp 0 cparasitic C=50f
xcw_outn outn 0 cparasitic C=50f

.control
set wr_singlescale
set wr_vecnames
save outp outn
tran 2n 5u 0 2n
let vout = v(outp) - v(outn)
wrdata int1_step.txt vout
.endc
.end
