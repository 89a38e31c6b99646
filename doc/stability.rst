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
at every corner, for both amplifiers, in the worse of the two phases.

Each integrator file holds a network subcircuit with the capacitors, the
switches and the wire loads (``hued_integrator1_network``,
``hued_integrator2_network``), with the amplifier's summing nodes and outputs
as ports. The integrator subcircuit joins that network to its amplifier, so
the modulator is unchanged in function. The loop benches take the same
network and open the loop between it and the amplifier, with every phase line
tied high or low for the phase under test. The load of the next stage is its
own network too: integrator2's network for integrator1, with its summing
nodes on vcmi and its outputs on vcm, and ``hued_quantizer`` for integrator2.
A change of capacitor, switch or amplifier in the integrators therefore moves
the rows.

2. Differential and common-mode rows
====================================

The differential margin comes from a Tian probe between the amplifier's
outputs and the network. The common-mode margin comes from an AC source on
the amplifier's vcm pin, which the bench treats as a series source at the
common-mode pair. The pair's finite tail impedance makes the vcm gate a
little stronger than the sense gate, and the bench divides that out with a
ratio taken at 100 Hz.

The first table gives the rows before the change, with hand-written copies of
the networks and ``hued_ota`` in both integrators (``signoff sim
signoff/hued.toml integrator1_loop integrator2_loop ota_characterize --corner
tt,ss_cold,ff_hot -j 3 --out build/signoff/noise_loops_before``). The second
gives them after, on the product's networks with ``hued_ota1`` in the first
integrator (``signoff sim signoff/hued.toml integrator1_loop integrator2_loop
integrator_cm_step --corner tt,ss_cold,ff_hot -j 1 --out
build/signoff/noise_after_loops``). Both are in degrees, line 55.

.. list-table::
   :header-rows: 1

   * - Row, before
     - tt
     - ss_cold
     - ff_hot
   * - integrator1_phase_margin
     - 80.1
     - 90.3
     - 72.5
   * - integrator1_cm_phase_margin
     - 65.0
     - 67.0
     - 63.0
   * - integrator2_phase_margin
     - 85.4
     - 90.5
     - 79.7
   * - integrator2_cm_phase_margin
     - 65.8
     - 67.5
     - 63.9

.. list-table::
   :header-rows: 1

   * - Row, after
     - tt
     - ss_cold
     - ff_hot
   * - integrator1_phase_margin
     - 73.8
     - 87.8
     - 62.3
   * - integrator1_cm_phase_margin
     - 68.5
     - 71.7
     - 64.5
   * - integrator2_phase_margin
     - 82.6
     - 88.8
     - 78.9
   * - integrator2_cm_phase_margin
     - 65.4
     - 67.2
     - 63.4

Every row is met. Integrator2 kept its amplifier, so its change is the
network alone. Its phase-2 margin fell by 3 degrees at tt because the
quantizer's own threshold networks replace the hand-written Cx load. The
first integrator's rows moved with ``hued_ota1``, whose phase-1 margin at
ff_hot is the lowest differential figure. At the crossing ss, -40 C, 1.98 V
with low R and C (``signoff sim signoff/crossings/crossings.toml
integrator1_loop integrator2_loop integrator_cm_step --corner
ss_cold_lowrc_high -j 1 --out build/signoff/noise_cm_cross``), the rows read
72.1 and 64.6 for integrator1 and 81.6 and 60.1 for integrator2, where they
read 78.6, 59.6, 84.3 and 60.5 before (``--out
build/signoff/noise_loops_before_x``).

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

The table gives both methods side by side, phase 1 / phase 2, in degrees.
The tt, ss_cold and ff_hot figures are from the ``noise_after_loops`` run and
the crossing from the ``noise_cm_cross`` run above.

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
     - 68.5 / 68.7
     - 71.7 / 72.0
     - 64.5 / 64.8
     - 64.6 / 65.2
     - ``hued_ota1``
   * - integrator1, step method
     - 69.2 / 69.2
     - 71.4 / 71.5
     - 67.5 / 67.6
     - 67.5 / 67.9
     - undershoot 0.8 to 3.0%
   * - integrator2, row method
     - 66.4 / 65.4
     - 67.4 / 67.2
     - 64.5 / 63.4
     - 60.7 / 60.1
     - ``hued_ota``
   * - integrator2, step method
     - 70.4 / 69.4
     - 70.6 / 70.0
     - 69.6 / 68.3
     - 66.5 / 65.3
     - undershoot 1.2 to 4.5%
   * - differential check, Tian probe
     - 73.8
     - 87.8
     - 62.3
     - 72.1
     - integrator1, phase 1
   * - differential check, step method
     - 75.2
     - 75.5
     - 65.0
     - 75.2
     - no undershoot above 72

Both methods put every common-mode margin above the 55 degree line, the
lowest being 60.1 degrees (row method, integrator2 in phase 2 at the
crossing) and 65.3 degrees (step method, same case).

4. Where the methods differ
===========================

The step method reads up to 3.0 degrees higher for integrator1 (0.6 lower at
ss_cold) and 2.8 to 5.7 degrees higher for integrator2. Three effects were
found, and the third is not confirmed.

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
amplifier, though not enough to reach the line.

The common-mode steps undershoot by about half of what the step response
computed from either AC loop gain gives (for integrator1 at the crossing,
2.9% against 7.9% from the row method and 5.0% from the gate probe), while on
the differential loop the two agree. The output current reaches the
common-mode loop through the output stage, whose common-mode impedance is
not flat over the loop's band, and that is the likely cause. It is not
confirmed, so the step method is read here as a check that the margin is
well above the line, not as a figure in its own right.
