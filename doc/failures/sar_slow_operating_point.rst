SAR bench operating point at slow
==================================

With the overload detector in ``conv_ctrl`` (e27c063, bench wiring 14c5335), the ``sar`` bench
gives no figure at slow. Gmin and source stepping fail, as they do at every corner of this bench,
and the transient operating point that ngspice falls back to then stops with "timestep too small"
at its initial time point, every node at NaN (``build/sim_sar_slow_before``). At tt and fast the
transient operating point still converges and the bench meets its rows.

What was run, all at slow on copies of the deck that ``signoff sim`` wrote:

=====================================================================  ==========================
deck                                                                   transient operating point
=====================================================================  ==========================
bench and conversion control of 6ab491d, before the detector           converges
bench of 14c5335, detector synthesised (four ``sg13g2_dfrbpq_1``)      fails
the same with ``bs_out`` from a kit buffer, no ``xdirect``, no
``xrun1``                                                              no answer in 400 s
the same conversion control with the four flip-flops replaced by
``sg13g2_tielo`` on their outputs                                      converges
detector placed by hand with four ``sg13g2_dfrbp_1``                   fails
=====================================================================  ==========================

The four flip-flops of the run counter are therefore what the operating point cannot get
through. In reset several of their stack nodes lie between two devices that are off (in
``sg13g2_dfrbpq_1`` the nodes between the ``RESET_B`` devices and the data, master and slave
devices), so only leakage holds them. With ``.option rshunt=1e12`` in a copy of the slow deck,
dynamic gmin stepping converged at once, and those nodes settled at 6 to 7 mV and 0.12 V. At tt
a plain ``op`` of the deck also converges by gmin stepping once either the first integrator with
its DAC or the coarse SAR is taken out, so the DC problem of the whole deck is older than the
detector, and the flip-flops only tipped it over at slow.

The nodes belong to kit cells and cannot be driven from outside, so the ``sar`` deck now sets
``rshunt=1e12``. 1 Tohm moves a 1 pF node by under 1 uV over the 1.15 us run.
