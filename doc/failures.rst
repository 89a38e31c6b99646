..
   ============================================================================
   failures.rst : design failures met on the first cut, cause and fix
   ============================================================================

======================
Hued design failures
======================

Each failure below was seen in a simulation of the first cut. The bench and
corner that showed it are named, with the cause and the fix that was made.

1. Comparator
=============

1.1 Offset over the limit in the first cut
------------------------------------------
With the latch-stage reset NMOS at W/L = 1/0.15 um and the cross-coupled pair
at 1/0.15 and 2/0.15 um, the offset sigma was 9.5 mV (upper) and 8.7 mV
(lower) over 30 samples (``quantizer_offset``, tt). The kit's threshold
mismatch is about 2.4 times larger for short, narrow devices, so the latch
stage dominated the input pair. The reset NMOS is now 4/0.3 um and the
cross-coupled pair 2/0.15 and 4/0.15 um, which gives 4.6 and 5.5 mV.

1.2 Long cross-coupled pair too slow
------------------------------------
A cross-coupled pair at L = 0.5 um with 4/0.5 um reset devices took 6.4 ns
to decide at ss_cold (``quantizer_decision``). The pair went back to minimum
length.

1.3 Transient stopped at ss_cold
--------------------------------
Runs with ``tran 10p`` stopped with "timestep too small" just as latch began
to fall. Thousands of equal 10 ps steps left the time about 2.5e-21 s short of
the pulse breakpoint, which forced a step below an attosecond. A maximum step
of 100 ps (``tran 20p 95n 0 100p``) cured it.

1.4 Floating node in the first SR latch
---------------------------------------
The series node of the first NOR latch floated to 1.81 V on a 1.62 V supply.
A ratioed set-reset latch, in which no node floats, replaced it.

1.5 Second stage lost the input difference
-------------------------------------------
Inside the whole modulator the first stage (tail 4/0.15 um) discharged both
preamplifier nodes to ground in about 0.5 ns, about as fast as the latch
stage's tail turned on. The latch stage then sat with both outputs near 0.8 V
and no input difference left. The first-stage tail is now 1/0.5 um, so the
preamplifier nodes fall over about 1.5 ns, and the internal latch_b inverter
is skewed so that the latch stage is powered before the preamplifier starts.

1.6 SR latch flipped by a mid-level common mode
-----------------------------------------------
With both latch-stage outputs near 0.8 V, both set and reset pull-downs of the
ratioed SR latch conducted, and the one on the high side won against its weak
PMOS. The latch therefore tended to flip to the opposite of its last state, a
decision that depended on history. Two inverters now drive a cross-coupled
NAND latch, which holds its state up to a common level of 1.0 V at tt and
ss_cold (``quantizer_decision`` now also counts wrong decisions after the same
and the opposite previous decision).

1.7 Decisions corrupted by the time step of the whole-modulator bench
---------------------------------------------------------------------
``modulator_dc`` first ran with ``.tran 1n`` and a 5 ns maximum step at
reltol = 1e-3. The simulator strode over the 0.1 ns latch edge and the
regeneration in two or three steps and rang from point to point, which picked
the decision. In 256 cycles at tt, 55 decisions did not match x2, by up to
90 mV. A 4 us run of the same circuit with a 0.25 ns maximum step made none.
The deck now limits the step as recorded in ``doc/runtime.rst``.

2. Amplifier
============

2.1 CMFB pair starved at ss_cold
--------------------------------
A PMOS common-mode sense pair with its gates at 0.9 V left its tail current
source about 0.1 V at 1.62 V (``integrator1_loop``, ss_cold). The pair is now
an lvt NMOS pair with PMOS loads.

2.2 Nulling resistor too large
------------------------------
A res_high_po of W = 0.35 um and L = 1 um is about 2 kohm, because the 720 ohm
head resistance dominates at that length. The zero fell to about 50 MHz and
moved the phase-1 crossover to 340 MHz (``integrator1_loop``, tt). The
resistor is now W = 1.41 um, L = 1.6 um, about 650 ohm.

