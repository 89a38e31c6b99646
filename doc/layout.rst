..
   ============================================================================
   layout.rst : drawn blocks, floorplans, matching and extracted figures
   ============================================================================

==================
Hued layout
==================

1. Design
=========

Six cells are drawn in Magic: the quantizer (``hued_quantizer``), the
clock generator (``hued_clockgen``), the DAC decoder (``hued_dac_logic``),
the first integrator's amplifier (``hued_ota1``) and capacitor and switch
network (``hued_integrator1_network``), and the switch unit
(``hued_tgate``). Each has a short Tcl script of its own in ``layout/``,
which places the kit's device generators (``magic::gencell``) and wires them
from Tcl loops. The procedures that all of them use, for devices, rows,
channels and columns, are in ``layout/common.tcl``. ``make layout`` runs the
scripts and writes ``build/gds/hued_<block>.gds``. The GDS files are built,
never committed. The table lists the drawn cells, from ``signoff run`` of
each block's configuration (section 7). The figures of the first integrator
are from ``signoff run signoff/integrator1.toml`` at 5fe4c2a, with the
nulling resistors at 2.85/4 um.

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
   * - ``hued_ota1``
     - 159.6 x 224.8
     - 48
     - 3026
     - ``signoff/integrator1.toml``
   * - ``hued_integrator1_network``
     - 166.0 x 117.1
     - 95
     - 2133
     - ``signoff/integrator1.toml``
   * - ``hued_tgate``
     - 4.4 x 11.5
     - 2
     - 9.6
     - ``signoff/integrator1.toml``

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
tt, with no code that disagrees with x2. With the three blocks' fingers
merged (section 5.6) the same 30 samples draw each merged device's mismatch
once, scaled by its multiplier, in place of each finger's, so the draws
differ: the clean-clone run of aa441f4 gives 5.60 and 4.69 mV, changes of
-7% and +16% against the 13% standard error of a sigma from 30 samples.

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

5. First integrator
===================

The first integrator is drawn as two leaves, the amplifier ``hued_ota1``
and its network ``hued_integrator1_network``, which
``spice/hued_integrator1.spice`` joins. The joining level is not listed in
any configuration, so that each leaf is judged on its own layout, and it
states the estimated load of the wires that join them.

5.1 Amplifier
-------------

``hued_ota1`` is 159.6 x 224.8 um. Every row is its own mirror image about
one vertical axis, with the nets of the two halves (fold1 and fold2, x1 and
x2, top1 and top2, outp and outn, inp and inn, zero1 and zero2) exchanged,
and their metal4 columns mirrored. From the bottom up it holds:

- a band of passives: the bypass capacitors C3 and C4 either side of the
  axis, the sense resistors R1 and R2 over them (each drawn as two series
  bars of 25 um), the Miller capacitors C1 and C2 and the nulling resistors
  R3 and R4 outside;
- the sink row: the fixed sinks M10 and M11 in two mirrored six-finger
  devices whose drains alternate fold1 and fold2, with the sink-bias diode
  M2 on the axis;
- the cascode row: the controlled sinks M12 and M13 either side of their
  diode M30 on the axis, the NMOS cascodes and the output drivers, the
  common-mode pair (ABBA) and the start-up devices outside;
- the input row: M8 and M9 in one diffusion of 46 fingers, in which the
  finger pairs round each drain alternate between the two devices, so that
  the pair is common-centroid; one dummy finger at each end has every
  terminal on the tail; the PMOS cascodes and the common-mode loads beside
  it;
- four mirror rows on ibias, in which the units of the tail M7, the top
  sources M18 and M19 and the 16 units of the output sources M22 and M23
  are interleaved unit by unit, with the reference diodes M0, M1 and M3 on
  the axis. The output sources were doubled for the phase-2 settling at
  ss_cold (``doc/sizing.rst`` section 7), which widened the cell from
  119.5 um.

