Clock power above its budget (open)
===================================

benches/clock.sp gives clock_uw = 103 at tt against a budget of about 50 uW. Each of the
eight phase lines drives about 1 pF of switch gates, and charging them alone costs
8 x 1 pF x (3.3 V)^2 x 1 MHz = 87 uW. With the loads removed the generator draws 17.4 uW,
so the sizing of the generator is not the cause.

There is no fix inside the generator. The budget holds only if the line loads drop to about
0.4 pF a line, or if it is raised to about 105 uW. A bl_tg gate takes 2.0 fF on en and
5.3 fF on enb at tt, so 50 clocked switches need much less than 1 pF a line.
