* Second integrator: loop phase margins, output common mode, swing and gain at the loop's swing

.param trim1_code=3 trim2_code=3

* Supply, references and bias. Each OTA copy has its own bias cell, and the other output of each
* cell goes into a copy of OTA1's bias diode.
vdd vdd 0 {vdd}
vddota vddota 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 5
crefp vrefp 0 100n
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 5
crefn vrefn 0 100n
xbias vrefp vrefn ibias1 ibias vcmd vdd 0 bias
xota1_diode ibias1 ibias1 0 0 sg13_lv_nmos w=8u l=4u ng=2 m=1
xbias_ol vrefp vrefn ibias1_ol ibias2 vcm_ol vdd 0 bias
xota1_diode_ol ibias1_ol ibias1_ol 0 0 sg13_lv_nmos w=8u l=4u ng=2 m=1

* The first integrator's outputs at rest, on the bias cell's vcm. In differential mode both
* sides of R2 and of the summer meet at this one node, so it carries no differential signal.
vint1 v1 vcmd 0

* Trim pins of the second integrator, bit by bit from the code
vt2b2 t2b2 0 {vdd*floor(trim2_code/4)}
vt2b1 t2b1 0 {vdd*(floor(trim2_code/2)-2*floor(trim2_code/4))}
vt2b0 t2b0 0 {vdd*(trim2_code-2*floor(trim2_code/2))}

* Integrator under test, built from its two cells as in spice/int2.spice so that the loop can be
* broken between the RC network and the OTA gates
xrc v1 v1 sump sumn outp outn t2b2 t2b1 t2b0 0 vdd 0 int2_rc
vinjp gp sump dc 0 ac 0
vinjn gn sumn dc 0 ac 0
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0
vinjc vcmi vcmd dc 0 ac 0
xota gp gn outp outn vcmi ibias vddota 0 ota2

* Load: summer into the fine comparator, direct path from a flip-flop held set (rst_n on 0)
xsum v1 v1 outp outn dp dn cmpp cmpn 0 summer
xdrv 0 0 vdd dp dn vdd 0 dac_drv_set
vclk clksrc 0 0
rclk clksrc clkin 50
xclkbuf clk clkin vdd 0 sg13g2_buf_4
xcmp clk cmpp cmpn bs bsb vdd 0 fine_comp

* Open-loop copy for the swing, with the same summer load; the flip-flop outputs sit at the rails
vol olp vcm_ol dc 0
xol olp vcm_ol olop olon vcm_ol ibias2 vdd 0 ota2
xsum2 vcm_ol vcm_ol olop olon vdd 0 olsp olsn 0 summer

* Summer weights and R2 C2, each cell alone between ideal sources
vw1p w1p 0 0
vw1n w1n 0 0
vw2p w2p 0 0
vw2n w2n 0 0
vw0p w0p 0 0
vw0n w0n 0 0
vwop wop 0 0
vwon won 0 0
xsumw w1p w1n w2p w2n w0p w0n wop won 0 summer
vrin rin 0 dc {vcm+0.1}
vrsum rsum 0 dc {vcm} ac 0
vrout rout 0 dc {vcm} ac 1
vrfix rfix 0 {vcm}
xrcw rin rfix rsum rfix rfix rout t2b2 t2b1 t2b0 0 vdd 0 int2_rc

* The integrating capacitors leave the outputs open-loop at DC
.nodeset v(outp)=0.6 v(outn)=0.6 v(olop)=0.6 v(olon)=0.6

.control
save i(vwop) i(vwon) i(vrin) i(vrsum) v(outp) v(outn) v(gp) v(gn) v(sump) v(sumn) v(vcmi) v(xota.vsense) v(olop) v(olon) i(vinjp) i(vinjn) v(vddota) i(vddota)
op
let vocm = 1000*(v(outp)+v(outn))/2
echo vocm_mv = $&vocm
let pota = -1e6*i(vddota)*v(vddota)
echo ota2_power_uw = $&pota

