Layout library
==============

Every block after the bitcell is drawn from four primitives. MOS devices come from the kit's SG13_dev
PCells as tiles, laygo2 places the tiles and routes them on the grids of the technology module, and the
project's exporter writes the laygo2 design through klayout.db to GDS. Tap rows and guard rings are
drawn directly with klayout.db. No generator holds a rule value; each one is looked up by its name in
the SG13G2 Layout Rules through ``t.rule``.

Tiles
-----

``nemprim.tiles.tile(t, device, w, l)`` runs ``klayout -zz`` with KLAYOUT_PATH set to the kit's klayout
folder and the layout's technology set to sg13g2, asks the PCell for one finger, and keeps Activ,
GatPoly, Cont, Metal1, pSD and NWell. The PCell's pins, texts and its HeatTrans and Substrate markers are
dropped, since no drawn device of the kit's standard cells carries them, and shapes that the pmos PCell
draws twice are merged. The tile's origin is the centre of its left contact column at the bottom of the
channel, so that two tiles placed one pitch apart share a contact column.

+------------------+--------+-----------------------------------------------+
| device           | PCell  | pitch of a 0.13 um gate with a shared contact |
+==================+========+===============================================+
| sg13_lv_nmos     | nmos   | 0.51 um                                       |
+------------------+--------+-----------------------------------------------+
| sg13_lv_pmos     | pmos   | 0.51 um                                       |
+------------------+--------+-----------------------------------------------+

Each tile is cached in ``build/tiles`` under its device and size, with a record of its shapes that holds
a digest of the generating script and the kit's path, and is generated again when either changes. The
tile is a laygo2 native instance template whose bounding box runs from one contact column to the next.

A device that the kit does not have, a size off the 5 nm grid or below Act.a or Gat.a, and a finger
under 0.3 um that is no multiple of 10 nm raise an error naming the argument. The last one is refused
because the PCell draws such a finger without contacts. A PCell run that fails, a missing klayout, a
tile without contacts on both sides and an unreadable record are errors too.

Grids
-----

The placement grid's pitch in x is the gate pitch with a shared contact, Gat.a + 2 Cnt.f + Cnt.a, and
its pitch in y is one tile row. ``t.placement_grid(pitch, height)`` gives it for any tile.

+-----------------+----------+------------+---------------------------+
| routing grid    | vertical | horizontal | via template              |
+=================+==========+============+===========================+
| metal1_metal3   | Metal1   | Metal3     | via_metal1_metal3 (stack) |
+-----------------+----------+------------+---------------------------+
| metal2_metal3   | Metal2   | Metal3     | via_metal2_metal3         |
+-----------------+----------+------------+---------------------------+
| metal4_metal3   | Metal4   | Metal3     | via_metal3_metal4         |
+-----------------+----------+------------+---------------------------+

Metal1 runs inside cells, Metal2 carries bit lines and column signals, Metal3 word lines and controls,
and Metal4 the supplies. A wire's pitch is the wider of its width rule and its via landing, plus its
space rule, which gives 0.39 um on Metal1 and 0.41 um on Metal2 to Metal4. ``t.routing_grid(name, pitch,
tracks)`` takes the vertical pitch of a tile row and explicit horizontal tracks where a primitive needs
them. The via templates are drawn by the exporter from V1 and Vn rules, with each metal's endcap along
its routing direction. The Metal2 between the two cuts of a stacked via is lengthened to the area rule
Mn.d, because no wire of its own gives it area.

Primitives
----------

Each primitive is a function of ``nemprim.prims`` and returns a ``Cell`` with ``write(folder)``, which
writes the GDS, a copy of the hand-written schematic and the pin list.

``stack(t, device, n, w, l, gates='common')``
   n fingers in series from S at the left to D at the right. Every inner diffusion keeps its contact
   column, which the shared-contact grid gives. A common gate is strapped above the row. With
   ``gates='separate'`` the gates G1 to Gn alternate between the rows above and below.