Every size is read from one table at the top of ``layout/ota1.tcl``. The
ports inp, inn, outp and outn are metal4 pads on the left edge, at 112.0,
115.2, 38.8 and 42.0 um above the bottom edge, and vdd, vss, vcm and ibias
end on their metal4 columns at the top. The internal nets that the benches
probe (``sense``) and the other nodes of the signal and common-mode paths
are labelled with their schematic names.

5.2 Network
-----------

``hued_integrator1_network`` is 166.0 x 117.1 um. Its 72 MIM units of
125 fF (7.76 um squares) form one array of 12 x 6 inside a ring of 40
dummy units. The six groups (Cs1a and Cs1b of either side, 6 units each,
and Ci1 of either side, 24 units each) each have their centroid at the
array's centre, and a half-turn that exchanges the p and n sides maps the
array onto itself. Bottom plates are 1.2 um apart along a row and 1.24 um
between rows, the extra 0.04 um for the wide-metal4 spacing rule (met4.5b).
Top-plate tracks in metal5 run in the gaps between rows where a row would
otherwise carry both sides' nets over its units.

The switches lie in one row above the array, the n half the mirror image
of the p half, with the four phase-2 top-plate switches of each side
meeting at the middle. The input switch of each half capacitor is four
units drawn as one NMOS and one PMOS of four fingers each, and each vrefp
DAC switch has three PMOS fingers, 12 um, so that its path settles like
the strong NMOS path to vrefn. Every gate track runs under the p half of
the row to its port at the left edge, and the track next to the row
coupled 0.83 fF into the p top plate's diffusions when it carried dac_n.
That track is now left free, the clocks take the next six, and the DAC
controls lie farthest out, which leaves at most 0.13 fF from any DAC
control to top_p (``doc/failures.rst`` section 11.1). The summing-node columns stand at the right edge, and
the sumn track is drawn longer to match the length of sump. The ports
sump, sumn, x1p and x1n are metal3 stubs on the right edge at 37.7, 36.3,
39.1 and 34.9 um, and the other ports are labelled on metal3 at the left
edge. The nets that the noise benches probe (top_p, top_n, bot_pa, bot_pb,
bot_na, bot_nb) carry those labels.

5.3 Switch unit
---------------

``hued_tgate`` (4.4 x 11.5 um) is the NMOS and PMOS pair of one switch
unit, drawn as a leaf of its own so that the second integrator's network,
still a schematic, holds extracted switches in every bench. The networks of
the quantizer and the first integrator draw their own switch units in
place.

5.4 Joining wires
-----------------

The network abuts the amplifier's left edge with its bottom 76 um above the
amplifier's, so its summing-node ports meet the amplifier's inputs within
2 um. The outputs then run about 75 um in metal4 to the amplifier's output
pads. ``hued_integrator1`` states these wires as 0.5 fF on each summing
node and 8 fF on each output.

5.5 Extracted figures
---------------------

The table gives the wiring capacitance of the main nodes, each net's
capacitance to all others summed, from ``signoff run
signoff/integrator1.toml``. The two sides agree within 3%.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Node
     - Positive side (fF)
     - Negative side (fF)
   * - summing node, network (sump, sumn)
     - 321.0
     - 322.0
   * - output, network (x1p, x1n)
     - 359.7
     - 361.8
   * - sampling top plate (top_p, top_n)
     - 181.1
     - 189.0
   * - amplifier input (inp, inn)
     - 71.2
     - 68.7
   * - amplifier output (outp, outn)
     - 337.5
     - 332.3
   * - folding node (fold1, fold2)
     - 88.9
     - 87.5
   * - driver gate (x1, x2)
     - 51.7
     - 50.4