* Differential loop: Tian's double injection at the OTA gates, voltage then current. T also
* crosses 0 dB near 1/(2 pi R2 C2), rising, because C2 opens the loop at DC, so the margin is read
* at the last crossing.
alter vinjp acmag=0.5
alter vinjn acmag=-0.5
ac dec 20 1k 1g
let vx = v(gp)-v(gn)
let vy = v(sump)-v(sumn)
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=0.5
alter iinjn acmag=-0.5
ac dec 20 1k 1g
let iy = (i(vinjp)-i(vinjn))/2
let ix = 0.5-iy
let tv = -ac1.vy/ac1.vx
let ti = iy/ix
let tdm = (tv*ti-1)/(tv+ti+2)
let tdm_db = db(tdm)
let tdm_ph = 180/pi*cph(tdm)
meas ac ugf_dm when tdm_db=0 cross=last
meas ac ph_dm find tdm_ph when tdm_db=0 cross=last
let pmdm = 180+ph_dm
echo pm_dm_deg = $&pmdm
let ugfdm = ugf_dm/1e6
echo ugf_dm_mhz = $&ugfdm

* Common-mode loop: Middlebrook voltage injection in series with the vcm gate of the CMFB pair.
* The pair sees only vsense - vcm, so this stands for a series source at its sense gate, which no
* port reaches: T = H/(1-H) with H = vsense/vcm_injected. A scratch copy of ota2 with the sense gate
* cut read 3.8 deg more at tt, because the pair's tail moves a little with vcm.
alter iinjp acmag=0
alter iinjn acmag=0
alter vinjc acmag=1
ac dec 20 1k 1g
let hcm = v(xota.vsense)/v(vcmi)
let tcm = hcm/(1-hcm)
let tcm_db = db(tcm)
let tcm_ph = 180/pi*cph(tcm)
meas ac ugf_cm when tcm_db=0 cross=last
meas ac ph_cm find tcm_ph when tcm_db=0 cross=last
meas ac tcm_dc_db find tcm_db at=1e3
let pmcm = 180+ph_cm
echo pm_cm_deg = $&pmcm
let ugfcm = ugf_cm/1e6
echo ugf_cm_mhz = $&ugfcm

* Swing: per-side output range over which the open-loop gain stays at least half its peak.
* The loop's own worst case is 40 mV per side of y2 (80 mV differential).
dc vol -0.1 0.1 0.0001
let vod = v(olop)-v(olon)
let gain = deriv(vod)
let gpk = vecmax(gain)
let gth = gpk/2
meas dc vod_lo find vod when gain=gth cross=1
meas dc vod_hi find vod when gain=gth cross=last
meas dc g_pos find gain when vod=0.08
meas dc g_neg find gain when vod=-0.08
let gsw_db = db(min(g_pos, g_neg))
echo gain_at_swing_db = $&gsw_db
let gpk_db = db(gpk)
let swing = 1000*min(abs(vod_lo), abs(vod_hi))/2
echo gain_peak_db = $&gpk_db
echo swing_mv = $&swing

* Summer: transfer conductance of each input pair to the shorted outputs
alter vw1p dc=0.5
alter vw1n dc=-0.5
op
let gw1 = i(vwop)-i(vwon)
set gw1 = $&gw1
alter vw1p dc=0
alter vw1n dc=0
alter vw2p dc=0.5
alter vw2n dc=-0.5
op
let gw2 = i(vwop)-i(vwon)
set gw2 = $&gw2
alter vw2p dc=0
alter vw2n dc=0
alter vw0p dc=0.5
alter vw0n dc=-0.5
op
let gw0 = i(vwop)-i(vwon)
let rs1_kohm = 1e-3/$gw1
let rs2_ratio = $gw1/$gw2
let rs0_ratio = $gw1/gw0
echo rs1_kohm = $&rs1_kohm
echo rs2_over_rs1 = $&rs2_ratio
echo rs0_over_rs1 = $&rs0_ratio

* R2 from 100 mV across it, C2 at code 3 from the current into the summing node
let r2 = 0.1/(-i(vrin))
set r2 = $&r2
ac lin 1 100k 100k
let c2 = imag(i(vrsum))/(2*pi*1e5)
let tau2_ns = 1e9*$r2*c2
let r2_kohm = $r2/1000
echo r2_kohm = $&r2_kohm
echo tau2_ns = $&tau2_ns
.endc
.end
