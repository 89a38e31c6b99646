..
   ============================================================================
   layout.rst : drawn blocks, floorplans, matching and extracted figures
   ============================================================================

==================
Hued layout
==================

1. Design
=========

Three blocks are drawn in Magic: the quantizer (``hued_quantizer``), the
clock generator (``hued_clockgen``) and the DAC decoder
(``hued_dac_logic``). Each has a short Tcl script of its own
(``layout/quantizer.tcl``, ``layout/clockgen.tcl``,
``layout/dac_logic.tcl``), which places the kit's device generators
(``magic::gencell``) and wires them from Tcl loops. The procedures that all
three use, for devices, rows, channels and columns, are in
``layout/common.tcl``. ``make layout`` runs the scripts and writes
``build/gds/hued_quantizer.gds``, ``build/gds/hued_clockgen.gds`` and
``build/gds/hued_dac_logic.gds``. The GDS files are built, never committed.
The table lists the drawn blocks, from ``signoff run`` of each block's
configuration (section 6).

.. list-table::
   :header-rows: 1
   :widths: 22 18 14 14 32

   * - Block
     - Size (um)
     - Devices
     - Wiring (fF)
     - Configuration
   * - ``hued_quantizer``
     - 160.8 x 103.9
     - 186
     - 1388
     - ``signoff/quantizer.toml``
   * - ``hued_clockgen``
     - 157.6 x 70.8
     - 102
     - 830
     - ``signoff/clockgen.toml``
   * - ``hued_dac_logic``
     - 111.7 x 50.6
     - 88
     - 480
     - ``signoff/dac_logic.toml``

Every transistor carries the generator's guard ring as its tap, so every
diffusion lies within a few micrometres of a contacted tap and each PMOS
n-well is tied to vdd through its own n-tap. Neighbouring PMOS share one
n-well. Each row has a channel of metal3 tracks above it, reached by metal2
stubs from the drains, sources and rings, and one below it for the gates.
Metal4 columns join a net's tracks across channels; metal4 is otherwise free
over the rows. Every port is labelled on its metal4 column in the top cell,
in the order of the block's schematic. The table lists the use of each
layer.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Layer
     - Use
   * - li1, metal1
     - device terminals and guard rings as the generator draws them; gate
       straps of multi-finger devices; the dummies' ties; the bottom-plate
       columns beside each threshold array
   * - metal2
     - stubs from pins to tracks; bottom-plate tracks under the arrays
   * - metal3
     - channel tracks, one per net and channel; MIM bottom plates
   * - metal4
     - columns between channels; MIM top-plate contacts
   * - metal5
     - top-plate tracks over the threshold arrays and their two columns

