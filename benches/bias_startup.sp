bias_startup: start-up time of the bias generator after a supply ramp

* supply and references ramp from 0 V in 1 us, the references behind their 5 ohm and 100 nF
vdd vdd 0 pwl(0 0 1u {vdd})
vrefp_src vrefp_s 0 pwl(0 0 1u {vrefp})
rrefp vrefp_s vrefp 5
crefp vrefp 0 100n
vrefn_src vrefn_s 0 pwl(0 0 1u {vrefn})
rrefn vrefn_s vrefn 5
crefn vrefn 0 100n

* bias cell, its supply current measured apart
vbias_supply vdd vdd_bias 0
xbias vrefp vrefn ibias1 ibias2 vcm vdd_bias 0 bias

* loads, OTA1 itself with its inputs at vcm and a diode standing in for OTA2's bias input
vsense1 ibias1 ib1 0
xota1 vcm vcm out1p out1n vcm ib1 vdd 0 ota1
vsense2 ibias2 ib2 0
xota2_diode ib2 ib2 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1

.control
save vsense1#branch vsense2#branch vbias_supply#branch vcm vdd
tran 10n 21u
meas tran ib1_final find i(vsense1) at=21u
meas tran ib2_final find i(vsense2) at=21u
let err = abs(i(vsense1) / ib1_final - 1)
meas tran t_settle when err=0.1 cross=last
let t_start_us = (t_settle - 1u) * 1e6
if t_start_us < 0
  let t_start_us = 0
end
let t_settle_us = t_settle * 1e6
let ibias1_ua = ib1_final * 1e6
let ibias2_ua = ib2_final * 1e6
meas tran vcm_final find v(vcm) at=21u
let supply_power = i(vbias_supply) * v(vdd)
meas tran bias_power find supply_power at=21u
let bias_power_uw = bias_power * 1e6
echo t_start_us = $&t_start_us
echo t_from_ramp_start_us = $&t_settle_us
echo ibias1_ua = $&ibias1_ua
echo ibias2_ua = $&ibias2_ua
echo vcm_v = $&vcm_final
echo bias_power_uw = $&bias_power_uw
.endc
.end
