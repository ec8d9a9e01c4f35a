Bias start-up left on
=====================

In the first bias cell the start-up pull-down was a 2 um by 0.5 um NMOS on the core's gate voltage.
The core's NMOS are long and in weak inversion, so at 0.2 to 0.3 V of gate drive the short pull-down
could not overcome the weak pull-up. ``st`` stayed at 0.5 to 0.8 V in an operating point with OTA1
(run before ``bias_startup`` existed), MS3 kept injecting current, and the bias current was wrong.

The pull-down now matches the core's NMOS (10 um by 1 um), and ``st`` sits under 60 mV at every
corner.
