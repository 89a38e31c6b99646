..
   ============================================================================
   runtime.rst : CPU time of the whole-modulator benches
   ============================================================================

=================================
Run time of the whole modulator
=================================

1. Measurement
==============

The longest runs are ``modulator_dc`` and ``modulator_dc_negative``: the whole
transistor modulator (486 MOSFETs, 168 of them in 84 transmission gates)
from power-up over 320 cycles, 16 us of simulated time, on one ngspice
thread. The benches use reltol = 1e-3, the KLU solver and a 0.25 ns step
limit (``doc/departures.rst``, section 2.3).

Both decks end their run with ``rusage time totalcputime``, which prints
"Total analysis time (seconds)" and "Total elapsed time (seconds)" into each
run's ``run.log``. signoff does not read these lines as figures, because the
text before the equals sign is more than one name. The ngspice-45 on this
machine is built with OpenMP, and both lines then give wall-clock time. Two
copies of a short deck pinned to one core each printed twice the time of one
copy alone. The CPU time below is therefore the user and system time that
the kernel accounts to the ngspice process (``/proc/PID/stat``), read once a
second until the process ended, so it can be up to 1 s short.

The machine has 8 cores and ran other simulations at the same time. The load
is given as the 1-minute load average from ``/proc/loadavg`` and the number
of ngspice processes on the machine, both read once a second over each run.
Each entry gives the mean and, in parentheses, the range.

2. Results
==========

Set A was run by ``signoff sim signoff/hued.toml modulator_dc
modulator_dc_negative --corner tt,ss_cold,ff_hot -j 3 --out
build/crossings/runtime_1`` at commit 745ab80, three runs at a time, from
08:39 UTC on 2026-12-23. When it started, the load average was 1.58 and no
other ngspice was running. The load of the three ``modulator_dc`` runs was
read from 60 s into the runs. Set B is the four long runs of the whole
``signoff run signoff/hued.toml -j 3`` (section 3), on a clean clone of the
same commit with the ``rusage`` lines added. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Set
     - Bench
     - Corner
     - CPU (s)
     - ngspice time (s)
     - Load average
     - ngspice processes
   * - A
     - modulator_dc
     - tt
     - 360
     - 359
     - 4.4 (3.4 to 5.6)
     - 4.3 (3 to 8)
   * - A
     - modulator_dc
     - ss_cold
     - 370
     - 370
     - 4.4 (3.4 to 5.6)
     - 4.3 (3 to 8)
   * - A
     - modulator_dc
     - ff_hot
     - 365
     - 364
     - 4.4 (3.4 to 5.6)
     - 4.3 (3 to 8)
   * - A
     - modulator_dc_negative
     - tt
     - 349
     - 354
     - 6.3 (5.3 to 7.4)
     - 6.1 (3 to 9)
   * - A
     - modulator_dc_negative
     - ss_cold
     - 356
     - 360
     - 6.3 (5.3 to 7.4)
     - 6.1 (3 to 9)
   * - A
     - modulator_dc_negative
     - ff_hot
     - 340
     - 343
     - 6.3 (5.3 to 7.4)
     - 6.1 (3 to 9)
   * - B
     - modulator_dc
     - tt
     - 333
     - 333
     - 5.0 (4.4 to 6.3)
     - 4.7 (3 to 6)
   * - B
     - modulator_dc
     - ss_cold
     - 336
     - 336
     - 5.0 (4.4 to 6.3)
     - 4.7 (3 to 6)
   * - B
     - modulator_dc
     - ff_hot
     - 326
     - 326
     - 5.0 (4.4 to 6.3)
     - 4.7 (3 to 6)
   * - B
     - modulator_dc_negative
     - tt
     - 361
     - 360
     - 3.4 (2.1 to 4.7)
     - 3.2 (1 to 4)

Each long run takes 5.4 to 6.2 minutes of CPU. With at most 9 ngspice
processes on 8 cores, every run kept a core nearly to itself, so the time
that ngspice prints is within 1.3% of its CPU time. The spread of up to 13%
between runs follows neither the corner nor the load.

3. Whole sign-off run
=====================

``/usr/bin/time -v signoff run signoff/hued.toml -j 3`` on the clean clone of
set B took 15 min 46 s from 09:22:49 UTC, with 2129 s of CPU (35.5 minutes).
Its spec check took 946 s. The three ``quantizer_decision`` runs took about
3 minutes, then the 30 ``quantizer_offset`` samples and the amplifier loops
1.3 minutes, then the three ``modulator_dc`` runs 5.6 minutes together. The
``modulator_dc_negative`` run came last, alone, for 6 minutes. The four long
runs hold 1356 s of the 2099 s of ngspice CPU time. At the start the load
average was 2.24 with 3 ngspice processes of other runs, and at the end 3.74
with none.

