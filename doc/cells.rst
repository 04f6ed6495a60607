Cell layouts
============

The unary cell of ``dac10_msb`` is built from two primitives, a current leg
and a switch pair, and it abuts its neighbours on all four sides so that the
array placer can tile it without channels. Every layout comes from
``make layout`` (generators in ``rumgrid/cells/``), and every schematic in
``cells/`` is written by hand.

======================  ==========================================  ==============
Cell                    Contents                                    Size (um)
======================  ==========================================  ==============
``current_cell``        one leg: three npn13G2 over one rppd chain  7.1 x 52.1
``switch_pair``         two npn13G2 with common emitters            16.0 x 7.11
``unary_cell``          six legs, cascode, switch pair              42.6 x 59.41
``unary_tile``          2 x 2 unary cells, abutted                  85.2 x 118.82
======================  ==========================================  ==============

Current leg
-----------

The three npn13G2 of a leg sit in a column, each with its own Metal1 rails
for the substrate ring, the base and the collector, and their emitters are
joined in Metal2. The emitter resistor hangs below the lowest device. It is
a chain of ten straight rppd PCells (w = 0.5 um, l = 29.25 um, b = 0) at a
0.68 um pitch, joined head to head in Metal1: the lower heads pair segments
1-2, 3-4 and so on, the upper heads pair 2-3, 4-5 and so on, so both ends of
the chain face the transistors. The pSD, EXTBlock and SalBlock of the
segments are merged across the leg, because the 0.18 um poly gaps are below
their spacing rules. SalBlock stops at the bodies so that the heads keep
their silicide.

The kit's KLayout LVS deck reads a bent rppd's l as its end segment plus
about w, where the kit's model takes l per segment, so a bent resistor never
matches there. The straight chain is combined by the deck into one rppd of
l = 292.5 um and matches. signoff's lvs merges the series segments too.

Chain length
~~~~~~~~~~~~

The kit's rppd model gives R = Rsh x leff / (w + 12 nm) + 2 x rz, with
Rsh = 260 ohm/sq at tt and rz = 35e-6 ohm m / w = 70 ohm for each head. A bent
resistor has leff = (b + 1) l + b (2 weff / 1.85 + ps), with
weff = w + 6 nm.

=====================================  =================  =================
                                       Bent (b = 9)       Straight chain
=====================================  =================  =================
Segments                               10 of 28.84 um     10 of 29.25 um
Body length leff                       294.943 um         292.5 um
Body resistance                        149,776 ohm        148,535 ohm
Heads                                  2 x 70 ohm         20 x 70 ohm
Total by hand                          149,916 ohm        149,935 ohm
Total, ngspice op of the kit model     149,916 ohm        149,935 ohm
=====================================  =================  =================

Removing the nine bends takes away 9 x 0.727 um of body (3,323 ohm), and the
18 extra heads add 1,260 ohm, so each straight segment is 1.4 % longer than
a bent one. An exact match would need 29.246 um, so 29.25 um leaves the
chain 19 ohm (0.013 %) above the bent resistor. With 5.206 uA in a replica leg at tt, that raises VB0 by 0.099 mV
by hand. The extracted ``unary`` bench at tt gives VB0 = 1.460525 V with the
chain against 1.460425 V with the bent resistor, 0.100 mV higher, and an
emitter voltage of 0.78057 V across the chain.

The ngspice resistances come from an operating point of one bent rppd, one
segment and a chain of ten, 1 V across each, at tt (``res_typ``, 27 C), in
``tests/cases/rppd/deck.sp``. ``tests/test_rppd_chain.py`` runs that deck and
holds the kit's model to the hand figures within 0.01 %. The
VB0 figures are from ``signoff sim signoff/dac10_msb.toml unary --corner tt``
on the extracted netlists, run on this layout and on the bent layout of the
previous release.

Unary cell
----------

Six legs sit side by side at a 7.1 um pitch, with the cascode and the switch
pair in a row above them. The ports are:

=========  =========================================================
Port       Description
=========  =========================================================
IOUTP      output, carries the cell current while D is high
IOUTN      output, carries the cell current while DB is high
D, DB      switch bases
VB0        leg bases, shared by every cell
VBCAS      cascode base, shared by every cell
AVSS       ground and substrate
=========  =========================================================

Abutment
~~~~~~~~

The cell's abutment box is its prBoundary (189/4), 42.6 x 59.41 um, and a
neighbour is placed one box width or height away. Only the shared nets reach
the box's edges:

* AVSS and VB0 cross the cell in Metal1 on the legs' ring and base rails,
  so cells side by side share them.
* VBCAS crosses the top of the cell in Metal3 (y = 23.4 to 23.7 um, above
  the switch pair), clear of the D and DB rails so that the switch edges do
  not couple into it.
* AVSS, VB0 and VBCAS each have a Metal4 strap (x = 5.15, 0.65 and 2.0 um)
  from the bottom edge to the top edge, so cells above and below share them.
  Metal5 and the top metals are left to the router.

The legs' collector rails (the cell's tail) stop 0.2 um short of the side
edges, so each cell keeps its own tail and no row of cascodes shares one.

The npn13G2 pSD reaches the top edge. The resistor's pSD and EXTBlock stop
0.31 um above the bottom edge (pSD.b and EXTB.c), so a cell stacked above
keeps the rule's distance from the npn pSD below it. This margin makes the
cell 0.075 um taller than the bent-resistor cell, which was 42.6 x 59.335 um.

``unary_tile`` places four cells at the box pitch, numbered 0 to 3 along the
rows from the bottom left, and labels each cell's IOUTP, IOUTN, D and DB with
its number (IOUTP0 and so on) and the shared nets once. It is clean in
signoff's drc and lvs (four separate tails) and matches on the kit's KLayout
LVS deck (``make lvs-klayout``).
