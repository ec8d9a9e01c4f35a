Unit flip-flop reset held by leakage
====================================

The first reset of ``dac_drv`` pulled its ``second`` node to ``init`` through one PMOS. A unit
reset to 0 has ``init`` on vss, and a PMOS passes vss only down to about ``|Vtp|``, so ``second`` sat
near 0.35 V with nothing driving it, at a level that only leakage set. The failed operating point
of the first ``dc`` run (schematic) at slow and +0.51 V (gmin and source stepping both failed) had been put
down to that node. The reset device also fought the clearing NMOS whenever clk was high during
reset, which is why it had to be 1 um wide.

``second`` is now driven to ``init`` through a transmission gate, with a minimum inverter in the
cell for the NMOS gate, and the clearing NMOS has a series NMOS on ``rst_n`` that opens its path
during reset. Every node of the cell is then driven by a conducting path during reset, whichever
rail ``init`` is on and whatever clk does, and the reset PMOS is back at minimum size. The cell has
20 transistors in place of 16.

With the new cell the default solver still fails the operating point at slow (on a node not yet
found), while KLU finds it (``doc/failures/reference_timestep.rst``).

``dac_levels`` with the new cell (schematic, ``signoff sim ... dac_levels`` at tt, slow and fast)
gave the three DAC levels within 0.13 mV, 0.29, 0.48 and 0.19 ns from clock to output and 56, 101
and 36 ps between ``q`` and ``qb``, the figures of the 16-transistor cell.

The cell was later split by reset level into ``dac_drv_set`` and ``dac_drv_clear``, and each keeps
only the half of the gate that passes its rail fully: M11 (PMOS to vdd) in ``dac_drv_set`` and M18
(NMOS to vss) in ``dac_drv_clear``. In a scratch operating point at slow with ``rst_n`` low, for both
cells and every combination of ``clk`` and ``d``, ``second`` and ``state`` sat within 0.1 uV of
their rails. ``first`` was at 0.91 V with ``clk`` and ``d`` high, as in the 20-transistor cell.
