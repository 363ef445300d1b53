Simulator slots: one slot on an eight-core machine
===================================================

What was seen
   The first clean-clone run with the runner's simulator slots (commit 709a06a) ran one
   whole-core run at a time: five minutes after the benches started, one notch run held
   ``slot0`` and the lattice and the other notch benches waited, on a machine of eight idle
   cores. The run was ended by hand.

Cause
   The runner counted the cores with ``nproc``, which follows ``OMP_NUM_THREADS`` where that is
   set. signoff sets it to 1 in the environment of every bench command, for the bench's own
   threads, so every bench saw one core. Run from a shell, where the variable is not set, the
   same code gave eight; the tests, which set ``BENLAT_SLOTS``, did not meet it.

Fix
   ``runner::slot_count`` runs ``nproc`` without ``OMP_NUM_THREADS`` and ``OMP_THREAD_LIMIT``, so
   it counts the cores that the process may run on. The test ``slots_ignore_omp_threads``
   compares the count with and without ``OMP_NUM_THREADS=1``.
