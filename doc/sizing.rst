..
   ============================================================================
   sizing.rst : amplifier currents traded against noise and power
   ============================================================================

=====================================
Amplifier sizing for power
=====================================

1. Design
=========

The first amplifier, ``hued_ota1``, drew 1.644 mA of the modulator's 2.6 mA
at tt, so the modulator used 4.68 mW of its 5 mW. Its currents were cut to
0.946 mA, which brings the modulator to 3.38 mW, and the model's SNDR stays
above the 84 dB stretch goal at every corner (84.24 dB at ff_hot, the
lowest).

The slew current of the folded cascode is a top source, which is half the
tail, and it charges Cc. The slew rate is therefore set by the ratio of the
tail to Cc, and the first stage draws twice the tail. The tail was halved to
240 uA and Cc cut from 2.9 to 1.6 pF, which keeps the slew rate above
60 V/us at ss_cold. The folded thermal noise goes as the excess noise factor
over beta Cc, so the smaller Cc raises it. The input pair was halved to
220/1 um at the old current density of 0.55 uA/um. This keeps its Vsg, and
with it the top of the input range, and halves the gate load on the summing
nodes, which raises the feedback factor beta in phase 2 and recovers part of
the noise. The sinks, cascodes and controlled sinks were scaled with the
current at their old densities, so the folding nodes stay near 0.41 V. The
common-mode loop was re-sized twice more, for the offset bench under
mismatch and then for the flicker noise of its controlled sinks (section 5).

The output sources of both amplifiers were drawn at L = 1 um and mirrored
M0 at L = 2 um, so their current ratio moved with the corner. They are now
at L = 2 um, like M0 and the other mirrors. The output source of
``hued_ota1`` carries 160 uA and that of ``hued_ota`` 140 uA, against 265
and 155 uA before. A nulling resistor of about 640 ohm, against 380 ohm,
puts the zero near the output pole and holds the phase-1 margin at ff_hot
with the smaller Cc.

Every device wider than about 13 um is drawn with fingers of 10 to 16 um and
a multiplier, as the layout will place it, and the drain and source areas
and perimeters follow the kit's formula for shared diffusions.

2. Sizes
========

The first table lists the devices of ``hued_ota1`` that changed (W/L in um,
total width, currents at tt).

.. list-table::
   :header-rows: 1
   :widths: 24 22 30 24

   * - Device
     - Before (1e981a8)
     - After (2a2f8bd)
     - Reason
   * - tail M7
     - 960/2, 1 finger, 480 uA
     - 480/2, 6 x 8 fingers, 240 uA
     - slew with Cc
   * - input pair M8, M9
     - 440/1, 1 finger
     - 220/1, 2 x 11 fingers
     - same Vsg, half the summing-node load
   * - fixed sinks M10, M11
     - 157/6, 1 finger
     - 76.6/6, 6 fingers
     - centres the common-mode pair at tt
   * - controlled sinks M12, M13
     - 10.7/2, about 40 uA
     - 8/2, about 30 uA
     - 3/4 of M30, L = 2 for flicker, see section 5
   * - sink diode M30
     - 10.7/2
     - 10.7/2
     - unchanged
   * - cascodes M14/M15, M16/M17
     - 48/0.5, 96/0.5
     - 24/0.5 (2 fingers), 48/0.5 (4 fingers)
     - current scaled
   * - top sources M18, M19
     - 500/2, 1 finger, 243 uA
     - 250/2, 5 x 5 fingers, 120 uA
     - half the tail, for slewing
   * - output driver M20, M21
     - 80/0.5, 1 finger
     - 80/0.5, 8 fingers
     - fingers only
   * - output sources M22, M23
     - 220/1, 1 finger, 265 uA
     - 320/2, 4 x 8 fingers, 160 uA
     - L of M0, output slew
   * - nulling resistors R3, R4
     - 2.4/1.6, 380 ohm
     - 2.85/4.5, about 640 ohm
     - phase-1 margin at ff_hot
   * - Cc, C1 and C2
     - 38 x 38, 2.9 pF
     - 28 x 28, 1.6 pF
     - slew and folded thermal noise
   * - M0, M1, M3, M25, M26, M29
     - 1 finger
     - 2 to 4 fingers
     - fingers only

The second table lists the devices of ``hued_ota`` that changed.