2.3 Common-mode phase margin of 40 degrees
------------------------------------------
A 100 kohm sense resistor driving a wide pair gate made a pole near 16 MHz,
and the gate node of the long sinks was slow (``integrator1_loop``, tt). The
sense resistors are now 50 kohm, the pair is 10 um wide, and a 2:1 mirror runs
the sink diode at twice the controlled-sink current.

2.4 Output common mode 100 mV low at ff_hot
-------------------------------------------
The diode-loaded CMFB amplifier has little gain, so channel-length modulation
of the L = 1 um PMOS mirrors showed as a common-mode offset. The mirrors are
now L = 2 um and the fixed sink is re-centred. The output common mode is 0.875
to 0.918 V over the three corners (``integrator1_loop``).

2.5 Noise bandwidth read as 470 MHz
-----------------------------------
In ``.noise`` a series source at the input leaves a capacitive floor 13 dB
down up to 10 GHz, which inflated the integrated bandwidth. The closed-loop
noise bandwidth is now the integral of abs(T/(1+T))^2 from the Tian loop gain
(``ota_noise``).

2.6 First amplifier noise over its lines
----------------------------------------
With ``hued_ota`` in the first integrator the flicker estimate was 1.98e-10
V^2 at tt and the folded thermal estimate 1.90e-10 V^2 at ff_hot, against
lines of 0.7e-10 V^2 (``ota_noise``). The NMOS sinks gave about two thirds of
the flicker and half of the white noise, since they carry more current than
the input pair at a similar gm. The first integrator now has its own
amplifier, ``hued_ota1``, with a 480 uA tail, L = 6 um sinks at a higher
Vdsat and a 2.9 pF Cc, which gives 0.35e-10 and 0.60e-10 V^2 at ff_hot
(``doc/noise.rst``).

2.7 Long controlled sinks slowed the common-mode loop
-----------------------------------------------------
A trial sizing of ``hued_ota1`` made the common-mode controlled sinks and
their diode L = 8 um like the fixed sinks. Their shared gate node then held
about 3 pF and the common-mode phase margin fell to 27 to 30 degrees
(``integrator1_loop`` with the trial sizes, three corners). These devices
are now L = 2 um, where their flicker is still small, and the margin is 64
to 72 degrees.

2.8 Common-mode loop out of range after re-sizing
-------------------------------------------------
With the controlled sinks at about 6% of the sink current, the current that
they had to make up moved by some 25 uA over the corners. The common-mode
pair then ran near one end of its range, the output common mode spread from
0.895 to 0.971 V, and one fixed-sink width left the loop without control at
ff_hot (outputs near 0 V, ``integrator1_loop`` and ``ota_characterize`` with
trial sizes). The pair's tail is now 40 uA, the controlled sinks are as wide
as their diode, so they carry twice the reference-side current, and the
fixed sinks are re-centred. The output common mode is now 0.906 to 0.938 V.

2.9 Phase-1 margin under 55 degrees at ff_hot
---------------------------------------------
A trial with a 51 um output driver and a nulling resistor near 1/gm gave
54.1 degrees in phase 1 at ff_hot (``integrator1_loop``). The driver is now
80 um wide, which moves the output pole out, and the margin is 62.3 degrees.

2.10 Noise bandwidth widened by the nulling resistor
----------------------------------------------------
Keeping the 650 ohm nulling resistor of ``hued_ota`` put its left-half-plane
zero near the crossover of ``hued_ota1``. The closed-loop noise bandwidth rose
to 357 MHz at ss_cold and the folded thermal estimate to 0.69e-10 V^2
(``ota_noise`` with trial sizes). The resistor is now 380 ohm, a little above
1/gm of the driver.

2.11 Common-mode step bench stopped at its end time
---------------------------------------------------
``integrator_cm_step`` first ran with ``tran 10p 150n 0 20p`` and aborted with
"timestep too small" at 150 ns under the sign-off options. The run now ends
at 155 ns with a 50 ps maximum step, and its measures end at 150 ns.

3. Switches, clocks and bias
============================

3.1 Slow clock edges at ss_cold
-------------------------------
With an 8/16 um final stage the clock generator's rising edges took 668 ps at
ss_cold, because the PMOS is weak at -40 C and 1.62 V (``clockgen_timing``).
The final stage is now 11/40 um with 3.5/8 um pre-drivers.

