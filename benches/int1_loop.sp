int1_loop: differential and CMFB loop gain of the first integrator with its real load

.param trim1_code=3 trim2_code=3

* Both loops are broken with Tian's two-injection method, which keeps the operating point and
* accounts for loading on both sides. The differential probe sits between OTA1's outputs and
* the integrator network. The CM loop is inside OTA1, so its probe replaces the cell's RG
* resistor (sense node cms to the CMFB gate cmg), which is first altered to an open circuit.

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
vin_src vin_s 0 {vcm}
rinp vin_s vinp 50
rinn vin_s vinn 50

* trim bits
vtrim1_2 trim1_2 0 {vdd * floor(trim1_code / 4)}
vtrim1_1 trim1_1 0 {vdd * (floor(trim1_code / 2) - 2 * floor(trim1_code / 4))}
vtrim1_0 trim1_0 0 {vdd * (trim1_code - 2 * floor(trim1_code / 2))}

* first integrator, OTA outputs opened by the probes
xrc vinp vinn sump sumn outp_l outn_l trim1_2 trim1_1 trim1_0 0 vdd 0 int1_rc
xota sump sumn outp outn vcm ibias1 vdd_ota 0 ota1
vdd_ota vdd_ota 0 {vdd}
vprobe_p outp_l outp dc 0 ac 0
vprobe_n outn_l outn dc 0 ac 0
iprobe_p 0 outp dc 0 ac 0
iprobe_n 0 outn dc 0 ac 0
vprobe_c xota.cmg xota.cms dc 0 ac 0
iprobe_c 0 xota.cms dc 0 ac 0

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
xrint2_p outp_l next 0 rppd w=0.5e-6 l=2308u m=1 b=0
xrint2_n outn_l next 0 rppd w=0.5e-6 l=2308u m=1 b=0
xrsum_p outp_l next 0 rppd w=0.5e-6 l=962u m=1 b=0
xrsum_n outn_l next 0 rppd w=0.5e-6 l=962u m=1 b=0

* estimated wire loads of the next stages' inputs (30 fF in each of int2_rc and summer); the
* summing nodes and OTA1's own outputs carry theirs in the leaves
xcw_outp outp_l 0 cparasitic C=60f
xcw_outn outn_l 0 cparasitic C=60f

.control
op
let ota1_power_uw = -i(vdd_ota) * v(vdd_ota) * 1e6
let out_cm_mv = (v(outp) + v(outn)) / 2 * 1000
echo ota1_power_uw = $&ota1_power_uw
echo out_cm_mv = $&out_cm_mv

alter n.xota.xrg.nr1 l=1 a1=0 a2=0 p1=0 p2=0
save vdd_ota#branch outp outn outp_l outn_l sump sumn xota.cms xota.cmg vprobe_p#branch vprobe_n#branch vprobe_c#branch

* differential, voltage then current injection
alter @vprobe_p[acmag] = 1
alter @vprobe_n[acmag] = -1
ac dec 20 10 1g
alter @vprobe_p[acmag] = 0
alter @vprobe_n[acmag] = 0
alter @iprobe_p[acmag] = 1
alter @iprobe_n[acmag] = -1
ac dec 20 10 1g
alter @iprobe_p[acmag] = 0
alter @iprobe_n[acmag] = 0

* common mode at the CMFB gate
alter @vprobe_c[acmag] = 1
ac dec 20 10 1g
alter @vprobe_c[acmag] = 0
alter @iprobe_c[acmag] = 1
ac dec 20 10 1g

let tv_dm = -(ac1.v(outp) - ac1.v(outn)) / (ac1.v(outp_l) - ac1.v(outn_l))
let idm = ac2.vprobe_p#branch - ac2.vprobe_n#branch
let ti_dm = -(2 + idm) / idm
let t_dm = (tv_dm * ti_dm - 1) / (tv_dm + ti_dm + 2)
let tv_cm = -ac3.v(xota.cms) / ac3.v(xota.cmg)
let icm = ac4.vprobe_c#branch
let ti_cm = -(1 + icm) / icm
let t_cm = (tv_cm * ti_cm - 1) / (tv_cm + ti_cm + 2)

let mag_dm = abs(t_dm)
let mag_cm = abs(t_cm)
let ph_dm = 180 / pi * cph(t_dm)
let ph_cm = 180 / pi * cph(t_cm)
meas ac fc_dm when mag_dm=1 fall=last
meas ac fc_cm when mag_cm=1 fall=last
meas ac phc_dm find ph_dm at=fc_dm
meas ac phc_cm find ph_cm at=fc_cm
let a_ota = abs((ac1.v(outp) - ac1.v(outn)) / (ac1.v(sump) - ac1.v(sumn)))
meas ac a0_ota find a_ota at=10
let pm_dm = 180 + phc_dm
let pm_cm = 180 + phc_cm
let fc_dm_mhz = fc_dm / 1e6
let fc_cm_mhz = fc_cm / 1e6
let gain_ota_db = db(a0_ota)
echo pm_dm_deg = $&pm_dm
echo pm_cm_deg = $&pm_cm
echo fc_dm_mhz = $&fc_dm_mhz
echo fc_cm_mhz = $&fc_cm_mhz
echo ota_gain_db = $&gain_ota_db
.endc
.end
