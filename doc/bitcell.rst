The own 6T bitcell
==================

Design
------

The bitcell is a six-transistor cell drawn by the project with klayout.db under the ordinary logic
rules of SG13G2, with no SRAM layer and no relaxed rule. Its schematic is ``netlist/bitcell.spice``,
written apart from the layout, and its layout comes from ``prims.bitcell(t)``.

.. list-table::
   :header-rows: 1

   * - device
     - kind
     - W/L (um)
     - drain, gate, source
   * - XPGL, XPGR
     - sg13_lv_nmos
     - 0.15/0.13
     - BL, WL, Q and BLB, WL, QB
   * - XPDL, XPDR
     - sg13_lv_nmos
     - 0.30/0.13
     - Q, QB, VSS and QB, Q, VSS
   * - XPUL, XPUR
     - sg13_lv_pmos
     - 0.15/0.25
     - Q, QB, VDD and QB, Q, VDD

The sizes are the architecture's starting point and are kept because the hand sizing (``make
sizing``) and the SNM bench meet the read_snm row with them at every corner. The long pull-up keeps
the static write-trip level of the cell alone 148 mV or more under the word line level (sizing
table, ss -40 C).

Layout
------

The nmos devices share one horizontal diffusion strip at the bottom of the cell, in the order BL, pass
gate, Q, pull-down, VSS, pull-down, QB, pass gate, BLB. The pmos devices share a strip above it in the
n-well. The two inverter gates run vertically through both strips, and each carries a poly contact in
the gap between them for the cross-coupling on Metal1. The pass gates and the pull-ups are narrower
than a contact pad, so their diffusion is widened at the contacts and narrowed to the device width
under the gate, with the widening stopped 0.07 um (Gat.d) short of the poly.

The word line is a poly line along the bottom of the cell that forms both pass gates, strapped once
per cell through a via stack to the Metal3 word line. The bit lines run on Metal2 over the whole
height of the cell. A substrate tie with the VSS rail lies along the bottom edge, and a well tie with
the VDD rail along the top edge. The n-well and the pSD of the substrate tie reach 0.24 um and
0.03 um past the cell edge, where they merge with those of the neighbours.

.. list-table::
   :header-rows: 1

   * - port
     - layer
     - direction
     - where
   * - BL, BLB
     - Metal2
     - inout
     - vertical, over the full height, 1.305 um either side of the centre
   * - WL
     - Metal3
     - input
     - horizontal, over the full width
   * - VSS
     - Metal1
     - supply
     - rail along the bottom edge
   * - VDD
     - Metal1
     - supply
     - rail along the top edge

The cell is 3.120 um wide and 3.045 um high between its placement boundaries, 9.50 um2. The 64
cells of a four-column slice therefore take 608 um2 of the 640 um2 that the slice_area stretch row
allows for the whole slice, so that row needs a denser cell.

An array is a plain tiling in which odd columns are mirrored in x and odd rows in y. Mirrored rows share their ties and
rails, so that VSS rails lie on even row boundaries and VDD rails on odd ones. Neighbouring columns
keep their own bit lines, and their nmos strips sit the Act.b space apart. ``bitcell_2x2`` is that
tiling for two rows and two columns, and it is checked under DRC and LVS like the cell itself.

Checks
------

``signoff run signoff/nbl_slice.toml`` runs the kit's KLayout DRC deck, Magic and netgen LVS and
Magic extraction on both cells, and the read_snm row on the extracted bitcell at the five corners,
each at -40 and 85 C.

SNM bench
---------

``benches/snm.sp`` holds both bit lines at VDD and forces each storage node in turn through a
resistor, sweeping it in 1 mV steps while the other node is read, once with the word line at
VDD - 60 mV (read) and once with it low (hold). ``nemprim.measure.snm`` turns the butterfly by
45 degrees and takes the largest square of the smaller lobe. A brute-force square search over the
same curves agrees with it within 2 mV in the tests.

The figures below come from ``signoff run signoff/nbl_slice.toml`` on the extracted bitcell at 0.9 V.

.. list-table::
   :header-rows: 1

   * - corner
     - read SNM at -40 C (mV)
     - read SNM at 85 C (mV)
     - hold SNM at -40 C (mV)
     - hold SNM at 85 C (mV)
   * - tt
     - 219.1
     - 185.4
     - 404.6
     - 366.9
   * - ss
     - 240.0
     - 215.2
     - 415.6
     - 388.6
   * - ff
     - 197.3
     - 157.1
     - 385.4
     - 343.4
   * - fs
     - 194.6
     - 159.3
     - 389.5
     - 350.2
   * - sf
     - 246.5
     - 213.7
     - 396.1
     - 372.7

The worst read SNM is 157.1 mV at ff 85 C, 77 mV above the 80 mV of the read_snm row. Extraction adds
only wiring capacitance, about 3 fF in all, so these DC figures equal those of
``signoff sim signoff/nbl_slice.toml snm --schematic`` at each corner to 0.01 mV.