On 8 free cores the four long runs and the quantizer benches could all run
at once, so the whole run would take little more than one long run, about 6
to 7 minutes. On a 2-core machine the CPU time alone gives at least 18
minutes. Neither case was measured here.

4. With the model and the decimator
===================================

The ``model_dc`` bench adds a transistor run of the same length at each
corner, and the ``model`` bench about 1.5 minutes of block simulations a
corner. The decimator's testbenches take about 1 s and its flow about
2.5 minutes. ``.ci/run`` on a clean clone of commit d682a1f with an empty
HOME took 24 min 39 s of wall time and 122 minutes of CPU, and exited 0.
The spec check of ``signoff run signoff/hued.toml`` took 960 s and its
fault check 239 s. The CPU time of each long run was not read in this run.

5. With the start-up bench
==========================

The ``startup`` bench adds six transistor runs of the whole modulator, one
for each corner and ramp, of 2.05 and 4 us of simulated time. In the runs
below they took 2 to 3.5 minutes each. The ``model`` bench now takes about
2.5 minutes a corner with its phase-2 noise decks, and the flow times four
views. Each ``.ci/run`` below was run on a clean clone with an empty HOME,
and the load was read every 5 s as the 1-minute load average and the
number of ngspice processes on the machine.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - CPU (min)
     - hued spec / faults (s)
     - Load average
     - ngspice processes
   * - f4a6059
     - 35 min 36 s
     - 156
     - 1486 / 306
     - 6.6 (0.1 to 12.2)
     - 6.4 (up to 11)
   * - 4420407
     - 30 min 42 s
     - 145
     - 1208 / 280
     - 4.8 (0.3 to 9.4)
     - 4.5 (up to 8)
   * - 9eb801f
     - 23 min 15 s
     - 127
     - 1105 / 254
     - 6.4 (0.3 to 11.1)
     - 6.0 (up to 11)

During the first 17 minutes of the run of f4a6059 three 20 us start-up runs
(``doc/startup.rst``) shared the machine. The run of 4420407 had the machine
to itself and exited 0, but took longer than 30 minutes. Its two
configurations ran one after the other. From 12 minutes into the hued
configuration only four long runs were left (the three ``model_dc`` runs and
``modulator_dc_negative``, which ended 18 and 20 minutes in), and its fault
check then ran for 4.7 minutes, while the quantizer configuration, about 4.4
minutes on its own, waited for the end. ``make signoff`` now starts both
configurations at once and prints each log whole when both have ended.

The run of 9eb801f, with both configurations at once, had the machine to
itself and exited 0 in 23 min 15 s. The quantizer configuration's spec
check took 417 s beside the hued configuration's 1105 s. On a 2-core
machine the 127 minutes of CPU alone give more than an hour, which was not
measured here.

6. With the clock generator and DAC decoder drawn
=================================================

The lock now holds two more start-up rows, which add nine ``startup`` runs.
Every whole-modulator run holds the extracted quantizer, clock generator and
DAC decoder, and ``make signoff`` runs four configurations. Each
``.ci/run`` below was run on a clean clone with an empty HOME and had the
machine to itself, with the load read every 5 s.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - CPU (min)
     - hued spec / faults (s)
     - Load average
     - ngspice processes
   * - e0ca95d
     - 40 min 1 s
     - 206
     - 1993 / 374
     - 6.2 (1.0 to 11.2)
     - 5.9 (up to 17)
   * - 47a299b
     - 42 min 10 s
     - 270
     - 2114 / 371
     - 9.9 (0.4 to 16.9)
     - 9.4 (up to 17)
   * - 3e31694
     - 43 min 27 s
     - 224
     - 2232 / 328
     - 6.2 (0.5 to 11.3)
     - 5.9 (up to 17)

The run of e0ca95d exited 0 but took 40 minutes. The whole-modulator
transient now takes about twice the CPU of section 2: the -0.25 FS run,
alone at the end, took 693 s of ngspice time against 333 to 370 s there.
The drawn blocks are a small part of this. A 2.05 us ``startup`` deck at tt,
run outside CI from that run's folder, took 49.6 s with the clock generator
and DAC decoder extracted and 41.0 s with their schematics, at nearly the
same number of time points (11698 and 12070 accepted). The project's own
-0.25 FS run was a bench of its own, and signoff starts a configuration's
runs in the order of its rows, the locked ones first. It started 22.2
minutes in, behind the 15 ``startup`` runs, and ended at 33.8 minutes. The
three small configurations ran beside it at the same priority, which kept
the load near 11 for the first 20 minutes.

