..
   ============================================================================
   decimator.rst : sinc3 decimator, bench, reset test and flow
   ============================================================================

==========================
Hued sinc3 decimator
==========================

1. Design
=========

``hued_sinc3`` (``rtl/hued_sinc3.sv``) is a Hogenauer sinc3 decimator by 128
that turns the modulator's 20 MHz codes into 23-bit two's complement words
at 156.25 kHz. Three integrators run at the input rate and three combs at the
output rate. Every register is 23 bits wide and wraps modulo 2^23. The output
never exceeds 2^21 in magnitude, so every wrap in the integrators cancels in
the combs and the words are exact. The input is ``code = {up, dn}`` with the
value up - dn, so 11 is read as zero like 00 (design review case 10).

The registers are listed in the table below. Each is cleared by reset.

.. list-table::
   :header-rows: 1
   :widths: 28 12 60

   * - Register
     - Bits
     - Function
   * - ``sample``
     - 2
     - up - dn of the code taken on the falling edge
   * - ``integrator1`` to ``integrator3``
     - 23 each
     - cascaded sums at 20 MHz
   * - ``phase``
     - 7
     - decimation phase, 0 to 127
   * - ``delay1`` to ``delay3``
     - 23 each
     - comb delays, one output period
   * - ``comb1``, ``comb2``
     - 23 each
     - first and second comb outputs
   * - ``data``, ``valid``
     - 23, 1
     - output word and its strobe

The three combs act on three successive clock edges after each decimation
edge (phase 0, 1 and 2), so every path in the block is one clock period long
and no multicycle exception is needed. The design holds 217 flip-flops.

2. Ports
========

The ports are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - ``clk``
     - in
     - 20 MHz modulator clock, high in phase 1
   * - ``rst_n``
     - in
     - reset, active low
   * - ``code[1:0]``
     - in
     - {up, dn} from the quantizer, value up - dn, 11 read as zero
   * - ``data[22:0]``
     - out
     - output word, two's complement
   * - ``valid``
     - out
     - high for one clock period when ``data`` takes a new word

3. Timing
=========

The modulator's quantizer decides early in phase 1 (clk high), and its SR
latches hold up and dn from that decision until the next one. Every register
of the decimator runs on the falling edge of clk, so each code is taken about
20 ns after its decision and well before the next one.

Falling edges are counted from n = 0, the first falling edge after reset is
released, and x[n] is the value of the code that edge takes. Word j is
loaded into ``data`` at falling edge 128 j + 2, and ``valid`` is high from
that edge to the next one. ``data`` then holds for 128 cycles. Word j is

    y[128 j - 4] = sum over i from 0 to 381 of h[i] x[128 j - 4 - i]

where h is the 382-tap sinc3 kernel (three 128-sample boxcars convolved) and
codes before reset count as zero. The newest code in a word is therefore taken
six clock periods (300 ns) before ``valid`` rises, on top of the filter's own
group delay of 190.5 input samples. Word 0 is zero, and word 4 is the first
whose window holds only codes taken after reset.

``rst_n`` clears every register asynchronously, so ``data`` is 0 and
``valid`` is 0 as soon as it is asserted. It must be released like a code,
after a rising edge and at least 15 ns ahead of the falling edge, and the
flow times it so (section 7).

4. Scaling
==========

The DC gain is 128^3 = 2^21, so a word reads

    data = 2^21 x (mean of up - dn, weighted by the kernel)

A constant +1 input gives +2,097,152 and a constant -1 gives -2,097,152 once
the filter has settled, and one unit of ``data`` is 2^-21 of full scale
(full scale is the bench reference, +/-1 V differential). Bits 22 and 21 of a
word are therefore both sign bits except at exactly +2^21.

5. Testbench
============

``tests/rtl/hued_sinc3_tb.sv`` drives the decimator in Icarus with the
streams listed below, changing the code 5 ns after each rising edge as the
modulator does. Before each stream the reset is asserted between clock edges
while the previous stream's state is still in the registers. The reference
model in the testbench is written apart from the RTL. It builds the sinc3
kernel by convolving three 128-sample boxcars, checks that it sums to 2^21,
and computes each word as a direct dot product of the kernel with the codes
(section 3), with nothing carried from one word to the next. Every output
word is compared, from word 0 on, together with the edge at which
``valid`` rises. A word that is missing, late, extra or unknown counts as a
mismatch. After every other falling edge ``valid`` must be 0 and ``data``
must still hold the last word (0 before word 0), and the testbench also
counts every change of ``data`` between two samples, so that a word that
changes and changes back is seen too. Each edge at which ``data`` does not
hold counts as one mismatch. The testbench stops with an error if a stream
file is missing or unreadable.

