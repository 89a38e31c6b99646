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
mismatch. The testbench stops with an error if a stream file is missing or
unreadable.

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

All 222 words of the eleven streams match the reference
(``signoff sim signoff/hued.toml decimator --corner tt --out build/signoff/dec_work``,
``mismatches = 0``).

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
``flow/constraint.sdc``, with every output under ``build/flow``, then times
the routed design with OpenSTA at each corner alone. The settings are listed
in the table below.

.. list-table::
   :header-rows: 1
   :widths: 32 68

   * - Setting
     - Value
   * - Clock
     - 50 ns on ``clk``, uncertainty 0.25 ns, registers on the falling edge
   * - ``code``, ``rst_n``
     - input delay 10 ns (max) and 0.5 ns (min) after the rising edge,
       driven by ``buf_2``, which leaves 15 ns to the falling edge
   * - ``data``, ``valid``
     - output delay 10 ns (max) and 0 ns (min) against the falling edge,
       0.02 pF load
   * - Synthesis
     - Yosys with read_slang, ``SYNTH_ARGS = -noabc``
   * - ``CORNERS``
     - slow (``ss_100C_1v60``) and fast (``ff_n40C_1v95``)
   * - Margins
     - ``HOLD_SLACK_MARGIN = 0.2``, ``SETUP_SLACK_MARGIN = 0.5`` ns
   * - Floorplan
     - ``CORE_UTILIZATION = 40``, ``PLACE_DENSITY = 0.6``, ``OR_SEED = 1``

The two Liberty corners are the slowest and the fastest that the kit ships
for Hued's range of 1.62 to 1.98 V and -40 to 105 C. Hot is slower than cold
at 1.60 V in this kit, and 1.95 V is the highest supply it ships. After the
flow, OpenSTA reads the final netlist and the SPEF that the flow extracts
with the platform's RC rules, one Liberty file per process, and applies
``set_timing_derate -early 0.95 -late 1.05``. ``check_setup`` must find no
unconstrained endpoint, loop or unclocked register. The DRC count is the
detailed router's last count (its report must list the same number), and
the antenna count is the last ``check_antennas`` of the routing step, nets and
pins. A missing file or an unread number stops the script with an error.

The results are listed in the table below, from
``signoff sim signoff/hued.toml decimator_flow --corner tt --out build/signoff/dec_flow``
(2.5 minutes on three cores for flow and timing).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Row
   * - Setup slack, derated (ns)
     - 13.280
     - 14.127
     - 13.280
   * - Hold slack, derated (ns)
     - 1.000
     - 0.152
     - 0.152
   * - Detailed-route DRC violations
     - 
     - 
     - 0
   * - Antenna violations, nets and pins
     - 
     - 
     - 0

The worst setup path at both corners is the recovery check from ``rst_n``,
and the worst hold path at the fast corner runs between two bits of
``phase``. The routed block has 2,222 instances (17,676 um^2), taps, clock
tree and repair buffers included, and 2,930 fill cells in a die of
35,568 um^2.

8. Planted fault
================

``tests/faults/decimator_code11_as_plus_one.patch`` decodes the code with up
taking priority over dn, so 11 reads as +1. It is a [[fault]] of
``signoff/hued.toml`` aimed at the ``decimator_bench`` row. The streams
without code 11 pass under the fault, and code_11, alternating_11, both
random streams and steps fail, 86 mismatched words in all. The fault check
was run with ``signoff run signoff/hued.toml --only faults -j 3 --out
build/signoff/dec_faults``, where the patched copy gave
``decimator_bench`` 86 against at most 0. That run was stopped after
20 minutes, while the clean copy was still simulating the other rows, so its
verdict was not read.
