int1_noise: input-referred noise of the first integrator, 20 Hz to 20 kHz

.param trim1_code=3 trim2_code=3

* An estimate from .noise with the default sparse solver (KLU breaks .noise). R_in, the 18+18
* DAC units and OTA1 all contribute. The split prints OTA1's flicker noise apart from the rest,
* which is the thermal noise of the resistors and of OTA1.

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
vin_src vinp_s 0 dc {vcm} ac 1
vinn_src vinn_s 0 {vcm}
rinp vinp_s vinp 50
rinn vinn_s vinn 50

* trim bits
vtrim1_2 trim1_2 0 {vdd * floor(trim1_code / 4)}
vtrim1_1 trim1_1 0 {vdd * (floor(trim1_code / 2) - 2 * floor(trim1_code / 4))}
vtrim1_0 trim1_0 0 {vdd * (trim1_code - 2 * floor(trim1_code / 2))}

* first integrator
xrc vinp vinn sump sumn outp outn trim1_2 trim1_1 trim1_0 0 vdd 0 int1_rc
xota sump sumn outp outn vcm ibias1 vdd 0 ota1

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

* check that the kit's poly resistor makes noise, an rppd of R_in's size against an ideal
* resistor of the same value
vcheck check_in 0 dc 0 ac 1
xrcheck check_in check 0 rppd w=2.5e-6 l=173.4u m=1 b=0
rideal check 0 17.98k

.control
noise v(outp,outn) vin_src dec 10 20 20k 1
setplot noise2
* flicker of the devices that carry differential signal
let flicker = inoise_total_n.xota.xm1.nsg13_lv_nmos_flicker^2
let flicker = flicker + inoise_total_n.xota.xm2.nsg13_lv_nmos_flicker^2
let flicker = flicker + inoise_total_n.xota.xmn3.nsg13_lv_nmos_flicker^2
let flicker = flicker + inoise_total_n.xota.xmn4.nsg13_lv_nmos_flicker^2
let flicker = flicker + inoise_total_n.xota.xmp1.nsg13_lv_pmos_flicker^2
let flicker = flicker + inoise_total_n.xota.xmp2.nsg13_lv_pmos_flicker^2
let flicker = flicker + inoise_total_n.xota.xmp3.nsg13_lv_pmos_flicker^2
let flicker = flicker + inoise_total_n.xota.xmp4.nsg13_lv_pmos_flicker^2
let vn_uv = inoise_total * 1e6
let vn_ota_flicker_uv = sqrt(flicker) * 1e6
let vn_thermal_uv = sqrt(inoise_total^2 - flicker) * 1e6
echo vn_uv = $&vn_uv
echo vn_ota_flicker_uv = $&vn_ota_flicker_uv
echo vn_thermal_uv = $&vn_thermal_uv

noise v(check) vcheck dec 10 20 20k 1
setplot noise4
let rppd_ratio = sqrt(onoise_total^2 - onoise_total_rideal^2) / onoise_total_rideal
echo rppd_noise_ratio = $&rppd_ratio
.endc
.end
