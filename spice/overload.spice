* Overload detector: restarts the loop after ten periods of equal fine bits
.subckt overload clk rst_n rst bs bsb bs_out bs_outb resume vdd vss

* Equal bits
* bs is the fine comparator's decision of this period, bs_out the output flip-flop's copy of the
* one before, which changes only after the falling edge that loads the count.
xequal equal_n bs bs_out bsb bs_outb vdd vss sg13g2_a22oi_1

* Count of equal bits, a 4-bit XNOR shift register from 0000, cleared by the first change
* The unit flip-flop is used for its 16 devices against the 32 of the kit's flip-flop with reset,
* since every device costs time in every whole-converter run. It loads 110 to 190 ps before the
* edge at slow and fast, so bs_out and the count may change right after it.
xfeedback feedback_n count3 count2 count3b count2b vdd vss sg13g2_a22oi_1
xnext0 next0 equal_n feedback_n vdd vss sg13g2_nor2_1
xnext1 next1 equal_n count0b vdd vss sg13g2_nor2_1
xnext2 next2 equal_n count1b vdd vss sg13g2_nor2_1
xnext3 next3 equal_n count2b vdd vss sg13g2_nor2_1
xcount0 clk rst_n rst next0 count0 count0b vdd vss dac_drv_clear
xcount1 clk rst_n rst next1 count1 count1b vdd vss dac_drv_clear
xcount2 clk rst_n rst next2 count2 count2b vdd vss dac_drv_clear
xcount3 clk rst_n rst next3 count3 count3b vdd vss dac_drv_clear

* Limit
* The sequence runs 0000, 0001, 0011, 0111, 1110, 1101, 1011, 0110, 1100, 1001, so the ninth equal
* comparison, the tenth equal bit, reaches 1001 and drops resume for one period.
xlimit resume count3 count2b count1b count0 vdd vss sg13g2_nand4_1
.ends overload
