..
   ============================================================================
   offset.rst : converter offset, reading error and calibration
   ============================================================================

=============================
Offset and DC reading error
=============================

1. Design
=========

The converter's input offset is set by the first amplifier, ``hued_ota1``.
At DC the loop drives the mean charge into the first integrating capacitor to
zero. An amplifier offset holds the summing nodes apart by the offset in
phase 2, while Cs1 was sampled against vcmi in phase 1, so each transfer
carries the offset as if it were part of the input. The first integrator
therefore passes the amplifier's offset to the converter's input one for
one, and the loop shapes only the comparators' offsets. An offset vos that
acts as a source in series with the amplifier's inp pin (the integrator's
sumn) makes the bitstream mean read u + vos.

A hand estimate from the kit's mismatch slopes gives about 1.1 mV sigma. Its
parts are about 0.94 mV from the pfet_01v8_lvt input pair M8 and M9
(440/1), 0.51 mV from the top current sources M18 and M19 (500/2) and
0.2 mV from the sinks M10 and M11 (157/6).

2. Method
=========

The ``ota1_offset`` testbench (``benches/ota1_offset.sp``) runs ``hued_ota1``
at DC in its integrator's operating point. ``hued_bias`` takes the 10 uA
bench current and gives the amplifier its ibias1 and the summing nodes their
vcmi. The integrating capacitors are open at DC, so two ideal VCVS close the
loop. Each sets its input to vcmi plus half the output difference of the
opposite sign, which is unity differential feedback with the input common
mode pinned to vcmi. The outputs sit at vcm through the amplifier's own
common-mode feedback. The output difference is then the input-referred
offset, with the sign of section 1, divided by one plus the inverse of the
loop gain. The deck prints no offset when the output common mode is more than
50 mV from vcm or the offset is beyond 50 mV, because the amplifier is then
not in its operating point. Mismatch acts on ``hued_bias`` too, so vcmi and
the output common mode move from sample to sample, by 4.5 mV and 13.8 mV
sigma at tt.

The testbench was checked without mismatch while it was written. The
nominal offset is -1.7e-12 mV. A 2 mV source in series with inp read back as
1.9999 mV, the same source reversed as -1.9999 mV, and 2 mV in series with
inn, in the opposite sense, as 1.9999 mV. The shortfall of 2.8e-5 of the
reading is the inverse of the loop gain, 91 dB, the amplifier's DC gain in
``doc/noise.rst``. The trial sources are not in the deck.

Two stretch rows of ``signoff/hued.toml``, ``ota1_offset_sigma`` and
``ota1_offset_mean``, take the sigma and the mean of ``offset_mv`` over 30 mismatch samples with fixed seeds (1 to 30) at tt. They
share their runs and gate nothing. A ``[[goal]]`` holds the sigma to at most
1.67 mV, which keeps the 3-sigma offset within 0.5% of full scale (5 mV) for
a DC reading without offset calibration. A missed goal fails signoff's goals
check. Note that ``signoff sim`` runs a bench's samples only through a row
that has ``samples``, and prints the row's statistic. Given ``--samples N``,
it runs N samples of a bench with no such row but prints only the range and
sigma of each printed figure.

3. Results
==========

The first table gives the offset at tt from ``signoff run
signoff/hued.toml`` in ``.ci/run`` on a clean clone of commit 3e31694, on
the schematic with vcmi at 0.29 V, with 30 mismatch samples. Full scale is
vrefp - vrefn, 1 V differential.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - mV
     - ppm of full scale
     - Goal
   * - sigma
     - 0.936
     - 936
     - at most 1.67 mV
   * - mean
     - -0.169
     - -169
     -
   * - 3 sigma
     - 2.81
     - 2810
     -
   * - lowest and highest sample
     - -2.00, 1.48
     - -2000, 1480
     -

The goal is met with the sigma at 56% of it. The same samples at commit
5c3da0a, with vcmi at 0.49 V, gave 0.940 mV sigma and -0.169 mV mean, so
the lower vcmi leaves the offset as it was. With 30 samples the 90%
confidence interval of the sigma is 0.78 to 1.20 mV, which holds the hand
estimate of 1.1 mV. The mean lies within one standard error (0.17 mV) of
zero, so the schematic shows no systematic offset beyond the mismatch. The
3-sigma offset is about 140 times the 20 uV rms in-band noise of the budget
sum in ``doc/noise.rst``, section 5. The nominal run at commit 5c3da0a
(``signoff sim signoff/hued.toml ota1_offset --corner tt --samples 0 -j 2
--out build/signoff/ota1_offset_nominal``) gives -1.7e-12 mV.

On the drawn amplifier with its output sources doubled to 320 uA
(``doc/sizing.rst`` section 7), the same 30 samples give 1.14 mV sigma and
0.346 mV mean (``signoff run signoff/hued.toml`` in the clean-clone
``.ci/run`` of 520b246), within the goal. Why the sigma rose from 0.94 mV
was not studied.

The second table gives the same samples at three temperatures from
``signoff sim signoff/hued.toml ota1_offset --corner tt --at
temp=-40,27,105 -j 2 --out build/signoff/ota1_offset_temp`` at commit
5c3da0a, with vcmi at 0.49 V. The corner stays tt at 1.8 V, and each sample keeps its seed, so
the drift of each sample is read from its three runs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - -40 C
     - 27 C
     - 105 C
   * - sigma (mV)
     - 0.939
     - 0.940
     - 0.940
   * - mean (mV)
     - -0.171
     - -0.169
     - -0.166