The streams are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 10 58

   * - Stream
     - Codes
     - Words
     - Content
   * - plus_one, minus_one, zero
     - 1024 each
     - 9 each
     - constant 10, 01 and 00; the integrators wrap many times
   * - code_11
     - 1024
     - 9
     - constant 11, which must read as zero
   * - alternating
     - 1024
     - 9
     - 10 and 01 in turn
   * - alternating_11
     - 1024
     - 9
     - 11 and 01 in turn (mean -0.5)
   * - random_1, random_2
     - 4096 each
     - 33 each
     - all four codes at random, seeds 1 and 2 of ``$random``
   * - steps
     - 2500
     - 20
     - 300 of 00, 600 of 10, 700 of 01, 400 of 11, 500 of 10
   * - model_sine
     - 8192
     - 65
     - ideal loop of README section 1 (all coefficients 1/2, thresholds
       +/-0.25) for a -6 dBFS sine at 7.324 kHz,
       ``tests/cases/sine_m6dbfs.txt`` written by
       ``tests/cases/sine_bitstream.py``
   * - recorded
     - 256, repeated 8 times
     - 17
     - raw up and dn from ``modulator_dc`` at tt (+0.25 FS, extracted
       quantizer, other blocks schematic), ``tests/cases/modulator_dc_tt_codes.txt``

The recorded stream was taken from the run
``signoff sim signoff/hued.toml modulator_dc --corner tt --out build/signoff/rec_moddc``
by ``tests/cases/record_modulator_codes.py``, which reads up and dn at vdd/2
on each falling clock edge of the 256 cycles after the first 64 clock
periods, the cycles that ``modulator_dc`` measures. It holds 66 codes of 10,
187 of 00, 3 of 01 and none of 11, with a mean of 0.24609. Its 256 codes are
shorter than the filter, so they are repeated end to end to 2048 codes, and
every word that the repeated stream produces is compared, the start-up words
included. The last word is 515,864 (0.2460 FS).

All 222 words of the eleven streams match the reference, and ``data`` holds
between words at every edge (``SIGNOFF_DIR=build/work_decimator/rtl sh
tests/rtl/run.sh``, working tree on commit ed64b1c, ``mismatches = 0``).

6. Reset test
=============

``tests/rtl/hued_sinc3_reset_tb.sv`` counts the bits of ``data`` and
``valid`` that are X or Z. It checks them just after reset is asserted, at
three rising edges while reset is held, and after each of the 640 falling
edges that follow the release, which is long enough for every register to
reach ``data`` through the combs. Codes are random after the release.

Two resets are checked. At power-up every register starts unknown in Icarus,
and the code is X while reset is held, as the quantizer's latches are before
their first decision. Mid-stream, the code is held at X for 384 cycles
first, which makes every integrator and comb unknown, and the test stops with
an error if the outputs are not unknown by then. Reset is then asserted
between clock edges. Only a reset of every register brings the outputs back
to known values, and a register that reset misses shows up as unknown bits.
The test gives ``reset_unknowns = 0`` in the run named in section 5.

The decode of the code is arithmetic (up - dn) so that an unknown code
reaches the integrators in simulation, and ``valid`` is compared from the
phase directly so that an unknown phase reaches the outputs. A case
statement would have read either as a known value (section 5 of the design
failures).

7. Flow
=======

``flow/run.py`` runs the platform's stock OpenROAD flow
(``$FLOW_HOME/Makefile``, sky130hd) with ``flow/config.mk`` and
``flow/constraint.sdc``, with every output under ``build/flow`` (or the
folder given by ``--work``). It then extracts the routed design twice and
times it with OpenSTA at each view alone. The settings are listed in the
table below.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Setting
     - Value
   * - Clock
     - 50 ns on ``clk``, registers on the falling edge
   * - Clock uncertainty
     - 0.25 ns for setup, 0.05 ns for hold
   * - ``code``, ``rst_n``
     - input delay 10 ns (max) and 0.5 ns (min) after the rising edge,
       driven by ``buf_2``, which leaves 15 ns to the falling edge. At the
       slow corner the codes change later than 10 ns after the rising edge,
       so the setup slack reported for ``code`` is larger than the real one
       there.
   * - ``data``, ``valid``
     - output delay 10 ns (max) and 0 ns (min) against the falling edge,
       0.02 pF load
   * - Synthesis
     - Yosys with read_slang, ``SYNTH_ARGS = -noabc``
   * - ``CORNERS``
     - slow (``ss_n40C_1v60``) and fast (``ff_n40C_1v95``)
   * - Margins
     - ``HOLD_SLACK_MARGIN = 0.2``, ``SETUP_SLACK_MARGIN = 0.5`` ns
   * - Floorplan
     - ``CORE_UTILIZATION = 40``, ``PLACE_DENSITY = 0.6``, ``OR_SEED = 1``

The flow repairs at the slowest and the fastest Liberty views that the kit
ships for Hued's range of 1.62 to 1.98 V and -40 to 105 C. At 1.60 V the
cold ss view is the slower one in this kit, and 1.95 V is the highest supply
it ships. The routed design of the earlier settings, which repaired at
``ss_100C_1v60``, shows it. Its longest register path took 8.148 ns at
``ss_n40C_1v60`` against 7.316 ns at ``ss_100C_1v60``, and its ``rst_n``
recovery slack was 12.579 against 13.239 ns, both with max RC (flow files of
commit ed64b1c, ``python3 flow/run.py --work build/work_decimator/flow
--cores 2``, then timed by the present script with ``--skip-flow``).

