* Whole-converter testbench environment: supply, references, clock, trim pins, DUT and output loads.
* The deck gives vinp, vinn (each from 50 ohm), rst_n, and the parameters tclk, trim1_code and
* trim2_code.

.include spice/int1.spice
.include spice/int2.spice
.include spice/dac.spice
.include spice/coarse.spice
.include spice/overload.spice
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

* clock from 50 ohm with 1 ns edges through a kit buffer; first rising edge at T/2
vclk_src clk_s 0 pulse(0 {vdd} {tclk/2 - 0.5n} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_s clk_r 50
xclkbuf clk clk_r vdd 0 sg13g2_buf_16

* trim pins, static
vtrim12 trim12 0 {vdd*floor(trim1_code/4)}
vtrim11 trim11 0 {vdd*(floor(trim1_code/2) - 2*floor(trim1_code/4))}
vtrim10 trim10 0 {vdd*(trim1_code - 2*floor(trim1_code/2))}
vtrim22 trim22 0 {vdd*floor(trim2_code/4)}
vtrim21 trim21 0 {vdd*(floor(trim2_code/2) - 2*floor(trim2_code/4))}
vtrim20 trim20 0 {vdd*(trim2_code - 2*floor(trim2_code/2))}

xdut vdd 0 vinp vinn vrefp vrefn clk rst_n trim12 trim11 trim10 trim22 trim21 trim20
+ k3 k2 k1 k0 bs bathy_zoom

* outputs into the decimator's input gates
xload3 k3_b k3 vdd 0 sg13g2_inv_1
xload2 k2_b k2 vdd 0 sg13g2_inv_1
xload1 k1_b k1 vdd 0 sg13g2_inv_1
xload0 k0_b k0 vdd 0 sg13g2_inv_1
xloadb bs_b bs vdd 0 sg13g2_inv_1

* Step bound where the SAR and the unit flip-flops switch. With chgtol=3e-15 the step control sees
* the logic nodes whose charge swing is above about 3 fC, but a step still grows along the slow ramp of the SAR's ready delay and can
* then span the chain that follows it (doc/failures/reference_timestep.rst). Two behavioural
* sources, each into its own 1 pF to ground and connected to nothing in the converter, carry a
* 1 GHz sine and cosine from 2 ns before each rising edge to 22 ns after it (the slowest
* conversion ends 20 ns after the edge) and from 2 ns before to 3 ns after each falling edge, with
* 1 ns raised-cosine ramps, and hold the steps there to under about 80 ps. Outside the windows both
* sources sit at 0 V. A 0.5 GHz bound let steps of 200 ps through, and two of twelve runs stopped.
.param fstep=1g
.func qph(t) {t - tclk/2 + 2n - tclk*floor((t - tclk/2 + 2n)/tclk)}
.func rampw(p,a,b) {(p<a-1n || p>b+1n) ? 0 : (p<a ? 0.5-0.5*cos(pi*(p-a+1n)/1n) : (p>b ? 0.5+0.5*cos(pi*(p-b)/1n) : 1))}
.func stepwin(t) {rampw(qph(t),0,24n) + rampw(qph(t),97.5n,102.66n)}
* The window after the rising edge also stays open for as long as a conversion runs (clk high and
* the SAR's step pointer short of done), since the extracted core converts more slowly than the
* schematic and ends after 22 ns at slow. Both conditions are smooth in the node voltages, and
* reading them loads nothing.
.func busy() {0.25*(1 + tanh((v(clk) - vdd/2)/0.1))*(1 - tanh((v(xdut.xcoarse.xctrl.core_step_7_) - vdd/2)/0.1))}
bstep1 nstep1 0 v = max(stepwin(time), busy())*sin(2*pi*fstep*time)
bstep2 nstep2 0 v = max(stepwin(time), busy())*cos(2*pi*fstep*time)
cstep1 nstep1 0 1p
cstep2 nstep2 0 1p