``pair(t, device, fingers, pattern, dummies, w=0.5, l=0.13)``
   Devices A and B of ``fingers`` fingers each in one diffusion with a shared source. In ABBA each
   letter is one finger and the gate string is ABBA repeated, which gives a common centroid. In ABAB
   each letter is a two-finger unit around its own drain, because single fingers of A and B side by
   side cannot both share the source. Both patterns need an even finger count. The dummies at each end
   have their gates and outer diffusions on S. The A gates are strapped above the row, the B gates
   below it, and S, DA and DB run on Metal3 tracks across the row with a via stack on each strip.

``tap_row(t, kind, length, net=None)``
   A ptap (default net VSS) or ntap (default net VDD) rail on Metal1, its length rounded up to whole gate
   pitches so that it abuts a MOS row. Contacts sit at Cnt.a + Cnt.b, centred. The shortest row is two
   pitches.

``guard_ring(t, around, kind, net=None)``
   A new cell that holds ``around`` inside a closed ptap or ntap ring with contacts on all four sides
   and Metal1 all round. The ring is drawn in a child cell named ``guard_ring_KIND_WxH``, by which the
   ring-continuity check finds it. Its clearance to each layer of ``around`` is the facing rule plus the
   reach of the ring's own layer, and the ports of ``around`` are copied into the new top cell.

Both MOS primitives add a tie row above the upper gate row, an ntap in the device's own well for a
PMOS and a ptap for an NMOS, whose port is B.

+-----------+---------------------------------------------------------------+
| primitive | ports                                                         |
+===========+===============================================================+
| stack     | D, G (or G1 to Gn), S on Metal3 and Metal1, B on Metal1       |
+-----------+---------------------------------------------------------------+
| pair      | DA, S, DB on Metal3, GA, GB and B on Metal1                   |
+-----------+---------------------------------------------------------------+
| tap_row   | the net on Metal1                                             |
+-----------+---------------------------------------------------------------+
| guard_ring| the ports of ``around`` and the ring's net on Metal1          |
+-----------+---------------------------------------------------------------+

``cap_array(t, 'cap_cmim', units, centroid=True, groups=None, nets=None, ring=None)``
   Units of 1.14 x 1.15 um from the kit's cmim PCell on a pitch of 2.58 by 2.59 um, at most four
   columns wide. Each unit pairs with its mirror through the array's centre, and an odd group takes the
   centre unit of an odd grid, so each group's centroid is the centre. Leftover places hold dummies with
   both plates on the top net, which the lvs drops as shorted. Several groups get a ring of dummies
   unless ``ring=False``. One TopMetal1 sheet is the common top plate, each unit has its own Metal5
   bottom plate, and Metal4 trunks under the array join the bottom plates of each net. Every plate net
   ends in a Metal4 pin at the array's bottom edge. ``groups`` maps a group to its count and ``nets`` a
   group to its top and bottom net. One group defaults to PLUS over MINUS.

A device the kit does not have, a pattern that is not ABBA or ABAB, a finger count the pattern cannot
make, dummies below zero, a bad tie kind or length, a unit count that is no whole number of at least
one, groups that do not add up to it or hold more than one odd count, and ``Tech('nokit')`` raise an
error that names the argument, before anything is written.

Drawn blocks
------------

The detector and the generator are drawn by ``nemprim.blocks.rows`` from their hand-written schematics,
so that the layout draws the devices that the schematic holds, at their sizes, and a change of the
schematic, such as a fault's, reaches both views. A block is a stack of bands. A band holds a lower row
that faces up and an upper row that faces down into one routing channel between them, and each row is
of one kind on one well net, with a tie strip along its back whose column joins the well's net.