.. list-table::
   :header-rows: 1
   :widths: 24 22 30 24

   * - Device
     - Before (1e981a8)
     - After (ab0b435)
     - Reason
   * - output sources M22, M23
     - 128/1, 1 finger, 155 uA
     - 280/2, 4 x 7 fingers, 140 uA
     - L of M0
   * - tail M7
     - 260/2, 1 finger
     - 260/2, 2 x 13 fingers
     - fingers only
   * - input pair M8, M9
     - 80/0.5, 1 finger
     - 80/0.5, 2 x 4 fingers
     - fingers only
   * - top sources M18, M19
     - 176/2, 1 finger
     - 176/2, 2 x 8 fingers
     - fingers only
   * - sinks, cascodes, driver, M0, M1, M3, M29
     - 1 finger
     - 2 to 6 fingers
     - fingers only

3. Results
==========

3.1 Power and noise
-------------------

The table gives the power and the model's SNDR and first-amplifier noise
terms before and after. The power is from ``signoff sim signoff/hued.toml
modulator_dc --corner tt -j 1``, at 1e981a8 from the datasheet's run and at
2a2f8bd in ``build/work/a6_power``. The model figures are from
``signoff sim signoff/hued.toml model --corner tt,ss_cold,ff_hot``, with
``--out build/work/model_before`` at 1e981a8 and ``--out
build/work/a6_model`` at 2a2f8bd. The noise terms are the model bench's
in-band estimates of the first amplifier at the first integrator's input
(differential, V^2). Both columns are of schematic netlists.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Before tt / ss_cold / ff_hot
     - After tt / ss_cold / ff_hot
   * - power (mW), at most 5, goal 3.5
     - 4.68 / - / -
     - 3.376 / - / -
   * - sndr (dB), at least 78, goal 84
     - 85.98 / 86.76 / 85.38
     - 85.00 / 85.80 / 84.24
   * - amplifier thermal in band (1e-11 V^2)
     - 4.15 / 2.68 / 6.51
     - 7.95 / 5.07 / 12.47
   * - amplifier flicker in band (1e-11 V^2)
     - 3.12 / 2.65 / 3.37
     - 6.77 / 5.84 / 7.17
   * - kT/C of Cs1 in band (1e-11 V^2)
     - 8.62 / 5.87 / 12.51
     - 8.62 / 5.87 / 12.51
   * - noise and distortion in band (1e-10 V^2)
     - 3.17 / 2.65 / 3.64
     - 3.97 / 3.31 / 4.73
   * - integrator1 time constant (ns)
     - 1.60 / 1.75 / 1.38
     - 1.58 / 1.71 / 1.39
   * - integrator1 slew rate (V/us)
     - 125 / 113 / 137
     - 105 / 95 / 122

The thermal term rose by 1.9 times, which is the ratio of the Cc values
less the gain in beta, and the flicker term doubled with the input pair's
area. The time constant is unchanged because the loop's crossover stays
near 90 MHz. The SNDR at ff_hot is 0.24 dB above the goal.

3.2 Amplifier and loop figures
------------------------------

The next table gives the loop and amplifier figures. Those after are from
``signoff sim signoff/hued.toml integrator1_loop integrator2_loop
ota_characterize ota1_input_range --corner tt,ss_cold,ff_hot -j 2 --out
build/work/a6_loops`` at 2a2f8bd, on schematic netlists. The phase margins before are those
of the datasheet at 1e981a8, and the amplifier figures before are those of
``doc/noise.rst`` section 4 and ``doc/startup.rst`` section 6 for the same
netlist of ``hued_ota1``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Line
     - Before tt / ss_cold / ff_hot
     - After tt / ss_cold / ff_hot
   * - integrator1 phase margin (deg)
     - at least 55
     - 73.5 / 88.1 / 62.1
     - 73.6 / 87.8 / 62.3
   * - integrator1 common-mode phase margin (deg)
     - at least 55
     - see ``doc/stability.rst``
     - 65.7 / 70.7 / 60.5
   * - integrator2 phase margin (deg)
     - at least 55
     - see ``doc/stability.rst``
     - 81.3 / 87.1 / 78.2
   * - integrator2 common-mode phase margin (deg)
     - at least 55
     - see ``doc/stability.rst``
     - 65.6 / 67.5 / 63.7
   * - DC gain (dB)
     - at least 60
     - 91.2 / 93.0 / 80.4
     - 91.7 / 94.8 / 76.2
   * - unity-gain frequency (MHz)
     - at least 80
     - 152.0 / 181.5 / 140.6
     - 137.7 / 159.5 / 126.0
   * - slew rate, slower side (V/us)
     - at least 60
     - 88.3 / 76.1 / 90.0
     - 77.6 / 71.9 / 78.5
   * - open-loop phase margin, 1.5 pF (deg)
     -
     - 63.2 / 76.2 / 47.9
     - 59.9 / 69.0 / 48.8
   * - input range margin, high (V)
     - at least 0
     - 0.064 at ss_cold, the lowest
     - 0.377 / 0.079 / 0.635
   * - input range margin, low (V)
     - at least 0
     - 0.095 at ff_hot, the lowest
     - 0.238 / 0.251 / 0.065
   * - supply current, integrator1 (mA)
     -
     - 1.644 / - / -
     - 0.946 / 0.917 / 0.973
   * - supply current, integrator2 (mA)
     -
     - 0.727 / 0.708 / 0.738
     - 0.707 / 0.679 / 0.731