From -40 to 105 C the offset of each sample moves by 18 uV sigma and 44 uV
at most, or 0.13 uV/C sigma and 0.30 uV/C at most. The kit's mismatch model
holds no package stress, gradient or leakage, and the amplifier has no
layout yet, so these figures are a floor and the drift on silicon is not
measured.

4. Calibration
==============

An uncalibrated reading carries the offset of sections 1 and 3, up to 0.28%
of full scale at 3 sigma, so a system that needs better DC accuracy must
calibrate the converter's offset. The amplifier's offset is only one part of
it. The charge that the first integrator's switches inject and the mismatch
of the DAC's split capacitors shift the bitstream mean too, and the whole
modulator was not run with mismatch.

A one-point calibration measures the converter with a zero differential
input, for example both inputs tied to vcm by a switch or multiplexer ahead
of the converter, averages enough words for the noise to fall below the wanted residual, and
subtracts the result from every later reading. A two-point calibration adds
a second known input, for example a divided copy of the reference, and
corrects the gain as well. The gain error from the capacitor ratio a1, the
DAC capacitors and the reference was not simulated. Because the drift on
silicon is not measured, the offset should be measured again whenever the
die temperature has moved from that of the last calibration, which the
transceiver's own temperature channel shows.

5. Reading error finer than one code
====================================

The bitstream mean over the 256 cycles of ``modulator_dc`` moves in steps of
1/256 FS (3.9 mV), so the rows on it cannot see an error of a few
millivolts. The rest of the input is held on the first integrator, whose
loop equation x1[n+1] = x1[n] + a1 (u - v[n]) gives the input over a window
of N cycles as

    u = mean(v) + (x1[end] - x1[start]) / (a1 N)

with x1 = (x1p - x1n) / (vrefp - vrefn) read at the two rising clock edges
that bound the window and a1 = 0.5. ``hued.bitstream`` prints this as
``input_estimate_fs`` and its difference from the stated input, signed, as
``dc_error_fs``. On the ideal loop it equals the input within 1e-6 FS
(``tests/test_bitstream.py``). The rows stay on the mean, as the
specification defines them.

The table below gives ``dc_error_fs`` of the mended first integrator,
drawn and extracted, without mismatch, from ``signoff run
signoff/hued.toml`` in the clean-clone ``.ci/run`` of aa441f4, where
``model_dc`` runs each level (the -0.25 FS level at tt alone). Each input
comes from a source behind 200 ohm on each pin. The figures are in ppm of
full scale, so 1 mV is 1000 ppm.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Input
     - tt
     - ss_cold
     - ff_hot
   * - +0.25 FS
     - -12
     - 0
     - -69
   * - -0.25 FS
     - +77
     - not run
     - not run
   * - +0.85 FS
     - -196
     - -74
     - -298

The transfer is not a straight line. At tt a gain and offset fitted to the
readings at +/-0.25 FS (-178 ppm of the input and +33 ppm of full scale)
predict -119 ppm at +0.85 FS, where -196 ppm is read, so a two-point
calibration (section 4) at +/-0.25 FS leaves 77 ppm at +0.85 FS, and more
beyond it. The bitstream means are within one code of the inputs, so the
rows on them see none of this. The model, which carries the first
integrator's measured transfer, reads the same inputs within 25 ppm
(rows ``model_reading`` and ``model_reading_negative``).

Before the first integrator's charge per cycle was mended, the same run
read +358 ppm at +0.25 FS and -458 ppm at -0.25 FS at tt (the clean-clone
run of 7ac3dc4, ``doc/failures.rst`` section 11).

6. Chopping the first amplifier
===============================

Chopping the first amplifier at fs/2 is not built. It would swap the
amplifier's inputs and outputs on every clock period, so its offset and its
flicker noise move to 10 MHz, where the sinc3 decimator has a zero. Both
leave the band, and the converter's offset falls to the residual of the
choppers. The flicker term that chopping removes is 0.35e-10 V^2 at ff_hot
(``doc/noise.rst``), which by hand raises the SNDR estimate of that document
by about 0.4 dB.

Chopping has the following costs.

- Two chopper switch pairs, at the amplifier's inputs on the summing nodes
  and at its outputs ahead of Ci1, with their resistance in the integrating
  path and their capacitance on the summing nodes.
- A residual offset from the mismatch of the charge that the input chopper
  injects. It rises with the chop frequency, so fs/2 is the worst rate for
  it, and it must be simulated with mismatch to be known.
- A settling penalty in each phase. The amplifier's output changes sign at
  every chop edge and must slew by twice x1 inside the phase. The feed-forward
  keeps x1 small, but the edge must fall where the 22 ns phase still leaves
  time to settle.
- A divide-by-two in the clock generator with chop phases that do not
  overlap, aligned to p1 and p2.
- Layout symmetry of both chopped paths. Any difference in their capacitance
  or in the coupling of the chop clock into the summing nodes returns as
  offset, so the switches, their wiring and the clock lines must be mirrored.

7. What was run
===============

Only the runs of sections 2, 3 and 5 were simulated, on the schematic.
Mismatch samples were run at tt alone, not at ss_cold or ff_hot, nor at
another supply.
Neither the whole modulator with mismatch, nor the offset of the switches
and the DAC, nor any chopper was simulated. The datasheet's offset table is
filled from the ``signoff run`` of section 3 by ``hued/datasheet.py``.