Two changes were then tried together in commit 47a299b. ``modulator_dc``
ran the -0.25 FS case as a second transient from power-up in the same deck,
so that both signs started at t = 0 beside ``model_dc``, and ``make
signoff`` ran the three drawn blocks' configurations at a lower priority
(``nice -n 10``), so that the modulator's configuration kept the cores. The
run took longer, 42 min 10 s, and failed. Each two-sign run took 31 to 33
minutes of ngspice time under a load near 11, and the quantizer
configuration's ``quantizer_decision`` runs, starved at the lower priority,
passed signoff's 30-minute time-out. Both changes were taken back in commit
146bbcb, whose benches, configurations and scripts equal those of e0ca95d
(only the reasons in ``signoff/pending`` differ), so the run of e0ca95d is
the one recorded for it.

CI therefore takes about 40 minutes on 8 cores, over the 30 minutes aimed
at, and the cause is CPU rather than order alone. The run of e0ca95d used
206 minutes of CPU, which on 8 cores is 26 minutes even with perfect
packing, and most of it is the locked rows' whole-modulator runs:
``modulator_dc`` and ``model_dc`` at three corners, 15 ``startup`` runs, and
``quantizer_decision`` in both the modulator's and the quantizer's
configuration. Bringing CI under 30 minutes needs the whole-modulator
transient itself to run faster, or the -0.25 FS run to start with the
locked ones without doubling another run, and neither is built yet. A
2-core machine was not measured.

Commit 3e31694 lowered vcmi and added the ``ota1_offset`` rows, 30 small
mismatch runs at tt. Its run took 43 min 27 s and 224 minutes of CPU, 18
more than e0ca95d. The -0.25 FS run again started last, 24.5 minutes in, and
took 808 s of ngspice time against 693 s, so it set the end of the spec
phase at 38 minutes. Why that run took longer than at e0ca95d was not
studied. The run time stays over the 30 minutes aimed at.

7. With the first integrator drawn
==================================

Magic extracts every finger of a generator device as a transistor of its
own, so the drawn ``hued_ota1`` holds 293 transistors where the schematic
holds 40 instances with fingers, and every whole-modulator run carries them.
The table gives the ngspice time of ``modulator_dc`` at tt, as printed in
its ``run.log``, from ``signoff sim signoff/hued.toml modulator_dc --corner
tt -j 1`` with three netlists of the first integrator. Each run shared the
machine with other simulations, whose load was not logged, so the times
compare to some 20%.

.. list-table::
   :header-rows: 1

   * - First integrator
     - Run
     - ngspice time (s)
   * - schematic (2a2f8bd)
     - ``build/work/a6_power``
     - 749
   * - Magic's extraction
     - ``build/work/y_power``
     - 1318
   * - extraction with merged fingers
     - ``build/work/m_power``
     - 638

Magic's own extraction nearly doubled the run. ``make layout`` therefore
writes the first integrator's leaves with each device's fingers merged into
one device with a multiplier (``hued/parallel.py``, ``doc/layout.rst``
section 5.6), and ``signoff/hued.toml`` simulates these netlists. They give
the same loop margins as Magic's, within 0.01 deg, and the whole-modulator
run is back to the time of the schematic. ``signoff/integrator1.toml``
simulates Magic's own extraction, whose AC runs take seconds.

Each ``.ci/run`` below ran on a clean clone with an empty HOME, with the
load read every 5 s. ``make signoff`` now runs five configurations.

.. list-table::
   :header-rows: 1

   * - Commit
     - Wall time
     - CPU (min)
     - hued spec / faults (s)
     - Load average
     - ngspice processes
   * - d2cd6e3
     - 54 min 38 s
     - 272
     - 2678 / 538
     - 6.3 (0.4 to 14.1)
     - 6.0 (up to 20)
   * - 7ac3dc4
     - 49 min 34 s
     - 256
     - 2431 / 472
     - 6.3 (0.5 to 14.8)
     - 5.9 (up to 20)

The run of d2cd6e3 exited 2 on its goals check (``doc/failures.rst``
section 10.7), and ``make overload`` shared the machine for its last 17
minutes, so its load figures include those runs. The run of 7ac3dc4 had the
machine to itself and exited 0 with every configuration at SIGNOFF PASS.
Its three ``modulator_dc`` runs took 1092 to 1122 s of ngspice time and the
-0.25 FS run 801 s, which again started last and set the end of the spec
phase. The spec check took 2431 s against 2232 s at 3e31694 and the fault
check 472 s against 328 s. Why the fault check grew was not studied. CI
stays over the 30 minutes aimed at, and a run-time mend that reaches them
is not built.