The low input-range margin at ff_hot fell from 95 to 65 mV, and the high
one at ss_cold is 79 mV.

3.3 Offset and start-up
-----------------------

The table gives the offset and start-up figures of 2a2f8bd on schematic
netlists, from ``signoff sim signoff/hued.toml ota1_offset --corner tt -j 1
--out build/work/a6_offset`` and ``signoff sim signoff/hued.toml startup
--corner tt,ss_cold,ff_hot -j 3 --out build/work/a6_startup``. The figures
before are those of ``doc/offset.rst`` and of the datasheet at 3e31694.

.. list-table::
   :header-rows: 1

   * - Figure (line)
     - Before
     - After
   * - offset sigma, 30 samples at tt (goal at most 1.67 mV)
     - 0.936
     - 1.324
   * - offset mean, 30 samples at tt (mV)
     - -0.169
     - -0.240
   * - ``startup``, worst of both ramps (at most 20)
     - 15 / 16 / 14
     - 8 / 10 / 6
   * - ``startup_late_bias`` (at most 20)
     - 14 / 18 / 11
     - 7 / 4 / 9
   * - ``input_common_mode``, worst of both levels (at most 20)
     - 0 / 8 / 3
     - 0 / 1 / 0

The sigma rose with the smaller input pair and stays under its goal. At
ab0b435, with 20 uA controlled sinks, one offset sample found no operating
point (``doc/failures.rst`` section 10.3), and section 5 gives the
common-mode loop that mends it.

4. Attempts
===========

The table lists the recorded attempts on ``hued_ota1``. The first three
share their currents and differ in Cc and the nulling resistor.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Attempt
     - Figures (tt / ss_cold / ff_hot)
     - Outcome
   * - 1: tail 240 uA, output sources 160 uA, C1 at 1.6 pF with C2 left at
       2.9 pF, 550 ohm (``build/work/a1_quick``)
     - slew 80.0 / 70.3 / 46.9 V/us, phase margin 71.0 / 82.2 / 62.1 deg
     - missed the slew line at ff_hot on the side with the larger Cc
       (``doc/failures.rst`` section 10.1)
   * - 2: as 1 with both Cc at 1.6 pF (``build/work/a1b_quick``)
     - slew 81.1 / 71.0 / 82.9 V/us, phase margin 64.0 / 76.2 / 54.9 deg
     - missed the phase-1 margin at ff_hot (section 10.2)
   * - 3: as 2 with 2.4/3.6 um (about 640 ohm) nulling resistors, and ``hued_ota`` with
       140 uA output sources at L = 2 (ab0b435)
     - phase margin 73.6 / 88.1 / 62.3 deg
     - its offset run misses one sample of 30
   * - 4: as 3 with 40 uA controlled sinks and 71/6 um fixed sinks (not
       committed, ``build/work/a4_quick``)
     - offset sigma 1.32 mV, common-mode phase margin 60.0 / 67.6 / 52.6
       deg
     - missed the common-mode margin at ff_hot
   * - 5 to 7: the common-mode loop re-sized (section 5.1), attempt 7
       committed as a6312c0
     - sndr 84.32 / 85.18 / 83.41 dB at a6312c0
     - missed the 84 dB goal at ff_hot (``doc/failures.rst`` section 10.4)
   * - 8: attempt 6 of section 5.1 in full, controlled sinks 8/2 um, their
       diode 10.7/2 um, fixed sinks 76.6/6 um (2a2f8bd)
     - the figures of section 3
     - the design, every goal met

5. Common-mode loop under mismatch
==================================

