bathy-zoom whole converter on transistors, DC input
* Until the trim procedure exists, both integrators run at the nominal trim code 3.

.param vin=0
.param tclk=195.3125n

* Looser than the other benches. Pilots at -0.48 and +0.51 V at these settings and at reltol=1e-4
* gave the same k and bs every cycle and integrator outputs within 0.06 mV (doc/simulation_time.rst),
* while 0 V, which sits on an MSB threshold, takes another path after a few cycles.
* KLU: on 4.5-period pilots it gave the same k and bs and integrator outputs within 1e-6 mV of the
* default solver, 16% less CPU, and it finds the operating point at slow, where the default solver
* does not (doc/failures/reference_timestep.rst).
.options reltol=3e-4 trtol=14 klu

.include spice/int1.spice
.include spice/int2.spice
.include spice/dac.spice
.include spice/coarse.spice
.include spice/bathy_zoom.spice

* supply and references, 5 ohm with 100 nF at each reference pin, the capacitor with 1 nH of ESL
* and 200 mohm of ESR
* The capacitor goes to ground below its ESR and ESL, so that no node of the network sits near
* 0 V, where only vntol bounds its Newton steps.
vsupply vdd 0 {vdd}
vrefp_src vrefp_s 0 {vrefp}
rrefp vrefp_s vrefp 5
lrefp vrefp crefp_l 1n
resrp crefp_l crefp_top 200m
crefp crefp_top 0 100n
vrefn_src vrefn_s 0 {vrefn}
rrefn vrefn_s vrefn 5
lrefn vrefn crefn_l 1n
resrn crefn_l crefn_top 200m
crefn crefn_top 0 100n

* differential input from 50 ohm per side
vinp_src vinp_s 0 {vcm + vin/2}
rinp vinp_s vinp 50
vinn_src vinn_s 0 {vcm - vin/2}
rinn vinn_s vinn 50

* clock from 50 ohm with 1 ns edges through a kit buffer; first rising edge at T/2
vclk_src clk_s 0 pulse(0 {vdd} {tclk/2 - 0.5n} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_s clk_r 50
xclkbuf clk clk_r vdd 0 sg13g2_buf_16

* reset released a quarter period before the first rising edge
vrst_src rst_s 0 pwl(0 0 {tclk/4} 0 {tclk/4 + 1n} {vdd})
rrst rst_s rst_r 50
xrstbuf rst_n rst_r vdd 0 sg13g2_buf_2

* nominal trim code 3
xtie_hi1 trim_hi vdd 0 sg13g2_tiehi
xtie_lo1 trim_lo vdd 0 sg13g2_tielo

xdut vdd 0 vinp vinn vrefp vrefn clk rst_n trim_lo trim_hi trim_hi trim_lo trim_hi trim_hi
+ k3 k2 k1 k0 bs bathy_zoom

* outputs into the decimator's input gates
xload3 k3_b k3 vdd 0 sg13g2_inv_1
xload2 k2_b k2 vdd 0 sg13g2_inv_1
xload1 k1_b k1 vdd 0 sg13g2_inv_1
xload0 k0_b k0 vdd 0 sg13g2_inv_1
xloadb bs_b bs vdd 0 sg13g2_inv_1

* 96 cycles; outputs read T/8 before each rising edge on a T/8 grid. The charges are
* taken from the rising edge of cycle 24 (24.5 T) to that of cycle 96 (96.5 T).
.tran {tclk/8} {96.5*tclk} 0 {tclk/40}

* Step bound where a comparator can fire. A failed Newton solve is retried by ngspice from the
* diverged iterate, so one failed solve at a comparator or flip-flop edge ends the run, and
* shorter steps there make that rarer without removing it (doc/failures/reference_timestep.rst).
* Two behavioural sources, each into its own 1 pF to ground and connected to nothing in the
* converter, carry a 1 GHz sine and cosine from 2 ns before each rising edge to 25 ns after it
* (the SAR) and from 2 ns before to 6 ns after each falling edge (the unit flip-flops), with 1 ns
* raised-cosine ramps. On 4.5-period pilots the truncation-error control on their capacitors held
* the steps there to a median of 57 ps and about 80 ps at most, except one step a period of 150 to
* 570 ps ending on the clock source's corner 0.5 ns before the rising edge. The traced stalls
* began on steps of 150 to 280 ps inside the SAR. Outside the windows both sources sit at 0 V and
* bound nothing. On the same pilots k, bs and the integrator outputs moved by under 0.03 mV.
.param fstep=1g
.func qph(t) {t - tclk/2 + 2n - tclk*floor((t - tclk/2 + 2n)/tclk)}
.func rampw(p,a,b) {(p<a-1n || p>b+1n) ? 0 : (p<a ? 0.5-0.5*cos(pi*(p-a+1n)/1n) : (p>b ? 0.5+0.5*cos(pi*(p-b)/1n) : 1))}
.func stepwin(t) {rampw(qph(t),0,27n) + rampw(qph(t),97.5n,105.5n)}
bstep1 nstep1 0 v = stepwin(time)*sin(2*pi*fstep*time)
bstep2 nstep2 0 v = stepwin(time)*cos(2*pi*fstep*time)
cstep1 nstep1 0 1p
cstep2 nstep2 0 1p

.control
set wr_singlescale
set wr_vecnames
save v(k3) v(k2) v(k1) v(k0) v(bs) i(vsupply) i(vrefp_src) i(vrefn_src) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)
run
meas tran q_vdd integ i(vsupply) from=4.78515625u to=18.84765625u
meas tran q_vrefp integ i(vrefp_src) from=4.78515625u to=18.84765625u
meas tran q_vrefn integ i(vrefn_src) from=4.78515625u to=18.84765625u
meas tran y1_max max v(xdut.y1p)
meas tran y1_min min v(xdut.y1p)
meas tran y2_max max v(xdut.y2p)
meas tran y2_min min v(xdut.y2p)
linearize v(k3) v(k2) v(k1) v(k0) v(bs)
wrdata dc_samples.txt v(k3) v(k2) v(k1) v(k0) v(bs)
.endc
.end
