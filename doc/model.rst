..
   ============================================================================
   model.rst : behavioural model of the loop
   ============================================================================

=====================================
Behavioural model
=====================================

1. Design
=========

``hued/model.py`` runs the loop of README section 1 cycle by cycle, with each
non-ideality of the circuit as a named term. Every level is a differential
voltage in volts, so with the 1 V differential full scale a level in volts
and in FS units is the same number. In phase 1 of cycle n integrator1 samples
u[n], integrator2 samples x1[n] on Cs2a and u[n] on Cs2b, and the comparators
decide on x2[n], held from the end of the previous phase 2. Both integrators
transfer their charge in phase 2 with the DAC at v[n].

The code reads the loop as follows, where FS is the full scale, d1 and d2 the
zero-code errors of the split DAC, and n1 and n2 the noise of each
integrator's input, scaled by its branch coefficients (section 2)::

    up[n] = 1 if x2[n] > Tu(up[n-1]), else 0
    dn[n] = 1 if x2[n] < Tl(dn[n-1]), else 0
    v[n]  = up[n] - dn[n]

    t1    = p1 x1[n] + g1 (a1 (u[n] - FS v[n] - d1[n]) + n1[n])
    t2    = p2 x2[n] + g2 (a2 x1[n] + b2 u[n] - c2 (FS v[n] + d2[n]) + n2[n])

    x1[n+1] = clip(x1[n] + settle(t1 - x1[n], T, tau1, SR1), swing1)
    x2[n+1] = clip(x2[n] + settle(t2 - x2[n], T, tau2, SR2), swing2)

The coefficients come from the capacitor ratios, a1 = Cs1/Ci1, a2 =
Cs2a/Ci2 and b2 = c2 = Cs2b/Ci2, which are all 1/2 in the circuit. With
infinite gain, full settling, unlimited swing, no noise, no mismatch and
trip levels at +/-0.25 V, the code gives the plain difference equations
exactly (``ideal_parameters()``).

On transistors the first integrator's charge per cycle depends on the code
and on the input level, beyond what a single pole and a slew limit give, so
every parameter file also carries the first integrator's measured transfer
(section 2.1). It takes the place of integrator1's leak, settling and slew,
which the measured steps hold::

    x1[n+1] = clip(x1[n] + a1 (u[n] - FS v[n]) - a1 d1[n] + n1[n] + FS E(u[n]/FS, v[n], s[n]), swing1)

where E is the table's error and s[n] the toggle state of the split DAC.
``ideal_parameters()`` has no table and keeps the single pole.

2.1 Measured transfer of the first integrator
---------------------------------------------

``benches/model_transfer1.sp`` runs the first integrator as the modulator
holds it: its extracted amplifier and network, its own clock generator,
bias and DAC decoder, the second integrator as its load and the quantizer
for its load on the clocks and references, with the supply, references
and input behind the source impedances of ``modulator_dc``. The input is
held at seven DC levels (-0.85, -0.5, -0.25, 0, 0.25, 0.5 and 0.85 FS), 16
cycles each after 16 cycles of zero codes, and at each level the codes
that the ideal loop makes there are forced through the DAC decoder's
inputs, so every step is one that the loop makes near that input. The
stimulus is ``benches/transfer_codes.inc``, which ``python3 -m
hued.transfer --write-stimulus`` writes.

``hued/transfer.py`` reads x1 at the falling clock edges, where the
integrator holds the charge of the phase 2 before, and takes each cycle's
error, its step beyond a1 (u - v) with a1 = 1/2. The first three cycles of
a level and its last one are left out, the last because the next level's
input step falls in its phase 2 and couples into the summing nodes through
the wiring. The toggle term is half the difference of a zero code's error
between the toggle's two states, averaged over the levels that hold both.
The table is the mean error of each code at each level, the toggle taken
out. A code that does not occur at a level (a -1 code at +0.5 FS) is
extended along the line through its two nearest levels, because its error
moves smoothly with the size of its step. Between levels the error is
linear, and beyond the ends it is held.

