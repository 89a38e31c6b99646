..
   ============================================================================
   stability.rst : integrator loop margins and their checks
   ============================================================================

=====================================
Integrator loop stability
=====================================

1. Design
=========

Each integrator closes two loops around its amplifier. The differential loop
runs through the capacitor network, and its feedback factor is about 0.9 in
phase 1 and 0.65 in phase 2. The common-mode loop runs inside the amplifier,
from the res_high_po sense resistors through the common-mode pair to the
controlled sinks. The specification holds both margins at 55 degrees or more
at every corner, for both amplifiers, on the schematic. The project's rows
take the worse of the two phases, and the first integrator's schematic rows
hold each phase on its own.

Each amplifier is a folded cascode with a Miller-compensated common-source
output stage. In ``hued_ota1`` the Miller capacitors are 1.6 pF, the output
sources carry 320 uA, and the nulling resistors R3 and R4 are 2.85/4 um,
about 600 ohm at tt. Above the Miller zero the loop gain levels off near
beta gm1 (Rz - 1/gm2) until the output pole, so a nulling resistor far
above 1/gm2 holds the gain near unity over a wide band and lets the loop
cross where the phase has gone; one too small leaves the output pole
uncancelled at ff_hot. ``doc/sizing.rst`` section 8 gives the sweep that
set the resistors, read by margin and by gain margin.

Each integrator file holds a network subcircuit with the capacitors and the
switches (``hued_integrator1_network``, ``hued_integrator2_network``), with
the amplifier's summing nodes and outputs as ports. The integrator
subcircuit joins that network to its amplifier, so the modulator is
unchanged in function. The loop benches take the same network and open the
loop between it and the amplifier, with every phase line tied high or low
for the phase under test. The load of the next stage is its own network
too: integrator2's network for integrator1, with its summing nodes on vcmi
and its outputs on vcm, and ``hued_quantizer`` for integrator2. A change of
capacitor, switch or amplifier in the integrators therefore moves the rows.

2. Differential and common-mode rows
====================================

The differential margin comes from a Tian probe between the amplifier's
outputs and the network. The common-mode margin comes from an AC source on
the amplifier's vcm pin, which the bench treats as a series source at the
common-mode pair. The pair's finite tail impedance makes the vcm gate a
little stronger than the sense gate, and the bench divides that out with a
ratio taken at 100 Hz.

The first integrator is drawn, so ``signoff/hued.toml`` and
``signoff/integrator1.toml`` run its loop bench on the extracted amplifier
and network, and ``signoff/integrator1_schematic.toml`` runs the same bench
on ``hued_ota1``'s schematic and the network's subcircuit, which lists its
devices without wire loads. The table gives each loop in each phase, phase
1 / phase 2, in degrees, line 55. The schematic figures are from ``signoff
run signoff/integrator1_schematic.toml`` at 5fe4c2a, the extracted ones from
``signoff sim signoff/hued.toml integrator1_loop integrator2_loop
integrator_cm_step --corner tt,ss_cold,ff_hot -j 1 --out
build/signoff/stability_loops`` on the same tree. The second integrator is
a schematic in every configuration.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Loop, phase 1 / phase 2
     - tt
     - ss_cold
     - ff_hot
   * - integrator1 differential, schematic
     - 84.5 / 89.3
     - 97.2 / 99.4
     - 74.7 / 81.1
   * - integrator1 differential, extracted
     - 75.8 / 83.2
     - 86.8 / 92.3
     - 67.2 / 75.6
   * - integrator1 common mode, schematic
     - 73.5 / 72.7
     - 77.9 / 77.0
     - 68.5 / 67.8
   * - integrator1 common mode, extracted
     - 64.9 / 65.0
     - 69.3 / 69.2
     - 59.5 / 59.9
   * - integrator2 differential, schematic
     - 83.7 / 81.5
     - 90.6 / 87.3
     - 78.6 / 78.4
   * - integrator2 common mode, schematic
     - 67.0 / 65.6
     - 68.5 / 67.5
     - 65.1 / 63.7

Every loop is met. The drawn wiring costs the first integrator 5.5 to 10.4
degrees, and its lowest figure is the extracted common-mode
margin there, 59.5 deg. The extracted phase-1 crossing is 107, 129 and
94 MHz and the phase-2 crossing 75, 87 and 68 MHz at tt, ss_cold and ff_hot.

At the five crossing corners of ``signoff/crossings/crossings.toml``
(``signoff sim signoff/crossings/crossings.toml integrator1_loop --corner
ff_hot_low,ss_cold_lowrc_low,ss_cold_lowrc_high,ff_hot_highrc_low,ff_hot_highrc_high
-j 1``, with ``--schematic --out build/signoff/stability_cross_schematic``
and with ``--out build/signoff/stability_cross_extracted``, at 5fe4c2a),
the first integrator's least margins are 74.2 deg differential and
68.5 deg common mode on the schematic, and 67.1 and 59.2 deg extracted, the
latter at ss_cold_lowrc_high.

3. Common-mode margin by a second method
========================================

The ``integrator_cm_step`` bench closes both integrators in both phases as the
loop benches do and steps a common-mode current of 20 uA into both outputs.
The Miller output stage takes the current within a nanosecond, which leaves
an output step d that only the common-mode loop removes. The output then
follows d/(1 + T), which is d times one minus the closed-loop step response,
so it undershoots its final value by the closed loop's overshoot Mp. For a
second-order loop T(s) = wn^2 / (s (s + 2 zeta wn)) the relations are::

    zeta = -ln(Mp) / sqrt(pi^2 + ln(Mp)^2)

    PM = atan(2 zeta / sqrt(sqrt(1 + 4 zeta^4) - 2 zeta^2))

