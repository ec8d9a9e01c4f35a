SAR comparator input-referred offset, MSB decisions of a binary search on the input

* supply and references, as in the sar bench
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 5
crp vrefp_esr 0 100n
resrp vrefp vrefp_esr 200m
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 5
crn vrefn_esr 0 100n
resrn vrefn vrefn_esr 200m

* bias cell for vcm, its current outputs into diode loads
xbias vrefp vrefn ibias1 ibias2 vcm vdd 0 bias
xload1 ibias1 ibias1 0 0 sg13_lv_nmos w=2u l=1u
xload2 ibias2 ibias2 0 0 sg13_lv_nmos w=2u l=1u

* Clock from 50 ohm with 1 ns edges through a kit buffer, at twice the converter's rate to save
* time. Tracking need not settle, because the figure is read from the sampled top plates.
vclk clk_gen 0 pulse(0 {vdd} 39.5n 1n 1n 47.825n 97.65n)
rclk clk_gen clk_src 50
xclkbuf clk clk_src vdd 0 sg13g2_buf_4

* Comparator clock 1 ns after the sampling edge and high for 20 ns, as cclk rises in conv_ctrl.
* Only the first trial is run, so b stays at 1000 and the threshold is 0 V.
vcclk cclk_gen 0 pulse(0 {vdd} 40.5n 1n 1n 19n 97.65n)
xcclkbuf cclk cclk_gen vdd 0 sg13g2_buf_2
xtie3 b3 vdd vdd 0 sg13g2_buf_2
xtie2 b2 0 vdd 0 sg13g2_buf_2
xtie1 b1 0 vdd 0 sg13g2_buf_2
xtie0 b0 0 vdd 0 sg13g2_buf_2

* Binary search for the input that flips the MSB decision. An ideal integrator moves the
* differential input after each decision, down after a high one and up after a low one, by 16, 8,
* 4, 2, 1 and 0.5 mV, so seven conversions bracket the offset anywhere within +-31 mV. The step
* is taken 16 to 19 ns after each sampling edge, once the decision has been read. At slow the
* sampled input still lags a large step by about a tenth, so the bracket of the sampled values
* is wider than the last step, 0.3 to 1.2 mV over 20 samples. The last step is 0.5 mV for that
* reason.
vstep step 0 pwl(
+ 0n 0 55.5n 0 56n 16m 59n 16m 59.5n 0
+ 153.15n 0 153.65n 8m 156.65n 8m 157.15n 0
+ 250.8n 0 251.3n 4m 254.3n 4m 254.8n 0
+ 348.45n 0 348.95n 2m 351.95n 2m 352.45n 0
+ 446.1n 0 446.6n 1m 449.6n 1m 450.1n 0
+ 543.75n 0 544.25n 0.5m 547.25n 0.5m 547.75n 0)
bsearch 0 search i = v(step) * (v(outn) - v(outp)) / ({vdd} * 3.5n) * 1n
csearch search 0 1n
rsearch search 0 1e15

* from 50 ohm a side
binp inp_src 0 v = {vcm} + v(search) / 2
binn inn_src 0 v = {vcm} - v(search) / 2
rinp inp_src inp 50
rinn inn_src inn 50

xrc inp inn rcp rcn 0 sar_rc
xcore rcp rcn vrefp vrefn vcm clk cclk b3 b2 b1 b0 outp outn rdy vdd 0 sar_core

* conv_ctrl's fanout: four gates on each comparator output, eight on rdy
xlp1 lp1 outp vdd 0 sg13g2_inv_1
xlp2 lp2 outp vdd 0 sg13g2_inv_1
xlp3 lp3 outp vdd 0 sg13g2_inv_1
xlp4 lp4 outp vdd 0 sg13g2_inv_1
xln1 ln1 outn vdd 0 sg13g2_inv_1
xln2 ln2 outn vdd 0 sg13g2_inv_1
xln3 ln3 outn vdd 0 sg13g2_inv_1
xln4 ln4 outn vdd 0 sg13g2_inv_1
xlr1 lr1 rdy vdd 0 sg13g2_inv_2
xlr2 lr2 rdy vdd 0 sg13g2_inv_2
xlr3 lr3 rdy vdd 0 sg13g2_inv_2
xlr4 lr4 rdy vdd 0 sg13g2_inv_2

.control
save clk outp outn xcore.topp xcore.topn vdd
tran 0.5n 645.6n

let half = vdd[0] / 2
let lows = 0
let highs = 0
let undecided = 0
let below = -1
let above = 1
let n = 1
repeat 7
  meas tran edge_$&n when v(clk)=$&half rise=$&n
  let t_edge = edge_$&n
  let t_sample = t_edge - 0.3n
  let t_read = t_edge + 16n
  meas tran sampled_$&n find v(xcore.topp) at=$&t_sample
  meas tran sampledn_$&n find v(xcore.topn) at=$&t_sample
  meas tran outp_$&n find v(outp) at=$&t_read
  meas tran outn_$&n find v(outn) at=$&t_read
  let vd = sampled_$&n - sampledn_$&n
  let up = outp_$&n gt half
  let down = outn_$&n gt half
  if up eq down
    let undecided = undecided + 1
  else
    if up
      let highs = highs + 1
      if vd lt above
        let above = vd
      end
    else
      let lows = lows + 1
      if vd gt below
        let below = vd
      end
    end
  end
  let n = n + 1
end

* A figure only when every trial decided, both ways, and every input decided high lies above
* every input decided low. The bracket is then the lowest high and the highest low.
echo lows $&lows highs $&highs undecided $&undecided
if (undecided eq 0) and (lows gt 0) and (highs gt 0) and (above gt below)
  let offset_mv = 1000 * (below + above) / 2
  let step_mv = 1000 * (above - below)
  echo offset_mv = $&offset_mv
  echo step_mv = $&step_mv
else
  echo no offset figure: the comparator did not decide both ways, or not in order
end
.endc

.end