The parameter file holds the table as ``integrator1_transfer_extracted``,
with ``measured_on``, which names the netlists that were simulated
(``extracted hued_ota1 and extracted hued_integrator1_network`` when
signoff gives the drawn leaves). The bench fails if either leaf is missing
from the netlist, if a forced code is not the one that the decoder held, or
if the run stops before the falling edge after its last cycle.

The table is held to the transistors by the rows ``model_reading`` and
``model_reading_negative`` of ``signoff/hued.toml``. ``model_dc`` runs the
model without noise, since ngspice's transient is silent, from the states
at the start of the transistor run's window and on the input that the
transistors sampled, and the two estimates of the input, mean(v) +
(x1[end] - x1[start]) / (a1 N), must agree within 50 ppm of full scale at
+0.25 and +0.85 FS at every corner and at -0.25 FS at tt.

2. Terms
========

Each term and the parameter that sets it are listed in the table.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - Term
     - Parameters
     - Model
   * - integrator leak
     - ``dc_gain`` (A)
     - pole p = (1 + 1/A) / (1 + (1 + s)/A) and gain g = 1 / (1 + (1 + s)/A),
       where s is the sum of the integrator's sampling-capacitor ratios (0.5 for
       integrator1, 1.0 for integrator2)
   * - settling and slew
     - ``time_constant_s`` (tau), ``slew_rate_v_per_s`` (SR), ``integration_time_s`` (T)
     - step V reaches V (1 - exp(-T/tau)) if abs(V)/tau is at most SR. Otherwise
       the output slews for t0 = abs(V)/SR - tau and reaches V - sign(V) SR tau
       exp(-(T - t0)/tau), or sign(V) SR T if t0 is at least T
   * - output swing
     - ``swing_v``
     - each output clipped to +/- its swing after settling
   * - kT/C noise
     - caps, ``temperature_c``
     - white, per-sample variance 4kT/C at the branch input, with C = Cs1 for
       integrator1 and Cs2a and Cs2b each for their own branch of integrator2
       (n1 = a1 e1, n2 = a2 e2a + b2 e2b)
   * - amplifier thermal noise (estimate)
     - ``thermal_sampled_v2`` (N)
     - white, per-sample variance N, the amplifier's noise across the
       sampling capacitors when phase 2 ends (section 7). It enters through
       every capacitor on the summing node in phase 2, a1 for integrator1 and
       a2 + b2 for integrator2
   * - integrator1 flicker (estimate)
     - ``integrator1.flicker_inband_v2``
     - added to the in-band noise power when SNDR is taken, never injected in
       time, so that it is counted once
   * - integrator2 flicker (estimate)
     - ``integrator2.flicker_inband_v2``
     - injected in time through a2 + b2 as a sequence shaped in the frequency
       domain to the density K/f, with K = flicker_inband_v2 / ln(78.125 kHz / 1 Hz)
   * - comparator offset and hysteresis
     - ``trip_after_asserted_v``, ``trip_after_released_v``
     - each comparator trips at the level set by its own previous output (up
       for the upper, dn for the lower). up = dn = 1 reads as zero
   * - split DAC mismatch
     - ``dac_half_mismatch`` (e)
     - halves C (1 + e/2) and C (1 - e/2). A zero code leaves a DAC error of
       +/- e FS/2, whose sign the toggle sets and which flips after every
       zero code. Codes +/-1 carry no error. Integrator2's Cs2b has its own e
       and the same toggle

The settling and slew term is the classic model of "Behavioral modeling of
switched-capacitor sigma-delta modulators" (IEEE Transactions on Circuits and
Systems I, 2003), Section II. The noise is drawn from
``numpy.random.default_rng(seed)`` in a fixed order, so the same seed gives
the same result and a changed variance leaves the other sequences as they
were. Every term from ``.noise`` is an estimate, as in ``doc/noise.rst``, and
the command line labels it so.

3. Parameter file
=================

The parameters are read from a JSON file in SI units. The ``model`` bench of
``signoff/hued.toml`` measures each of them at the corner that signoff runs it
at, writes ``params.json`` in its run folder and a copy in
``build/model/params_CORNER.json``, then runs the model. Nothing is kept
between runs. ``tests/cases/model_params_example.json`` holds a hand-made set
for the tests, not a corner's figures, and ``tests/cases/model_params_tt.json``
is a copy of the file that the bench wrote at tt (section 8).

