..
   ============================================================================
   layout.rst : drawn quantizer, floorplan, matching and extracted figures
   ============================================================================

==========================
Hued quantizer layout
==========================

1. Design
=========

``hued_quantizer`` is drawn in Magic by ``layout/quantizer.tcl``, which
places the kit's device generators (``magic::gencell``) and wires them from
Tcl loops. ``make layout`` runs the script and writes
``build/gds/hued_quantizer.gds``; the GDS is built, never committed. The
block holds both double-tail comparators, both threshold networks (36 MIM
units) and the twenty transmission gates, with the dummies of section 3.

The floorplan is three bands, bottom to top:

- the two threshold networks, each an 8 x 5 array of 3.38 x 3.38 um
  ``cap_mim_m3_1`` units, the upper network (+0.25 V) on the left and the
  lower one (-0.25 V) on the right;
- the switch row, one block of ten transmission gates over each array;
- the comparator row, one comparator over each array, its input pair on the
  array's vertical axis.

Every transistor carries the generator's guard ring as its tap, so every
diffusion lies within a few micrometres of a contacted tap and each PMOS
n-well is tied to vdd through its own n-tap. Neighbouring PMOS share one
n-well. Each row has a channel of metal3 tracks above it, reached by metal2
stubs from the drains, sources and rings, and one below it for the gates.
Metal4 columns join a net's tracks across channels; metal4 is otherwise free
over the rows. The table lists the use of each layer.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Layer
     - Use
   * - li1, metal1
     - device terminals and guard rings as the generator draws them; the
       dummies' ties; the bottom-plate columns beside each array
   * - metal2
     - stubs from pins to tracks; bottom-plate tracks under the arrays
   * - metal3
     - channel tracks, one per net and channel; MIM bottom plates
   * - metal4
     - columns between channels; MIM top-plate contacts
   * - metal5
     - top-plate tracks over the arrays and their two columns

Every port is labelled on its metal4 column in the top cell. The ports are
those of ``spice/hued_quantizer.spice``, in its order: vdd, vss, x2p, x2n,
vrefp, vrefn, p1d, p1d_b, p2, p2_b, p2d, p2d_b, latch, up and dn.

2. Common-centroid patterns
===========================

2.1 Comparator input pair
-------------------------
Each input pair (M1 and M2, W/L = 4/1 um) is drawn as two two-finger devices
of 2/1 um fingers, in the order A B | B A along the row (A on inp, B on
inn). Each device has the tail in its middle diffusion, so fp and fn both
end on two outer diffusions with one stub each, and their junctions are
equal. The second device is the mirror image of the first.

2.2 Threshold networks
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

3. Dummies
==========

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

4. Wiring symmetry
==================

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

5. Figures
==========

The table gives the figures of the drawn block. Area and wiring capacitance
are from ``signoff run signoff/quantizer.toml``. Decision time and trip
points are from ``quantizer_decision`` on the extracted netlist in the same
run; the schematic figures, with estimated wire loads, are from
``signoff sim signoff/hued.toml quantizer_decision`` before the layout.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - decision time, extracted (ns)
     - 2.03
     - 2.88
     - 1.82
     - at most 4
   * - decision time, schematic (ns)
     - 1.09
     - 1.29
     - 1.06
     -
   * - upper trip point, extracted (mV)
     - +245.2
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

``signoff/hued.toml`` lists the quantizer with its layout, so its benches
simulate the extracted netlist in place of their own copy of
``spice/hued_quantizer.spice``. At tt, ``quantizer_decision`` gives 2.03 ns
there as well, ``quantizer_offset`` gives offset sigmas of 6.01 mV (upper)
and 4.04 mV (lower) over 30 samples against 3.68 and 3.19 mV on the
schematic (limit 8 mV), and ``modulator_dc`` gives a mean error of
0.0039 FS with no code that disagrees with x2.

The extracted comparator is slower than the schematic because its internal
nodes carry 6 to 23 fF of wiring against the schematic's 2 fF estimates. The
slowest decision, 2.88 ns at ss_cold, is 1.1 ns inside the limit. The clock
generator and the DAC decoder that drive and load the quantizer in this
bench stay at their schematics, since they are not part of the drawn block.
``signoff/quantizer.toml`` lists them as schematic cells, and signoff then
marks the decision-time row as met on the schematic although every device of
the quantizer in that run is extracted. The row therefore stands in
``signoff/pending`` under a ``tool:`` reason, with the extracted figures of
the table above in its place.

6. Picture
==========

.. figure:: quantizer_layout.png
   :width: 100%

   ``hued_quantizer`` from ``build/gds/hued_quantizer.gds``, generated by
   ``hued/plot_layout.py`` (``make layout-png``). Arrays at the bottom, the
   switch row in the middle, the comparators at the top.

7. Build and check
==================

The commands below build and check the layout.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Command
     - What it does
   * - ``make layout``
     - runs ``layout/quantizer.tcl`` in Magic, writes the GDS
   * - ``make layout-png``
     - writes ``doc/quantizer_layout.png`` from the GDS
   * - ``signoff extract signoff/quantizer.toml hued_quantizer``
     - extraction and LVS match in seconds
   * - ``signoff run signoff/quantizer.toml``
     - DRC, LVS, extraction, ``quantizer_decision`` at three corners on the
       extracted netlist, and the planted layout fault
