bathy-zoom overload and recovery: 20% beyond full scale, then back in range

.param tclk=195.3125n
.param vin_over=0.72
.param vin_back=0.3

* the settings of the dc bench
.options reltol=5e-4 trtol=20 chgtol=3e-15 vntol=1e-4 klu

.param trim1_code=3 trim2_code=3
.include benches/converter.inc

* Differential input from 50 ohm per side. The loop runs about 18 periods in overload, longer
* than the detector's run of ten equal bits, and comes back in range a quarter period after the
* twentieth falling edge.
vinp_src vinp_s 0 pwl(0 {vcm + vin_over/2} {20.25*tclk} {vcm + vin_over/2} {20.25*tclk + 1n} {vcm + vin_back/2})
rinp vinp_s vinp 50
vinn_src vinn_s 0 pwl(0 {vcm - vin_over/2} {20.25*tclk} {vcm - vin_over/2} {20.25*tclk + 1n} {vcm - vin_back/2})
rinn vinn_s vinn 50

* reset released a quarter period before the first rising edge
vrst_src rst_s 0 pwl(0 0 {tclk/4} 0 {tclk/4 + 1n} {vdd})
rrst rst_s rst_r 50
xrstbuf rst_n rst_r vdd 0 sg13g2_buf_2

* 38 periods back in range, two recovery windows of 16 beyond the 20 that the row allows
.tran {tclk/8} {58.5*tclk} 0 {tclk/40}

.control
set wr_singlescale
set wr_vecnames
save v(k3) v(k2) v(k1) v(k0) v(bs) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.hold)
run
linearize v(k3) v(k2) v(k1) v(k0) v(bs) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.hold)
wrdata start_samples.txt v(k3) v(k2) v(k1) v(k0) v(bs) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n) v(xdut.hold)
.endc
.end
