..
   ============================================================================
   startup.rst : start-up of the integrators' common mode
   ============================================================================

=====================================
Start-up from the supply ramp
=====================================

1. Design
=========

After the supply ramp the modulator must bring both integrator outputs to
their common mode within 20 clock cycles, at every corner, for a ramp of
50 ns and of 2 us (row ``startup``). Two parts of the circuit serve this:

- vcmi, the common mode of the summing nodes and of the top plates in
  phase 1, comes from an NMOS source follower in ``hued_bias``. Its gate is
  set one Vgs above the 0.29 V reference by a replica diode at the same
  current density, so the follower copies the reference without a level
  shift. At 60 uA its output resistance is near 1 kohm, well below the
  12.5 kohm of the 4 pF of top plates that switch onto vcmi at 20 MHz.
- Each amplifier (``hued_ota1`` and ``hued_ota``) has a start-up kick. A
  detector at the sink length compares vbn against a 1 uA load, and two
  inverters drive three devices while vbn is low: one charges the sink gates
  (vbn), one pulls the mirror gate line (ibias) down, and one pulls the PMOS
  cascode bias (vcp) down. The detector releases about 0.15 V below vbn's
  level, and the kick is off in normal operation (the kick node sits at 0 V
  and the detector node below 0.11 V at the end of every ``startup`` run).

The kick draws only the detector's load current in normal operation. The
follower adds 60 uA, about 0.11 mW at 1.8 V.

2. Cause of the slow start-up
=============================

The ``startup`` bench (``benches/startup.sp``) runs the whole transistor
modulator from a supply ramp of ``t_ramp`` with the ``modulator_dc``
stimulus, for 40 cycles past the ramp. ``hued/startup.py`` averages each
integrator's output common mode over each clock cycle, bounded by rising
clock edges, and prints ``settle_cycles``, the cycles from the end of the
ramp after which every cycle mean stays within 0.1 V of vcm. A run whose last
cycle is outside gives 40.

Before the fix the bench gave the figures below (``signoff sim
signoff/hued.toml startup --corner tt,ss_cold,ff_hot``, circuit of commit
ed64b1c, schematic blocks and the extracted quantizer).

.. list-table::
   :header-rows: 1

   * - Corner
     - t_ramp
     - x1 (cycles)
     - x2 (cycles)
   * - tt
     - 50 ns
     - 22
     - 10
   * - tt
     - 2 us
     - 5
     - 0
   * - ss_cold
     - 50 ns
     - 40
     - 23
   * - ss_cold
     - 2 us
     - 29
     - 0
   * - ff_hot
     - 50 ns
     - 22
     - 10
   * - ff_hot
     - 2 us
     - 6
     - 0

The same decks were rerun with the amplifier's inner nodes saved (tt and
ss_cold at 50 ns, ss_cold at 2 us). Three causes were read from the
waveforms:

- The bias of ``hued_ota1`` took 0.7 to 0.85 us after a 50 ns ramp. Its
  mirror gate line carries about 4,500 um\ :sup:`2` of PMOS gate and is
  pulled down by 20 uA, and vbn, the gate of the L = 6 um sinks (about
  2,000 um\ :sup:`2`), is charged by another 20 uA once that line is down.
  The cascode bias vcp follows vbn. Until then the outputs wander and reach
  a rail.
- Once the summing-node common mode rises above about 0.6 V at ss_cold,
  0.1 V above vcmi, the tail leaves saturation and the PMOS input pair cuts
  off. The fixed sinks (440 uA a side) then exceed the top sources (250 uA),
  the first-stage outputs fall to 0.12 V, and both outputs go to the supply,
  where Ci1 holds the summing nodes high. The CMFB controls only 40 uA of
  each 480 uA sink, and its output sat at its lowest level without effect.
  This is the latch that the review suspected.
- The old vcmi, 10 uA into about 48 kohm with 3.6 pF, faces the top plates
  that switch onto it each phase 1. The summing nodes dragged vcmi up to
  0.95 V with them (ss_cold, 2 us ramp), so charge sharing could not bring
  them back, and their charge left only through the 48 kohm. This set the
  1.5 to 2 us of the latch at ss_cold.

3. Attempts
===========

