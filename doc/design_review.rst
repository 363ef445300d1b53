Design review
=============

The plan was reviewed before any circuit existed, by arithmetic on its ideal charge
equations and by working concrete cases through it. A second set of cases was found later
by reading the plan. Each finding below has its failing case, its severity, the fix (or the
reason for none) and the test or run that covers it. Where that test or run is not built yet,
the finding stands in ``signoff/pending`` under the key named here.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - beta = -0.5, alpha = 15/16, a 20 mV carrier at w0: Q swings 1.07 V and G 1.64 V
       against vref +- 0.8 V; a 100 mV impulse at code -63 puts G at 1.9 V.
     - serious
     - G carries g/2 over a 128-unit feedback cap. The largest input of each code is given
       in the datasheet, and code sweeps scale their stimulus by it.
     - the model's code table (``doc/code_table.rst``: largest input of every code); the
       datasheet sweep ``make sweeps`` at those inputs (``runs/sweeps.txt``, 9d7390a: 38
       impulse runs, largest OTA excursion 0.309 V). The carrier at beta = -32, alpha = 15
       at its largest input (15.5 mV) stopped on its time step at every maximum step at
       reltol 1e-4; at 1e-5, in a copy, it ran through with Q at 0.875 V, so the model's
       largest input is about 12 % high at this code (pending key ``sweeps``; datasheet).
   * - DR2
     - Code +63 with the seven-stage plan: one 0.07% weight error moved the centre 1.9%,
       because Q integrated G + D.
     - serious
     - The negator I = -D, so that G = g and S = 2q + g + I (0.34% for the same error).
       The inner loop still multiplies an offset of Q or G by about 2/gamma at S; see the
       second review, case 1.
     - lattice bench (every corner); topcode bench (code +63 in CI, +56 and +61 by ``make
       topcode-codes``); the datasheet sweep (pending key ``sweeps``).
   * - DR3
     - A notch output that only drifts gave 44.9 dB and a settling tail with no signal
       49.6 dB, both passing 35 dB.
     - serious
     - A response counts only if abs(H_n(0)) is within 1 dB of unity and abs(H_bp(f0))
       within 3 dB; otherwise its figure prints as nan and fails its row.
     - ``tests/run.tcl``: dead, flat, drifting and reset-level notch cases, each of which
       must fail.
   * - DR4
     - A bias stuck at zero current read 0 us against 20 us; a deck with both ramps could
       print the first ramp's time after the second failed.
     - serious
     - One ngspice run per ramp; a start counts only if the final current lies in a window
       around the design value of the corner, else time_us prints 1000.
     - startup bench at every corner; planted fault ``weak_startup``.
   * - DR5
     - The 256-clock runs would have taken 77 min each at the first estimate of time points.
     - serious
     - A 20-clock run of the whole core was priced before the benches were sized; static code
       switches and single devices on vref plates keep the switching device count low.
     - the measured run times in the README.
   * - DR6
     - tau <= 15 ns into 4 pF needs 0.78 mS; sizing every OTA to that costs 3.85 mW.
     - serious
     - Settling budgeted by sensitivity; V's load cut to about 1.6 pF with 5 fF gamma units;
       slew from the real steps.
     - lattice and carrier benches (waveforms read at tt), ota bench.
   * - DR7
     - The bias spread of 0.85x to 1.2x left out mobility: a constant-gm current goes as
       1/(mu R^2), 0.55x at slow_cold and 1.7x at fast_hot.
     - minor
     - Budget restated; slew and settling sized at 0.55x.
     - carrier bench prints power_mw at every corner.
   * - DR8
     - A weight is a ratio of two caps: 400 um2 caps give 0.071% per weight, and the worst
       of 6 seeds is about 40 dB with 75 dB OTAs.
     - minor
     - Budget per ratio; 75 dB of gain on Q and S is a requirement. A trim of S's 2q weight
       is the way past the 50 dB stretch row.
     - notch bench over 6 fixed seeds.
   * - DR9
     - vbp named both the bandpass output and a PMOS bias net.
     - minor
     - Outputs vband and vnotch; bias nets nbias, pbias, ncas, pcas.
     - the netlists (``cells/benlat_core.sp``).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2.1
     - Code +63, alpha = 0.75, no input: Q settles only when gamma (p - q) cancels twice the
       summed offset of G and Q, so S sits near 146 times that offset. A summed random offset
       of 3 mV puts S at 0.44 V from vref and 6 mV at 0.88 V, past the swing. Mismatch seeds
       run only at beta = 0, so no planned run shows it.
     - serious
     - Offset storage in G and Q: G resets through phi2 and Q, an offset-compensated
       integrator, takes g's reset level and its phi1 level, so G's and Q's offsets cancel;
       a dummy switch takes G's reset charge back (``doc/design.rst``, Offset storage).
     - topcode bench with the extracted G: rows ``topcode_swing``, ``topcode_f0`` (code +63,
       every corner) and ``topcode_swing_mismatch``, ``topcode_f0_mismatch`` (code +63, 6
       seeds, tt); codes +56, +61 and -63 by ``make topcode-codes``; ``make
       crossings-topcode`` at ss 3.0 V 105 C.
   * - R2.2
     - No run makes the code level shifters switch. At ss, -40 C, vddd 1.08 V and vdd 3.6 V
       the hv NMOS has a few hundred mV of overdrive against a PMOS about 1.6 times stronger
       than at 3.0 V, so a shifter may never flip while every row still passes.
     - serious
     - Up-shifters with 4/0.45 um hv pull-downs against 0.5/1 um cross-coupled loads: 130 uA
       against 59 uA at that pair (``doc/lshift.rst``).
     - lshift bench at every corner and at ss -40 C with vddd 1.08 V and vdd 3.6 V: codes
       loaded both ways through the flow's gate netlist, every enable read and timed against
       p1 and p2 (rows ``lshift_errors``, ``lshift_margin``, ``lshift_after``,
       ``lshift_delay``); least margin 7.0 ns at that pair (schematic).
   * - R2.3
     - The bias current goes as 1/(mu R^2), so overdrives are largest at ss, 3.0 V, 105 C
       with fast resistors, where two stacked devices need about 0.74 V against 0.7 V left
       beside a +-0.8 V swing.
     - minor
     - The OTA's cascode-bias diodes were resized for it. Run by hand there, the OTA keeps
       62.0 dB at vref - 0.8 V and 61.6 dB at vref + 0.8 V (75.0 dB at vref), and at ff,
       3.6 V, -40 C with slow resistors 71.3 to 75.5 dB.
     - ``make crossings`` (``runs/crossings.txt``, schematic): the ota and clock benches at
       ss 3.0 V 105 C with slow and with fast passives, ff 3.0 V 105 C, and ff 3.6 V -40 C
       with fast and with slow passives. The least OTA gain over +-0.8 V is 61.1 dB, at ss,
       3.0 V, 105 C with fast resistors; the least margin 64.3 deg and the least non-overlap
       7.4 ns, both at ff, 3.6 V, -40 C. Slew at that corner is not measured on its own; the
       impulse and carrier runs at the sign-off corners hold it.