3.2 Phase 1 short at ss_cold
----------------------------
p1 was 21.8 ns wide at ss_cold and the p2-to-p1 gap was 0.5 ns longer than
the p1-to-p2 gap, because the latch delay resistor loaded the phase-1 delay
chain output. The RC is now fed from the first stage of the p1d driver.

3.3 p1d lag under 0.3 ns at ff_hot
----------------------------------
With L = 0.35 um delay inverters, p1d fell only 0.25 ns after p1 at ff_hot.
The delay inverters are now L = 0.45 um (0.36 ns at ff_hot).

3.4 vcmi low and supply dependent
---------------------------------
vcmi was 0.33 V at tt and moved from 0.43 to 0.54 V over supply at ss_cold.
The pfet_01v8 mirror needed a source-gate voltage near 1.4 V at ss_cold, which
pushed the NMOS mirror device out of saturation (``bias_check``). The mirror is
now pfet_01v8_lvt, W = 20 um, L = 4 um.

3.5 vcmi slow from power-up
---------------------------
With 5.5 pF of decoupling vcmi was still 16 mV from its final value 2 us
after the ramp at ss_cold. The decoupling is now two 30 x 30 um MIM devices
(3.6 pF), which brings it within 1.7 mV (``bias_check``).

3.6 Unit switch too weak
------------------------
The first unit transmission gate (W = 2 um NMOS, 4 um PMOS) gave 7.6 kohm at
its worst at ss_cold, so four units would be 1.9 kohm against the 2 kohm
target for the input switch. The NMOS is now W = 3 um (6.6 kohm a unit, 1.66
kohm for four, ``switch_ron`` at ss_cold).

3.7 dac_logic bench stopped on a small time step
------------------------------------------------
The sequence check aborted with "timestep too small" under ``uic`` with the
default maximum step. The deck now sets a 100 ps maximum step.

4. Quantizer layout
===================

4.1 Device generator broken by a procedure's name
-------------------------------------------------
The first script defined a Tcl procedure ``snap`` for rounding to the 5 nm
grid. Magic has a command of that name, which its device generator calls, so
every ``magic::gencell`` printed "wrong # args" and went on. The procedure is now
``on_grid``.

4.2 N-well spacing between neighbouring PMOS
--------------------------------------------
With 1.5 um between generator cells, the n-wells of two neighbouring PMOS
were 0.97 um apart, since each well reaches 0.265 um past its cell. Magic's
full rules and the KLayout deck both reported nwell.2a (1.27 um). Neighbouring
PMOS now share one n-well, painted across the gap.

4.3 Metal spacing and enclosure in the first channels
-----------------------------------------------------
Three rules failed on the first wiring: a gate stub ran 0.2 um past its via
towards the drain stub of a 0.42 um device (met2.2, 0.10 um), the via2 pads
on the ends of 0.34 um tracks lacked 0.085 um of metal3 on two adjacent
edges (via2.5), and 0.40 um pads on 0.34 um tracks left notches narrower than
0.3 um between them (met3.2). Stubs now end 0.16 um past a pin's via, and
tracks are 0.40 um wide, flush with their pads.

4.4 Trip points moved on the first extraction
---------------------------------------------
The first extracted quantizer put the trip points at +220.5 and -310.1 mV at
tt (``quantizer_decision``), against +/-250.3 mV on the schematic. The latch
track ran beside the top-plate tracks in the comparators' gate channel, which
coupled 4.2 fF from latch to top_ln and 2.0 fF to top_un, and both thresholds
were kicked as latch rose. The top-plate tracks now lie farthest from the
row, past empty tracks, and their columns are mirrored about each input pair
with 1.4 um kept clear.

