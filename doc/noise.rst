..
   ============================================================================
   noise.rst : first amplifier noise, estimate from .noise
   ============================================================================

=====================================
First amplifier noise (estimate)
=====================================

1. Design
=========

The first amplifier's noise enters the loop unshaped at the first
integrator's input, so it is held to budget lines of 0.7e-10 V^2 for flicker
noise (1 Hz to 78 kHz) and 0.7e-10 V^2 for folded thermal noise, both
in-band and differential. The first integrator has its own amplifier cell,
``hued_ota1``, for this reason. It is the folded-cascode Miller amplifier of
``hued_ota`` with every device re-sized, and integrator2 keeps ``hued_ota``.

In a folded cascode the NMOS sinks carry the input current and the cascode
current together, so their noise adds to the input pair's. Referred to the
input, a sink's flicker term falls as 1/L^2 at fixed current and W/L, and its
thermal term grows with its gm relative to the input pair's. The folded
thermal term goes as the excess noise factor over Cc, because the closed-loop
noise bandwidth is set by gm/Cc and the input-referred white density by
1/gm. ``hued_ota1`` therefore has three times the input-pair current, with
gm near 3 mS, and twice Cc. Its sinks are longer and run at a higher Vdsat,
which lowers their gm against the input pair's. The slew current, half the
tail and all of a top source, grows with Cc, so the slew rate rises as well.

The table lists the sizes that changed (W/L in um, currents at tt).

.. list-table::
   :header-rows: 1
   :widths: 26 22 22 30

   * - Device
     - ``hued_ota``
     - ``hued_ota1``
     - Reason
   * - input pair M8, M9
     - 80/0.5
     - 440/1
     - flicker area, gm against the sinks
   * - tail M7
     - 260/2, 130 uA
     - 960/2, 480 uA
     - gm and slew current
   * - fixed sinks M10, M11
     - 59.5/4
     - 157/6
     - flicker as 1/L^2, Vdsat near 0.32 V
   * - sink diode M2, feed M1
     - 4.76/4, 10 uA
     - 7.14/6, 20 uA
     - same W/L as the sinks, faster bias line
   * - controlled sinks M12, M13, diode M30
     - 7.14/4, 14.3/4
     - 10.7/2, 10.7/2
     - fast gate node, twice the reference-side current
   * - common-mode pair M25, M26, tail M24
     - 10/0.5, 30 uA
     - 20/0.5, 40 uA
     - control range over the corners
   * - top sources M18, M19
     - 176/2, 84 uA
     - 500/2, 243 uA
     - half the tail, for slewing
   * - cascodes M14/M15, M16/M17
     - 20/0.5, 40/0.5
     - 48/0.5, 96/0.5
     - current scaled
   * - cascode bias diodes M4, M6
     - 1/4, 1.5/1
     - 0.85/4, 1/1
     - folding nodes near 0.41 V, more room on the top sources
   * - output driver M20, M21
     - 30/0.5
     - 80/0.5
     - gm near 3.9 mS for the phase-1 margin
   * - output source M22, M23
     - 128/1, 155 uA
     - 220/1, 265 uA
     - slew into Cc and the load
   * - nulling resistor R3, R4
     - 1.41/1.6, 650 ohm
     - 2.4/1.6, 380 ohm
     - just above 1/gm of the driver
   * - Cc, C1 and C2
     - 26.3 x 26.3, 1.4 pF
     - 38 x 38, 2.9 pF
     - folded thermal noise

2. Method
=========

