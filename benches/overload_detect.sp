* Overload detector: the run of equal fine bits that restarts the loop

.param tclk=195.3125n
.include spice/overload.spice

vdd vdd 0 {vdd}

* clock from 50 ohm through a kit buffer, first rising edge at T/2, as in the converter
vclk_src clk_s 0 pulse(0 {vdd} {tclk/2 - 0.5n} 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_s clk_r 50
xclkbuf clk clk_r vdd 0 sg13g2_buf_16

* reset released a quarter period before the first rising edge
vrst rst_s 0 pwl(0 0 {tclk/4} 0 {tclk/4 + 1n} {vdd})
xrstbuf rst_n rst_s vdd 0 sg13g2_buf_2
xrstinv rst rst_n vdd 0 sg13g2_inv_1

* Fine bit of each period, changing 2 ns after its rising edge as the comparator's does:
* periods 0 to 3 toggle, 4 to 17 hold 1 (fourteen equal bits), 18 to 21 toggle, 22 to 30 hold 0
* (nine equal bits) and 31 to 35 toggle
.func edge(n) {(n + 0.5)*tclk + 2n}
vbs bs_s 0 pwl(0 0 {edge(0)} 0 {edge(0)+0.2n} {vdd} {edge(1)} {vdd} {edge(1)+0.2n} 0
+ {edge(2)} 0 {edge(2)+0.2n} {vdd} {edge(3)} {vdd} {edge(3)+0.2n} 0
+ {edge(4)} 0 {edge(4)+0.2n} {vdd} {edge(18)} {vdd} {edge(18)+0.2n} 0
+ {edge(19)} 0 {edge(19)+0.2n} {vdd} {edge(20)} {vdd} {edge(20)+0.2n} 0
+ {edge(21)} 0 {edge(21)+0.2n} {vdd} {edge(22)} {vdd} {edge(22)+0.2n} 0
+ {edge(31)} 0 {edge(31)+0.2n} {vdd} {edge(32)} {vdd} {edge(32)+0.2n} 0
+ {edge(33)} 0 {edge(33)+0.2n} {vdd} {edge(34)} {vdd} {edge(34)+0.2n} 0)
xbsbuf bs bs_s vdd 0 sg13g2_buf_2
xbsinv bsb bs vdd 0 sg13g2_inv_1

* the output flip-flop that gives bs_out, the detector, and the start-up flip-flop as its load
xdirect clk rst_n rst bs bs_out bs_outb vdd 0 dac_drv_clear
xdut clk rst_n rst bs bsb bs_out bs_outb resume vdd 0 overload
xrun1 clk rst_n rst resume run1 run1b vdd 0 dac_drv_clear

.tran 0.1n {36.5*tclk} 0 0.2n

* resume is read halfway between falling edges. A restart must come after the tenth equal bit of
* the long run and nowhere else, so the figures are the run's length at the first low read and the
* number of low reads.
.control
save v(clk) v(resume) v(vdd)
run
let supply = v(vdd)[0]
let period = 195.3125e-9
let low_reads = 0
let first_low = -1
let n = 0
while n < 35
  let t_read = (n + 1.5) * period
  meas tran resume_$&n find v(resume) at=$&t_read
  if resume_$&n < supply / 2
    let low_reads = low_reads + 1
    if first_low < 0
      let first_low = n
    end
  end
  let n = n + 1
end
let t_end = time[length(time) - 1]
if t_end > 36.4 * period
  if first_low >= 4
    let restart_bits = first_low - 3
    echo restart_bits = $&restart_bits
  end
  echo restart_reads = $&low_reads
end
.endc
.end
