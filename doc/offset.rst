..
   ============================================================================
   offset.rst : first amplifier offset and its calibration
   ============================================================================

=========================
First amplifier offset
=========================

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
the output common mode move from sample to sample, by 7.7 mV and 13.6 mV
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

The first table gives the offset at tt from ``signoff sim signoff/hued.toml
ota1_offset --corner tt -j 2`` at commit 5c3da0a, on the schematic, with 30
mismatch samples. Full scale is vrefp - vrefn, 1 V differential.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Quantity
     - mV
     - ppm of full scale
     - Goal
   * - sigma
     - 0.940
     - 940
     - at most 1.67 mV
   * - mean
     - -0.169
     - -169
     -
   * - 3 sigma
     - 2.82
     - 2820
     -
   * - lowest and highest sample
     - -2.00, 1.50
     - -2000, 1500
     -

The goal is met with the sigma at 56% of it. With 30 samples the 90%
confidence interval of the sigma is 0.78 to 1.20 mV, which holds the hand
estimate of 1.1 mV. The mean lies within one standard error (0.17 mV) of
zero, so the schematic shows no systematic offset beyond the mismatch. The
3-sigma offset is about 140 times the 20 uV rms in-band noise of the budget
sum in ``doc/noise.rst``, section 5. The nominal run at the same commit
(``signoff sim signoff/hued.toml ota1_offset --corner tt --samples 0 -j 2
--out build/signoff/ota1_offset_nominal``) gives -1.7e-12 mV.

The second table gives the same samples at three temperatures from
``signoff sim signoff/hued.toml ota1_offset --corner tt --at
temp=-40,27,105 -j 2 --out build/signoff/ota1_offset_temp`` at commit
5c3da0a. The corner stays tt at 1.8 V, and each sample keeps its seed, so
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

5. Chopping the first amplifier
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

6. What was run
===============

Only the runs of sections 2 and 3 were simulated, on the schematic at tt.
Mismatch samples were not run at ss_cold or ff_hot, nor at another supply.
Neither the whole modulator with mismatch, nor the offset of the switches
and the DAC, nor any chopper was simulated. The datasheet's offset table is
filled from the ``signoff run`` of ``signoff/hued.toml`` by
``hued/datasheet.py``, and the current ``doc/datasheet.rst`` is from a run
that had no offset rows yet.
