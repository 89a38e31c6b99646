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
by reading the landed netlists, benches, waveforms and documents, and cases
17 to 26 by a further reading of the netlists, waveforms, model and flow with
runs of the modulator from short supply ramps. Cases 27 to 29 were found by
a reading of the netlists, with runs of the modulator at a moved input
common mode made outside the project's benches. Each is covered by a run or
a check.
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
       low virtual ground (vcmi, now 0.29 V), NMOS sinks with L of 4 um or more, a flicker line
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
       (0.29 V), the DAC uses only vrefp and vrefn, the threshold plates reset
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
   * - 17
     - After a 50 ns supply ramp the first integrator's output common mode sat
       at a rail, at the supply from 1.6 to 3.2 us at ss_cold, and came within
       0.1 V of vcm only 46 to 55 cycles after the ramp (13 to 23 at tt and
       ff_hot). ``dc_mean`` drops the first 64 cycles, so no row showed it.
     - serious
     - The summing nodes left the input pair's range and the CMFB could not
       pull the outputs back, while the resistor-made vcmi followed the summing
       nodes and the bias took 0.7 to 0.85 us (``doc/startup.rst``). vcmi now
       comes from a follower, and each amplifier has a start-up kick on its
       bias. Worst case 18 cycles (ss_cold, 50 ns).
     - Row ``startup`` at every corner for 50 ns and 2 us ramps, the crossings
       in ``doc/crossings.rst``, and a 20 us ramp in ``doc/startup.rst``.
   * - 18
     - SNDR came from one seeded noise draw, whose spread of about 0.4 dB made
       the datasheet figures to 0.01 dB optimistic.
     - moderate
     - Signal and in-band noise powers are averaged over seeds 1 to 32 before
       the ratio, and the lowest draw and the sigma are printed as figures. The
       datasheet says how the figure is made.
     - ``sndr`` row from the ``model`` bench, ``tests/test_model.py`` (seed
       averaging, command line).
   * - 19
     - Integrator2's amplifier noise went through b2 only, though Cs2a and Cs2b
       both sit on its summing node in phase 2.
     - minor
     - Thermal and flicker noise of integrator2 enter through a2 + b2.
     - ``tests/test_model.py`` (injection through a2 + b2).
   * - 20
     - The flicker term spanned 1 Hz to 78 kHz while bins 0 to 2 and the tone
       bins were left out of the noise.
     - moderate
     - DC and tone bins are filled with the mean of the noise bins below bin
       32, so the noise spans 0 to 78.125 kHz like the flicker term.
     - ``tests/test_model.py`` (noise over the whole band).
   * - 21
     - Thermal noise was the density at 10 MHz times a 157 MHz noise bandwidth,
       with nothing to show that the density is flat that far.
     - moderate
     - ``.noise`` of each amplifier in its phase-2 network across the sampling
       capacitors, 78.125 kHz to 9.8 GHz, amplifier devices only. The bench
       fails below ten times the loop's noise bandwidth. The old term was 12%
       high at tt, 73% high at ss_cold and 8% low at ff_hot.
     - ``model`` bench (``benches/model_phase2_noise1.sp`` and
       ``model_phase2_noise2.sp``), ``tests/test_model_bench.py``.
   * - 22
     - No test tied the kT/C term to its expected in-band noise.
     - minor
     - A test that kT/C alone, on the ideal loop at 27 C, raises the in-band
       noise by 4kT/Cs1/OSR within 20% (1.06 times found).
     - ``tests/test_model.py`` (kT/C alone).
   * - 23
     - ``ss_n40C_1v60`` is slower than ``ss_100C_1v60`` (register path 8.15
       against 7.32 ns, rst_n recovery slack 12.58 against 13.24 ns), while the
       flow repaired and timed the hot view.
     - moderate
     - The flow repairs at ``ss_n40C_1v60``, and both ss views are timed.
     - ``decimator_setup_slack`` at four views, ``doc/decimator.rst`` section
       7.
   * - 24
     - Both corners were timed on one typical-RC SPEF.
     - moderate
     - ``flow/run.py`` extracts with the kit's max and min OpenRCX rules, and
       each view reads its own SPEF, max RC for ss and min RC for ff.
     - ``decimator_setup_slack`` and ``decimator_hold_slack``.
   * - 25
     - Hold took the 0.25 ns setup uncertainty on top of the flow's 0.2 ns
       margin, which gave 268 repair buffers (15% of the area).
     - minor
     - Hold uncertainty of 0.05 ns. No hold buffer is left, 53 repair buffers,
       and the cell area falls from 17,676 to 15,524 um\ :sup:`2`.
     - ``decimator_hold_slack``, ``doc/decimator.rst`` section 7.
   * - 26
     - The testbench read ``data`` only while ``valid`` was high, so a copy
       that flips ``data`` between words passed with 0 mismatches.
     - moderate
     - Every edge checks that ``data`` holds the last word (0 before the
       first), and any change counts.
     - ``decimator_bench`` and the planted fault
       ``tests/faults/decimator_data_glitch.patch``.
   * - 27
     - The input's common mode at 0.65 V (inp driven alone over +/-0.5 FS,
       inn at vcm) at ss_cold. The summing nodes settle near vcmi + (vcm -
       input common mode), 0.75 V with vcmi at 0.5 V, above the top of
       ``hued_ota1``'s input range (about 0.67 V at ss_cold, 1.62 V). x1 sat
       at the supply while the feed-forward branch kept the bitstream mean
       right.
     - serious
     - vcmi lowered to 0.32 V at tt (0.33 V at ss_cold, 0.30 V at ff_hot),
       so the summing nodes stay between 0 and 0.59 V for an input common
       mode of vcm +/- 0.25 V (``doc/startup.rst`` section 6). The datasheet
       gives the range.
     - ``input_common_mode`` at every corner, and at the crossing corners
       (``doc/crossings.rst``).
   * - 28
     - The bitstream mean over 256 codes moves in steps of 0.0039 FS, so on
       the ideal loop 0.251, 0.253 and 0.255 FS give the same mean and no DC
       figure sees an error of a few millivolts.
     - serious
     - ``hued.bitstream`` prints ``input_estimate_fs``, the mean plus x1's
       change over the window divided by a1 N, and ``dc_error_fs``. The rows
       stay on the mean.
     - ``tests/test_bitstream.py`` (ideal loop within 1e-6 FS, and inputs
       of one mean told apart), and ``dc_error_fs`` at +/-0.25 FS at three
       corners in ``doc/offset.rst`` section 5.
   * - 29
     - The converter's offset is ``hued_ota1``'s input offset, passed one
       for one, about 1.1 mV sigma by hand from the kit's mismatch slopes.
       Only the comparators' offsets, which the loop shapes, were measured.
     - serious
     - ``ota1_offset`` measures it over 30 fixed-seed mismatch samples at
       tt, with a goal on its sigma. The datasheet gives it in mV and ppm of
       full scale, and ``doc/offset.rst`` says what a system must calibrate
       and weighs chopping.
     - ``ota1_offset_sigma`` and ``ota1_offset_mean`` in
       ``signoff/hued.toml``.
   * - 30
     - A -6 dBFS sine gave HD3 -67.5 dBc at tt, from first-integrator
       charge that depended on code and level.
     - serious
     - DAC track coupling, unequal reference paths, input switches and
       output sources mended.
     - ``make sine``, ``model_reading``.
   * - 31
     - With its output sources doubled, ``hued_ota1``'s phase-1 margin on
       its schematic was 38 deg at ss_cold; margin rows ran only extracted.
     - serious
     - Nulling resistors shortened from 7.5 to 4 um.
     - ``signoff/integrator1_schematic.toml``.
