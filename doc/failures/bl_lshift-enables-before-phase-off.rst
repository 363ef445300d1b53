Enables moving before the phase line is off
===========================================

The code enables must not move until the phase line that closes their array's use is off:
a beta enable after ``p1`` has fallen below 10% of ``vdd``. The first down-shifter was the
clock generator's chain inverter (N 0.5/0.45, P 1.5/0.4 um) on ``vdd``, an hv inverter on
``vddd`` and an ``sg13g2_buf_2``. In the level-shifter bench at tt, with a stand-in register
of the kit's cells (a mux and a flip-flop a bit), the enables left their old rail 0.11 ns
before ``p1`` reached 10% of ``vdd`` (lshift.after_ns -0.113).

Cause: the shifted line fell 0.4 ns after ``p1``'s half-supply point, and the register and
up-shifter took only 0.5 ns more, while ``p1`` takes about 0.9 ns from half supply to 10%.

A first inverter meant to switch low (N 0.5/2, P 4/0.4 um) and an ``sg13g2_dlygate4sd3_1``
in place of the buffer gave -0.004 ns. That inverter in fact switched high, at 2.26 V at tt
(a DC sweep): a weak NMOS against a strong PMOS moves the switching point up, not down.

Fix: one delay stage of the clock generator's own kind (an inverter of 1.5 um channels into
a 9 x 9 um cap_cmim) and an inverter after it. With the high-switching first inverter the
same bench gave 2.22 ns after and 9.96 ns before the closing edge at tt with the stand-in
register, and 1.93 ns (fast_hot) to 3.04 ns (slow_cold) after with the flow's gate netlist.
The first inverter now switches low (N 1.5/0.45, P 0.5/0.4 um: 1.03 to 1.14 V over the
corners); the figures of that circuit are in doc/lshift.rst.
