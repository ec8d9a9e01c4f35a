bias_startup: start-up time of the bias generator after a supply ramp and from its zero-current state

* A figure is printed only when ibias1 ends inside its window at the corner: within 15% of
* 2 n Vt ln(8) / R_B, the constant-gm current for the corner's own rppd core resistor and
* temperature, with n = 1.41 fitted at tt (4.99 uA). The window follows the resistor and
* temperature corners, so it holds at crossed corners too, while a core that sits in its
* zero-current state (0 uA) or is pushed off its point by a leaking start-up (9.3 uA) lands outside.

* supply and references ramp from 0 V in 1 us, the references behind their 5 ohm and 100 nF
vdd vdd 0 pwl(0 0 1u {vdd})
vrefp_src vrefp_s 0 pwl(0 0 1u {vrefp})
rrefp vrefp_s vrefp 5
crefp vrefp 0 100n
vrefn_src vrefn_s 0 pwl(0 0 1u {vrefn})
rrefn vrefn_s vrefn 5
crefn vrefn 0 100n

* Case 1, ramp: bias cell with its supply current measured apart
vbias_supply vdd vdd_bias 0
xbias vrefp vrefn ibias1 ibias2 vcm vdd_bias 0 bias

* loads, OTA1 itself with its inputs at vcm and a diode standing in for OTA2's bias input
vsense1 ibias1 ib1 0
xota1 vcm vcm out1p out1n vcm ib1 vdd 0 ota1
vsense2 ibias2 ib2 0
xota2_diode ib2 ib2 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1

* Case 2, zero current: a second cell whose core gates are clamped off (ng to vss, pg to vdd)
* by two kit switches until 8 us, with the supply long settled, then released
xbias_z vrefp vrefn ibias1_z ibias2_z vcm_z vdd 0 bias
vclamp clamp 0 pwl(0 0 1u {vdd} 8u {vdd} 8.01u 0)
vclampb clampb 0 pwl(0 0 8u 0 8.01u {vdd})
xclamp_n xbias_z.ng clamp 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xclamp_p xbias_z.pg clampb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
vsense1_z ibias1_z ib1_z 0
xota1_diode_z ib1_z ib1_z 0 0 sg13_lv_nmos w=8u l=4u ng=2 m=1
xota2_diode_z ibias2_z ibias2_z 0 0 sg13_lv_nmos w=4u l=2u ng=1 m=1

* Window: a copy of the core resistor at its working voltage, and the temperature
vrb rb 0 0.07
xrb_copy rb 0 0 rppd w=1e-6 l=118u m=1 b=0
btemp tk 0 v=temper+273.15

.control
save vsense1#branch vsense2#branch vsense1_z#branch vbias_supply#branch vrb#branch vcm vdd tk xbias_z.ng xbias_z.pg
tran 10n 29u

* window at this corner
meas tran irb find i(vrb) at=29u
let rb_ohm = -0.07 / irb
meas tran t_kelvin find v(tk) at=29u
let ib_expected = 2 * 1.41 * 8.617e-5 * t_kelvin * log(8) / rb_ohm
let ib_lo = 0.85 * ib_expected
let ib_hi = 1.15 * ib_expected

* case 1: settling after the ramp, to the final current
meas tran ib1_final find i(vsense1) at=21u
meas tran ib2_final find i(vsense2) at=21u
let err = abs(i(vsense1) / ib1_final - 1)
meas tran t_settle when err=0.1 cross=last
* settled before the ramp ends counts as 0 us after it
let t_ramp_us = (t_settle - 1u) * 1e6
if t_ramp_us < 0
  let t_ramp_us = 0
end

* case 2: from the release of the clamps
meas tran ib1z_held find i(vsense1_z) at=7.9u
meas tran ib1z_final find i(vsense1_z) at=29u
let errz = abs(i(vsense1_z) / ib1z_final - 1)
meas tran t_settle_z when errz=0.1 cross=last
let t_release_us = (t_settle_z - 8.01u) * 1e6

meas tran vcm_final find v(vcm) at=21u
let supply_power = i(vbias_supply) * v(vdd)
meas tran bias_power find supply_power at=21u

let ibias1_ua = ib1_final * 1e6
let ibias1_zero_ua = ib1z_final * 1e6
let ibias1_held_ua = ib1z_held * 1e6
let window_lo_ua = ib_lo * 1e6
let window_hi_ua = ib_hi * 1e6
echo window_lo_ua = $&window_lo_ua
echo window_hi_ua = $&window_hi_ua
echo ibias1_ua = $&ibias1_ua
echo ibias1_released_ua = $&ibias1_zero_ua
echo ibias1_held_ua = $&ibias1_held_ua

* the figures only when both cells end inside the window
let margin_ramp = (ib1_final - ib_lo) * (ib_hi - ib1_final)
let margin_release = (ib1z_final - ib_lo) * (ib_hi - ib1z_final)
let inside = 0
if margin_ramp > 0
  if margin_release > 0
    let inside = 1
  end
end
if inside > 0
  let t_start_us = max(t_ramp_us, t_release_us)
  let ibias2_ua = ib2_final * 1e6
  let bias_power_uw = bias_power * 1e6
  echo t_start_us = $&t_start_us
  echo t_after_ramp_us = $&t_ramp_us
  echo t_after_release_us = $&t_release_us
  echo ibias2_ua = $&ibias2_ua
  echo vcm_v = $&vcm_final
  echo bias_power_uw = $&bias_power_uw
else
  echo bias current outside its window, no start-up time printed
end
.endc
.end