4.5 Comparator offset from unequal fp and fn wiring
---------------------------------------------------
The second extraction moved both trip points outwards, to +308.2 and
-291.8 mV at tt, the mark of a systematic comparator offset. Its fp node
carried 23.2 fF of wiring against 16.0 fF on fn, since the single ABBA device
put both fp diffusions next to the dummies, and the latch_b column ran 0.8 um
from outp's. The decision took 2.47, 3.56 and 2.20 ns at tt, ss_cold and
ff_hot. The comparator is now two mirrored halves about its input pair, the
pair is two mirrored two-finger devices with a dummy on either side of each,
the differential columns and tracks are placed in mirrored pairs, latch_b's
column is on the axis, and both comparators share their tracks by role. The
trip points are +245.2 and -247.8 mV at tt, and the decision takes 2.03 ns.

5. Decimator
============

5.1 Unknown code read as zero
-----------------------------
The first decode of the code was a case statement on {up, dn}, whose default
branch gave zero. In the reset test (``decimator``, tt) an X code held for
384 cycles before the mid-stream reset left every output known, so the test
could not show that the reset cleared the integrators. The decode is now
the arithmetic difference up - dn, which carries an unknown code into the
integrators. ``valid`` was set inside a case statement on the phase in the
same way, so an unreset phase counter would have left it known at 0. It is
now loaded from a comparison of the phase, and a copy of the RTL without the
phase counter's reset gave 1,280 unknown bits.

5.2 Slow corner taken hot
-------------------------
The flow repaired and timed ``ss_100C_1v60``, but at 1.60 V the cold view is
slower in this kit, 8.148 ns against 7.316 ns on the longest register path
(``decimator_flow``). The flow now repairs at ``ss_n40C_1v60``, and both ss
views are timed with the kit's max RC rules.

5.3 Hold buffers from the setup uncertainty
-------------------------------------------
The clock's 0.25 ns uncertainty applied to hold as well, and with the flow's
0.2 ns hold margin the repair after the clock tree inserted 223 hold buffers,
one of which added 1.2 ns to the longest path. Hold now has its own 0.05 ns
uncertainty, and no hold buffer is inserted.

5.4 Testbench blind between words
---------------------------------
Only words with ``valid`` high were compared, so a copy that flips bit 0 of
``data`` one edge after each word gave 0 mismatches (``decimator``). ``data``
is now checked at every edge, and any change between words is counted.

6. Model bench
==============

6.1 Parameter decks slow under signoff's simulator settings
-----------------------------------------------------------
The first ``model_integrator1`` deck also held the swing circuit, the
amplifier at a closed-loop gain of ten. Run by hand it took 23 s, but under
signoff, whose ngspice init file sets HSPICE compatibility, each operating
point of the ``.noise`` runs needed gmin and source stepping and the deck ran
for over four minutes at tt. The swing circuit alone caused it. It is now a
deck of its own, ``model_swing.sp``, and the noise runs have a deck of their
own too, ``model_noise.sp``, because ``.noise`` in a deck that holds two
extracted quantizers spent minutes on their devices. The whole ``model``
bench now takes about 1.5 minutes a corner.

6.2 Output swing read at saturation
-----------------------------------
The first swing figure came from the open-loop transfer of the amplifier
alone, whose steps of 2 mV at the input could not resolve the linear range
of a 91 dB gain, so it gave only the saturated level, and converged slowly.
The swing is now read at a closed-loop gain of ten, as the largest output
that stays within 1% (and 2 mV) of ten times the input, 1.78 V at tt.

6.3 Slew read from a step that did not end
------------------------------------------
The slew rate was read as 0.6 of the step over its 20 to 80% time, with the
final level taken at 29 ns. With ten times the compensation capacitance the
output had moved 0.30 V of its 0.75 V by then, so the figure (16.7 V/us)
was taken on a part of the step. The step now runs to 100 ns, its end is read at 95 ns, and
the deck stops with an error when the step does not end within 10% of
0.75 V.

6.4 Phase-2 noise read on unsettled operating points
----------------------------------------------------
With the summing nodes held only by 1 Gohm to vcmi, as in the loop decks,
each ``.noise`` run of the phase-2 decks found its own operating point by
pseudo-transient stepping. The first amplifier's noise across Cs1 read
3.45e-10 V\ :sup:`2` in one run and 5.25e-9 V\ :sup:`2` in another (tt). A
combined deck with 100 Mohm and 10 Gohm paths failed every stepping method
and ran for over ten minutes. The decks now give each summing node 10 Mohm to
vcmi and 1 Gohm from its output, both noiseless, with a nodeset and rshunt =
1e12, and the bench rejects a run that fell back to pseudo-transient
stepping.