The controlled sinks make up the difference between the fixed sinks and the
sum of a top source and an input device. The common-mode pair converts the
output common-mode error into that current with a gain of gm26 / 2 times the
M29/M28 ratio (about 2.3) and the M12/M30 ratio. At ab0b435 the last ratio
was 1/2 and the loop moved M12 by only about 0.2 uA per mV. At tt without
mismatch the controlled sinks needed 23.4 uA against the 20 uA of a balanced
pair, so the output common mode already sat 12.5 mV under vcm. In sample 7
the sinks and sources are some 3.7 uA apart per side, and the small pair
loads M27 to M29 (8/0.5 um) add a mirror error of a few percent, which
together took the error to 51 mV.

The fix raises the M12/M30 ratio to 3/4 and re-centres the fixed sinks, so
the pair sits balanced at tt. The higher loop gain moves the common-mode
crossover from 16 to 24 MHz, where the pole of the vcmfb node, which carries
the gates of M12, M13 and M30 at L = 2 um, cost the margin. The three devices
are therefore at L = 1 um with their W/L kept, which cuts that node's
capacitance by four. The supply current is unchanged, because the fixed and
controlled sinks share the same total.

5.1 Attempts
------------

The three attempts below were simulated with ngspice on copies of the
``integrator1_loop`` decks at tt, ss_cold and ff_hot and of the 30
``ota1_offset`` decks of ``build/work/offset_after``, with only the listed
devices of ``hued_ota1`` changed. The output common-mode error is the span
over the 30 samples at tt.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Figures (tt / ss_cold / ff_hot)
     - Outcome
   * - 5: as ab0b435 with fixed sinks at 79/6 um and C3, C4 at 9.7 x 9.7 um
       (about 200 fF)
     - error -31.7 to +25.2 mV, common-mode margin 75.0 / 77.2 / 71.7 deg,
       phase margin 71.4 / 85.2 / 60.4 deg
     - every sample in, but the loop gain is unchanged and the larger C3, C4
       cost 2 deg of the phase-1 margin for 2 deg of common-mode margin
   * - 6: controlled sinks 8/2 um (3/4 of M30) and fixed sinks 76.6/6 um
     - error -6.4 to +33.5 mV, common-mode margin 65.7 / 70.7 / 60.5 deg
     - every sample in, common-mode margin only 5.5 deg over its line at
       ff_hot
   * - 7: controlled sinks 4/1 um, M30 5.35/1 um, fixed sinks 75.6/6 um
       (a6312c0)
     - error -21.1 to +21.5 mV, common-mode margin 73.0 / 76.7 / 68.8 deg,
       phase margin 73.7 / 88.2 / 62.5 deg
     - the design

5.2 Results at a6312c0
----------------------

The table gives the figures of a6312c0. Each was made with ``signoff sim
signoff/hued.toml`` and the bench, corners and output folder named in the
second column, after ``make netlist``.

.. list-table::
   :header-rows: 1
   :widths: 34 30 36

   * - Quantity (line)
     - Run
     - tt / ss_cold / ff_hot
   * - offset sigma and mean, 30 samples (mV)
     - ``ota1_offset --corner tt -j 1 --out build/work/cm_offset``
     - sigma 1.345, mean -0.240, every sample in, output common mode 0.879
       to 0.922 V
   * - integrator1 phase margin (at least 55 deg)
     - ``integrator1_loop integrator2_loop ota_characterize
       ota1_input_range --corner tt,ss_cold,ff_hot -j 1 --out
       build/work/cm_loops``
     - 73.7 / 88.2 / 62.5
   * - integrator1 common-mode margin (at least 55 deg)
     - same run
     - 73.0 / 76.7 / 68.8
   * - integrator2 phase margin (at least 55 deg)
     - same run
     - 81.3 / 87.1 / 78.2
   * - integrator2 common-mode margin (at least 55 deg)
     - same run
     - 65.6 / 67.5 / 63.7
   * - DC gain (at least 60 dB)
     - same run
     - 91.5 / 94.7 / 76.0
   * - unity-gain frequency (at least 80 MHz)
     - same run
     - 137.7 / 159.5 / 126.0
   * - slew rate, slower side (at least 60 V/us)
     - same run
     - 79.6 / 71.8 / 80.0
   * - input range margin, low / high (at least 0 V)
     - same run
     - 0.238 / 0.251 / 0.065 low, 0.427 / 0.109 / 0.675 high
   * - supply current, integrator1 (mA)
     - same run
     - 0.951 / 0.921 / 0.978

5.3 Model, start-up and power at a6312c0
----------------------------------------