The bench prints the undershoot, taken as (final - low) / (peak - final), and
the margin from these relations. A differential step on integrator1 in
phase 1 checks the method against the Tian probe. This method shares no
injection point and no correction with the rows. Its limits are the
second-order relation, and a resolution that fades above about 72 degrees,
where the undershoot falls below 0.5%.

The table gives both methods side by side, phase 1 / phase 2, in degrees,
from the runs of section 2 (``stability_loops``), the crossing
ss_cold_lowrc_high (``signoff sim signoff/crossings/crossings.toml
integrator1_loop integrator2_loop integrator_cm_step --corner
ss_cold_lowrc_high -j 1 --out build/signoff/stability_cross``) and, for the
first integrator's schematic, ``signoff sim signoff/hued.toml
integrator1_loop integrator_cm_step --schematic --corner tt,ss_cold,ff_hot
-j 1 --out build/signoff/stability_schematic``, all at 5fe4c2a. The first
integrator is extracted unless the line says schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ss_cold_lowrc_high
     - Note
   * - integrator1, row method
     - 64.9 / 65.0
     - 69.3 / 69.2
     - 59.5 / 59.9
     - 59.2 / 59.8
     - ``hued_ota1``
   * - integrator1, step method
     - 66.8 / 66.7
     - 67.2 / 67.1
     - 64.6 / 64.5
     - 64.3 / 64.4
     - undershoot 3.1 to 5.2%
   * - integrator1 schematic, row method
     - 73.5 / 72.7
     - 77.9 / 77.0
     - 68.5 / 67.8
     - 69.0 / 68.5
     - ``hued_ota1``
   * - integrator1 schematic, step method
     - 70.4 / 70.2
     - 70.8 / 70.4
     - 69.5 / 69.0
     -
     - undershoot 1.1 to 2.0%
   * - integrator2, row method
     - 67.0 / 65.6
     - 68.5 / 67.5
     - 65.1 / 63.7
     - 61.0 / 59.8
     - ``hued_ota``
   * - integrator2, step method
     - 70.8 / 69.8
     - 70.8 / 70.1
     - 70.2 / 68.8
     - 66.8 / 65.1
     - undershoot 1.0 to 4.6%
   * - differential check, Tian probe
     - 75.8
     - 86.8
     - 67.2
     - 71.5
     - integrator1, phase 1
   * - differential check, step method
     - 75.5
     - 75.6
     - 70.9
     - 75.3
     - no undershoot above 72

The schematic row method at the crossing is from the
``stability_cross_schematic`` run of section 2. Both methods put every
common-mode margin above the 55 degree line, the lowest being 59.2 degrees
(row method, extracted integrator1 in phase 1 at the crossing) and 64.3
degrees (step method, same case).

4. Where the methods differ
===========================

On the runs of section 3 the step method reads 1.7 to 5.1 degrees higher
for the extracted integrator1 (2.1 lower at ss_cold), and 2.3 to 5.8
degrees higher for integrator2. The rest of this section, and each figure
in it, is from the schematic amplifiers at 84073e7, before the first
integrator was drawn and before its output stage and nulling resistors
changed, and was not run again. Three effects were found there, and the
third is not confirmed.

The second-order relation adds about 3 degrees at these margins. On the
differential loop at ff_hot the step method gives 65.0 degrees where the Tian
probe gives 62.3. The step response computed from the Tian probe's own loop
gain, as (2/pi) times the integral of Re(1/(1 + T)) sin(wt)/w, undershoots by
4.4%, close to the 4.7% of the transient. The transient is therefore right
and the loop is simply not second order, with less overshoot than a
two-pole loop of the same margin.

The row method's correction is large for ``hued_ota1``. Its ratio at 100 Hz
is 5.5% in phase 1 and 4.7% in phase 2 at the crossing, against 2.0% for
``hued_ota``, because the tail of the common-mode pair of ``hued_ota1`` runs
near the edge of saturation. The correction assumes a loop gain far
above the inverse of that ratio at 100 Hz, but the common-mode loop gain is
only 30 to 40 dB at 1 kHz. A Tian probe at the gate of the sense-side pair
device, in a copy of each amplifier with that gate brought out and run by
hand at ff_hot and the crossing, gives 60.8 to 62.9 degrees for
``hued_ota1`` and 62.0 to 64.9 degrees for ``hued_ota``. That is 2.3 to 3.7
degrees under the row for ``hued_ota1`` and within 1.9 degrees of it for
``hued_ota``. The row therefore reads a few degrees high for the first
amplifier, though not enough to reach the line. Were it as high on the
drawn amplifier now, the least extracted common-mode margin, 59.2 deg at
ss_cold_lowrc_high, would be near 55.5 deg; the gate probe was not run on
the drawn amplifier, and the step method gives 64.3 deg in that case.

The common-mode steps undershoot by about half of what the step response
computed from either AC loop gain gives (for integrator1 at the crossing,
2.9% against 7.9% from the row method and 5.0% from the gate probe), while on
the differential loop the two agree. The output current reaches the
common-mode loop through the output stage, whose common-mode impedance is
not flat over the loop's band, and that is the likely cause. It is not
confirmed, so the step method is read here as a check that the margin is
well above the line, not as a figure in its own right.
