Whole-core runs stopped with "Timestep too small"
=================================================

What was seen
   The first lattice runs at tt stopped part-way with ``Timestep too small ... trouble with
   node "xcore.nbias"``: four of five runs with ``method=gear reltol=1e-3 trtol=3`` within
   20 us, one of five with ``method=gear reltol=1e-4`` and three of five with
   ``method=trap reltol=1e-4`` over the 250 us run. Every stop fell 2 to 33 ns after an edge of
   the bench clock, while the clock generator's delays were switching.

What did not help
   Decoupling the bias lines, a larger itl4, abstol or vntol, gmin, rshunt (worse), KLU, the
   kit's rppd replaced by a plain resistor, and the bias start-up branch removed. The node that
   ngspice names was the bias line with the largest fan-out, not the cause.

Cause
   The clock generator's non-overlap and early-to-late delays were RC nodes (rppd into
   cap_cmim, about 12 ns) each driving a weak long-channel inverter. The slow ramp through that
   inverter's threshold is a high-gain region where a Newton step could fail and the time step
   collapse. With the phases made by ideal pulse sources (a diagnostic run, not a product
   change) all five stressed runs completed, four times faster.

Fix
   The delays are now chains of inverters each loading a cap_cmim (``bl_clkgen_stage``: 0.5u
   and 1.5u devices of 1.5 um length into 9 x 9 um). That was not enough alone: with
   ``method=gear reltol=1e-3 trtol=3`` three of five 250-clock runs still stopped, each within
   a few ns of a bench clock edge. A bench clock made from a squared sine, with ``uic``, was
   worse (four of five stopped). With ``method=trap reltol=1e-4`` and the pulse clock, five of
   five 120-clock runs completed, and the configurations use that. As a guard the benches run
   a stopped simulation again from the start with a smaller maximum step and say so; the
   cause inside the device models was not found. The non-overlap is now 13.0 ns at tt, 12.2 ns
   at fast_hot and 14.2 ns at slow_cold (clock bench). The bias-line decoupling was kept,
   since it holds the bias still against clock kickback.

Seen later
   With the power-up start and 25 ns steps, the clean-clone CI run of commit 87b76e8 had one
   stop in 24 whole-core runs: tt, beta 0, alpha 12, at 32.5013 us, 1.3 ns after a falling
   bench clock edge. Run alone with the same deck it stopped at the same instant, so the stop
   is deterministic for a given step sequence. The solution at the failed point was NaN at
   every node. The device state at the last accepted point (ngspice ``show all`` after
   ``stop when time > 32.5012e-6``) had every MOS within the rails (vsb from -0.5 mV to 3.3 V,
   no forward-biased junction), so the NaN arose inside a Newton iteration, not in the state.
   The bench's restart with a 20.5 ns step finished. The restart guard stays; the device
   model evaluation that returns NaN was not identified.
