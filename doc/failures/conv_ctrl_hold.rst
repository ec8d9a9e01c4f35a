Unit data changed right after the loading edge
==============================================

The first ``conv_ctrl`` decoded d from the SAR code register, which clk low clears to 1000. The
clear took effect a flip-flop delay after the falling edge, the very edge on which the unit
flip-flops (``dac_drv``) load d. In a scratch copy of the ``sar`` deck at fast (schematic), the
first d bit moved 0.37 ns after the falling edge, so any unit flip-flop with a hold time near that
would have loaded the cleared code. The k register inside ``conv_ctrl`` raced the same clear.

The code is now held in set-reset latches that only the comparator's next decision on the same bit
can change. Clk low clears only the trial pointer, which still puts 1000 on the DAC while the
sampler tracks. d and the k latch then hold from the end of one conversion to the first decision
of the next. In the same scratch deck at fast, no d bit moved between the falling edge and 0.5 ns
before the next rising edge, and the ``sar`` bench still gives the right codes at tt, slow and fast.