The figures below are from ``signoff sim signoff/hued.toml model --corner
tt,ss_cold,ff_hot -j 2``, ``signoff sim signoff/hued.toml startup --corner
tt,ss_cold,ff_hot -j 5`` and ``signoff sim signoff/hued.toml modulator_dc
--corner tt -j 1`` on the tree of commit dd89713, whose circuit is that of
a6312c0.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt / ss_cold / ff_hot
   * - sndr (goal at least 84 dB)
     - 84.32 / 85.18 / 83.41
   * - startup, worst of both ramps (at most 20)
     - worst 10, at ss_cold with the 50 ns ramp
   * - startup_late_bias (at most 20)
     - 3 to 9, worst at ff_hot
   * - input_common_mode (at most 20)
     - 0 to 1
   * - power at tt (goal at most 3.5 mW)
     - 3.385 mW

The SNDR goal is missed at ff_hot by 0.6 dB, and the locked stretch row
``sndr_stretch`` with it. The model's log of the same run gives the cause.
The first amplifier's flicker term is 14.9 / 12.1 / 16.8 (1e-11 V^2 in
band), against 6.4 / 5.5 / 6.8 at ab0b435, while its thermal term is
unchanged, so the flicker of the 4/1 um controlled sinks, which feed the
folding nodes, took the 0.6 dB.

5.4 Design at 2a2f8bd
---------------------

Attempt 6 of section 5.1, with the controlled sinks at 8/2 um, 3/4 of a
10.7/2 um diode, and the fixed sinks at 76.6/6 um, is the design. Its
figures are those of section 3. The flicker term fell to 6.8 / 5.8 / 7.2
(1e-11 V^2 in band), and the SNDR is 85.00 / 85.80 / 84.24 dB. The
common-mode margin is 60.5 deg at ff_hot, and every offset sample keeps its
operating point, with the output common mode from 0.879 to 0.941 V.

6. After layout
===============

Drawing the first integrator changed the nulling resistors to 2.85/7.5 um
and the bypass capacitors to 20.85/4.85 um (``doc/layout.rst`` section
5.5). The table gives the figures of the drawn design, with the amplifier
and network extracted, against those of 2a2f8bd on the schematic. The
extracted figures are from ``signoff sim signoff/hued.toml model
--corner tt,ss_cold,ff_hot -j 3 --out build/work/z_model``, ``...
modulator_dc --corner tt -j 1 --out build/work/m_power`` (merged netlists, section 5.6 of ``doc/layout.rst``), ``...
ota1_offset --corner tt -j 3 --out build/work/m_offset`` and ``...
integrator1_loop ... --out build/work/z_loops``, on the tree of the commit
that drew the first integrator.

.. list-table::
   :header-rows: 1

   * - Figure (line)
     - Schematic, 2a2f8bd
     - Extracted
   * - power at tt (at most 5 mW, goal 3.5 mW)
     - 3.376
     - 3.397
   * - sndr (at least 78 dB, goal 84 dB)
     - 85.00 / 85.80 / 84.24
     - 85.08 / 85.88 / 84.36
   * - integrator1 phase margin (at least 55 deg)
     - 73.6 / 87.8 / 62.3
     - 75.2 / 81.0 / 64.3
   * - integrator1 common-mode margin (at least 55 deg)
     - 65.7 / 70.7 / 60.5
     - 66.9 / 72.7 / 60.4
   * - offset sigma, 30 samples at tt (goal at most 1.67 mV)
     - 1.324
     - 0.939

The power goal and the SNDR goal are met at every corner on the extracted
first integrator.

7. Output stage for the charge per cycle
========================================