Below L = 0.26 um the generator spaces a device's fingers 0.48 um apart and
contacts their gates alternately under and over the channel. Such devices
(the clock drivers and the DAC decoder's output PMOS) have their upper gate
pads strapped in metal1 round the left edge of the device to the lower ones,
so every gate still reaches the gate channel below the row. Netgen merges the
fingers, so a device drawn as ``w 5 nf 8`` matches the schematic's W = 40 um.

2. Quantizer
============

2.1 Floorplan
-------------

``hued_quantizer`` holds both double-tail comparators, both threshold
networks (36 MIM units) and the twenty transmission gates, with the dummies
of section 2.4. The floorplan is three bands, bottom to top:

- the two threshold networks, each an 8 x 5 array of 3.38 x 3.38 um
  ``cap_mim_m3_1`` units, the upper network (+0.25 V) on the left and the
  lower one (-0.25 V) on the right;
- the switch row, one block of ten transmission gates over each array;
- the comparator row, one comparator over each array, its input pair on the
  array's vertical axis.

The ports are those of ``spice/hued_quantizer.spice``, in its order: vdd,
vss, x2p, x2n, vrefp, vrefn, p1d, p1d_b, p2, p2_b, p2d, p2d_b, latch, up and
dn.

2.2 Comparator input pair
-------------------------
Each input pair (M1 and M2, W/L = 4/1 um) is drawn as two two-finger devices
of 2/1 um fingers, in the order A B | B A along the row (A on inp, B on
inn). Each device has the tail in its middle diffusion, so fp and fn both
end on two outer diffusions with one stub each, and their junctions are
equal. The second device is the mirror image of the first.

2.3 Threshold networks
----------------------
Each network holds the positive (p) and negative (n) side of its threshold,
each with 8 Cx units and one Cr unit. The 18 units fill the 6 x 3 core of the
array as below (R and r are the Cr units of the p and n side), inside a ring
of 22 dummy units. Every p unit has an n unit at its point reflection about
the array's centre, and each side's Cx units are symmetric about that centre
by themselves, so both sides share one centroid. The two Cr units sit side by
side at the centre.

.. code-block:: text

   d d d d d d d d
   d p n p n p n d
   d n p R r p n d
   d n p n p n p d
   d d d d d d d d

Bottom plates reach metal2 tracks under each row through via2, and top
plates reach metal5 tracks over each row through via4. The p side's top
tracks leave to the left, the n side's to the right, so the two top plates
are wired as point images of each other.

2.4 Dummies
-----------

The dummies are drawn as devices and extract as devices, so
``spice/hued_quantizer.spice`` lists them with every terminal on vss. The
table gives them.

.. list-table::
   :header-rows: 1
   :widths: 30 15 55

   * - Dummy
     - Count
     - Place and connection
   * - nfet_01v8, W/L = 2/1 um
     - 3 per comparator
     - one on either side of each input-pair device; drain, source and gate
       tied to its own guard ring in metal1, so it sends no stub past the pair
   * - cap_mim_m3_1, 3.38 x 3.38 um
     - 22 per network
     - the outer ring of each array; top plate joined to its bottom plate in
       metal4, bottom plate on the vss track

2.5 Wiring symmetry
-------------------

Differences of a few femtofarads between the two sides of a comparator moved
its thresholds by 30 to 60 mV in the first extractions (``doc/failures.rst``,
section 4), so the wiring follows these rules.

- The stages that carry fp, outp and set_b are the mirror image of those that
  carry fn, outn and reset_b, about the input pair's axis. Their metal4
  columns are placed in mirrored pairs, and each pair's tracks span
  mirror-image ranges.
- fp, fn, outp and outn take the tracks nearest the row, each pair followed by
  an empty track, in opposite orders in the two channels.
- latch_b, which switches as a decision starts, has its column on the axis.
- The top plates (comparator inputs) take the tracks farthest from the pins,
  one empty track apart and three from any other net, so that no stub crosses
  them. Their columns stand 2.5 um either side of the axis with 1.4 um kept
  clear around each.
- The upper and lower halves share tracks by role, so both comparators and
  both networks are wired alike.

2.6 Figures
-----------

The table gives the figures of the drawn block. Area and wiring capacitance
are from ``signoff run signoff/quantizer.toml`` (the clean-clone run of e0ca95d). Decision
time and trip points are from ``quantizer_decision`` in the same run, on the
extracted quantizer driven by the extracted clock generator and DAC decoder.
The schematic figures, with estimated wire loads, are from ``signoff sim
signoff/hued.toml quantizer_decision`` before the layout.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - decision time, extracted (ns)
     - 2.08
     - 2.95
     - 1.86
     - at most 4
   * - decision time, schematic (ns)
     - 1.09
     - 1.29
     - 1.06
     -
   * - upper trip point, extracted (mV)
     - +245.1
     - +246.7
     - +243.6
     -
   * - lower trip point, extracted (mV)
     - -247.8
     - -249.0
     - -246.7
     -

The schematic's trip points are +250.3 and -250.3 mV at tt. The block is
160.8 x 103.9 um (``hued_quantizer.area_um2`` = 16703 um\ :sup:`2`), and
Magic extracts 1388 fF of wiring capacitance (``hued_quantizer.wiring_fF``).
DRC (the kit's KLayout deck and Magic's full rules) finds no violation, and
LVS matches 186 devices and 15 ports.

The next table gives the wiring capacitance of the nodes that set the
thresholds and the comparators' speed, from the same extraction (each net's
capacitance to all others summed; the lower comparator matches the upper one
within 0.1 fF).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Node
     - Positive side (fF)
     - Negative side (fF)
   * - top plate, upper network (top_up, top_un)
     - 61.3
     - 62.5
   * - top plate, lower network (top_lp, top_ln)
     - 62.0
     - 61.6
   * - preamplifier output (fp, fn)
     - 10.4
     - 10.3
   * - latch output (outp, outn)
     - 21.1
     - 20.4

``signoff/hued.toml`` lists the three drawn blocks with their layouts, so
its benches simulate the extracted netlists in place of their own copies. In
its run (the clean-clone run of e0ca95d), ``quantizer_offset`` gives offset sigmas of
6.01 mV (upper) and 4.04 mV (lower) over 30 samples
against 3.68 and 3.19 mV on the schematic (limit 8 mV), and ``modulator_dc``
gives a mean error of 0 FS at +0.25 FS at every corner and at -0.25 FS at
tt, with no code that disagrees with x2.

