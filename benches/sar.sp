SAR conversion time and coarse code check

.include spice/int1.spice
.include spice/dac.spice
.include spice/coarse.spice

* KLU. Gmin and source stepping fail on this deck at every corner, and with the default solver
* only the transient fallback found its operating point, which failed at slow once the schematic of
* the core lost its estimated wire loads. KLU finds it by gmin stepping, as it does for the dc bench
* (doc/failures/sar_slow_operating_point.rst).
.options klu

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

* bias cell for vcm and OTA1's current; ibias2 into a diode like OTA2's mirror input
xbias vrefp vrefn ibias1 ibias2 vcm vdd 0 bias
xibias2 ibias2 ibias2 0 0 sg13_lv_nmos w=2u l=1u

* clock from 50 ohm with 1 ns edges, through a kit buffer
vclk clk_gen 0 pulse(0 {vdd} 39.5n 1n 1n 96.65n 195.3n)
rclk clk_gen clk_src 50
xclkbuf clk clk_src vdd 0 sg13g2_buf_4

* reset for the first 20 ns
vrst rst_gen 0 pwl(0 0 20n 0 21n {vdd})
xrstbuf rst_n rst_gen vdd 0 sg13g2_buf_1

* Fine bit, set 40 ns before each rising edge. It is settled before the conversion starts, so the
* timed window holds only the SAR's decisions and the decoder that follows them.
vbs bs_gen 0 pwl(
+ 0n {1*vdd} 390.6n {1*vdd} 391.6n {0*vdd} 585.9n {0*vdd} 586.9n {1*vdd} 781.2n {1*vdd}
+ 782.2n {0*vdd} 976.5n {0*vdd} 977.5n {1*vdd})
xbsbuf bs bs_gen vdd 0 sg13g2_buf_1

* input steps 5 ns after each sampling edge, 50 ohm per side
vinp inp_src 0 pwl(
+ 0n 0.325 45n 0.325 46n 0.875 240.3n 0.875 241.3n 0.599 435.6n 0.599
+ 436.6n 0.601 630.9n 0.601 631.9n 0.6425 826.2n 0.6425 827.2n 0.5575)
vinn inn_src 0 pwl(
+ 0n 0.875 45n 0.875 46n 0.325 240.3n 0.325 241.3n 0.601 435.6n 0.601
+ 436.6n 0.599 630.9n 0.599 631.9n 0.5575 826.2n 0.5575 827.2n 0.6425)
rinp inp_src inp 50
rinn inn_src inn 50

* First integrator held at trim code 3, so that its input resistors and virtual ground load the
* pins as in the converter. Its DAC carries the unit flip-flops that load d.
xtiehi tie_hi vdd 0 sg13g2_tiehi
xtielo tie_lo vdd 0 sg13g2_tielo
xint1 inp inn sump sumn y1p y1n tie_lo tie_hi tie_hi tie_hi vcm ibias1 vdd 0 int1
xdac clk rst_n d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ vrefp vrefn sumn sump vdd 0 dac

xcoarse inp inn vrefp vrefn vcm clk rst_n bs k3 k2 k1 k0
+ d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 coarse

* k goes to the output pins
xk3 kb3 k3 vdd 0 sg13g2_inv_1
xk2 kb2 k2 vdd 0 sg13g2_inv_1
xk1 kb1 k1 vdd 0 sg13g2_inv_1
xk0 kb0 k0 vdd 0 sg13g2_inv_1

.control
* Every step is bounded to 100 ps. Without the bound the eight-conversion form of this bench
* stopped at tt with "timestep too small" 4 ns after the eighth rising edge, and the dc bench's
* windowed bound stopped it at 38 ns, or at 819 ns with KLU (doc/failures/reference_timestep.rst).
save vdd clk bs k3 k2 k1 k0 d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 xcoarse.rdy
+ xcoarse.xcore.topp xcoarse.xcore.topn
tran 1n 1150n 0 100p

