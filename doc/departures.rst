..
   ============================================================================
   departures.rst : where the first cut departs from the plan
   ============================================================================

=================================
Departures from the plan
=================================

The first cut follows the architecture in its blocks, ports, capacitor values
and timing. The points below differ from it or fill a gap in it, each with
its reason.

1. Circuit
==========

1.1 Zero code alternates between the DAC halves
-----------------------------------------------
The plan's ``hued_dac_logic`` had one zero-code output pair (``dac_z``,
``dac_z_b``). For v = 0 the two halves of each split capacitor go to opposite
references, so a mismatch between the halves adds a charge that only the
zero code carries. At -6 dBFS a 0.2% half mismatch gives a second harmonic
near -73.5 dBc. ``hued_dac_logic`` therefore has two zero-code outputs,
``dac_za`` and ``dac_zb``, and a toggle flip-flop that changes state at the
end of every zero-code cycle and picks which half goes to vrefp. The error
then alternates in sign from one zero code to the next and is shaped to first
order. The ports of ``hued_dac_logic`` are

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - up, dn
     - in
     - quantizer outputs, v = up - dn (up = dn = 1 reads as zero)
   * - p2d
     - in
     - DAC phase
   * - dac_p, dac_p_b
     - out
     - v = +1 during p2d, and complement
   * - dac_n, dac_n_b
     - out
     - v = -1 during p2d, and complement
   * - dac_za, dac_za_b
     - out
     - v = 0 during p2d with the toggle low: half a to vrefp on the positive side
   * - dac_zb, dac_zb_b
     - out
     - v = 0 during p2d with the toggle high: half b to vrefp on the positive side

1.2 Cs2a returns through the references
---------------------------------------
The plan left open where the bottom plates of Cs2a go in phase 2. No switch
may work at mid-rail, so Cs2a is split in halves like Cs1, and in phase 2
(p2d) one half goes to vrefp and the other to vrefn on each side. The average
of the two is vcm, so the branch transfers C (x1p - x1n) differentially. A
mismatch of the halves only adds a constant offset at the second integrator.

1.3 Capacitor units
-------------------
The integrators are built from one 125 fF cap_mim_m3_1 unit (W = L = 7.76 um):
Cs1 is 2 x 6 units a side, Ci1 24, Cs2a and Cs2b 2 x 1, Ci2 4. The threshold
networks use their own 25 fF unit, 8 for Cx and 1 for Cr. It is written
W = L = 3.38 um, the size that Magic's generator draws and extracts, so the
layout and the schematic match exactly.

1.4 Current over the block budgets
----------------------------------
The second amplifier (``hued_ota``) draws about 0.73 mA at tt against its
0.65 mA line, the first (``hued_ota1``, section 1.5) about 1.6 mA, and the
clock generator with ``hued_dac_logic`` about 0.24 mA against 0.15 mA. The clock
lines alone cost about C V f = 8 x 0.6 pF x 1.8 V x 20 MHz, or 0.17 mA. The
whole modulator is measured by ``modulator_dc`` against the 5 mW limit.

1.5 First amplifier of its own
------------------------------
The plan used one amplifier cell in both integrators. The first amplifier's
noise enters the loop unshaped, and the shared cell was over both noise lines
(``doc/noise.rst``), so the first integrator has its own cell, ``hued_ota1``.
It has the same topology with three times the input-pair current, twice the
compensation capacitance and longer sinks. It brings both noise estimates
under their lines at every corner without chopping, which the plan held in
reserve, so the clock phases and switches are unchanged. The cost is about
0.9 mA, which takes the modulator from 2.83 to about 4.5 mW at tt against the
5 mW limit. The second integrator keeps ``hued_ota``, whose noise the loop
shapes.
1.6 vcmi from a follower
------------------------
The plan made vcmi from a copy of the bench current through res_high_po,
decoupled by a MIM capacitor. That node, about 48 kohm, could not hold the
top plates that switch onto it at 20 MHz (about 12.5 kohm), and at start-up
the summing nodes dragged it with them (``doc/startup.rst``). ``hued_bias``
now drives vcmi from an NMOS source follower whose gate a replica diode sets
one Vgs above the same resistor reference. The follower costs 60 uA.

