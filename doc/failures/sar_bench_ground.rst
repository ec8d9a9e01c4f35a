SAR bench without a ground
==========================

The first ``sar`` deck passed ``vss`` to every cell but never tied it to node 0. The operating
point still converged, with the whole logic floating about 0.87 V above ground and every gate at a
wrong level, and the transient made no sense. The deck now connects the cells' ``vss`` to 0.

After that the operating point failed with ``timestep too small`` while ``coarse`` named its
internal bit nets ``b[3]`` to ``b[0]``. Renamed to ``bit3`` to ``bit0`` it converged at once. A
small deck with bracketed internal nodes did not show the problem, so we have not found its cause.
The SPICE writer for the logic also replaces brackets in internal net names to stay clear of it.