The extracted comparator is slower than the schematic because its internal
nodes carry 6 to 23 fF of wiring against the schematic's 2 fF estimates. The
slowest decision, 2.95 ns at ss_cold, is 1.05 ns inside the limit. With the
quantizer alone drawn the same bench gave 2.03, 2.88 and 1.82 ns, so the
drawn clock generator and DAC decoder cost it under 0.07 ns. Every cell that
the bench holds is now drawn, so signoff judges the row on extracted
netlists alone.

3. Clock generator
==================

3.1 Floorplan
-------------

``hued_clockgen`` is 157.6 x 70.8 um. It has two rows, both mirror images
about one vertical axis: phase 1 lies left of the axis, phase 2 right of it.
The lower row holds the four driver chains of each phase (to p, p_b, pd and
pd_b). The final stages are drawn as fingers of the schematic's widths
(W = 40 um PMOS as ``w 5 nf 8``, W = 11 um NMOS as ``w 2.75 nf 4``, the
W = 8 and 3.5 um predrivers as two fingers each). The upper row holds the
clock buffer on the axis, and for each phase the set gate, the delay chain
and the two NAND2 gates. The latch path sits at the left end of the upper
row, with the res_high_po (0.35 x 40 um) and the 5 x 5 um MIM capacitor of
its delay to the left of both rows.

Each phase-2 net shares a channel track with its phase-1 counterpart, one on
either side of the axis, and their metal4 columns are mirrored, so the two
phase paths see the same wiring. The cross-coupled nets (p1d and p2d, p1d_b
and p2d_b) take their tracks in opposite orders in the pin and gate channels,
so the columns of each pair are of equal length. The weak nets of the set
gates and delay chains take the tracks nearest the rows. The ports are those
of the schematic, in its order: vdd, vss, clk, p1, p1_b, p1d, p1d_b, p2,
p2_b, p2d, p2d_b and latch.

3.2 Timing
----------

The extracted block carries 830 fF of wiring. On the weak nodes this is 5 to
10 fF against a few femtofarads of gate load, and 22 fF on each NAND2 output
and 34 fF on the cross-coupled lines. With the schematic's first sizes
(three symmetric L = 0.45 um inverters in each delay chain) the extracted
gap was 1.8 times the schematic's, and p1 was 20.1 ns wide at ss_cold
against the plan's 22 ns (``doc/failures.rst``, section 8.1). Each delay
inverter is now fast on the edge that opens the next phase and slow (L =
0.3 um) on the edge that closes the delayed phase, so the chain sets the
p1d and p2d lag but leaves the opening path. The table gives the figures of
``clockgen_timing`` on the extracted netlist, from ``signoff run
signoff/clockgen.toml`` (the clean-clone run of e0ca95d), beside the schematic's.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit or budget
   * - gap p2-to-p1, extracted (ns)
     - 0.752
     - 1.098
     - 0.585
     - at least 0.3 (row ``clock_gap``)
   * - gap p1-to-p2, extracted (ns)
     - 0.753
     - 1.100
     - 0.586
     - at least 0.3 (row ``clock_gap``)
   * - p1d lag, extracted (ns)
     - 0.609
     - 0.927
     - 0.477
     - 0.3 or more at ff_hot (plan)
   * - p1 width, extracted (ns)
     - 23.13
     - 22.26
     - 23.52
     - 22 or more at ss_cold (plan)
   * - p2 width, extracted (ns)
     - 23.21
     - 22.39
     - 23.60
     - 22 or more at ss_cold (plan)
   * - slowest edge, 10 to 90 %, extracted (ps)
     - 220
     - 316
     - 187
     -
   * - latch after p1d, extracted (ns)
     - 3.03
     - 4.28
     - 2.30
     -
   * - supply current, extracted (uA)
     - 243
     - 236
     - 267
     -
   * - gap, schematic (ns)
     - 0.434
     - 0.634
     - 0.344
     -
   * - p1d lag, schematic (ns)
     - 0.264
     - 0.402
     - 0.207
     -
   * - p1 width, schematic (ns)
     - 24.04
     - 23.61
     - 24.22
     -