1.7 Start-up kick in each amplifier
-----------------------------------
The plan's amplifiers had no start-up circuit. Their long sinks and wide
mirrors made the bias take 0.7 to 0.85 us after a fast supply ramp. Each
amplifier now has a detector on vbn and two inverters that charge vbn and
pull the mirror gate line and the PMOS cascode bias down until vbn is near
its level (``doc/startup.rst``). It is off in normal operation.


1.8 vcmi at 0.29 V
------------------
The plan put vcmi near 0.5 V. With the input's common mode at vcm - 0.25 V
the summing nodes of the first integrator then settle near 0.75 V, above
the top of ``hued_ota1``'s input range at ss_cold (about 0.62 V at 1.62 V),
and the first integrator stops integrating. The range reaches below ground at
every corner, so vcmi is lowered instead: R1 of ``hued_bias`` is 86 um long
in place of 152 um, and vcmi is 0.288, 0.301 and 0.275 V at tt, ss_cold and
ff_hot. The summing nodes then stay inside the range for an input common
mode of vcm +/- 0.25 V with 64 mV to spare at the top (ss_cold) and 95 mV
at the bottom (ff_hot), as ``ota1_input_range`` prints. The top-plate
switches to vcmi and to the summing nodes work closer to ground, where their
NMOS is stronger. The follower's sink now works near the edge of saturation
and carries 51 to 68 uA from ff_hot to ss_cold, against 60 uA nominal. The
amplifier benches hold vcmi at 0.29 V from ``benches/vcmi.inc``.

2. Verification
===============

2.1 Negative DC input
---------------------
At +0.25 FS the loop uses the -1 code rarely or never (none on the first
cut, three in 256 cycles at tt with the extracted quantizer), so a fault in
the negative DAC path would cost ``modulator_dc`` too little to fail it. ``modulator_dc_negative`` runs the same
bench at -0.25 FS, and its row ``dc_mean_negative`` holds it to the same
0.02 FS at tt. It is a row of the project's own configuration.

2.2 Common-mode loop gain
-------------------------
The common-mode feedback loop closes inside the amplifier, so it cannot be
broken at the amplifier's pins with a Tian probe. The integrator loop benches
break it at the CMFB pair's input by driving vcm with an AC source, one
voltage run at a point that is unilateral to within a few percent, and take
the error of the pair's tail impedance out with the 100 Hz value. The
differential loop uses the two-run Tian probe.

2.3 Solver settings of the whole modulator
------------------------------------------
The block benches run with reltol = 1e-4. The two whole-modulator benches use
reltol = 1e-3 and the KLU solver, which more than halve the run time, and
limit the time step to 0.25 ns so that the latch edge and the regeneration
are resolved. Neither bench runs ``.noise``, which KLU breaks in this ngspice.
The step limit was chosen from hand runs of the ``modulator_dc`` deck cut to
4 us at tt, with the codes of the last 30 cycles checked against x2:

.. list-table::
   :header-rows: 1

   * - Step limit
     - Wrong decisions in 30 cycles
     - CPU time for 4 us
   * - 5 ns
     - 7 (first comparator)
     - about 1.5 min
   * - 0.5 ns
     - 1
     - 3.6 min
   * - 0.25 ns
     - 0
     - 4.2 min

The ``loop_decisions`` row holds every run of ``modulator_dc`` to no wrong
decision, so a step that is too coarse fails in CI.

2.4 Quantizer load of the second integrator's noise deck
--------------------------------------------------------
Every bench that holds the quantizer simulates its extracted netlist, but
the ``.noise`` operating point of the deck that reads the second
amplifier's phase-2 noise (``benches/model_phase2_noise2.sp``) would not
converge with the extracted quantizer at ss_cold and ff_hot. That deck loads
x2 with the quantizer's phase-2 path alone, the tracking switches and Cx of
both threshold networks taken from ``spice/hued_quantizer.spice``, without
the drawn wiring. Its figure is a noise estimate for the model and gates no
row by itself.
