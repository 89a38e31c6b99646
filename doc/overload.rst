..
   ============================================================================
   overload.rst : overload and recovery of the modulator
   ============================================================================

=====================================
Overload and recovery
=====================================

1. Design
=========

Full SNDR is stated for inputs up to 0.85 FS. Above that the ideal x2 grows
past the second amplifier's swing, and the second amplifier is allowed to
clip. Both amplifiers clip at their own output swing, with no clamp, and
leave clipping as soon as the loop drives their input back. The loop must
then come back to normal operation within a bounded number of cycles.

2. Runs
=======

``make overload`` runs three decks on the transistor modulator at tt, with
the extracted quantizer, clock generator, DAC decoder and first integrator,
through ``signoff
sim signoff/overload/overload.toml
overload_dc overload_pulse overload_rails --corner tt -j 3 --out
build/overload``. All three share the ``modulator_dc`` stimulus
(``benches/modulator_dc.inc``) over 320 cycles, and ``hued/overload.py``
reads codes and states at each falling clock edge.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bench
     - Stimulus
   * - ``overload_dc``
     - DC input of 0.95 FS from power-up
   * - ``overload_pulse``
     - 0.25 FS from power-up, with 1.2 FS for 20 cycles from cycle 100
   * - ``overload_rails``
     - 0.25 FS with every source at its full level from t = 0 and the
       operating point solved with x1 at +vdd and x2 at -vdd (``.ic``)

The state recovery is the number of cycles from the end of the overload (or
from t = 0 for the rails start) until both x1 and x2 stay within 0.75 FS,
well above the states of a settled loop at 0.25 FS. The mean recovery is the
number of cycles until every 64-cycle running mean of the codes stays within
0.02 FS of the input.

3. Results
==========

The loop recovered in every run. The table gives what the run of section 2
printed on the tree of commit d2cd6e3, the first with the first integrator
drawn.

.. list-table::
   :header-rows: 1

   * - Figure
     - overload_dc
     - overload_pulse
     - overload_rails
   * - peak abs(x1) (FS)
     - 0.30 (last 256 cycles)
     - 1.78
     - 1.78
   * - peak abs(x2) (FS)
     - 1.25 (last 256 cycles)
     - 1.77
     - 1.77
   * - state recovery (cycles)
     -
     - 10
     - 13
   * - mean recovery (cycles)
     -
     - 75
     - 77
   * - mean of the last 256 codes (FS)
     - 0.94922
     - (holds the overload)
     - 0.25391

At 0.95 FS x2 peaks at 1.25 FS, inside its swing of 1.77 FS, and the
bitstream mean of the last 256 cycles is 0.94922, within 0.001 FS of the
input. The run of 146bbcb, with the schematic first integrator, gave peaks
of 0.36 and 1.71 FS, recoveries of 10 and 74 cycles (pulse) and 14 and 81
(rails), and the same mean at 0.95 FS. The waveforms of
the earlier run, with the quantizer alone drawn, show the recovery in
detail (they were not read again for this run). During the pulse x1 and x2
both clip. Once the input returns to 0.25 FS, x1 falls by about
0.375 FS a cycle. x2 stays at its clipped level until x1 turns negative, six
cycles after the pulse, and then falls by 0.47 to 0.85 FS a cycle, so the
second amplifier leaves clipping in the first phase in which the loop drives
it back, as the plan requires.

4. The model in the same overloads
==================================

The model, run from ``tests/cases/model_params_tt.json`` (the parameter file
that the ``model`` bench wrote at tt) with clipping at the measured swings
(1.78 and 1.76 V), gives nearly the same recovery. The figures are from
``hued.model.simulate`` with seed 1 and the criteria of section 2, as
``tests/test_overload.py`` runs it. That test holds the model to 14 and 90
cycles after the pulse and to 18 and 94 cycles from the rails.

.. list-table::
   :header-rows: 1

   * - Figure
     - Transistors
     - Model
   * - pulse, state recovery (cycles)
     - 10
     - 9
   * - pulse, mean recovery (cycles)
     - 74
     - 73
   * - rails, state recovery (cycles)
     - 14
     - 11
   * - rails, mean recovery (cycles)
     - 81
     - 75
   * - 0.95 FS, mean of the last 256 codes (FS)
     - 0.94922
     - 0.94922

Only tt was run. The other corners and the crossings were not run with
these decks.