Third review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3.1
     - Code +63, alpha = 0.75: if Q subtracts g's reset level while G's reset switch is still
       closed, the charge of G's reset and top-plate switches (about 5.7 mV at G's output at
       tt, 10.5 mV at fast_hot) reaches g only in phi1, and S carries about 145 times it.
     - serious
     - G keeps its array on its summing node and resets through phi2 on p2e, where V has
       settled; Q takes g's reset level while the reset is still closed (its top plate on
       p2r) and g's phi1 level, so G's offset cancels. The reset's channel charge does reach
       g only in phi1, as this case says: with the 4 um reset alone S ran to 1.23 V at code
       +63 (tt, extracted G). A dummy NMOS of half the reset's width on G's summing node,
       on p2b, takes it back; the core then integrates 1.31 mV at tt and 0.95 mV at fast_hot
       (schematic G, topcode runs). Opening the reset early on p2r instead broke the lattice
       on V's settling (bandwidth +32 % and +20.6 % at tt, beta -32).
     - topcode rows (code +63 at every corner and over the 6 seeds) with the extracted G and
       its dummy; clock rows ``clock_reset`` and ``clock_reset_lead``; bl_beta's LVS and
       stage bench; ``doc/failures/bl_beta-reset-charge-integrated.rst``,
       ``doc/failures/bl_beta-reset-before-v-settles.rst``,
       ``doc/failures/bl_integ-switch-charge.rst``.
   * - R3.2
     - 21 impulse runs of 296 clocks, with carrier, model and a fault's rerun, are about
       7,000 whole-core clocks; at the first circuit's 650 time points a clock that is about
       137 min of 8 cores, past CI's limit.
     - serious
     - Three recorded ways to cut the points (looser charge tolerances with a bounded
       power-up step, a reworked clock generator, wire loads on its gates) gave 168 to
       360 points a clock but stopped in most runs; the cause is a NaN Newton iterate that
       the simulator can't leave (``doc/failures/core-timestep-nan.rst``). A fourth, the
       looser tolerance only after the power-up, gave 222 to 226 points a clock and stopped
       five of seven runs. The default tolerance stays, about 720 points a clock with the
       10 ns step bound that keeps runs from stopping late at p2r's fall
       (``doc/failures/core-timestep-p2r.rst``), so the impulse runs keep their lengths.
     - ``doc/design.rst``, Time points (rusage of each run); pending ``impulse_length``;
       the CI time in the README.
   * - R3.3
     - ``cells/benlat_core.sp`` included the schematic ``bl_beta.sp``, so with bl_beta listed
       with its layout every whole-core deck would hold two ``.subckt bl_beta``, and ngspice
       keeps one without a word.
     - serious
     - The include went in the same change as the layout key; the layout's subcells are
       named ``bl_beta_*``. Every whole-core bench checks each deck it writes before it runs
       it: each ``.subckt`` defined once, and bl_beta flat and from signoff's netlist.
     - ``runner::deck_problems`` in every whole-core bench; tests ``deck_*`` and
       ``project_decks_*`` in ``tests/test_runner.tcl``.
   * - R3.4
     - p1 falls about 13 ns after clk, so a register clocked on clk would change the gamma
       enables inside phi1's transfer.
     - minor
     - The register (``rtl/bl_coef.sv``) loads beta on p1's fall and alpha on p2's fall, from
       the phase lines shifted down to 1.2 V.
     - logic bench (every output checked against a reference at each phase edge and each
       change in its non-overlap; fault ``coef_edge``); lshift bench (each enable's change
       timed against p1 and p2 on transistors); top bench outside CI (``make demo``: the carrier
       through the IP with its register).
   * - R3.5
     - The model takes its gains from its own block runs, so the cascode-bias fault moves the
       model and the transistors alike and leaves the model's figure in place.
     - minor
     - The OTA gains that the model takes have rows of their own, read from a short bench
       (``modelgain``: the model's block runs and the model in Icarus and Verilator, without
       the whole-core run), which the fault fails.
     - rows ``model_gain_d`` .. ``model_gain_n``; fault ``ota_cascode_bias_model`` on D's
       gain (every bl_ota's gain 44.2 dB under the fault, ``doc/model.rst``).

Fourth review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R4.1
     - At 300 points a clock the 256-clock plan is about 7,900 whole-core clocks, some 500
       CPU-minutes, 62 minutes of eight perfectly packed cores before the other benches; and
       bench time limits set from run time alone kill runs that wait for a slot.
     - serious
     - The runner starts the longest waiting run on the machine first (a queue of
       registrations beside the slots, stale ones ignored), each bench's ``minutes`` covers
       its wait and its runs, and the OTA gains that the model takes come from a short bench
       of their own, so the model's fault no longer reruns a whole-core run. The rebuilt
       generator brought a whole-core clock to about 590 points (715 before), not 250: a
       clock has at least seven instants at which lines switch, about 45 points each, and the
       10 ns bound adds about 90, so the floor is near 400 (``doc/design.rst``, Time points).
       The 256-clock plan stays out of CI (pending ``impulse_length``, with its cost).
       signoff starts bench commands in the order of the rows that read them, so the
       top-code rows, the longest of the project's own, come first among them; the whole-core
       benches use KLU (a few percent). The clean-clone run of 1171448 took 82.1 minutes,
       that of 48df3c3 (top-code body at reltol 1e-5) 72.1 minutes on a faster day.
     - tests ``runner_queue_longest_first``, ``runner_longest_first_*`` and
       ``runner_stale_registrations_ignored``; bench ``modelgain``;
       CI's time in the README.
   * - R4.2
     - A run resumed from a snapshot keeps its stopped step sequence, and a step sequence
       changed in mid-response moves what Q integrates.
     - serious
     - No snapshot is used: a run that stops starts again from the beginning with the next
       maximum step, and its figures come from that complete run.
     - test ``lattice_restarts_at_once``; the runner's notes in the CI log.
   * - R4.3
     - One or two non-overlap stages fail at ff 3.6 V -40 C, which CI never runs; the shifters'
       margin and the flow's constraints hang on the same gap, and the early-to-late fall had
       no row.
     - serious
     - The gap is one slow edge in the feedback, sized at ff 3.6 V -40 C (6.66 ns there, 11.7 ns
       at fast_hot, 12.6 ns at tt); a fast_hot row asks for 9 ns, which carries that margin;
       the early-to-late fall has rows (2.3 to 3.8 ns); the clock bench starts from a ramped
       supply at every corner; the flow takes a 6.6 ns gap (slack +0.369 and +0.096 ns).
     - clock bench rows ``clock_nonoverlap_fast`` and ``clock_early_late_*``; ``make
       crossings`` (``runs/crossings.txt``: clock, p2r and the level shifters at ff 3.6 V
       -40 C with vddd 1.32 and 1.08 V); flow bench.
   * - R4.4
     - The before-and-after check looked where the margins are wide: a generator change moved
       the tt notch at alpha 8 by 4.5 dB, and seed 4's notch and code +63's centre have little
       margin.
     - serious
     - The edges that the charge cancellations rest on have rows with stated windows (late
       rise against early rise, early-to-late fall, p2e's fall against p2b's rise, p2r
       against p2rb); the notch over its six seeds and the topcode runs were compared before
       and after (``doc/design.rst``, Clock). Code +63's centre at slow_cold read +0.88 %
       (Sparse) and +0.95 % (KLU, run 1171448) on the same circuit. That closeness to the
       limit was the simulator's: with only its settings changed the DTFT's peak read -0.33
       to +0.95 % at slow_cold, while the exact lattice fitted to the same samples stayed at
       -0.05 to +0.31 %; a few uV of slow charge error on the response, multiplied by the
       inner loop's 128, moved the peak. The top-code bench runs at reltol 1e-5, where the
       peak and the fit agree within 0.04 points at slow_cold (+0.28 %); at fast_hot about
       11 uV of residue stays at either setting and the peak reads +0.47 %. In CI (run
       48df3c3) the seeds read +0.02 to +0.83 %; seed 6's +0.83 % is a real ratio error of
       that sample (fit +0.85 %), so mismatch leaves the top code about 0.2 points there.
     - clock bench rows ``clock_late_rise_*``, ``clock_dummy_*``, ``clock_reset_skew``;
       notch and topcode benches in CI; ``benches/lattice_fit.tcl`` and its tests
       (``fit_*``); the settings' runs in ``doc/design.rst``, Clock.
   * - R4.5
     - A p2r timer with fewer stages after its ramp brings back the stop at p2r's fall, about
       one in 1,400 clocks, which short pricing runs don't see.
     - minor
     - The timer keeps its two sharpening stages and drops only its pre-drivers. Stops are
       counted over CI's whole-core runs, which the runner notes.
     - the runner's notes in the CI log (README); ``doc/failures/bl_clkgen-quiet-gap-stop.rst``.
   * - R4.6
     - D's reset loop: 55.2 deg at fast_hot, 54.1 at ff 3.6 V -40 C; the voltage-only break
       read 10 deg high.
     - minor
     - 0.25 pF more on D, I, S and V outputs; both injections.
     - rows ``ota_pm``, ``ota_pm_d_reset_cold``; tests ``loop_*``.
   * - R4.7
     - The six samples ran at tt alone; at slow_cold over 256 samples sample 5 read 35.6 dB,
       35.0 dB at a 5 ns step bound.
     - minor
     - S and Q on bl_ota_hg (89 dB).
     - ``make notch-corners`` (``runs/notch_corners.txt``).