Each device becomes fingers of one tile each, at most 1 um wide, which the lvs merges again. A finger's
source, drain and gate each rise on a Metal2 column into the channel, where every net of the channel
has one Metal3 track, assigned by the left-edge rule. A lower column that would meet an upper column
of another net stays two tracks under it. A net that reaches more than one channel, or a capacitor pin,
runs on a Metal4 spine, which keeps a free track from its neighbours where the width allows. Ports are
labelled on their spine, or on their track where they have none.

The VDDH island holds the rows of the devices whose body is VDDH. An ntap ring on VDDH, with the n-well
over it and the rows, sits inside a ptap ring on VSS, and two columns join the rings to VDDH and VSS.
The capacitor array sits on top of the block, so that VDDH runs from the island to its plates over
one band.

+-----------+-------------------------------------------------------------------------------------+
| band      | detector                                                                            |
+===========+=====================================================================================+
| 0         | the timer's capacitor XTC, the inverters to TI and SELD_B, the window's NAND and    |
|           | inverter, and the timer's precharge XTP                                             |
+-----------+-------------------------------------------------------------------------------------+
| 1         | XT1 to XT8 of the timer's stack, the P side of the ODEN chain to BOOST              |
+-----------+-------------------------------------------------------------------------------------+
| 2         | XT9 to XT12, the N side of the ODEN chain's first three stages, XO3P                |
+-----------+-------------------------------------------------------------------------------------+
| 3         | XE4N, XO3N, the hold NOR, XRDN, XO1P and XO2P                                       |
+-----------+-------------------------------------------------------------------------------------+
| 4         | MN0, MNR, XO1N and XO2N facing the island's row of MPDL and MPDR, interleaved as    |
|           | ABBA of two 1 um fingers each between two dummies, and MP2                          |
+-----------+-------------------------------------------------------------------------------------+
| 5         | the island's rows of MC, MR and its driver's PMOS, and of the three MH              |
+-----------+-------------------------------------------------------------------------------------+

The generator's bands hold the CC1 driver's first stages and the clamp gate's first NAND input, the four
assist-width inverters, and the clamp and last driver stage under CC1, so that NVSS and DRIVE run short.

A device that the schematic lacks, a finger placed twice or not at all, a device in a row of the other
kind or with its body off the row's well, a row or cell wider than 12.48 um, channel tracks that wait on
each other and a spine with no room raise an error naming the block.

Limits of the drawn blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~

No diffusion is shared between fingers, so the timer's stack has a Metal1 strip and a contact on every
inner node, and the matched pair has its dummies but no common diffusion. Every net of a channel runs
across the channel on its own track and spines run up to 60 um, so the wiring on the logic nets is
several times the devices' own capacitance (doc/sizing.rst, Extracted leaf benches).

Representative cells
--------------------

These cells are built by ``make slice`` and listed in ``signoff/nbl_slice.toml``. Sizes are the layout's
bounding box.

+-------------------+-------------------------------------------------------------+---------------+
| cell              | call                                                        | size (um)     |
+===================+=============================================================+===============+
| pair_p4_abba      | ``pair(t, 'sg13_lv_pmos', fingers=4, pattern='ABBA',        | 7.04 x 2.77   |
|                   | dummies=2)``, each device 4 x 0.5/0.13                      |               |
+-------------------+-------------------------------------------------------------+---------------+
| pair_p4_abba_ring | ``guard_ring(t, around=pair_p4_abba, kind='ptap')``         | 8.18 x 3.83   |
+-------------------+-------------------------------------------------------------+---------------+
| stack_n3          | ``stack(t, 'sg13_lv_pmos', n=3, w=0.15, l=1.0)``, the       | 6.12 x 2.16   |
|                   | detector's hold switch of three 0.15/1.0 devices            |               |
+-------------------+-------------------------------------------------------------+---------------+
| tap_row_p         | ``tap_row(t, 'ptap', length=8 * t.gate_pitch)``             | 4.08 x 0.51   |
+-------------------+-------------------------------------------------------------+---------------+
| cap_array_8       | ``cap_array(t, 'cap_cmim', units=8, centroid=True)``, 4 x 2 | 10.32 x 6.57  |
+-------------------+-------------------------------------------------------------+---------------+
| detector          | ``blocks.drawn.detector(t)``, CC0 of 12 and CS of 2 units   | 12.30 x 73.57 |
|                   | as a 2 x 7 array without a ring                             |               |
+-------------------+-------------------------------------------------------------+---------------+
| generator         | ``blocks.drawn.generator(t)``, CC1 of 6 units as 3 x 2      | 11.80 x 28.37 |
+-------------------+-------------------------------------------------------------+---------------+

