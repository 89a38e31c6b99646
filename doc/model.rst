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
* settling is single-pole with a slew limit, and the switches' on-resistance,
  charge injection and clock feed-through are not modelled
* gain, swing and slew are the same for both polarities, and the DC gain
  does not fall as the output nears its swing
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

``model_dc`` (``hued/model_dc.py``) makes its own parameters the same way,
runs ``benches/model_dc.sp``, which is the ``modulator_dc`` stimulus at
+0.25 FS with the DAC toggle saved as well, and reads x1, x2, the previous
up and dn and the toggle at the first decision of the 256-cycle window. The
model then runs the same 256 cycles from those states on the mean input of
the window, and the bench prints the difference of the two bitstream means.

8. Results
==========

The parameters and model figures below are those of ``signoff sim
signoff/hued.toml model --corner CORNER --out build/work_model/CORNER``, run
at tt, ss_cold and ff_hot on the working tree of commit ed64b1c with the
seed-averaged figure, the filled band and the phase-2 noise decks in place
(not yet committed), with the extracted quantizer. Every figure that these
runs share with the clean-clone ``signoff run signoff/hued.toml`` of commit
908915a came out the same. The ``model_dc`` figures are those of that
earlier run and were not rerun. Noise terms are estimates from ``.noise``.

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
   * - integrator1 DC gain (dB)
     - 91.2
     - 93.0
     - 80.4
   * - integrator1 tau (ns) / slew (V/us)
     - 1.67 / 123
     - 1.86 / 109
     - 1.41 / 138
   * - integrator1 swing (V)
     - 1.78
     - 1.40
     - 1.80
   * - integrator1 amplifier noise across Cs1, phase 2 (V^2)
     - 5.23e-9
     - 3.25e-9
     - 8.29e-9
   * - integrator1 flicker, 1 Hz to 78 kHz (V^2)
     - 3.21e-11
     - 2.70e-11
     - 3.45e-11
   * - integrator2 DC gain (dB)
     - 84.3
     - 85.2
     - 80.0
   * - integrator2 tau (ns) / slew (V/us)
     - 3.60 / 69.9
     - 3.90 / 61.4
     - 3.44 / 77.2
   * - integrator2 swing (V)
     - 1.76
     - 1.40
     - 1.72
   * - integrator2 amplifier noise across Cs2a and Cs2b, phase 2 (V^2)
     - 1.48e-8
     - 1.03e-8
     - 2.18e-8
   * - DAC half mismatch, three sigma, integrator1 / integrator2
     - 0.107% / 0.254%
     - 0.106% / 0.251%
     - 0.109% / 0.257%
   * - upper / lower trip point (mV)
     - 245.2 / -247.8
     - 246.7 / -248.8
     - 243.7 / -246.6
   * - integration time (ns)
     - 23.4
     - 22.6
     - 23.7

The comparators show no hysteresis within the 94 uV step of the search, so
the trip points after an asserted and after a released output are equal
except for one step at ff_hot. The former thermal term, the input density at
10 MHz times the loop's noise bandwidth, gave 5.84e-9, 5.60e-9 and
7.63e-9 V^2 for integrator1, so it was 12% high at tt, 73% high at ss_cold
and 8% low at ff_hot, because the density is not flat up to the noise
bandwidth. The model's figures at -6 dBFS and the DC agreement are listed
below.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - in-band noise and distortion, with integrator1 flicker, mean of 32 draws (V^2)
     - 3.15e-10
     - 2.70e-10
     - 3.78e-10
   * - SNDR at -6 dBFS, from the mean powers of 32 draws (dB)
     - 86.00
     - 86.67
     - 85.21
   * - lowest draw (dB)
     - 85.03
     - 85.69
     - 84.49
   * - sigma of the draws (dB)
     - 0.44
     - 0.47
     - 0.34
   * - model_dc transistor / model bitstream mean (FS)
     - 0.24609 / 0.25000
     - 0.24609 / 0.24609
     - 0.25000 / 0.25000
   * - model_dc delta_fs (FS)
     - 0.0039
     - 0
     - 0

SNDR meets 78 dB and the 84 dB stretch at every corner, and so does the
lowest draw. A difference of 0.0039 FS is one code in 256.
``tests/cases/model_params_tt.json`` is the tt file of these runs
(``build/work_model/tt``).

The start-up circuit and the vcmi follower (``doc/startup.rst``) came after
these runs. The clean-clone ``signoff run signoff/hued.toml`` of commit
4420407, which holds them, gave the figures below, and its parameters differ
from the table above in the fourth digit or beyond. The table was not
rewritten from that run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - SNDR at -6 dBFS, from the mean powers of 32 draws (dB)
     - 85.90
     - 86.59
     - 85.22
   * - lowest draw (dB)
     - 85.08
     - 85.44
     - 84.49
   * - sigma of the draws (dB)
     - 0.39
     - 0.54
     - 0.33
   * - model_dc delta_fs (FS)
     - 0
     - 0
     - 0

``doc/model_spectrum.png`` and ``doc/model_sndr_level.png`` are written by
``make sndr-sweep MODEL_PARAMS=build/model/params_tt.json``. They were last
written from the tt parameter file of ``signoff sim signoff/hued.toml model
--corner tt,ss_cold,ff_hot -j 3 --out build/work/z_model``, run on the
circuit of commit 7ac3dc4 with the first integrator drawn and extracted.
SNDR peaks at 88.85 dB at -1.5 dBFS and collapses at 0 dBFS, where x2
clips. At -6 dBFS the sweep gives 85.08 dB, as the bench and the clean-clone
run of 7ac3dc4 do. The earlier sweep, with the schematic first
amplifier at its former currents, peaked at 89.5 dB.

The ideal loop, run by ``python3 -m hued.model --params
tests/cases/model_params_example.json --ideal`` (clock and full scale from
the file, every other term ideal), gives the figures below at -6 dBFS.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Ideal loop
   * - SQNR in 78 kHz (dB)
     - 89.26
   * - peak abs(x1) in the record (V)
     - 0.539
   * - peak abs(x2) in the record (V)
     - 0.580

``tests/test_model.py`` checks that the ideal loop gives exactly the codes
of the plain difference equations and these figures against the plan's
ideal-loop table (about 89 dB, 0.53 V and 0.58 V).

9. Planted fault
================

``tests/faults/ota1_input_pair_minimum.patch`` specifies and draws the
input pair of ``hued_ota1`` with 12 fingers of 0.42/0.35 um a side instead
of 22 fingers of 10/1 um, so the schematic and the layout still match. The
model bench still measures every parameter, its flicker estimate rises with
the smaller gate area, and the model gives 77.11 / 57.29 /
77.15 dB at tt / ss_cold / ff_hot (``signoff sim signoff/hued.toml model
--corner tt,ss_cold,ff_hot`` on a copy of the tree of the commit that drew
the first integrator, with the patch applied and ``make netlist layout``
rerun), so the ``sndr`` row fails at every corner. The earlier fault of
this section drew both compensation capacitors ten times too large in the
schematic alone. Once the amplifier was drawn, such a change only breaks
LVS, and the kit's MIM generator takes sides of at most 30 um.

