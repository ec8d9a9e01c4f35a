SAR conversion time and coarse code check

.include spice/coarse.spice

* supply and references, 5 ohm with 100 nF at the pins
* The capacitors carry 200 mohm of ESR. With an ideal 100 nF, or with 20 mohm, runs stopped with
* "timestep too small" on vrefp when the SAR drivers switched.
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 5
crp vrefp_esr 0 100n
resrp vrefp vrefp_esr 200m
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 5
crn vrefn_esr 0 100n
resrn vrefn vrefn_esr 200m

* vcm as the bias cell's divider gives it, about 100 kohm
vcm vcm_src 0 {vcm}
rcm vcm_src vcm 100k
ccm vcm 0 10p

* clock from 50 ohm with 1 ns edges, through a kit buffer
vclk clk_gen 0 pulse(0 {vdd} 39.5n 1n 1n 96.65n 195.3n)
rclk clk_gen clk_src 50
xclkbuf clk clk_src vdd 0 sg13g2_buf_4

* reset for the first 20 ns
vrst rst_gen 0 pwl(0 0 20n 0 21n {vdd})
xrstbuf rst_n rst_gen vdd 0 sg13g2_buf_1

* fine bit, changing 20 ns after each rising edge, the latest it may come at slow
vbs bs_gen 0 pwl(
+ 0n {0*vdd} 60n {0*vdd} 61n {1*vdd} 255.3n {1*vdd} 256.3n {1*vdd} 450.6n {1*vdd}
+ 451.6n {0*vdd} 645.9n {0*vdd} 646.9n {1*vdd} 841.2n {1*vdd} 842.2n {0*vdd} 1036.5n {0*vdd}
+ 1037.5n {1*vdd} 1231.8n {1*vdd} 1232.8n {0*vdd} 1427.1n {0*vdd} 1428.1n {1*vdd})
xbsbuf bs bs_gen vdd 0 sg13g2_buf_1

* input steps 5 ns after each sampling edge, 50 ohm per side
vinp inp_src 0 pwl(
+ 0n 0.325 45n 0.325 46n 0.875 240.3n 0.875 241.3n 0.599 435.6n 0.599
+ 436.6n 0.601 630.9n 0.601 631.9n 0.43125 826.2n 0.43125 827.2n 0.73125 1021.5n 0.73125
+ 1022.5n 0.6425 1216.8n 0.6425 1217.8n 0.5575)
vinn inn_src 0 pwl(
+ 0n 0.875 45n 0.875 46n 0.325 240.3n 0.325 241.3n 0.601 435.6n 0.601
+ 436.6n 0.599 630.9n 0.599 631.9n 0.76875 826.2n 0.76875 827.2n 0.46875 1021.5n 0.46875
+ 1022.5n 0.5575 1216.8n 0.5575 1217.8n 0.6425)
rinp inp_src inp 50
rinn inn_src inn 50

* first integrator input resistors, 18 kohm per side to its virtual ground
vsum sum 0 {vcm}
rsump inp sum 18k
rsumn inn sum 18k

xcoarse inp inn vrefp vrefn vcm clk rst_n bs k3 k2 k1 k0
+ d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 coarse

* unit flip-flops as the load on d, reset values as in the converter
xdrv17 clk rst_n d17 0 q17 qb17 vdd 0 dac_drv
xdrv16 clk rst_n d16 0 q16 qb16 vdd 0 dac_drv
xdrv15 clk rst_n d15 0 q15 qb15 vdd 0 dac_drv
xdrv14 clk rst_n d14 0 q14 qb14 vdd 0 dac_drv
xdrv13 clk rst_n d13 0 q13 qb13 vdd 0 dac_drv
xdrv12 clk rst_n d12 0 q12 qb12 vdd 0 dac_drv
xdrv11 clk rst_n d11 0 q11 qb11 vdd 0 dac_drv
xdrv10 clk rst_n d10 0 q10 qb10 vdd 0 dac_drv
xdrv9 clk rst_n d9 0 q9 qb9 vdd 0 dac_drv
xdrv8 clk rst_n d8 0 q8 qb8 vdd 0 dac_drv
xdrv7 clk rst_n d7 vdd q7 qb7 vdd 0 dac_drv
xdrv6 clk rst_n d6 vdd q6 qb6 vdd 0 dac_drv
xdrv5 clk rst_n d5 vdd q5 qb5 vdd 0 dac_drv
xdrv4 clk rst_n d4 vdd q4 qb4 vdd 0 dac_drv
xdrv3 clk rst_n d3 vdd q3 qb3 vdd 0 dac_drv
xdrv2 clk rst_n d2 vdd q2 qb2 vdd 0 dac_drv
xdrv1 clk rst_n d1 vdd q1 qb1 vdd 0 dac_drv
xdrv0 clk rst_n d0 vdd q0 qb0 vdd 0 dac_drv

