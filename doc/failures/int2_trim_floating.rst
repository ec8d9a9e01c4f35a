Floating trim plates stop the operating point
=============================================

In the first ``int2_rc`` an unused trim step was left on its open transmission gate, so its plate
node had no path but leakage. With the integrating capacitors open at DC, ``int2_loop`` at tt could
not find its operating point at code 3 (gmin and source stepping failed, and ngspice fell back to a
transient operating point), while code 7, with every gate closed, converged.

A small NMOS driven by the bit's complement now ties an unused plate to vss. The operating point
converges at every corner without help.
