trim: unity-gain frequency of the first integrator at the picked trim code and at the nominal one

.include spice/int1.spice

.param trim1_code=3 trim2_code=3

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

* input at common mode through 50 ohm a side
vinp_src vinp_s 0 dc {vcm} ac 0.5
vinn_src vinn_s 0 dc {vcm} ac -0.5
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* trim bits
vtrim1_2 trim1_2 0 {vdd * floor(trim1_code / 4)}
vtrim1_1 trim1_1 0 {vdd * (floor(trim1_code / 2) - 2 * floor(trim1_code / 4))}
vtrim1_0 trim1_0 0 {vdd * (trim1_code - 2 * floor(trim1_code / 2))}
vtrim_lo trim_lo 0 0

* first integrator
xint1 vinp vinn sump sumn outp outn trim1_2 trim1_1 trim1_0 0 vcm ibias1 vdd 0 int1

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

* next stages, the second integrator's 1.2 Mohm input resistor into its virtual ground
* and the summer's 500 kohm branch into the comparator node, both held at vcm
vnext next 0 {vcm}
xrint2_p outp next 0 rppd w=0.5e-6 l=2308u m=1 b=0
xrint2_n outn next 0 rppd w=0.5e-6 l=2308u m=1 b=0
xrsum_p outp next 0 rppd w=0.5e-6 l=962u m=1 b=0
xrsum_n outn next 0 rppd w=0.5e-6 l=962u m=1 b=0

* estimated wire loads of the next stages' inputs (30 fF in each of int2_rc and summer); the
* summing nodes and OTA1's own outputs carry theirs in the leaves
xcw_outp outp 0 cparasitic C=60f
xcw_outn outn 0 cparasitic C=60f

* R_in against R_u/16, one input resistor and one unit on each reference with 0.3 V across each
vchk_hi chk_hi 0 0.9
vchk_mid chk_mid 0 0.6
vchk_lo chk_lo 0 0.3
vchk_in chk_hi chk_in 0
vchk_sum chk_sum chk_mid 0
xrc_check chk_in chk_mid chk_sum chk_mid chk_mid chk_mid trim_lo trim_lo trim_lo 0 vdd 0 int1_rc
vchk_up chk_up chk_mid 0
vchk_un chk_un chk_mid 0
xunit_up ctl_lo chk_hi chk_lo chk_up vdd 0 dac_unit
xunit_un ctl_hi chk_hi chk_lo chk_un vdd 0 dac_unit

.control
op
let r_in = 0.3 / i(vchk_in)
let rin_ratio_p_pct = (16 * r_in * i(vchk_up) / 0.3 - 1) * 100
let rin_ratio_n_pct = (16 * r_in * abs(i(vchk_un)) / 0.3 - 1) * 100
let r_in_kohm = r_in / 1e3
echo r_in_kohm = $&r_in_kohm
echo rin_ratio_p_pct = $&rin_ratio_p_pct
echo rin_ratio_n_pct = $&rin_ratio_n_pct

* UGF at the picked code, then the spread at the nominal code 3
save outp outn
ac dec 200 100k 3meg
let gain = abs(v(outp) - v(outn))
meas ac f_ugf when gain=1 fall=1
let ugf_err_signed_pct = (f_ugf / 552.6e3 - 1) * 100
let ugf_err_pct = abs(ugf_err_signed_pct)
let ugf_khz = f_ugf / 1e3
echo ugf_err_pct = $&ugf_err_pct
echo ugf_err_signed_pct = $&ugf_err_signed_pct
echo ugf_khz = $&ugf_khz

alterparam trim1_code = 3
reset
ac dec 200 100k 3meg
let gain_nominal = abs(v(outp) - v(outn))
meas ac f_ugf_nominal when gain_nominal=1 fall=1
let ugf_spread_pct = (f_ugf_nominal / 552.6e3 - 1) * 100
let ugf_nominal_khz = f_ugf_nominal / 1e3
echo ugf_spread_pct = $&ugf_spread_pct
echo ugf_nominal_khz = $&ugf_nominal_khz
.endc
.end
