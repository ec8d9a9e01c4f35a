* Zoom DAC: Thevenin levels at L = 0, 8 and 18
.include spice/dac.spice

vdd vdd 0 {vdd}
vdddrv vdddrv 0 {vdd}

* References, 5 ohm with 100 nF at the pins
vrp vrpsrc 0 {vrefp}
rrp vrpsrc vrefp 5
crp vrefp 0 100n
vrn vrnsrc 0 {vrefn}
rrn vrnsrc vrefn 5
crn vrefn 0 100n

* Clock, 5.12 MHz
vclk clksrc 0 pulse(0 {vdd} 20n 1n 1n 96.65n 195.3n)
rclk clksrc clkin 50
xclkbuf clk clkin vdd 0 sg13g2_buf_4

* Reset (L = 8) for 250 ns, then all bits cleared (L = 0), then all set (L = 18) from 1.2 us
vrst rst_n 0 pwl(0 0 250n 0 251n {vdd})
vd d 0 pwl(0 0 1200n 0 1201n {vdd})
xdac clk rst_n d d d d d d d d d d d d d d d d d d vrefp vrefn outp outn vdddrv 0 dac

* Outputs held at vcm, as the first integrator's virtual ground holds them. The Thevenin voltage
* is vcm plus the output current times the source resistance found in the operating point.
vop outp 0 {vcm}
von outn 0 {vcm}

.control
save i(vop) i(von) i(vdddrv) v(vdd) v(clk) v(xdac.q0) v(xdac.qb0)
op
let ip8 = i(vop)
let in8 = i(von)
alter vop 0.7
op
let rth = 0.1/(i(vop) - op1.ip8)
alter vop 0.6
tran 1n 2300n 0 2n
meas tran ip0 avg i(vop) from=1150n to=1190n
meas tran in0 avg i(von) from=1150n to=1190n
meas tran ip18 avg i(vop) from=2250n to=2290n
meas tran in18 avg i(von) from=2250n to=2290n
meas tran idrv avg i(vdddrv) from=1400n to=2300n

* unit 0 leaves reset set, is cleared at the falling edge near 313 ns and set again near 1289 ns
let half = v(vdd)[0]/2
meas tran tq_fall trig v(clk) val=half fall=1 td=300n targ v(xdac.q0) val=half fall=1 td=300n
meas tran tqb_rise trig v(clk) val=half fall=1 td=300n targ v(xdac.qb0) val=half rise=1 td=300n
meas tran tq_rise trig v(clk) val=half fall=1 td=1250n targ v(xdac.q0) val=half rise=1 td=1250n
meas tran tqb_fall trig v(clk) val=half fall=1 td=1250n targ v(xdac.qb0) val=half fall=1 td=1250n
let clk_to_q_ns = 1e9*max(max(tq_fall, tqb_rise), max(tq_rise, tqb_fall))
let skew_ps = 1e12*max(abs(tq_fall - tqb_rise), abs(tq_rise - tqb_fall))
let r = -op2.rth
let l0 = 1000*(ip0 - in0)*r
let l8 = 1000*(op1.ip8 - op1.in8)*r
let l18 = 1000*(ip18 - in18)*r
let pdrv = -1e6*idrv*v(vdd)[0]
let err0_mv = l0 + 600
let err8_mv = l8 - (1200*8/18 - 600)
let err18_mv = l18 - 600
let rth_kohm = r/1000
echo rth_kohm = $&rth_kohm
echo err_l0_mv = $&err0_mv
echo err_l8_mv = $&err8_mv
echo err_l18_mv = $&err18_mv
echo drv_clock_power_uw = $&pdrv
echo clk_to_q_ns = $&clk_to_q_ns
echo q_qb_skew_ps = $&skew_ps
.endc
.end
