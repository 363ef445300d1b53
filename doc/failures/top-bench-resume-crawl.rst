Top bench: a stopped run resumed by the progress pauses (fixed)
================================================================

The top bench's deck pauses every 20 us of simulated time to write its progress for
``make demo`` and then resumes. In the clean-clone run of aa6b15f its run stopped with
"Timestep too small" at 5.1 us, at ld's rise. The deck went on to its next ``resume``, and
each resume crawled on at the step where the run had stopped, so the run spent about 20
minutes at 5.1 us before it ended and the runner started it again with a smaller maximum step.

The deck now resumes only while each pause came at its mark (``benches/top_carrier.sp``): a run
that stops early ends at once and the runner restarts it. The logic was tried on a small RC
deck, with a pause at its mark and with one taken as early; the top bench itself has not run
with it yet.
