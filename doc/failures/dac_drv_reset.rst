Unit driver reset fought the master latch
=========================================

The first ``dac_drv`` forced only its slave node to ``init``, and weak inverters fed that node so
that the reset switch would win. Two problems followed. The slave node then moved slowly after the
falling edge, so ``qb`` led ``q`` by 100 ps at tt in a scratch run of two drivers. With normal
inverters instead, the reset switch fought the master through the slave's input gate, and
``dac_levels.sp`` at slow could not find its operating point (ngspice fell back to a transient one).

The reset now drives ``init`` into both the master and the slave, so the two latches agree during
reset, the inverters are normal strength, and the ``qb`` driver is the smaller of the two outputs.
The operating point converges at slow, and ``q`` and ``qb`` cross within 18 ps at tt and 32 ps at
slow.