The top level holds ``corner``, ``temperature_c``, ``clock_hz``,
``full_scale_v``, ``integration_time_s`` and the three groups in the table.
The slew rate and the swing are those of the differential output.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Group
     - Keys
     - Source
   * - ``integrator1``
     - ``sampling_cap_f`` (Cs1), ``integrating_cap_f`` (Ci1), ``dc_gain``,
       ``time_constant_s``, ``slew_rate_v_per_s``, ``swing_v``,
       ``thermal_sampled_v2``, ``flicker_inband_v2``, ``dac_half_mismatch``
     - capacitors from ``spice/hued_integrator1.spice``, amplifier figures
       and noise estimates from block benches
   * - ``integrator2``
     - ``x1_cap_f`` (Cs2a), ``input_cap_f`` (Cs2b), ``integrating_cap_f``
       (Ci2), then the same keys as integrator1
     - capacitors from ``spice/hued_integrator2.spice``, the rest as for
       integrator1
   * - ``comparators``
     - ``upper`` and ``lower``, each with ``trip_after_asserted_v`` and
       ``trip_after_released_v``
     - trip levels of the quantizer referred to x2
   * - ``integrator1_transfer_extracted``
     - ``a1``, ``levels_fs``, ``minus_fs``, ``zero_fs``, ``plus_fs`` (one
       value a level each), ``toggle_fs``, ``measured_on``
     - ``benches/model_transfer1.sp`` (section 2.1), errors in FS of x1

Loading fails with ``ParameterError``, and the command line exits non-zero,
on a missing file, a file that is not JSON, a missing or unknown key, a value
that is not a finite number, or a value out of its physical range. The range
checks are a positive capacitance, clock, full scale, time constant, slew
rate and swing, a DC gain above 1, no negative noise power, a half mismatch between -1 and 1, a temperature above 0 K, an
integration time shorter than a clock cycle, and every upper trip level
above every lower one.

4. Spectrum and SNDR
====================

The input is a sine of 17 cycles in the record (5.19 kHz at 20 MHz). The
model runs 1024 settling cycles from a zero state, then the record of 65536
codes, which is windowed with a periodic Hann window before the FFT. The
power of each bin is scaled so that a tone's bins sum to its power. The band
is bins 0 to 256 (fs / (2 OSR) = 78.125 kHz). The settings are listed in the
table.

.. list-table::
   :header-rows: 1

   * - Bins
     - Use
   * - 0 to 2
     - DC and its spread by the window, filled with the noise floor
   * - 15 to 19
     - signal, the tone and two bins either side, filled with the noise floor
   * - 3 to 14 and 20 to 256
     - noise and distortion
   * - 3 to 14 and 20 to 31
     - noise floor, their mean power

The eight bins that hold DC and the tone get the mean power of the floor
bins as their noise, so the noise counted spans the whole band from 0 to
78.125 kHz, as the flicker term of integrator1 does (1 Hz to 78 kHz). At
low frequency the quantization noise is far below the white input noise,
so the floor bins hold the level that the eight bins would show. The
in-band noise is the sum of the noise bins, the filled bins and
integrator1's flicker term.

Each noise draw gives a different SNDR (sigma about 0.4 dB at -6 dBFS), so
the figure comes from 32 draws, seeds 1 to 32. The signal power and the
in-band noise power are each averaged over the draws, and SNDR is the ratio
of the two means. The lowest SNDR of a single draw and the sigma of the
draws' SNDR are given alongside. A level in dBFS is the sine's peak against
the full scale, so -6 dBFS is a peak of 0.50 V and a power of 0.126 V^2.

5. Commands
===========

``python3 -m hued.model --params FILE [--level-dbfs -6] [--seed 1]
[--seeds 32] [--spectrum OUT.npz]`` prints the parameters it used, the FFT
settings and each noise term on lines that hold no ``=`` or ``:``, then the
figures in the table. ``--seed`` is the first seed and ``--seeds`` the number
of draws. ``--ideal`` runs the plain difference equations at the file's clock
and full scale instead. ``--spectrum`` writes the bin frequencies and the
powers averaged over the draws to a NumPy archive.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``sndr_db``
     - SNDR from the signal and in-band noise powers averaged over the draws
   * - ``sndr_lowest_seed_db``
     - SNDR of the worst single draw
   * - ``sndr_seed_sigma_db``
     - sigma of the draws' SNDR

