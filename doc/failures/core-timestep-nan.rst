Whole-core runs that stop on their time step: the cause
=======================================================

What was seen
   Every run that loosened the simulator's charge tolerance to cut time points stopped with
   ``Timestep too small ... trouble with node "xcore.nbias"``, far more often than the one
   stop in about 1,400 clocks of the earlier CI runs. With ``chgtol=1e-12`` three of six
   14 us runs of the first core stopped, and with ``chgtol=1e-13`` two of three 45-clock runs
   of the reworked clock generator (``doc/design.rst``, Simulation, has every attempt).
   Without a bound on the step during the supply ramp, every such run stopped before the
   clock started.

Cause
   The kit's MOS models run as compiled Verilog-A (OSDI) devices, and ngspice evaluates an
   OSDI device at the last Newton iterate, with no predictor. When one Newton iterate of a
   time step holds a NaN, every retry of that time point starts from it, so the step is cut
   by eight again and again down to its floor and the run stops. The node named is simply the
   first node of the matrix. Three runs showed it. Raising ``itl4`` from 3 to 20 left the stop
   at the same instant (the first iteration already fails). After the stop, ``show all``
   printed NaN for the currents of every device. The retry never recovered, even with a step
   of 3e-20 s.

   The NaN iterate follows a long step into a fast event at a small node. In a run at
   fast_hot with ``chgtol=1e-12`` (stop at 3.5026 us, the raw file of every node read at its
   last accepted point), the only nodes outside the rails were the series-PMOS stack nodes of
   the two cross-coupled NORs, at -6.8 V and -5.2 V. Such a node floats while both inputs
   are high, and the loose charge error on its few femtofarads grew to volts. A first G reset
   delay, a bias-starved ramp into a half-latch, stopped two of three 45-clock runs at the
   instant the latch snapped, with the default tolerances. Another stop fell where a delay
   stage's ramp crossed the next inverter's threshold.

Fix
   The charge tolerance stays at ngspice's default, as in every earlier CI run. The stack
   nodes of the NOR and NAND gates carry a 4 x 4 um cap_cmim each, which keeps their charge
   error to millivolts. The reset delay has no latch, and two delay stages sharpen its ramp
   into an ordinary edge before it reaches a gate. With that generator three 45-clock runs
   (tt, slow_cold, fast_hot) finished with no stop. The benches still run a stopped
   simulation again with another maximum step and print a note that says so, since the
   simulator can't recover from a NaN iterate on its own.

Seen later
   The generator's p2r delay, which drives nothing in the core yet, still stopped two
   whole-core runs at p2r's fall: a tt lattice run (beta 48, alpha 12) at 35.6967 us and the
   clean-clone CI run's tt carrier at 32.6968 us, each 197 ns after a falling bench clock
   edge. Both finished when run again with the next maximum step. The delay's ramp into its
   first stage is the likeliest trigger; a delay without a slow ramp is still to be found.

   With the offset-compensated Q and p2r driving it, whole-core runs stopped more often:
   of 13 runs at tt (schematic G, lattice, topcode and notch benches), three stopped at
   0.4496 us in the power-up, where the clock generator's delay chains switch at a supply
   near 1.4 V, one at p2r's fall (32.6968 us, again) and one at 1.69 us. A deck that stopped
   at 0.4496 us ran through once the step was held to 2.5 ns during the power-up, so every
   whole-core bench now has a source whose edges are breakpoints every 2.5 ns for the first
   microsecond (``benches/core_bench.sp``; it drives only its own resistor), and the runner
   has a fourth maximum step, 13.5 ns.
