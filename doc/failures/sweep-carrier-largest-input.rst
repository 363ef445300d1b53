The carrier at its largest input: stops, and a swing past the range
=====================================================================

What was seen
   The datasheet sweep's carrier run (code -32, alpha 15, a 15.5 mV tone at fs/3, the model's
   largest input) stopped with "Timestep too small" at each of the runner's four maximum steps
   at reltol 1e-4 (``make sweeps`` at 9d7390a), the last two 47 ns into phi2 after 137 and 206
   clocks of the tone. At 0.75 of that input the run finished with Q at 0.672 V from vref,
   where the model puts it at 0.60 V; at the full input with reltol 1e-5 it finished with Q at
   0.875 V and -0.32 dB at the tone.

Cause
   The stops were the simulator's: the same deck runs through at reltol 1e-5. The swing is
   the model's: at this code Q swings about 12 % more on the transistors than in the model,
   so the table's largest input takes Q past vref + 0.8 V. Why the model reads low here was
   not traced.

Fix
   The tone bench body runs at reltol 1e-5 (``benches/tone.sp``). The datasheet keeps this
   carrier below about 13.8 mV until the code table's largest input covers the difference;
   the sweep is to be run again after that (``signoff/pending``, key ``sweeps``).