let supply = vdd[0]
let half = supply / 2
let worst = 0
let worst_bits = 0
let atten = 0
let atten_runs = 0
let k_errors = 0
let stalled = 0
let n = 1
let npts = length(time)
let later = time[1,npts-1]
let ready = v(xcoarse.rdy) gt half
let rdy_rises = ready[1,npts-1] - ready[0,npts-2]
foreach applied -0.55 0.55 -0.002 0.002 0.085 -0.085
  meas tran rise_$&n when v(clk)=$&half rise=$&n
  meas tran fall_$&n when v(clk)=$&half fall=$&n
  let t_rise = rise_$&n
  let t_fall = fall_$&n
  let t_end = t_fall - 0.3n
  let t_read = t_rise + 195.3n - 1n
  if n eq 6
    let t_read = t_fall + 30n
  end
  let t_sample = t_rise - 0.3n
  let window = (time gt t_rise) * (time lt t_end)

  * four decisions, each a rising edge of rdy, between the sampling edge and the falling edge
  let in_window = (later gt t_rise) * (later lt t_end)
  let starts = (rdy_rises gt 0) * in_window
  let decisions = floor(mean(starts) * length(starts) + 0.5)
  let t_decided = vecmax(later * starts)
  if decisions ne 4
    let stalled = stalled + 1
  else
    if t_decided - t_rise gt worst_bits
      let worst_bits = t_decided - t_rise
    end
  end

  * last time each d bit is more than 10% of the supply away from its final level
  let last_move = t_decided
  meas tran bs_$&n find v(bs) at=$&t_end
  let fine = bs_$&n gt half
  foreach bit d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    meas tran final$&n$bit find v($bit) at=$&t_end
    let level = final$&n$bit
    let away = abs(v($bit) - level) gt (0.1 * supply)
    let last = vecmax(time * away * window)
    if last gt last_move
      let last_move = last
    end
  end
  let bits_ns = (t_decided - t_rise) * 1e9
  let update_ns = (last_move - t_rise) * 1e9
  if decisions eq 4
    if last_move - t_rise gt worst
      let worst = last_move - t_rise
    end
  end

  * Code registered by the falling edge, read before the next rising edge. The run ends 30 ns
  * after the last falling edge, so the last code is read there.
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

  * d must decode the registered code with bs, L = code + 3 bs ones from d0
  let level_ones = code + 3 * fine
  let d_errors = 0
  let d_index = 17
  foreach bit d17 d16 d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
    let wanted = d_index lt level_ones
    let got = final$&n$bit gt half
    if wanted ne got
      let d_errors = d_errors + 1
    end
    let d_index = d_index - 1
  end
  echo conversion $&n vin $applied code $&code ideal $&ideal bs $&fine decisions $&decisions d_errors $&d_errors bits_ns $&bits_ns update_ns $&update_ns

  * Top-plate attenuation from the two end codes: the DAC step that the comparator saw, from the
  * sampled input to the last trial with the comparator back in reset, against (code - 8) LSB.
  if (abs(code - 8) ge 7) and (code eq ideal)
    meas tran topp_sampled_$&n find v(xcoarse.xcore.topp) at=$&t_sample
    meas tran topn_sampled_$&n find v(xcoarse.xcore.topn) at=$&t_sample
    meas tran topp_final_$&n find v(xcoarse.xcore.topp) at=$&t_end
    meas tran topn_final_$&n find v(xcoarse.xcore.topn) at=$&t_end
    let shift = topp_sampled_$&n - topn_sampled_$&n - topp_final_$&n + topn_final_$&n
    let loss = 1 - shift / ((code - 8) * 0.075)
    if loss gt atten
      let atten = loss
    end
    let atten_runs = atten_runs + 1
  end
  if d_errors gt 0
    let k_errors = k_errors + 1
  else
    if (margin ge 0.01) and (abs(code - ideal) gt 0)
      let k_errors = k_errors + 1
    end
  end
  let n = n + 1
end

* figures only from a transient that ran to the end with four decisions in every conversion,
* and the times only when every conversion also gave its code
let t_last = vecmax(time)
if (t_last ge 1149n) and (stalled eq 0)
  echo k_errors = $&k_errors
  if k_errors eq 0
    let t_update_ns = worst * 1e9
    let t_bits_ns = worst_bits * 1e9
    echo t_update_ns = $&t_update_ns
    echo t_bits_ns = $&t_bits_ns
  end
  if atten_runs eq 2
    let atten_pct = 100 * atten
    echo atten_pct = $&atten_pct
  end
else
  echo no figures: the transient stopped at $&t_last s, and $&stalled conversions did not decide four times
end
.endc

.end
