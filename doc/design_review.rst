..
   ============================================================================
   design_review.rst : findings against the Hued plan and their cover
   ============================================================================

=============================
Hued design review
=============================

1. Findings
===========

Before design work, readers who had no part in the plan worked concrete cases
through it by hand and reported only faults that they could show with a
failing case. A second reading of the plan and the specification, worked by
hand with nothing simulated, added cases 8 to 11. Of these, case 9 is
confirmed by ``modulator_dc`` on the first cut, which gave no -1 code at
+0.25 FS at any corner. With the low-noise first amplifier and the extracted
quantizer a few -1 codes now appear at tt, which does not make the case
void, since a miswired -1 path would still cost only those few codes. Cases
8, 10 and 11 are covered by the model and the decimator bench, which were
built after them. Cases 12 to 16 were found
by reading the landed netlists, benches, waveforms and documents, and each is
covered by a run or a check.
Each row below gives the failing case, its severity, the fix or the reason
for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A -6 dBFS sine at tt and ff_hot. Flicker noise of the first amplifier
       enters unshaped. A 4 to 20 um\ :sup:`2` nfet_01v8 input pair gives
       2.8e-9 to 5.7e-10 V\ :sup:`2` in band (76 to 81.5 dB SNDR), and short
       NMOS sinks add up to 1.3e-9 V\ :sup:`2`.
     - serious
     - pfet_01v8_lvt input pair of at least 40 um\ :sup:`2` a device at a
       0.5 V virtual ground, NMOS sinks with L of 4 um or more, a flicker line
       of 0.7e-10 V\ :sup:`2` in the noise budget. Chopping at fs/2 if the
       estimate misses.
     - The .noise estimate of the first amplifier in ``doc/noise.rst``. The
       ``sndr`` row from the ``model`` bench, which takes the flicker term
       from ``.noise`` at each corner (``doc/model.rst``).
   * - 2
     - A transmission gate passing 0.9 to 1.2 V at ss, -40 C, 1.62 V has 50 to
       70 mV of overdrive on each lvt device, so its on-resistance peaks where
       the input and x2 switches work.
     - serious
     - No switch to a fixed level works at mid-rail. Top plates sit at vcmi
       (0.5 V), the DAC uses only vrefp and vrefn, the threshold plates reset
       to vrefp, and the Cs2a halves return through vrefp and vrefn. The three
       signal-tracking switches are sized for their worst on-resistance from
       0.4 to 1.4 V.
     - ``switch_ron`` bench at every corner. ``dc_mean`` row at ss_cold.
   * - 3
     - CI runs only the models configuration, which never runs DRC, LVS or
       extraction, so the drawn quantizer would go unchecked.
     - serious
     - ``signoff/quantizer.toml`` of kind analog once the quantizer is drawn.
     - ``signoff/quantizer.toml``: DRC, LVS, extraction and
       ``quantizer_decision`` on the extracted quantizer at three corners
       (``doc/layout.rst``).
   * - 4
     - A DC input of 0.9 FS or more drives x2 past the second amplifier's
       swing, and nothing exercised recovery from the rails.
     - moderate
     - Full SNDR is stated up to 0.85 FS. The second amplifier may clip and
       must recover within one phase. The model clips at the measured swing.
     - ``make overload`` on the transistor modulator (``doc/overload.rst``)
       and the model tests of the same overloads in
       ``tests/test_overload.py``.
   * - 5
     - At t = 0 with vdd at zero and the references live, every switch PMOS
       is on and the references forward-bias p+ diffusions into unpowered
       wells, so a bench measures the reference recovering.
     - moderate
     - ``modulator_dc`` ramps vdd, the references, vcm, the bench current and
       the input together from zero.
     - ``modulator_dc`` and ``modulator_dc_negative``.
   * - 6
     - The amplifier targets need about 0.65 mA an amplifier, not 0.55 mA, and
       slew is a cliff (at 40 V/us the ideal loop loses 10 dB).
     - moderate
     - Power budget of 2.8 mW, slew of at least 80 V/us at tt and 60 V/us at
       every corner.
     - ``power`` row. Slew of both amplifiers measured by the ``model``
       bench at every corner (``doc/model.rst``).
   * - 7
     - The longest run, the transistor modulator over 16 us, was estimated at
       8 to 16 minutes on one thread, and it runs at three corners.
     - moderate
     - Measured first. Long runs share the cores.
     - CPU time of ``modulator_dc`` in ``doc/runtime.rst``.
   * - 8
     - Split-capacitor zero level. For v = 0 the halves of one side go to
       opposite references, so a 0.2% error of one half adds 5e-4 FS that
       only the zero code has. At -6 dBFS this gives a second harmonic near
       -73.5 dBc, under the 78 dB SNDR limit, while a model without capacitor
       mismatch still shows about 84 dB.
     - serious
     - ``hued_dac_logic`` swaps the roles of the two halves at each successive zero
       code with a toggle flip-flop (``dac_za`` and ``dac_zb``), which shapes
       the error to first order.
     - ``hued_dac_logic`` sequence check. Half-capacitor mismatch in the
       model (``test_toggle_shapes_mismatch``) and the ``sndr`` row, with
       three sigma of the kit's MIM mismatch at each corner.
   * - 9
     - At +0.25 FS the loop settles to an 8-cycle pattern of two +1 codes and
       six zeros, and x2 never passes -0.25, so a miswired -1 path leaves
       every row met while half the input range is broken.
     - serious
     - A second whole-circuit run at -0.25 FS with its own row.
     - ``modulator_dc_negative`` bench and the ``dc_mean_negative`` row at tt.
   * - 10
     - The decimator's 2-bit input is undefined. Read as a signed number, the
       modulator's {up, dn} turns +0.25 FS into -0.5 FS, and a bench fed with
       its own bitstreams would not see it.
     - moderate
     - The code is {up, dn} with the value up - dn, and 11 reads as zero. The
       decimator bench takes a stream recorded as raw up and dn from
       ``modulator_dc``.
     - ``decimator`` bench, streams code_11 and recorded, and the planted
       fault that reads 11 as +1 (doc/decimator.rst).
   * - 11
     - The model integrates amplifier noise only to 78 kHz from its lowest FFT
       bin, which drops the folded wideband thermal noise (about seven eighths
       of it) and half of the flicker band, and would report the 84 dB stretch
       as met when it is missed.
     - moderate
     - Thermal noise is integrated over the amplifier's closed-loop bandwidth
       and injected as white noise per sample. Flicker is integrated from
       1 Hz to 78 kHz on its own.
     - ``model`` bench, which takes the white density and the closed-loop
       noise bandwidth of each amplifier at the corner (``doc/model.rst``).
       The folded estimate in ``doc/noise.rst``.
   * - 12
     - A -6 dBFS sine at every corner. The .noise estimate of ``hued_ota`` in
       the first integrator gives 1.98e-10 V\ :sup:`2` of flicker at tt and
       1.90e-10 V\ :sup:`2` of folded thermal noise at ff_hot, against lines
       of 0.7e-10 V\ :sup:`2`. The budget sum is then about 82.6 dB SNDR,
       under the 84 dB stretch goal.
     - serious
     - ``hued_ota1`` for the first integrator: 480 uA tail, 440/1 um input
       pair, L = 6 um sinks at a Vdsat near 0.32 V and a 2.9 pF Cc. It gives
       0.35e-10 and 0.60e-10 V\ :sup:`2` at ff_hot, a slew rate of 76 to
       90 V/us, and 4.47 mW for the modulator at tt.
     - ``ota_noise`` and ``ota_characterize`` at three corners
       (``doc/noise.rst``). The phase-margin rows, ``power`` and ``dc_mean``.
   * - 13
     - The loop benches rebuilt the integrator networks by hand, with single
       MIM devices of their own sizes and MIMs as wire loads. A change of
       capacitor, switch or amplifier in the integrators would leave the
       four phase-margin rows where they were.
     - moderate
     - Each integrator file holds a network subcircuit that its integrator
       joins to its amplifier. The loop, noise and slew benches open the loop
       between the amplifier and that network, with the next stage's own
       network (integrator2's, the quantizer's) as load.
     - The four phase-margin rows at three corners, before and after in
       ``doc/stability.rst``.
   * - 14
     - The common-mode phase margin is read from the response to vcm with a
       tail correction taken at 100 Hz only. At ss, -40 C, 1.98 V with low R
       and C it read 59.6 degrees for the first amplifier, close to the 55
       degree line, and no second method checked it.
     - moderate
     - ``integrator_cm_step`` steps a common-mode current into the outputs of
       both integrators in both phases and reads the margin from the
       undershoot through the second-order relation. A differential step
       calibrates the method against the Tian probe.
     - ``integrator_cm_step`` at three corners and at ss_cold_lowrc_high
       (``doc/stability.rst``).
   * - 15
     - ``doc/runtime.rst`` gave about 15.5 minutes a long run, taken as the
       time from deck creation to the last waveform write, while on 8 idle
       cores a long run took about 6 minutes. CI time was planned on a figure
       that was 2.6 times too high and had no measured load.
     - minor
     - CPU time is read for each ngspice process from the kernel's
       accounting, with the load average and the number of ngspice
       processes beside it. The ``rusage`` lines in both decks print
       ngspice's own time, which on this OpenMP build is wall-clock time.
     - ``doc/runtime.rst``, sets A and B, 5.4 to 6.2 CPU minutes a run.
   * - 16
     - Cell names had no prefix (ota, bias, tgate, comparator, modulator), so
       a transceiver chip holding other IP would see two subcircuits named
       ota or bias, and the drawn cell would fix the bare name.
     - moderate
     - Every cell and level carries the prefix ``hued_`` (``hued_ota``,
       ``hued_quantizer``, ``hued_modulator``), before the layout was drawn.
     - LVS of ``hued_quantizer`` in ``signoff/quantizer.toml``, whose locked
       row names that cell, and every bench, which instantiates the
       prefixed names.
