bathy-zoom reset released late in a high phase, then the first periods of conversion

.param vin=0.51
.param tclk=195.3125n

* the settings of the dc bench
.options reltol=5e-4 trtol=20 chgtol=3e-15 vntol=1e-4 klu

.param trim1_code=3 trim2_code=3
.include benches/converter.inc

* differential input from 50 ohm per side
vinp_src vinp_s 0 {vcm + vin/2}
rinp vinp_s vinp 50
vinn_src vinn_s 0 {vcm - vin/2}
rinn vinn_s vinn 50

* rst_n rises 1 ns before the clock starts to fall at the end of the first high phase
vrst_src rst_s 0 pwl(0 0 {tclk - 2.5n} 0 {tclk - 1.5n} {vdd})
rrst rst_s rst_r 50
xrstbuf rst_n rst_r vdd 0 sg13g2_buf_2

.tran {tclk/8} {8.5*tclk} 0 {tclk/40}

.control
set wr_singlescale
set wr_vecnames
save v(k3) v(k2) v(k1) v(k0) v(bs) v(xdut.y1p) v(xdut.y1n)
run
linearize v(k3) v(k2) v(k1) v(k0) v(bs) v(xdut.y1p) v(xdut.y1n)
wrdata start_samples.txt v(k3) v(k2) v(k1) v(k0) v(bs) v(xdut.y1p) v(xdut.y1n)
.endc
.end