The coupling between sump and sumn is 76 fF. The first extraction cost the
loop 7 to 10 deg of margin at ff_hot, where the phase-1 margin fell from
62.3 to 55.4 deg and the common-mode margin from 60.5 to 50.8 deg, under its
55 deg line. Runs of the loop deck with some wiring capacitors removed
showed that the amplifier's wiring cost 3.4 deg and the network's 3.5 deg
of the phase-1 margin, and that the amplifier's common-mode and bias nodes
cost the common-mode margin. The nulling resistors were lengthened to
2.85/7.5 um (about 980 ohm) and the bypass capacitors enlarged to
20.85/4.85 um (about 210 fF), which restored both (``doc/failures.rst``
section 10.6). Once the output sources were doubled, the longer resistors
cost the schematic its phase-1 margin at ss_cold, and they are now
2.85/4 um (``doc/sizing.rst`` section 8). The table gives the margins of
the design as it is now, the worse of the two phases, on the schematic
(``signoff run signoff/integrator1_schematic.toml``) and on the extracted
leaves (the ``stability_loops`` run of ``doc/stability.rst`` section 2),
both at 5fe4c2a.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (line)
     - tt
     - ss_cold
     - ff_hot
   * - differential margin, schematic (at least 55 deg)
     - 84.5
     - 97.2
     - 74.7
   * - differential margin, extracted (at least 55 deg)
     - 75.8
     - 86.8
     - 67.2
   * - common-mode margin, schematic (at least 55 deg)
     - 72.7
     - 77.0
     - 67.8
   * - common-mode margin, extracted (at least 55 deg)
     - 64.9
     - 69.2
     - 59.5

5.6 Merged netlist
------------------

Magic writes every finger of a generator device as a transistor of its
own, so the extracted amplifier holds 293 devices against the schematic's
48. ``make layout`` therefore also writes ``build/merged/hued_ota1.spice``
and ``build/merged/hued_integrator1_network.spice``: ``hued/parallel.py``
merges the fingers of each device, those with the same model, size and
nets, into one device with a multiplier, and keeps every wiring capacitor.
The multiplier is written as both m and mult, because the kit's models
scale a device's mismatch by 1/sqrt(mult) (``doc/failures.rst`` section
10.7).
The amplifier falls to 51 devices and the network to 55. ``signoff/hued.toml``
simulates these netlists (its ``extracted`` keys), and signoff checks that
each matches its schematic and holds at least half of Magic's capacitance.
``signoff/integrator1.toml`` simulates Magic's own. The loop deck at ff_hot
gives the same margins with both netlists, within 0.01 deg, in 4.9 s
against 15.9 s.

The quantizer, the clock generator and the DAC decoder are merged the same
way, each extracted by its own configuration: 190 devices fall to 110, 198
to 102 and 96 to 88. A ``model_dc`` run at tt at +0.25 FS, repeated from a
whole signoff run's folder with the three netlists swapped for the merged
ones, gave the same codes and an input estimate 0.3 ppm of full scale apart,
in 868 s of ngspice time against 1127 s (``doc/runtime.rst`` section 9).
Extraction stops at a layout that does not match its schematic, so ``make
gds`` draws the layouts alone, for the quantizer's planted layout fault.

6. Pictures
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

.. figure:: ota1_layout.png
   :width: 60%

   ``hued_ota1`` from ``build/gds/hued_ota1.gds``, generated the same way.
   Passives at the bottom, then the sink, cascode and input rows, and the
   four mirror rows on ibias at the top.

.. figure:: integrator1_network_layout.png
   :width: 100%

   ``hued_integrator1_network`` from
   ``build/gds/hued_integrator1_network.gds``, generated the same way. The
   capacitor array with its dummy ring at the bottom, the switch row above
   it.

7. Build and check
==================

The commands below build and check the layouts.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``make layout``
     - runs the scripts in Magic, writes the GDS files and the merged
       netlists of every leaf but the switch unit
   * - ``make gds``
     - runs the scripts in Magic and writes the GDS files alone
   * - ``make layout-png``
     - writes the pictures from the GDS files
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
   * - ``signoff run signoff/integrator1.toml``
     - DRC, LVS, extraction, ``integrator1_loop`` at three corners on the
       extracted amplifier and network, and the planted fault