Each attempt below was run on the ``startup`` decks with the bias and
amplifier netlists changed, at the corners and ramps named.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - Result
     - Cause
   * - 1. vcmi from the follower alone
     - ss_cold 50 ns 34 cycles, tt 50 ns 22, ss_cold 2 us 14
     - vcmi held, but the slow bias still let the outputs swing from one
       rail to the other, and the summing nodes jumped above the input
       pair's range with them
   * - 2. Follower and a kick driven straight from a one-transistor
       detector
     - 40 cycles at tt, ss_cold and ff_hot for 50 ns, and at ss_cold for
       2 us
     - the detector's load was too strong, the kick node stayed at 0.2 to
       0.7 V, and the kick devices pulled the bias away for good
   * - 3. Follower and the kick behind two inverters (the design)
     - met at every corner and ramp (section 4)
     - kept

Variants of the design that were tried without gain: vcmi at 0.40 and
0.35 V to widen the input pair's range at ss_cold (16 cycles at ss_cold and
15 at tt, 50 ns), and three strengths of the vbn and mirror-line kicks
(18 to 21 cycles at ss_cold, 16 to 18 at tt, 50 ns). The remaining cycles
are the integrators' own recovery from the swing that the bias start leaves
on Ci1, not the bias itself, which is up about 0.15 us after the ramp.

4. Results
==========

The row ``startup`` is held at every corner for both ramps by ``signoff run
signoff/hued.toml``. The figures below are from that run in ``.ci/run`` on a
clean clone of commit 3e31694, with vcmi at 0.29 V and the quantizer, the
clock generator and the DAC decoder extracted.

.. list-table::
   :header-rows: 1

   * - Corner
     - t_ramp
     - x1 (cycles)
     - x2 (cycles)
     - settle_cycles (at most 20)
   * - tt
     - 50 ns
     - 15
     - 5
     - 15
   * - tt
     - 2 us
     - 0
     - 0
     - 0
   * - ss_cold
     - 50 ns
     - 16
     - 8
     - 16
   * - ss_cold
     - 2 us
     - 4
     - 0
     - 4
   * - ff_hot
     - 50 ns
     - 14
     - 3
     - 14
   * - ff_hot
     - 2 us
     - 2
     - 0
     - 2

The margin is smallest at ss_cold with the fast ramp. At the five crossing
corners of ``make crossings`` (commit 3e31694, ``doc/crossings.rst``) the
row gives 12 to 15 cycles for the 50 ns ramp and 0 to 6 for the 2 us ramp.

5. Slow ramp
============

A 20 us ramp was run once outside CI, with ``signoff sim signoff/hued.toml
startup --corner tt,ss_cold,ff_hot --at t_ramp=20u`` on the tree of commit
f4a6059. Both integrators are settled when the ramp ends, and
``settle_cycles`` is 0 at every corner. During the ramp the common modes do
leave vcm, which ramps with the supply. The cycle means over 50 ns windows
from t = 0, read from the same waveforms, move from 0.64 V below to 0.64 V
above vcm, and the last cycle more than 0.1 V from vcm ends at the time
listed below, when the supply has reached 74 to 84% of its level.

.. list-table::
   :header-rows: 1

   * - Corner
     - x1 settled from (us)
     - x2 settled from (us)
   * - tt
     - 15.65
     - 14.85
   * - ss_cold
     - 16.75
     - 16.20
   * - ff_hot
     - 15.40
     - 15.85

6. Late bench current and input common mode
===========================================

Two more rows run the same bench. ``startup_late_bias`` holds the bench
current at zero until ``t_bias`` = 2 us after a 50 ns ramp, then raises it
in 100 ns, and counts from the end of that rise. ``input_common_mode`` moves
the inputs' common mode to ``in_cm`` = 0.65 or 1.15 V with a 2 us ramp,
which is what a user gets by driving one input alone over +/-0.5 FS while
the other sits at vcm. Both parameters are set in the shared stimulus
(``benches/modulator_dc.inc``), whose defaults (``t_bias`` = 0, ``in_cm`` =
vcm) leave every other bench as it was.

6.1 Input common mode
---------------------

The top plates of Cs1 are reset to vcmi while the input is sampled, and the
DAC returns the bottom plates to a 0.9 V common mode. The common-mode charge
into Ci1 must be zero once the outputs sit at vcm, so the summing nodes
settle near vcmi + (vcm - in_cm), and those of the second integrator move
by half as much. With vcmi at 0.51 V and in_cm = 0.65 V at ss_cold, the
first integrator's output common mode stayed 0.72 V from vcm for all 40
cycles (``signoff run`` on a clean clone of e0ca95d). A rerun of that case
with the summing nodes and vcmi saved showed the summing nodes at 0.70 to
0.78 V and x1 at the supply, while x2 stayed at vcm through the
feed-forward branch and the bitstream mean stayed right.