A -6 dBFS sine through the transistor modulator gave HD3 of -67.5 dBc at tt
on the design of section 6 (``doc/failures.rst`` section 11). At ss_cold
the phase-2 step of a +1 or -1 code still slewed when phase 2 ended, with
its rising output on 160 uA, and the error of the step grew to 1% of the
step. Variants of the schematic amplifier were run at ss_cold on the
forced-code step bench that became ``benches/model_transfer1.sp`` (eight
levels of 24 cycles, outside the project's configurations), on the
extracted network with the other two mends of that section made in its
netlist (the dac_n coupling to top_p removed and the vrefp PMOS tripled).
The table gives the HD3 at -6 dBFS that each gives, from the ideal loop run
with the measured error of each step by level and code.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Variant at ss_cold
     - HD3 (dBc)
     - Added current at tt
   * - as in section 6
     - -62.5
     - none
   * - output sources doubled, 320 uA each
     - -72.6
     - 320 uA
   * - the same with Cc cut to 1.2 pF
     - -72.9
     - 320 uA
   * - every bias current 1.5 times
     - -71.2
     - 480 uA
   * - output sources doubled and input switches doubled
     - -87.0
     - 320 uA

The output sources M22 and M23 now carry 320 uA each, drawn as 8 x 8
fingers of 10/2 um like the rest of the ibias mirror, and the input
switches four units a half. A smaller Cc or more bias current everywhere
added nothing that the output sources did not give. The extracted
amplifier draws 1.27 mA at tt, against 0.95 mA, and its phase margins
rise at tt and ff_hot and fall at ss_cold, where the doubled output
current moves the phase-1 crossover out (``signoff sim
signoff/integrator1.toml integrator1_loop --corner tt,ss_cold,ff_hot -j 3``
on cf171c8).

.. list-table::
   :header-rows: 1

   * - Figure (line)
     - Before, 7ac3dc4
     - After, cf171c8
   * - phase-1 margin, extracted (at least 55 deg)
     - 75.2 / 81.0 / 64.3
     - 86.1 / 65.0 / 79.4
   * - common-mode margin, extracted (at least 55 deg)
     - 66.9 / 72.7 / 60.4
     - 70.9 / 76.3 / 64.4
   * - integrator1 supply current at tt (mA)
     - 0.95
     - 1.27

8. Nulling resistors for the 320 uA output stage
================================================

With the output sources at 320 uA, the phase-1 margin of ``hued_ota1`` on
its schematic fell to 38.1 deg at ss_cold (``doc/failures.rst`` section
12.1). Above the Miller zero the loop gain levels off near
beta gm1 (Rz - 1/gm2) until the output pole, and the 2.85/7.5 um nulling
resistors put that level above unity at ss_cold. A shorter resistor lowers
the level but raises the zero, which then does less for the output pole at
ff_hot, where gm2 is smallest.

The length of R3 and R4 was swept on the loop decks that ``signoff sim
signoff/hued.toml integrator1_loop --corner CORNER`` writes, with and
without ``--schematic``, with the resistors' l edited in each deck's
``cells.spice`` and the decks run by ngspice outside the project's
configurations. The extracted decks are those of the 7.5 um layout, so only
the resistors differ. Each loop was read for its margin at the first
crossing and for its gain margin: how far the loop gain stays under unity
beyond the crossing wherever the margin there is under 45 deg. The table
gives the least of each over both phases, both loops and the three
corners.

.. list-table::
   :header-rows: 1
   :widths: 16 14 22 22 26

   * - R3, R4 (um)
     - R at tt (ohm)
     - least margin, schematic (deg)
     - least margin, extracted (deg)
     - least gain margin (dB)
   * - 2.85/7.5
     - 997
     - 38.0
     - 64.7
     - 0.5 (schematic, phase 1, ss_cold)
   * - 2.85/5
     - 713
     - 69.3
     - 61.3
     - 4.0 (schematic, phase 1, ss_cold)
   * - 2.85/4
     - 599
     - 68.0
     - 59.9
     - 6.0 (schematic, phase 1, ss_cold)
   * - 2.85/3.5
     - 542
     - 67.3
     - 59.2
     - 6.3 (extracted, phase 1, ff_hot)
   * - 2.85/3
     - 485
     - 66.6
     - 58.5
     - 5.9 (extracted, phase 1, ff_hot)

Every least margin at 5 um and below is a common-mode margin at ff_hot. At
5 um the schematic's phase-1 loop gain at ss_cold stays within 2 dB of unity
from 200 to 400 MHz, so a few dB more gain would move its crossing out to
where the phase has gone; at 4 um the gain stays 6 dB or more under unity
wherever the margin is under 45 deg. Below 4 um the
common-mode margin falls and the gain margin at ff_hot shrinks. At the five
crossing corners of ``signoff/crossings/crossings.toml``, on decks of the
same kind from the 5 um layout, 4 um gives at least 68.8 deg on the
schematic, 59.2 deg extracted (common mode, ss_cold_lowrc_high) and 7.2 dB
of gain margin.

R3 and R4 are 2.85/4 um. The output sources stay at 320 uA. The extracted
phase-2 crossing at ss_cold moves from 141 to 87 MHz, above tt's 75 MHz, so
the slow corner still settles faster than the typical one. The figures of
the drawn design are in ``doc/stability.rst`` section 2.