6.5 Extracted quantizer stopped the noise operating point
---------------------------------------------------------
With the extracted quantizer loading integrator2, the ``.noise`` operating
point fell back to pseudo-transient stepping at ss_cold and ff_hot, and at tt
once rshunt was added, while ``op`` converged. Integrator2's phase-2 deck now
loads x2 with the quantizer's phase-2 path alone, the tracking switches and
Cx of both threshold networks, taken from the schematic
(``doc/departures.rst``).

7. Start-up
===========

7.1 Integrators held at a rail after the supply ramp
----------------------------------------------------
After a 50 ns ramp the first integrator's outputs sat at the supply at
ss_cold until the end of the 40-cycle ``startup`` run, and its common mode
took 22 cycles at tt and ff_hot. The summing nodes had risen above the
input pair's range, the CMFB could not move the fixed sinks, and the
resistor-made vcmi followed the summing nodes. The bias itself took 0.7 to
0.85 us. vcmi now comes from a follower and each amplifier has a start-up
kick (``doc/startup.rst``), and the worst case is 18 cycles.

7.2 Start-up kick that never released
-------------------------------------
The first kick was driven straight from a detector transistor on vbn against
a PMOS load. The load was too strong for the detector, the kick node stayed
between 0.2 and 0.7 V after start-up, and the kick devices held the bias
away from its level, so no corner settled within 40 cycles. The detector now
drives two inverters, and its node ends below 0.11 V at every corner.

8. Drawn clock generator and DAC decoder
========================================

8.1 Clock phases short on the extracted clock generator
-------------------------------------------------------
The first drawn clock generator met its row (gap 1.36 ns at ff_hot against
0.3 ns) but p1 was 20.1 ns wide at ss_cold against the plan's 22 ns, and its
gap was 1.8 times the schematic's. The delay chains and set gates had 5 to
10 fF of wiring on nodes with a few femtofarads of gate load, and the chain
sits twice in the path that opens a phase. Shorter chain devices could not
hold both budgets: ``clockgen_timing`` on copies of the extracted netlist
with the chain's L changed gave 21.2 ns with a 0.45 ns lag at ff_hot for
L = 0.3 um, and 22.3 ns with 0.22 ns for L = 0.15 um. Each delay inverter is now fast on the
opening edge and slow on the closing one (``doc/layout.rst``, section 3.2),
which gives 22.26 ns at ss_cold with a 0.48 ns lag at ff_hot.

8.2 Multi-finger clock drivers overlapped their neighbours
----------------------------------------------------------
The first placement of the 40 um drivers as eight fingers overlapped the
next device. Below L = 0.26 um the generator spaces fingers 0.48 um apart,
not L + 0.29 um, and contacts every second gate over the channel. The
device procedure now draws such devices at that pitch and straps the upper
gate pads round the device's left edge to the lower ones.

8.3 Metal1 spacing at the gate straps
-------------------------------------
The first full check of the clock generator found 32 met1.2 violations in
the KLayout deck and 384 in Magic's rules. The vertical gate strap sat
0.13 um from the first strip's via1 pad, measured from the strip rather
than the wider pad. The strap now runs along the guard ring's inner edge.

8.4 DAC channels out of step
----------------------------
In the first drawn DAC decoder, dac_p and dac_n switched about 9 ps after
dac_za and dac_zb through the NAND3 stage, in a delay deck run on the
extracted netlist outside the project's benches, because p2d ran beside the
flip-flop outputs in the lower channel and beside the NAND inputs in the
upper one. p2d and ck_b now run behind empty tracks, the NAND inputs have
empty tracks beside them, and the p2d, vdd and vss columns stand in the gaps
between channels, which brought the four channels within 0.3 ps in the same
deck.

9. Input common mode
====================