* k goes to the output pins
xk3 kb3 k3 vdd 0 sg13g2_inv_1
xk2 kb2 k2 vdd 0 sg13g2_inv_1
xk1 kb1 k1 vdd 0 sg13g2_inv_1
xk0 kb0 k0 vdd 0 sg13g2_inv_1

.control
save vdd clk k3 k2 k1 k0 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 xcoarse.bit3 xcoarse.bit2 xcoarse.bit1 xcoarse.bit0
tran 1n 1607.4n

let supply = vdd[0]
let half = supply / 2
let worst = 0
let worst_bits = 0
let k_errors = 0
let n = 1
foreach applied -0.55 0.55 -0.002 0.002 -0.3375 0.2625 0.085 -0.085
  meas tran rise_$&n when v(clk)=$&half rise=$&n
  meas tran fall_$&n when v(clk)=$&half fall=$&n
  let t_rise = rise_$&n
  let t_fall = fall_$&n
  let t_end = t_fall - 0.3n
  let t_read = t_rise + 195.3n - 1n
  let window = (time gt t_rise) * (time lt t_end)

  * last time each d bit is more than 10% of the supply away from its final level
  foreach bit d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran final$&n$bit find v($bit) at=$&t_end
    let level = final$&n$bit
    let away = abs(v($bit) - level) gt (0.1 * supply)
    let last = vecmax(time * away * window)
    if last gt t_rise
      let took = last - t_rise
      if took gt worst
        let worst = took
      end
    end
  end

  * the same for the SAR's own bits, without bs and the decoder
  foreach j 3 2 1 0
    meas tran bit$&n$j find v(xcoarse.bit$j) at=$&t_end
    let level = bit$&n$j
    let away = abs(v(xcoarse.bit$j) - level) gt (0.1 * supply)
    let last = vecmax(time * away * window)
    if last gt t_rise
      let took = last - t_rise
      if took gt worst_bits
        let worst_bits = took
      end
    end
  end

  * code registered by the falling edge, read before the next rising edge
  meas tran code3_$&n find v(k3) at=$&t_read
  meas tran code2_$&n find v(k2) at=$&t_read
  meas tran code1_$&n find v(k1) at=$&t_read
  meas tran code0_$&n find v(k0) at=$&t_read
  let code = 8 * (code3_$&n gt half) + 4 * (code2_$&n gt half) + 2 * (code1_$&n gt half) + (code0_$&n gt half)
  let position = ($applied + 0.6) / 0.075
  let ideal = floor(position)
  if ideal lt 0
    let ideal = 0
  end
  if ideal gt 15
    let ideal = 15
  end
  let margin = 0.075 * min(position - floor(position), ceil(position) - position)
  echo conversion $&n vin $applied code $&code ideal $&ideal
  if (margin ge 0.01) and (abs(code - ideal) gt 0)
    let k_errors = k_errors + 1
  end
  let n = n + 1
end

* no figures from a transient that stopped early
let t_last = vecmax(time)
if t_last ge 1606.4n
  let t_update_ns = worst * 1e9
  let t_bits_ns = worst_bits * 1e9
  echo t_update_ns = $&t_update_ns
  echo t_bits_ns = $&t_bits_ns
  echo k_errors = $&k_errors
else
  echo transient stopped at $&t_last s
end
.endc

.end