ngspice has no periodic noise analysis and its devices are silent in
transient, so the first amplifier's noise is an estimate from ``.noise``. The
``ota_noise`` bench runs ``hued_ota1`` alone with 1.5 pF on each output and
prints its differential input-referred noise. It integrates the density from
1 Hz to 78 kHz, takes the white density between 1 and 100 MHz, and subtracts
the white part from the in-band total to leave the flicker term. The same
deck closes the integrator's own network in phase 2
(``hued_integrator1_network``, loaded by integrator2's network) around a
second copy of the amplifier and integrates abs(T/(1+T))^2 of the Tian loop
gain to get the closed-loop noise bandwidth. The sampled thermal noise folds
into the band, so its in-band estimate is the white density times that
bandwidth divided by the oversampling ratio of 128.

3. Results
==========

The first table gives the figures of ``hued_ota`` in the first integrator,
from ``signoff sim signoff/hued.toml ota_noise --corner tt,ss_cold,ff_hot -j 3
--out build/signoff/noise_before``. That deck closed a hand-written copy of
the network. All figures are estimates on the schematic.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Line
     - tt
     - ss_cold
     - ff_hot
   * - white density (V^2/Hz)
     -
     - 1.74e-16
     - 1.15e-16
     - 2.57e-16
   * - density at 1 Hz (V^2/Hz)
     -
     - 6.76e-12
     - 6.22e-12
     - 6.90e-12
   * - flicker, 1 Hz to 78 kHz (V^2)
     - 0.7e-10
     - 1.98e-10
     - 1.82e-10
     - 2.02e-10
   * - closed-loop noise bandwidth, phase 2 (MHz)
     -
     - 93.4
     - 109.8
     - 94.4
   * - folded thermal in band (V^2)
     - 0.7e-10
     - 1.27e-10
     - 0.98e-10
     - 1.90e-10

The second table gives the figures of ``hued_ota1`` with the integrator's own
network, from ``signoff sim signoff/hued.toml ota_noise ota_characterize
--corner tt,ss_cold,ff_hot -j 2 --out build/signoff/noise_after1``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Line
     - tt
     - ss_cold
     - ff_hot
   * - white density (V^2/Hz)
     -
     - 3.73e-17
     - 2.55e-17
     - 5.36e-17
   * - density at 1 Hz (V^2/Hz)
     -
     - 1.05e-12
     - 0.88e-12
     - 1.16e-12
   * - flicker, 1 Hz to 78 kHz (V^2)
     - 0.7e-10
     - 0.32e-10
     - 0.27e-10
     - 0.35e-10
   * - closed-loop noise bandwidth, phase 2 (MHz)
     -
     - 156.8
     - 219.2
     - 142.4
   * - folded thermal in band (V^2)
     - 0.7e-10
     - 0.46e-10
     - 0.44e-10
     - 0.60e-10

Both terms are under their lines at the three corners. The flicker term is at
half its line or less, and the folded thermal term is 15% under its line at
ff_hot, its worst corner. At the five crossing corners (``signoff sim
signoff/crossings/crossings.toml integrator1_loop ota_noise ota_characterize
--corner
ff_hot_low,ss_cold_lowrc_low,ss_cold_lowrc_high,ff_hot_highrc_low,ff_hot_highrc_high
-j 2 --out build/signoff/noise_cross_all``) they stay under the lines too, at
worst 0.37e-10 and 0.61e-10 V^2 at ff_hot_low. ngspice's per-device noise
summary of the amplifier-alone circuit of ``ota_noise``, run by hand at tt and
ff_hot, puts the sinks first in both terms before and after the change (about
two thirds of the flicker before, three quarters after, with the controlled
sinks about 40% of that), then the input pair and the top sources.

4. Amplifier figures
====================

The sizes above change the amplifier's other figures, which the table gives
from ``ota_characterize`` in two runs. The figures of ``hued_ota`` are from
``signoff sim signoff/hued.toml integrator1_loop integrator2_loop
ota_characterize --corner tt,ss_cold,ff_hot -j 3 --out
build/signoff/noise_loops_before``, and those of ``hued_ota1`` from the
``noise_after1`` run above. Slew is the slower side of
the phase-2 step of 0.375 V per side. The open-loop phase margin is that of
the amplifier alone with 1.5 pF per side, which no row holds. The integrator
rows are in ``doc/stability.rst``.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Line
     - ``hued_ota`` tt / ss_cold / ff_hot
     - ``hued_ota1`` tt / ss_cold / ff_hot
   * - DC gain (dB)
     - at least 60
     - 84.3 / 85.2 / 80.0
     - 91.2 / 93.0 / 80.4
   * - unity-gain frequency (MHz)
     - at least 80
     - 82.5 / 87.2 / 80.9
     - 152.0 / 181.5 / 140.6
   * - slew rate, per side (V/us)
     - 80 at tt, 60 at every corner
     - 48.0 / 40.4 / 57.7
     - 88.3 / 76.1 / 90.0
   * - open-loop phase margin, 1.5 pF (deg)
     -
     - 64.4 / 71.9 / 57.4
     - 63.2 / 76.2 / 47.9
   * - supply current (mA)
     -
     - 0.727 / 0.708 / 0.738
     - 1.635 / 1.595 / 1.658

The whole modulator draws 4.47 mW at tt against the 5 mW limit (``signoff sim
signoff/hued.toml modulator_dc --corner tt --out build/signoff/noise_mod_tt``),
where it drew 2.83 mW with ``hued_ota`` in both integrators. The same run
gives a bitstream mean of exactly 0.25 FS and no decision that disagrees with
x2. One -1 code appears in its 256 cycles, on an x2 of -0.266 V, which the
loop may give and which the earlier runs did not show.

At ss_cold and ff_hot (``signoff sim signoff/hued.toml modulator_dc --corner
ss_cold,ff_hot -j 2 --out build/signoff/noise_mod_corners``) the mean is off
by 0.0039 FS and the power is 3.88 and 5.16 mW, which the power row does not
judge. The ``loop_decisions`` row is missed there, with 10 and 32 codes that
disagree with x2, where x2 sits 14 to 60 mV above the upper threshold and the
code is zero. The same netlists run by hand with ``hued_ota`` in place of
``hued_ota1`` give 14 and 34, so these misses come from the quantizer in the
tree at the time of the runs, not from the first amplifier.

5. Against the budget
=====================

With the figures of ``hued_ota1`` at ff_hot, the worst corner, a rough sum
with the other lines of the budget (kT/C 1.3e-10 V^2, quantization 1.7e-10
V^2) is 3.95e-10 V^2, or about 85.0 dB SNDR at -6 dBFS, against the 78 dB
limit and the 84 dB stretch goal. The sum is a hand estimate, not a model
run, and the ``sndr`` row stands in ``signoff/pending`` until the model is
built. No chopping is needed for these lines.

6. After sizing for power and layout
====================================

``hued_ota1`` was later cut to 0.95 mA, with a smaller input pair and
Cc of 1.6 pF (``doc/sizing.rst``), and drawn (``doc/layout.rst`` section
5). The table gives its figures on the extracted amplifier and network,
from ``signoff sim signoff/hued.toml ota_noise --corner tt,ss_cold,ff_hot
-j 1 --out build/work/noise_drawn`` on the tree of the commit that drew the
first integrator.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Line
     - tt
     - ss_cold
     - ff_hot
   * - white density (V^2/Hz)
     -
     - 7.22e-17
     - 4.84e-17
     - 10.54e-17
   * - density at 1 Hz (V^2/Hz)
     -
     - 2.20e-12
     - 1.90e-12
     - 2.40e-12
   * - flicker, 1 Hz to 78 kHz (V^2)
     - 0.7e-10
     - 0.68e-10
     - 0.59e-10
     - 0.72e-10
   * - closed-loop noise bandwidth, phase 2 (MHz)
     -
     - 166.9
     - 247.8
     - 128.1
   * - folded thermal in band (V^2)
     - 0.7e-10
     - 0.94e-10
     - 0.94e-10
     - 1.05e-10

The folded thermal term is over its budget line at every corner and the
flicker term at ff_hot by 3%. The lines are the plan's split of the noise,
not limits of the specification. The power was traded against them with
the model, which carries both terms into the SNDR, and the ``sndr`` figure
on the drawn first integrator is 85.08 / 85.88 / 84.36 dB, above the 84 dB
goal at every corner (``doc/sizing.rst`` section 6).

7. On the drawn network
=======================

The figures of section 6 came from model benches that simulated the first
integrator's network from its schematic (``doc/failures.rst`` section
11.2). On the drawn network, with the output sources doubled for the
phase-2 settling (``doc/sizing.rst`` section 7) and the nulling resistors
at 2.85/4 um (``doc/sizing.rst`` section 8), the amplifier's noise across
Cs1 at the end of phase 2 is 8.75e-9, 5.79e-9 and 1.31e-8 V^2 at tt,
ss_cold and ff_hot. With the 2.85/7.5 um resistors it was 1.03e-8, 7.56e-9
and 1.40e-8 V^2 (the clean-clone run of 520b246); a longer nulling resistor
widens the noise bandwidth (``doc/failures.rst`` section 2.10), which is
the likely cause of the fall, though no run isolated it. Its in-band share
is 6.8e-11, 4.5e-11 and 1.0e-10 V^2, and the ``sndr`` figure is 84.48,
84.81 and 84.49 dB (``doc/model.rst`` section 8, the clean-clone run of
aa441f4, whose quantizer, clock generator and DAC decoder carry merged
fingers). The ``ota_noise`` bench of section 3 was not run again.