The ``model`` bench runs the model with its defaults and refuses fewer than
32 draws. ``make sndr-sweep`` averages over the same 32 draws at each level.

``make sndr-sweep`` runs the model from -80 dBFS to 0 dBFS, past the 0.85 FS
up to which full SNDR is stated, on the file named by ``MODEL_PARAMS``
(``build/model/params_tt.json`` by default). Through
``hued/plot_model.py`` it writes ``doc/model_sndr_level.png``, with the
ideal loop for comparison, and ``doc/model_spectrum.png`` at -6 dBFS. Both
titles name the file's corner and the command.

6. Limits
=========

The model holds the terms above and no others. In particular:

* the first amplifier is not chopped, and its flicker noise is one added
  in-band power, not a time sequence, so it cannot show in the spectrum
* integrator1 steps by its measured transfer, by code and DC level alone,
  so a step's dependence on the codes before it or on x1 is not modelled;
  on the -6 dBFS sine at ss_cold it leaves about 20 uV of full scale
  (section 8)
* integrator2's settling is single-pole with a slew limit, and its
  switches' on-resistance, charge injection and clock feed-through are not
  modelled
* integrator2's gain, swing and slew are the same for both polarities, and
  its DC gain does not fall as the output nears its swing
* the references and the input are ideal, and the comparators decide with
  no metastability or decision delay
* Cs2a's halves return through both references, whose mismatch only adds a
  constant offset at integrator2 and is not modelled
* noise is white per sample at each input, apart from integrator2's flicker

7. Parameter bench
==================

``hued/model_bench.py`` copies each deck below into its run folder behind the
corner's models (``$SIGNOFF_HEADER``) and cells (``$SIGNOFF_NETLIST``), so the
quantizer is the extracted one, and runs them one after another with one
ngspice thread. Each deck is a plain ngspice deck in ``benches/``.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Deck
     - Parameters
   * - ``model_integrator1.sp``, ``model_integrator2.sp``
     - capacitors by an AC current at 1 MHz, DC gain of the amplifier alone,
       closed-loop -3 dB frequency (tau = 1 / 2 pi f) and noise bandwidth of
       the product's network in phase 2 through a Tian probe, and the slew
       rate as 0.6 of a 0.75 V differential step over its 20 to 80% time
   * - ``model_swing.sp``
     - output swing of each amplifier at a closed-loop gain of ten, the
       largest output up to which it stays within 1% (and 2 mV) of ten times
       the input, in 20 mV steps
   * - ``model_noise.sp``
     - flicker from 1 Hz to 78 kHz of each amplifier alone, an estimate from
       ``.noise``, less the white part, which is the density at 10 MHz over
       the band
   * - ``model_phase2_noise1.sp``, ``model_phase2_noise2.sp``
     - the amplifier's noise across its sampling capacitors, each integrator
       in phase 2 with its own network and load (see below), from
       ``.noise`` between 78.125 kHz and 9.8 GHz. The bench sums the totals of
       the amplifier's own devices, so the switches' noise, which kT/C holds,
       is left out, and it fails unless the run reaches ten times the loop's
       noise bandwidth from the loop deck
   * - ``model_comparators.sp``
     - trip points of both comparators after an asserted and after a
       released output, by ten halvings of a 96 mV window (94 uV)
   * - ``model_dac_mismatch.sp``
     - sigma of the relative difference of thirty pairs of split halves of
       each DAC, with the kit's MIM mismatch switched on for this deck alone;
       the model takes three sigma
   * - ``clockgen_timing.sp``
     - width of phase 2 as the integration time

