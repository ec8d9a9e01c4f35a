bathy-zoom whole converter on transistors, DC input

.param vin=0
.param tclk=195.3125n

* Looser than the other benches, but checked against reltol=1e-4 over the first six cycles at
* -0.48, 0 and +0.51 V and at slow: same k and bs every cycle, integrator outputs within 0.1 mV
* (doc/simulation_time.rst). chgtol=3e-15 lets the step control see the charge of the larger
* logic nodes, a few fC each; at the default 1e-14 a step can span a chain of gates switching one after
* another, and the run stalls (doc/failures/reference_timestep.rst). KLU finds the operating
* point at slow.
.options reltol=5e-4 trtol=20 chgtol=3e-15 vntol=1e-4 klu

.param trim1_code=3 trim2_code=3
.include benches/converter.inc

* differential input from 50 ohm per side
vinp_src vinp_s 0 {vcm + vin/2}
rinp vinp_s vinp 50
vinn_src vinn_s 0 {vcm - vin/2}
rinn vinn_s vinn 50

* reset released a quarter period before the first rising edge
vrst_src rst_s 0 pwl(0 0 {tclk/4} 0 {tclk/4 + 1n} {vdd})
rrst rst_s rst_r 50
xrstbuf rst_n rst_r vdd 0 sg13g2_buf_2

* 96 cycles; outputs read T/8 before each rising edge on a T/8 grid. The charges are
* taken from the rising edge of cycle 24 (24.5 T) to that of cycle 96 (96.5 T).
.tran {tclk/8} {96.5*tclk} 0 {tclk/40}

.control
set wr_singlescale
set wr_vecnames
save v(k3) v(k2) v(k1) v(k0) v(bs) i(vsupply) i(vrefp_src) i(vrefn_src) v(xdut.y1p) v(xdut.y1n) v(xdut.y2p) v(xdut.y2n)

* Progress every four cycles into dc_progress.txt, which make dc reads while the run goes on.
* A stop and resume costs a few time points: on an 8.5-period pilot at tt and 0 V one stop at
* 4.5 T added 6 of 4,352, with the same k and bs and integrator outputs within 0.002 mV. A run
* that stops short of the next mark has stalled, and the loop ends there.
* The stops fall in the middle of the low phase, where nothing switches. With stops on the rising
* edges, where the SAR starts, the run at fast and 0 V stalled 9 ns after the stop at cycle 48
* (doc/failures/reference_timestep.rst).
* Each mark is rounded to a whole nanosecond, because ngspice writes $&mark into the stop
* condition with six digits: the mark of cycle 56 (10,986.328 ns) stopped the run at slow 0.3 ns
* early, and the loop took that for a stall (doc/failures/progress_stop_precision.rst). The run's
* last time point is printed as end_time, and the post-processing checks it against 96.5 T.
let period = 195.3125e-9
let cycle = 4
let mark = floor(4.25 * period * 1e9 + 0.5) * 1e-9
stop when time > $&mark
run
while cycle < 96
  let reached = time[length(time) - 1]
  if reached < mark
    break
  end
  echo cycle $&cycle time $&reached >> dc_progress.txt
  delete all
  let cycle = cycle + 4
  let mark = floor((cycle + 0.25) * period * 1e9 + 0.5) * 1e-9
  if cycle >= 96
    let mark = floor(97 * period * 1e9 + 0.5) * 1e-9
  end
  stop when time > $&mark
  resume
end
delete all
let end_time = time[length(time) - 1]
print end_time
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