9.1 First integrator dead at a low input common mode
----------------------------------------------------
With the inputs' common mode at 0.65 V (one input driven alone over
+/-0.5 FS, the other at vcm) the first integrator's output common mode stayed
0.72 V from vcm for all 40 cycles of the ``startup`` run at ss_cold, while
the bitstream mean stayed right through the feed-forward branch. The top
plates are reset to vcmi while the input is sampled and the DAC returns the
bottom plates to 0.9 V, so the summing nodes settle near vcmi + (vcm - input
common mode). A rerun with the summing nodes saved showed them at 0.70 to
0.78 V with vcmi at 0.51 V, and a DC sweep of ``hued_ota1`` put the top of
its input range near 0.62 V at ss_cold, 1.62 V, where the tail leaves
saturation. x1 sat at the supply. vcmi now sits at 0.29 V at tt
(``doc/departures.rst`` section 1.8), which holds the summing nodes inside
the range for an input common mode of vcm +/- 0.25 V at every corner
(``doc/startup.rst`` section 6).

10. First amplifier sized for power
===================================

10.1 One Cc left at the old size
--------------------------------
In the first cut of the lower-power ``hued_ota1``, C1 was 1.6 pF and C2 was
left at 2.9 pF. ``ota_characterize`` gave 46.9 V/us on the side with the
larger Cc at ff_hot, against the 60 V/us line. Both are now 28 x 28 um.

10.2 Phase-1 margin at ff_hot with the smaller Cc
-------------------------------------------------
With Cc at 1.6 pF and the nulling resistors at about 550 ohm, the
``integrator1_loop`` margin was 54.9 deg at ff_hot. The resistors are now
2.4/3.6 um (about 640 ohm), which puts the zero near the output pole and
gives 62.3 deg.

10.3 Output common mode out of range under mismatch
---------------------------------------------------
With the controlled sinks M12 and M13 at 5.35/2 um (about 20 uA), one of the
30 mismatch samples of ``ota1_offset`` at tt left the output common mode
51 mV below vcm, where the bench finds no operating point. Controlled sinks
at 10.7/2 um give every sample an operating point and a 1.32 mV sigma, but
a common-mode phase margin of 52.6 deg at ff_hot. The pair was also off
balance without mismatch, with the output common mode 12.5 mV under vcm at
tt. The controlled sinks are now 4/1 um, 3/4 of a 5.35/1 um diode, and the
fixed sinks 75.6/6 um, which centres the pair and raises the loop gain by
half. The shorter devices keep the vcmfb pole above the common-mode
crossover, so the margin is 68.8 deg at ff_hot and every sample lies within
22 mV of vcm (``doc/sizing.rst`` section 5).

10.5 Nulling resistor of a width the kit can't draw
---------------------------------------------------
The nulling resistors R3 and R4 were 2.4/3.6 um. The kit draws res_high_po
only at 0.35, 0.69, 1.41, 2.85 and 5.73 um, and Magic extracted no device
from a 2.4 um body, so the first layout of ``hued_ota1`` failed LVS. They are
now 2.85/4.5 um, which the kit's model gives the same 643 ohm at 27 C and
672 ohm at 105 C. The schematic's note and this record had given about
850 ohm for 2.4/3.6 um. An operating point of the kit's model gives 644 ohm,
and the notes now say so.

10.6 Margins lost to the drawn first integrator
-----------------------------------------------
The first extraction of ``hued_ota1`` and its network gave 55.4 deg of
phase-1 margin and 50.8 deg of common-mode margin at ff_hot, against 62.3
and 60.5 deg on the schematic. The wiring of both leaves adds load on the
amplifier's output, folding and bias nodes, and the sense node's wiring
divides down the bypass capacitors' lead in the common-mode loop. The
nulling resistors are now 2.85/7.5 um (about 980 ohm) and the bypass
capacitors 20.85/4.85 um (about 210 fF), which give 64.3 and 60.4 deg on
the extracted leaves (``doc/layout.rst`` section 5.5). A square 10 um
bypass capacitor was tried first and overlapped the Miller capacitor in the
passive band, so the wider, low one is drawn.