8. With the measured transfer
=============================

The mend of the first integrator's charge per cycle added a forced-code
run of the first integrator to every ``model`` and ``model_dc`` run
(``benches/model_transfer1.sp``, 129 cycles with the quantizer as a load),
whose time was not logged apart. The lock's DC,
power and agreement rows now read ``model_dc``, whose seven whole-modulator
runs (+0.25 and +0.85 FS at every corner, -0.25 FS at tt) take the place of
``modulator_dc`` and ``modulator_dc_negative``. The +0.85 FS runs belong to
the project's own rows, so they start after the locked rows' runs and set
the end of the spec phase.

``.ci/run`` on a clean clone of 520b246 with an empty HOME exited 0 in
60 min 22 s and used 288 minutes of CPU, with every configuration at
SIGNOFF PASS. The hued spec check took 2695 s and its fault check 857 s.
The load was not logged during this run. CI stays over the 30 minutes
aimed at, and a run-time mend that reaches them is not built.

9. Shared block runs and merged leaves
======================================

A clean-clone ``.ci/run`` of 54de75f did not end within the two hours that
CI allows. A clean-clone run of 5bb8dc5 on this machine showed why: the
``model`` bench and each of ``model_dc``'s seven levels made the block runs
of their corner themselves, so a whole run made ten sets of them where
three differ. Each set took 18 to 28 minutes under the run's load, 11 to
15 of them in the forced-code transfer run, and each ``model_dc`` level
made its set before its whole-modulator run, which then took 23 to 34
minutes. The +0.85 FS levels, which start after the locked rows' runs,
were still in their whole-modulator runs 82 minutes in, and the planted
input-pair fault then runs the ``model`` bench at three corners again.

Two changes followed in aa441f4.

- The block runs of a corner are made once in a signoff run, in
  ``spec/model_blocks/`` of its output, and the ``model`` bench and every
  ``model_dc`` level at that corner read their figures from there
  (``hued/model_bench.py``, ``doc/model.rst`` section 7). Each run is held
  by a file lock while it is made; benches that start together split the
  runs, the transfer run first, two at a time, and wait for the rest.
- ``signoff/hued.toml`` simulates the quantizer, the clock generator and the
  DAC decoder, like the first integrator's leaves, with their parallel
  fingers merged (``doc/layout.rst`` section 5.6). A ``model_dc`` run at tt
  at +0.25 FS, repeated outside CI from the folder of the 5bb8dc5 run, two
  copies side by side on an otherwise idle machine, took 868 s with the
  merged netlists against 1127 s with Magic's own, and gave the same codes
  and an input estimate 0.3 ppm of full scale apart.

``.ci/run`` on a clean clone of aa441f4 with an empty HOME took 80 min 35 s
and exited 2. For its first 17 minutes a ``signoff sim`` of the ``model``
and ``model_dc`` benches at three corners, eight ngspice runs, shared the
machine. The hued configuration ended SIGNOFF PASS, with its spec check at
3531 s and its fault check at 1130 s. Its block runs of the three corners
ended 22 minutes into the spec check, the four locked ``model_dc`` runs 45
minutes in, and the three +0.85 FS runs, which started 38 minutes in, at
59 minutes. The fault check then took 19 minutes, most of it the planted
input pair's ``model`` bench, which signoff gives two of its eight cores,
so two corners ran together and the third after them. The quantizer
configuration failed: its three ``quantizer_decision`` runs, which had had
11 minutes of CPU each after 24 minutes, on a machine that held up to 27
ngspice runs, passed signoff's default time-out of 30 minutes. They are now
allowed 60 (b2e9b77, ``signoff/quantizer.toml``).

``.ci/run`` on a clean clone of b2e9b77 with an empty HOME, which shared
the machine only with a 3-minute run of the tests near its start, exited 0
in 76 min 14 s, with every configuration at
SIGNOFF PASS and the same figures as the run of aa441f4. The hued spec
check took 3393 s and its fault check 1010 s. Its block runs ended about 18
minutes into the spec check, at the ss_cold and ff_hot transfer runs; the
four locked ``model_dc`` runs ended about 41 minutes in, and the three
+0.85 FS runs started 33 minutes in and ended the spec check. From about
45 minutes in, no more than three ngspice runs were left on the eight
cores. The quantizer configuration's spec check took 1575 s. The load was
not logged.

Two parts of the run still leave cores idle: the +0.85 FS runs, which
belong to the project's own rows and so start after the locked rows' runs,
end the spec check alone, and the fault check runs the planted input
pair's three corners in two rounds. Neither is changed.