signoff's area figures are 67.8 um2 for cap_array_8, 904.9 um2 for the detector and 334.8 um2 for
the generator. cap_array_8, the detector and the generator pass drc and lvs in ``signoff run
signoff/nbl_slice.toml --only drc,lvs`` of the build of this change. The lvs compares the detector as
63 devices, its 61 MOS and its CC0 and CS, once the fingers and units in parallel are merged and the
pair's two shorted dummies dropped. The centroid of each group of an array
is tested on the written GDS by tests/test_cap_array.py, and the drawn gate area and unit count of
both blocks against their schematics by tests/test_drawn_blocks.py.

In ``signoff run signoff/nbl_slice.toml`` the first four cells pass drc. pair_p4_abba, pair_p4_abba_ring and
stack_n3 pass lvs with 12, 12 and 3 devices. signoff's lvs fails any schematic without a device, so
tap_row_p stays on the pending list under a ``tool:`` row. In its place tests/test_taps.py extracts the
row with KLayout's connectivity and finds the one net VSS and no gate, as its schematic says.

The pair's common centroid is tested on the drawn layout. The test finds every channel, follows its
poly through the contacts and Metal1 to the GA or GB strap, and requires four fingers and 2.0 um of
width for each device and centroids within one gate pitch.

Ring continuity
---------------

``make check-rings`` runs ``python -m nemprim.checks.rings build/gds``. For every cell whose name starts
with ``guard_ring_ptap_`` or ``guard_ring_ntap_`` it proves that Activ and Metal1 are each one polygon
with one hole, that the implant (pSD for a ptap, NWell for an ntap) closes around the Activ loop, that
Metal1 covers it, and that no stretch of the loop's centre line is further than two contact pitches
(0.68 um) from a contact. Shapes that touch only at a corner count as open. A missing folder, a folder
without GDS, an unreadable file and a top cell named ``*_ring`` that holds no ring cell fail. It prints
one line per ring and exits 1 on any failure.

Faults
------

+-----------------------------+------------------------------------------------------+------------------------+
| fault                       | change                                               | caught by              |
+=============================+======================================================+========================+
| guard_ring_broken           | the ring generator leaves out the left side          | ``make check-rings``   |
+-----------------------------+------------------------------------------------------+------------------------+
| spacing_cut                 | the gate rows of a MOS row sit 10 nm inside M1.b     | drc (M1.b in the pair) |
+-----------------------------+------------------------------------------------------+------------------------+
| detector_output_via_removed | the row drawer leaves out the Via2 of XO1N's gate    | lvs (OUT split in two) |
|                             | column, which joins OUT to the first output inverter |                        |
+-----------------------------+------------------------------------------------------+------------------------+

The first two were caught in ``signoff run signoff/nbl_slice.toml --only faults``. The third was run
by hand on the patched build, where signoff's lvs found the layout's OUT split into the net of the pair,
MN0, MNR and XO1P and a net holding XO1N's gate alone. The faults check of ``.ci/run`` runs it too.

Limits
------

An ntap ring keeps NW.b1 (1.8 um) from any n-well inside it, since the ring cannot know whether that
well is on its own net. If ``around`` already has a port named like the ring's net, the new cell has two
unconnected ports of that name. Content with ThickGateOx is refused. The pair's Metal3 tracks need about
1.1 um of height, so narrow fingers get their strips lengthened beyond the channel and the gate rows
move out with them.
