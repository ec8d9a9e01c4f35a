int1_startup: output common mode of the first integrator after a supply ramp

.include spice/int1.spice

.param trim1_code=3 trim2_code=3

* supply and references ramp from 0 V in 1 us, the references behind their 5 ohm and 100 nF
vdd vdd 0 pwl(0 0 1u {vdd})
vrefp_src vrefp_s 0 pwl(0 0 1u {vrefp})
rrefp vrefp_s vrefp 5
crefp vrefp 0 100n
vrefn_src vrefn_s 0 pwl(0 0 1u {vrefn})
rrefn vrefn_s vrefn 5
crefn vrefn 0 100n

* bias cell, with a diode standing in for OTA2's bias input
xbias vrefp vrefn ibias1 ibias2 vcm vdd 0 bias
xota2_diode ibias2 ibias2 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1

* input at common mode through 50 ohm a side, rising with the supply
vin_src vin_s 0 pwl(0 0 1u {vcm})
rinp vin_s vinp 50
rinn vin_s vinn 50

* trim bits, ramping with the supply
vtrim1_2 trim1_2 0 pwl(0 0 1u {vdd * floor(trim1_code / 4)})
vtrim1_1 trim1_1 0 pwl(0 0 1u {vdd * (floor(trim1_code / 2) - 2 * floor(trim1_code / 4))})
vtrim1_0 trim1_0 0 pwl(0 0 1u {vdd * (trim1_code - 2 * floor(trim1_code / 2))})
xint1 vinp vinn sump sumn outp outn trim1_2 trim1_1 trim1_0 0 vcm ibias1 vdd 0 int1

* DAC at level 9, half the units on each reference, ctl held by sources
vctl_lo ctl_lo 0 0
xup1 vdd vrefp vrefn sump vdd 0 dac_unit
xup2 vdd vrefp vrefn sump vdd 0 dac_unit
xup3 vdd vrefp vrefn sump vdd 0 dac_unit
xup4 vdd vrefp vrefn sump vdd 0 dac_unit
xup5 vdd vrefp vrefn sump vdd 0 dac_unit
xup6 vdd vrefp vrefn sump vdd 0 dac_unit
xup7 vdd vrefp vrefn sump vdd 0 dac_unit
xup8 vdd vrefp vrefn sump vdd 0 dac_unit
xup9 vdd vrefp vrefn sump vdd 0 dac_unit
xup10 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup11 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup12 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup13 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup14 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup15 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup16 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup17 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xup18 ctl_lo vrefp vrefn sump vdd 0 dac_unit
xun1 vdd vrefp vrefn sumn vdd 0 dac_unit
xun2 vdd vrefp vrefn sumn vdd 0 dac_unit
xun3 vdd vrefp vrefn sumn vdd 0 dac_unit
xun4 vdd vrefp vrefn sumn vdd 0 dac_unit
xun5 vdd vrefp vrefn sumn vdd 0 dac_unit
xun6 vdd vrefp vrefn sumn vdd 0 dac_unit
xun7 vdd vrefp vrefn sumn vdd 0 dac_unit
xun8 vdd vrefp vrefn sumn vdd 0 dac_unit
xun9 vdd vrefp vrefn sumn vdd 0 dac_unit
xun10 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun11 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun12 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun13 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun14 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun15 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun16 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun17 ctl_lo vrefp vrefn sumn vdd 0 dac_unit
xun18 ctl_lo vrefp vrefn sumn vdd 0 dac_unit

* next stages, OTA2's virtual ground and the comparator node settling at common mode
vnext next 0 pwl(0 0 1u {vcm})
xrint2_p outp next 0 rppd w=0.5e-6 l=2308u m=1 b=0
xrint2_n outn next 0 rppd w=0.5e-6 l=2308u m=1 b=0
xrsum_p outp next 0 rppd w=0.5e-6 l=962u m=1 b=0
xrsum_n outn next 0 rppd w=0.5e-6 l=962u m=1 b=0

* estimated wire loads of the next stages' inputs (30 fF in each of int2_rc and summer); the
* summing nodes and OTA1's own outputs carry theirs in the leaves
xcw_outp outp 0 cparasitic C=60f
xcw_outn outn 0 cparasitic C=60f

.control
save outp outn vcm ibias1
tran 10n 11u
let cm = (v(outp) + v(outn)) / 2
meas tran cm_end find cm at=11u
meas tran vcm_end find v(vcm) at=11u
let cm_err_mv = abs(cm_end - 0.6) * 1000
let cm_vcm_mv = (cm_end - vcm_end) * 1000
echo cm_err_mv = $&cm_err_mv
echo cm_vs_vcm_mv = $&cm_vcm_mv
.endc
.end