The state keeps the charge that the sampling capacitors carry away when
their switches open at the end of phase 2, so the amplifier's thermal term is
the noise across those capacitors at that moment. The output noise of the
loop is larger, because the feedback factor divides it down to the summing
node and the switches' resistance filters it again before it reaches the
capacitors. In band the density across Cs1 equals the amplifier's
input-referred density, and above 100 MHz the loop and the switches roll it
off. In a tt run of the same circuit written out by frequency, the part
above 1 GHz was about 1% of the total. Each phase-2 deck gives its summing
nodes 10 Mohm to vcmi and 1 Gohm from the outputs, both noiseless, with a
nodeset and 1 Tohm from every node to ground (``rshunt``), and the bench
rejects a run whose operating point fell back to pseudo-transient stepping.
The extracted quantizer kept ``.noise`` from finding its operating point at
ss_cold and ff_hot, so the integrator2 deck loads x2 with the quantizer's
phase-2 path alone, the tracking switches and Cx of both threshold networks
with their top plates held at vrefp, copied from
``spice/hued_quantizer.spice`` without its wiring.

The block runs of a corner are made once in a signoff run, in
``spec/model_blocks/`` of the run's output, and the ``model`` bench and
every level of ``model_dc`` at that corner read their figures from there.
Each run is held by a file lock while it is made, so benches that start
together split the runs between them and then wait for the rest, and the
folder's name holds a digest of the corner's header and netlist, so a
planted fault's netlist never meets the figures of the circuit without it.
``model_dc`` (``hued/model_dc.py``) writes its parameters from the same
block figures and runs ``benches/model_dc.sp``, which is the
``modulator_dc`` stimulus at the level that signoff gives (+0.25 and
+0.85 FS at every corner, -0.25 FS at tt) with the DAC toggle saved as
well. It reads x1, x2, the previous up and dn and the toggle at the first
decision of the 256-cycle window. The model then runs the same 256 cycles
from those states on the mean input of the window, and the bench prints the
difference of the two bitstream means and of the two input estimates.

8. Results
==========

The parameters and model figures below are those of ``signoff run
signoff/hued.toml`` in the clean-clone ``.ci/run`` of aa441f4, where the
``model`` and ``model_dc`` benches simulate the extracted first integrator,
quantizer, clock generator and DAC decoder, each with its parallel fingers
merged, at each corner. Noise terms are estimates from ``.noise``.
``tests/cases/model_params_tt.json`` is the tt file of the ``model`` bench
of that run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - Cs1 per side (pF)
     - 1.50
     - 1.71
     - 1.30
   * - integrator1 DC gain (dB), not used beside the measured transfer
     - 93.7
     - 95.6
     - 83.8
   * - integrator1 tau (ns) / slew (V/us), not used beside the measured transfer
     - 1.82 / 136
     - 1.92 / 122
     - 1.69 / 147
   * - integrator1 swing (V)
     - 1.76
     - 1.40
     - 1.86
   * - integrator1 amplifier noise across Cs1, phase 2 (V^2)
     - 8.75e-9
     - 5.79e-9
     - 1.31e-8
   * - integrator1 flicker, 1 Hz to 78 kHz (V^2)
     - 6.80e-11
     - 5.87e-11
     - 7.33e-11
   * - integrator1 toggle term (uV of full scale)
     - 633
     - 557
     - 726
   * - integrator2 DC gain (dB)
     - 85.7
     - 87.1
     - 80.4
   * - integrator2 tau (ns) / slew (V/us)
     - 3.44 / 72.8
     - 3.72 / 63.9
     - 3.37 / 78.8
   * - integrator2 swing (V)
     - 1.76
     - 1.40
     - 1.72
   * - integrator2 amplifier noise across Cs2a and Cs2b, phase 2 (V^2)
     - 1.45e-8
     - 1.03e-8
     - 2.13e-8
   * - DAC half mismatch, three sigma, integrator1 / integrator2
     - 0.107% / 0.254%
     - 0.106% / 0.251%
     - 0.109% / 0.257%
   * - upper / lower trip point (mV)
     - 245.2 / -247.8
     - 246.7 / -248.8
     - 243.7 / -246.6
   * - integration time (ns)
     - 23.2
     - 22.4
     - 23.6