A hold check launches and captures on the same clock edge, so clock jitter
does not enter it, and the hold uncertainty is 0.05 ns. With 0.25 ns for
hold as well and the flow's hold margin on top, repair after the clock tree
inserted 223 hold buffers.

After the flow, ``run.py`` extracts ``6_final.odb`` with OpenRCX once with
the kit's max rules and once with its min rules
(``rules.openrcx.sky130A.max.calibre`` and ``.min.calibre`` under
``$PDK_ROOT/sky130A/libs.tech/openlane``). On the earlier routed design the
max rules gave 5.14 pF of net capacitance in all, the min rules 4.19 pF and
the platform's typical rules 4.75 pF. The flow's own SPEF, from the typical
rules, is not used. OpenSTA reads the final netlist, one Liberty file and the
SPEF of the view's RC in a process of its own, and applies
``set_timing_derate -early 0.95 -late 1.05``. The views are listed in the
table below. Both ff views are timed, because their hold slacks lie within
20 ps of each other.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - View
     - RC rules
     - Role
   * - ``ss_n40C_1v60``
     - max
     - slow, repaired by the flow
   * - ``ss_100C_1v60``
     - max
     - slow
   * - ``ff_n40C_1v95``
     - min
     - fast, repaired by the flow
   * - ``ff_100C_1v95``
     - min
     - fast

``check_setup`` must find no unconstrained endpoint, loop or unclocked
register at any view. The DRC count is the detailed router's last count (its
report must list the same number), and the antenna count is the last
``check_antennas`` of the routing step, nets and pins. A missing file or an
unread number stops the script with an error. The rows take the worst setup
and hold slack over the four views.

The results are listed in the table below, from
``python3 flow/run.py --work build/work_decimator/flow --cores 2`` on the
working tree of commit ed64b1c, which took 3.4 minutes on two cores for
flow, extraction and timing.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ``ss_n40C_1v60``
     - ``ss_100C_1v60``
     - ``ff_n40C_1v95``
     - ``ff_100C_1v95``
   * - Setup slack, derated (ns)
     - 13.409
     - 13.851
     - 14.376
     - 14.417
   * - Hold slack, derated (ns)
     - 0.750
     - 0.734
     - 0.189
     - 0.208
   * - Longest register path (ns)
     - 7.303
     - 6.653
     - 1.969
     - 2.004

The rows read 13.409 ns of setup slack, 0.189 ns of hold slack and no
routing violation (0 detailed-route DRC violations, 0 antenna nets and
pins). The worst setup check at every view is the recovery of ``comb1[19]``
from ``rst_n``. The longest register path, from the clock pin of
``sample[1]`` to ``integrator1[22]``, leaves more than 40 ns of slack. The
worst hold path at the ff views runs from ``integrator3[9]`` to
``delay1[9]``.

The area before and after the hold uncertainty was lowered is listed in the
table below, from the cell report of the flow's last step. The earlier run
is the one named above, and the present one is the run of the results.

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Figure
     - Earlier
     - Present
   * - Hold uncertainty (ns)
     - 0.25
     - 0.05
   * - Hold buffers inserted after the clock tree
     - 223
     - 0
   * - Timing repair buffers, count
     - 268
     - 53
   * - Timing repair buffers, area (um^2)
     - 2,600
     - 479
   * - Cell area, fill excluded (um^2)
     - 17,676
     - 15,524
   * - Instances, fill excluded
     - 2,222
     - 2,005

The die is 35,568 um^2 in both. Of the 53 buffers left, 27 buffer the ports
and 26 were inserted during placement, before the clock tree.

8. Planted faults
=================

Both faults are patches of ``rtl/hued_sinc3.sv`` and [[fault]] entries of
``signoff/hued.toml`` aimed at the ``decimator_bench`` row. They are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 34 40 26

   * - Patch
     - Fault
     - Result
   * - ``decimator_code11_as_plus_one.patch``
     - the code is decoded with up taking priority over dn, so 11 reads as
       +1
     - 86 mismatches, in code_11, alternating_11, both random streams and
       steps
   * - ``decimator_data_glitch.patch``
     - ``data`` flips its lowest bit one edge after each word and keeps the
       flipped word until the next, while every word is right on its
       ``valid`` edge
     - 26,865 mismatches, every edge after the first word of each stream
       that is not a word edge

Each result is from a copy of ``rtl/`` and ``tests/`` patched with
``patch -p1`` and run with ``sh tests/rtl/run.sh``, on the working tree of
commit ed64b1c. Both copies gave ``reset_unknowns = 0``. The testbench
without the check between words gave 0 mismatches on the glitch copy. The
fault check of ``signoff run`` was not run with the present testbench.
