* Fine comparator: decision delay at a 1 mV input, power and kick-back

vdd vdd 0 {vdd}
vddcmp vddcmp 0 {vdd}

* Clock, 5.12 MHz
vclk clksrc 0 pulse(0 {vdd} 20n 1n 1n 96.65n 195.3n)
rclk clksrc clkin 50
xclkbuf clk clkin vdd 0 sg13g2_buf_4

* Summer driven so that the comparator sees about +1, -1, +1, -1 mV at the four rising edges.
* v1 needs about 8 mV per mV at the summer output, and it also cancels the direct path, whose rails
* weigh 0.028 vdd in v1 terms.
vint2 v2 0 {vcm}
vdp dp 0 {vdd}
vdn dn 0 0
vv1p v1p 0 pwl(0 {vcm+(8.1m-0.02807*vdd)/2} 117n {vcm+(8.1m-0.02807*vdd)/2}
+ 118n {vcm+(-8.1m-0.02807*vdd)/2} 312n {vcm+(-8.1m-0.02807*vdd)/2}
+ 313n {vcm+(8.1m-0.02807*vdd)/2} 508n {vcm+(8.1m-0.02807*vdd)/2}
+ 509n {vcm+(-8.1m-0.02807*vdd)/2})
vv1n v1n 0 pwl(0 {vcm-(8.1m-0.02807*vdd)/2} 117n {vcm-(8.1m-0.02807*vdd)/2}
+ 118n {vcm-(-8.1m-0.02807*vdd)/2} 312n {vcm-(-8.1m-0.02807*vdd)/2}
+ 313n {vcm-(8.1m-0.02807*vdd)/2} 508n {vcm-(8.1m-0.02807*vdd)/2}
+ 509n {vcm-(-8.1m-0.02807*vdd)/2})
xsum v1p v1n v2 v2 dp dn cmpp cmpn 0 summer
xcmp clk cmpp cmpn bs bsb vddcmp 0 fine_comp

.tran 0.1n 780n 0 0.1n
.control
save v(clk) v(cmpp) v(cmpn) v(bs) v(bsb) i(vddcmp) v(vdd)
run
let half = v(vdd)[0]/2
let vdiff = v(cmpp)-v(cmpn)
let vcmin = (v(cmpp)+v(cmpn))/2
meas tran vin1 find vdiff at=19n
meas tran vin2 find vdiff at=214n
* the SR latch starts from whatever the operating point left, so the first edge is not timed
meas tran td_fall2 trig v(clk) val=half rise=2 targ v(bs) val=half fall=1 td=210n
meas tran td_rise3 trig v(clk) val=half rise=3 targ v(bs) val=half rise=1 td=405n
meas tran td_fall4 trig v(clk) val=half rise=4 targ v(bs) val=half fall=1 td=600n
meas tran icmp avg i(vddcmp) from=20.5n to=606n
meas tran cm_before find vcmin at=214n
meas tran cm_low min vcmin from=214n to=300n
let vin_mv = 1000*min(abs(vin1), abs(vin2))
let delay_ns = 1e9*max(td_fall2, max(td_rise3, td_fall4))
let power_uw = -1e6*icmp*v(vdd)[0]
let kick_mv = 1000*(cm_before - cm_low)
echo vin_mv = $&vin_mv
echo delay_ns = $&delay_ns
echo power_uw = $&power_uw
echo kick_mv = $&kick_mv
.endc
.end