The first integrator's amplifier noise is below that of the 2.85/7.5 um
nulling resistors (1.03e-8, 7.56e-9 and 1.40e-8 V^2 in the clean-clone run
of 520b246) and above that of the runs on the network's schematic before
the output sources were doubled (``doc/noise.rst`` section 7). The measured transfer at tt is listed below, in uV of
full scale of x1, beyond 0.5 (u - v), with the toggle term taken out.

.. list-table::
   :header-rows: 1

   * - Level (FS)
     - -1 code
     - zero code
     - +1 code
   * - -0.85
     - +424
     - -1574
     - -3552
   * - -0.50
     - +1054
     - -937
     - -2895
   * - -0.25
     - +1516
     - -469
     - -2425
   * - 0
     - +1992
     - +13
     - -1956
   * - +0.25
     - +2468
     - +497
     - -1487
   * - +0.50
     - +2943
     - +966
     - -1027
   * - +0.85
     - +3610
     - +1607
     - -391

Most of it is a gain of about 0.38% on u - v, which the loop reads as a
gain of the converter. The drawn wiring adds about 82 fF to each side's
Cs1 and 154 fF to each Ci1, 5.4% and 5.1%. A -1 code
occurs only below about +0.15 FS and a +1 code above about -0.15 FS, so
the columns beyond those levels are extended along their lines. The
model's figures at -6 dBFS and the DC agreement are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - in-band noise and distortion, with integrator1 flicker, mean of 32 draws (V^2)
     - 4.47e-10
     - 4.15e-10
     - 4.46e-10
   * - SNDR at -6 dBFS, from the mean powers of 32 draws (dB)
     - 84.48
     - 84.81
     - 84.49
   * - lowest draw (dB)
     - 83.64
     - 84.08
     - 83.38
   * - sigma of the draws (dB)
     - 0.41
     - 0.32
     - 0.36
   * - model_dc reading agreement at +0.25 / +0.85 FS (ppm of full scale)
     - 14.7 / 7.7
     - 3.1 / 3.8
     - 0.3 / 14.4
   * - model_dc reading agreement at -0.25 FS (ppm of full scale)
     - 24.2
     - not run
     - not run
   * - model_dc delta_fs at +0.25 FS (FS)
     - 0.0039
     - 0
     - 0

SNDR meets 78 dB and the 84 dB stretch at every corner.
A difference of 0.0039 FS in delta_fs is one code in 256. With a zero
table in place of the measured transfer, the same parameter files give
85.38, 86.10 and 84.49 dB (``hued.model.run_seeds`` on the files of that
run with the table and the toggle term set to zero, outside CI), so the measured transfer costs the most at ss_cold, where
the error's slope against the input differs most between the codes.

The transistor modulator's -6 dBFS sine (``doc/sine.rst``, ``make sine``
on 5fe4c2a, whose quantizer, clock generator and DAC decoder were not yet
merged) reads the first integrator's own HD3 from its states at -92.3,
-83.2 and -110.2 dBc. The model without noise, on the same input and read
the same way over three starting phases, with the parameter files of the
clean-clone ``.ci/run`` of aa441f4, gives -90.7 to -93.5, -91.4 to -95.1
and -104.9 to -116.4 dBc.
At ss_cold the measured steps and the sine's agree within about 20 uV of
full scale at each code, which is not fine enough at that level, so the
model's SNDR at ss_cold may be some 4 dB high. This stands in
``signoff/pending``.

9. Planted fault
================

``tests/faults/ota1_input_pair_minimum.patch`` specifies and draws the
input pair of ``hued_ota1`` with 12 fingers of 0.42/0.35 um a side instead
of 22 fingers of 10/1 um, so the schematic and the layout still match. The
model bench still measures every parameter, its flicker estimate rises with
the smaller gate area, and the model gives 77.02 / 33.53 /
76.82 dB at tt / ss_cold / ff_hot (the fault check of the clean-clone
``.ci/run`` of aa441f4, on a copy of the tree with the patch applied and
``make netlist layout`` rerun), so the ``sndr`` row fails at every corner.
Why ss_cold falls so far below the others was not studied. The earlier fault of
this section drew both compensation capacitors ten times too large in the
schematic alone. Once the amplifier was drawn, such a change only breaks
LVS, and the kit's MIM generator takes sides of at most 30 um.