The two gaps agree within 2 ps at every corner. At the five crossing corners
of ``make crossings`` (commit 146bbcb, ``doc/crossings.rst``) the phases are
at least 22.31 ns wide, the p1d lag at least 0.469 ns and the gap at least
0.613 ns. The schematic alone, without
wiring, now gives a p1d lag of only 0.21 ns at ff_hot (``signoff sim
signoff/clockgen.toml clockgen_timing --schematic``): the lag reaches the
plan's 0.3 ns only with the drawn wiring, which every bench that holds the
clock generator simulates. The slowest edge at ss_cold, 316 ps on the p1d
rise, is set by the 40 um PMOS on 0.6 pF and 34 fF of wire; with all wiring
removed from the extracted netlist it was still 298 ps. The latch rises
later than on the schematic (1.9, 2.7 and 1.4 ns there), because its delay
inverters carry wiring too. At ss_cold the comparators still decide about
15 ns before p2d takes their code (section 2.6).

4. DAC decoder
==============

``hued_dac_logic`` is 111.7 x 50.6 um. It has two rows. The lower one holds
the input inverters, the zero-code detector and the toggle flip-flop clocked
by p2d. The upper one holds the four output channels (dac_p, dac_n, dac_za
and dac_zb), each a NAND3 gated by p2d and its driver pair, in the same
device order and at an even pitch. The W = 5 um output PMOS are two fingers
of 2.5 um.

Each channel's nets share tracks with the matching nets of the other three,
and its metal4 columns stand at the same offset within the channel, so the
four channels are wired alike. p2d and the flip-flop clock ck_b run behind
empty tracks, and the p2d column stands in the gap between the two middle
channels with 1 um kept clear. A pair of vdd and vss columns stands in each
outer gap. With p2d beside the NAND inputs, the first draft had dac_p and
dac_n 9 ps behind dac_za and dac_zb (``doc/failures.rst``, section 8.4). The
ports are those of the schematic, in its order: vdd, vss, up, dn, p2d,
dac_p, dac_p_b, dac_n, dac_n_b, dac_za, dac_za_b, dac_zb and dac_zb_b.

The table gives the figures of ``dac_logic_check`` on the extracted netlist,
from ``signoff run signoff/dac_logic.toml`` (the clean-clone run of e0ca95d). The sequence holds
16 codes from power-up with 10 zero codes.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - decode errors, extracted
     - 0
     - 0
     - 0
     - at most 0
   * - supply current, extracted (uA)
     - 22.3
     - 21.7
     - 26.0
     -
   * - supply current, schematic (uA)
     - 17.4
     - 17.4
     - 19.9
     -

Each complementary output passes one inverter more than its true output, so
it switches one inverter delay after it, and the two halves of each DAC
transmission gate turn on that far apart at the start of phase 2. The layout
keeps the wiring on each channel's inverter node short. The skew is a
property of the schematic and was not measured by a bench of the project.

5. Pictures
===========

.. figure:: quantizer_layout.png
   :width: 100%

   ``hued_quantizer`` from ``build/gds/hued_quantizer.gds``, generated by
   ``hued/plot_layout.py`` (``make layout-png``). Arrays at the bottom, the
   switch row in the middle, the comparators at the top.

.. figure:: clockgen_layout.png
   :width: 100%

   ``hued_clockgen`` from ``build/gds/hued_clockgen.gds``, generated the
   same way. Drivers in the lower row, gates and delay chains in the upper
   row, phase 1 left of the axis; the latch delay's resistor and capacitor
   at the left.

.. figure:: dac_logic_layout.png
   :width: 100%

   ``hued_dac_logic`` from ``build/gds/hued_dac_logic.gds``, generated the
   same way. Inverters, zero detector and flip-flop in the lower row, the
   four output channels in the upper row.

6. Build and check
==================

The commands below build and check the layouts.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``make layout``
     - runs the three scripts in Magic, writes the GDS files
   * - ``make layout-png``
     - writes the three pictures from the GDS files
   * - ``signoff extract signoff/BLOCK.toml hued_BLOCK``
     - extraction and LVS match in seconds
   * - ``signoff run signoff/quantizer.toml``
     - DRC, LVS, extraction, ``quantizer_decision`` at three corners on the
       extracted quantizer, clock generator and DAC decoder, and the planted
       layout fault
   * - ``signoff run signoff/clockgen.toml``
     - DRC, LVS, extraction and ``clockgen_timing`` at three corners
   * - ``signoff run signoff/dac_logic.toml``
     - DRC, LVS, extraction and ``dac_logic_check`` at three corners