The ``ota1_input_range`` testbench sweeps the summing-node level of
``hued_ota1`` at DC in unity differential feedback, and takes the range as
the levels where the DC gain is at least 60 dB and the output common mode
within 50 mV of vcm. The top of the range is 0.615 V at ss_cold, where the
tail leaves saturation at 1.62 V. The bottom lies below ground at every
corner (-0.07 V at ff_hot, below the -0.2 V end of the sweep at tt and
ss_cold). The input pair therefore has room below vcmi and none to spare
above it, and vcmi was lowered. Each attempt below was run with ``signoff
sim signoff/hued.toml startup --corner tt,ss_cold,ff_hot`` on a copy of
commit 4c0a047 with the length of R1 in ``hued_bias`` changed and the
summing nodes saved. The summing-node figures are the common mode over the
last 0.5 us at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - vcmi at tt (R1)
     - ``input_common_mode`` at ss_cold, 0.65 / 1.15 V (cycles)
     - Summing nodes at ss_cold, 0.65 / 1.15 V (V)
     - Result
   * - 0.49 V (152 um)
     - 40 / 3 (clean clone of e0ca95d)
     - 0.70 to 0.78 / not run
     - missed, x1 at the supply
   * - 0.35 V (108 um)
     - 10 / 2
     - 0.545 to 0.628 / 0.036 to 0.164
     - met, but x1's common mode 50 mV high at 0.65 V
   * - 0.32 V (96 um)
     - 8 / 2
     - 0.504 to 0.588 / -0.002 to 0.123
     - met, 31 mV below the top of the range at ss_cold against 122 mV
       above the bottom at ff_hot
   * - 0.29 V (86 um, the design)
     - 8 / 2
     - 0.470 to 0.556 / -0.036 to 0.091
     - met, 64 mV below the top at ss_cold and 95 mV above the bottom at
       ff_hot

At 0.29 V the two margins are close to equal. ``ota1_input_range`` prints
them as ``margin_high_v`` and ``margin_low_v``, and ``make crossings`` holds
both at or above zero at the crossing corners.

6.2 Results
-----------

The figures below are from ``signoff run signoff/hued.toml`` in ``.ci/run``
on a clean clone of commit 3e31694, with vcmi at 0.29 V and the quantizer,
the clock generator and the DAC decoder extracted. Both rows are met at
every corner.

.. list-table::
   :header-rows: 1

   * - Row and case
     - tt
     - ss_cold
     - ff_hot
   * - ``startup_late_bias``, t_bias = 2 us (x1, x2 cycles)
     - 14, 5
     - 18, 12
     - 11, 7
   * - ``input_common_mode``, in_cm = 0.65 V (x1, x2 cycles)
     - 0, 0
     - 8, 0
     - 1, 0
   * - ``input_common_mode``, in_cm = 1.15 V (x1, x2 cycles)
     - 0, 0
     - 2, 0
     - 3, 0

``startup_late_bias`` was missed before the change, with 23 cycles at
ss_cold (``signoff run`` on a clean clone of e0ca95d). The lower vcmi met it
without a change aimed at it, and the attempts gave 20 cycles at 0.35 V
and 19 at 0.32 V. Why the lower vcmi shortens the recovery was not read
from the waveforms, and the late-current case was not studied further, so
its margin of 2 cycles at ss_cold is the only figure beside the crossings.

At the five crossing corners of ``make crossings`` (commit 3e31694,
``doc/crossings.rst``) both rows are met: ``startup_late_bias`` gives 5 to
18 cycles, at worst at ff_hot with high R and C at 1.62 V, and
``input_common_mode`` gives at most 5 cycles at 0.65 V (ss_cold with low R
and C at 1.62 V) and 8 at 1.15 V (ff_hot with high R and C at 1.62 V). Over
all eight corners of that record the input-range margins of
``ota1_input_range`` are at least 54 mV at the bottom of the range
(ff_hot_low) and 64 mV at the top (ss_cold).

With the first integrator drawn and its amplifier cut for power, ``make
crossings`` on 7ac3dc4 gives 8 to 10 cycles for ``startup`` with the 50 ns
ramp, 4 to 11 for ``startup_late_bias`` and at most 4 for
``input_common_mode`` at the five crossing corners. The input-range margins
are at least 24 mV at the bottom (ff_hot_low) and 84 mV at the top
(ss_cold) over all eight corners.