10.7 Mismatch of merged fingers
-------------------------------
The first clean-clone run with the first integrator drawn (d2cd6e3) failed
its goals check, because sample 16 of the 30 ``ota1_offset`` samples found
no operating point. ``hued/parallel.py`` had merged each device's fingers
with m alone. The kit's models scale a device's mismatch sample by
1/sqrt(w l mult), so each merged device drew the mismatch of one finger,
some 4.7 times too large for the 22-finger halves of the input pair. The
merged devices now carry mult with m, and so do the MIM groups of the
network's schematic. All 30 samples then hold their operating point, with
a sigma of 0.939 mV (``signoff sim signoff/hued.toml ota1_offset --corner
tt -j 3 --out build/work/m_offset``).

10.8 Slew at the hot crossing corners
-------------------------------------
``make crossings`` on 7ac3dc4 gave a slower-side slew rate of 59.36 V/us
for the drawn ``hued_ota1`` at ff_hot_low (1.62 V, 105 C, low R and C),
50.66 V/us at ff_hot_highrc_low (1.62 V, high R and C) and 52.63 V/us at
ff_hot_highrc_high (1.98 V, high R and C), under the 60 V/us line of
``signoff/crossings/crossings.toml``.
The slew current is a top source, half of the tail that was halved to
240 uA for power, into Cc of 1.6 pF. The three corners of the sign-off give
more than 70 V/us, and the high-C corners add to Cc. The model's SNDR at
those corners carries the measured slew rate and meets its goal, but no
model run was made at the crossing corners. It
is not mended yet: a larger top source or a smaller Cc must be traded
against power, noise and the phase margins with the model and rerun in
CI. The row stands in ``signoff/pending``.

11. First integrator's charge per cycle
=======================================

11.1 Harmonics of a -6 dBFS sine
--------------------------------
``make sine`` on the circuit of ff8cc39 gave in-band harmonics of HD2
-73.7 and HD3 -67.5 dBc at tt (-80.2 and -71.0 at ss_cold, -75.7 and -77.5
at ff_hot), so HD2 and HD3 alone left 66.6 dB against the 78 dB of the
specification, while the model gave 84.4 to 85.9 dB. The DC transfer bent
the same way: ``modulator_dc`` at tt read +358 ppm of full scale at
+0.25 FS.

A step bench of the first integrator with its own clock generator, bias,
DAC decoder and second integrator, forced codes at DC levels and x1 read at
the falling clock edges reproduced the DC readings within 35 ppm. It was
run outside the project's configurations, with each cause tried alone on
the extracted netlists, and it became ``benches/model_transfer1.sp``. It
showed three causes:

- The ``dac_n`` gate track ran next to the switch row of
  ``hued_integrator1_network`` and coupled 0.83 fF into ``top_p``, so each
  -1 code put about 1.4 fC more on the positive summing node, 0.45 mV of x1.
  It is an even-order error, and it set most of HD2.
- The vrefp switches reached the bottom plates through a 4 um PMOS, whose
  NMOS has 0.4 V of gate drive, while the vrefn switches had a strong NMOS.
  A code step pulled the summing nodes' common mode down by up to 0.25 V
  (one summing node went to 0.05 V), and the amplifier's settling error at
  the end of phase 2, about 0.2% of the step, depended on the code and the
  level. With an ideal amplifier the same network was nearly linear.
- At ss_cold the sampled input kept about 1e-3 of the previous DAC level
  through two input switch units a half, with a time constant that moves
  with the level, and the class-A output stage slewed its rising output on
  160 uA, so the step's error grew to 1% of the step.

The gate channel now keeps the track next to the row free, with the clocks
before the DAC controls, each vrefp switch has 12 um of PMOS, the input
switches are four units a half, and the output sources carry 320 uA
(cf171c8). The design review's row 30 records the case.

``make sine`` on the mended circuit (b49c39b) gave HD2 and HD3 of -85.3
and -92.5 dBc at tt, -87.4 and -86.6 at ss_cold and -80.8 and -80.0 at
ff_hot from the codes, which leave 84.5, 84.0 and 77.4 dB. Read from the
integrators' states, which hold no quantization noise, the first
integrator's own HD3 is -92.8, -82.0 and -110.5 dBc, and both integrators
leave 92.7, 81.5 and 107.6 dB (``doc/sine.rst``). The codes' harmonics at
ff_hot therefore come from neither integrator. 60 codes of that record
disagree with x2 by up to 0.034 FS from a threshold, against 5 at tt, and
the model at ff_hot reads about -91 dBc in the same bins. The quantizer's
part was not isolated, and the find stands in ``signoff/pending``. At
ss_cold the first integrator's HD3 of -82.0 dBc is 8 dB above what the
model's measured transfer gives, which stands there too.

11.2 Model benches on the schematic network
-------------------------------------------
The ``model`` and ``model_dc`` command benches listed ``hued_ota1`` but not
``hued_integrator1_network`` among their cells, so signoff gave them the
network's schematic, and the model's first-integrator parameters and
``model_dc``'s transistor run held no drawn network. Both lists now hold
it, and ``hued.spice`` keeps the joining level ``hued_integrator1`` of an
include whose network the netlist holds.

12. First amplifier's margins on its schematic
==============================================

12.1 Phase-1 margin on the schematic at ss_cold
-----------------------------------------------
The specification holds each amplifier's margins on the schematic, but once
the first integrator was drawn its margin rows ran only on the extracted
amplifier and network. After its output sources were doubled to 320 uA
(section 11.1), the loop bench on ``hued_ota1``'s schematic and the
network's subcircuit gave 38.1 deg in phase 1 at ss_cold, with the loop
crossing near 600 MHz, while the extracted netlists gave 65.0 deg at
316 MHz.

Above the Miller zero the loop gain levels off near beta gm1 (Rz - 1/gm2)
until the output pole. The nulling resistors had been lengthened to
2.85/7.5 um (about 1 kohm) for the extracted margins at ff_hot (section
10.6). With 1/gm2 halved by the larger output current, that level rose to
2 to 3 dB above unity from 150 to 400 MHz in phase 1 at ss_cold, where gm1
and the high-R resistance are largest, and the loop crossed where the phase
had fallen. The extraction's wiring lowered the output pole and hid it.

The nulling resistors are now 2.85/4 um (about 600 ohm at tt), chosen from
a sweep of their length that read both the margin at the crossing and the
gain margin beyond it (``doc/sizing.rst`` section 8). The configuration
``signoff/integrator1_schematic.toml`` holds each phase's differential and
common-mode margin on the schematic at the three corners; on the circuit
before the mend it missed the phase-1 row at ss_cold with 38.1 deg. The
-6 dBFS sine on the mended circuit (``make sine`` on 5fe4c2a) leaves 92.2,
82.6 and 108.7 dB from the integrators' states at tt, ss_cold and ff_hot.
The design review's row 31 records the case.

13. Run time
============

13.1 CI past its two hours
--------------------------
A clean-clone ``.ci/run`` of 54de75f did not end within the two hours that
CI allows. The ``model`` bench and each of ``model_dc``'s seven levels made
the block runs of their corner themselves, the forced-code transfer run
among them, so a whole signoff run made ten sets where three differ, and
each ``model_dc`` level made its set before its own whole-modulator run.
The +0.85 FS levels belong to the project's own rows, so they start after
the locked rows' runs, and on this machine they were still running 82
minutes into a clean-clone run of 5bb8dc5.

The block runs of a corner are now made once in a signoff run and shared
by the ``model`` bench and every ``model_dc`` level at that corner, and the
quantizer, clock generator and DAC decoder are simulated with their
parallel fingers merged (aa441f4, ``doc/runtime.rst`` section 9). Merged
extraction stops at a layout that fails LVS, so the quantizer's planted
layout fault now builds with ``make gds``, which draws the layouts alone.

13.2 Decision-time runs past signoff's time-out
-----------------------------------------------
In the clean-clone run of aa441f4 the quantizer configuration's three
``quantizer_decision`` runs passed signoff's default time-out of 30
minutes. They share the machine with the modulator configuration's runs,
and in that run also with a ``signoff sim`` of eight more. Each bisects
both trip points over 24 short transients on the extracted quantizer,
clock generator and DAC decoder before its timed decisions, and took 22
minutes in the run of 5bb8dc5. They are now allowed 60 minutes (b2e9b77).
