Cell layouts
============

The unary cell of ``dac10_msb`` is built from two primitives, a current leg
and a switch pair, and it abuts its neighbours on all four sides so that the
array placer can tile it without channels. Every layout comes from
``make layout`` (generators in ``rumgrid/cells/``), and every schematic in
``cells/`` but the array's is written by hand.

======================  ==========================================  ==============
Cell                    Contents                                    Size (um)
======================  ==========================================  ==============
``bank_tile``           binary bank among eight unary cells         127.8 x 178.23
``bias``                replica legs, followers, mirror, MIM        54.42 x 59.1
``binary_bank``         four binary LSB cells and a dummy leg       42.6 x 59.41
``current_cell``        one leg: three npn13G2 over one rppd chain  7.1 x 52.1
``decoupling``          three cmim plates on each of VB0, VBCAS     48.2 x 289.5
``switch_pair``         two npn13G2 with common emitters            16.0 x 7.11
``unary_cell``          six legs, cascode, switch pair              42.6 x 59.41
``unary_tile``          2 x 2 unary cells, abutted                  85.2 x 118.82
``unary_array``         8 x 8 slots, dummies and guard ring         361.59 x 520.04
======================  ==========================================  ==============

``unary_array`` is described in *Array layout*.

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

Binary bank
-----------

The binary bank holds the four LSB cells of ``dac10_msb`` (1, 2, 4 and
8 LSB) and fills one slot of the unary array. Its prBoundary is taken from a
built ``unary_cell``, so it is 42.6 x 59.41 um, and it abuts unary cells on
all four sides as they abut each other. The ports are:

===========  =========================================================
Port         Description
===========  =========================================================
IOUTP        output, carries bit k's current while Bk is high
IOUTN        output, carries bit k's current while BBk is high
B0 to B3     switch bases, IOUTP side
BB0 to BB3   switch bases, IOUTN side
VB0          leg bases, shared by every cell
VBCAS        cascode bases, shared by every cell
AVSS         ground and substrate
===========  =========================================================

The first 7.1 um of the slot hold a dummy leg, a ``current_cell`` placed
where a unary cell has its first leg, with its collector tied to its base
on VB0. The left edge is therefore a unary cell's left edge, with the same
rails and resistor implants. The Metal4 straps for VB0, VBCAS and AVSS run
from the bottom edge to the top edge, and VBCAS crosses the top in Metal3,
as in a unary cell.

To the right of the dummy, five columns at a 6.7 um pitch hold six rows of
npn13G2 at the 7 um row height. At this pitch the pSD rings of neighbouring
devices meet, and the outer columns keep 1.0 um from the leg resistors'
implants beside them (the dummy's on the left, the neighbour's on the
right). At the unary cell's 7.1 um pitch the five columns would fill the
space exactly, leaving the outer devices' pSD 0.2 um from those implants,
which breaks pSD.b.

=============  ==========================================================
Row y (um)     Devices
=============  ==========================================================
21, 14         four ``switch_pair`` instances, two per row, 1.0 um apart
7              the four cascodes, each over the strap of its bit's tail
0, -7, -14     the 15 leg devices, of bits 2 2 3 3 3, 1 2 3 3 3 and
               1 2 0 3 3 from the left
=============  ==========================================================

The top row lies at the unary cell's switch row, so the cell above sees the
edge it sees over a unary cell. Each device row has its own Metal1 rails. A
leg row's collector rail is split where the bit changes, and a Metal3 strap
joins a bit's collectors (Tk) across the rows and up to its cascode's
emitter. Each cascode's collector rises in Metal3 to the common emitters of
its pair, and IOUTP and IOUTN join the pairs in Metal3 and Metal2. The leg
emitters are joined in Metal2 down the columns and across under the top leg
row. Metal4 carries only the bias straps, and Metal5 and above are left to
the router.

The 16 rppd segments (w = 0.5 um, l = 33.8 um, b = 0) lie along x below the
legs at the 0.68 um pitch, turned a quarter, with their bodies 0.85 um from
the dummy and from the right edge. From the top they are the shared segment
(Z to AVSS), bit 3 (one), bit 2 (two), bit 1 (four) and bit 0 (eight),
joined head to head as in a leg. Each chain end is carried in Metal1 along
its own segment to a Metal2 lane. Each Ek comes straight down from its
column, Z is collected on a lane at the left, and AVSS goes up to the lowest
ring rail.

The edges abut as follows:

* Only AVSS (the ring rails), VB0 (the base rails of the dummy and of the
  top leg row) and VBCAS (the Metal3 rail, and a stub of the top row's base
  rail at the left) reach the side edges. Every other rail stops at least
  0.2 um short, like the unary cell's tail rails.
* The pSD and EXTBlock of the segments span the slot from side to side and
  merge with the dummy's and the right neighbour's leg resistors. SalBlock
  stops at the bodies.
* The implants stop 0.31 um above the bottom edge, as in a unary cell, and
  the npn pSD of the top row reaches the top edge.

``bank_tile`` places the bank in the middle of a 3 x 3 block of slots with
eight unary cells around it, numbered 0 to 7 along the rows from the bottom
left. The bank's IOUTP and IOUTN are labelled IOUTP8 and IOUTN8. The bank
and the tile are clean in signoff's drc and lvs (56 and 704 devices), the
bank also in pex, and both match on the kit's KLayout LVS deck
(``signoff run`` and ``make lvs-klayout``, 2026-12-21).

Bias cell
---------

The bias cell sets VB0 and VBCAS for the array from IREF. It sits outside
the array's guard ring, so it abuts nothing, and its prBoundary is its drawn
extent, 54.42 x 59.1 um (3,216 um2).

Six legs lie in a row exactly as in the unary cell, tail rails (TR) joined,
so that the replica sees the layout of a unary cell's legs. The device row
above them, at the unary cell's row height, holds the replica cascode QRC at
the unary cascode's place, then QF0, QFB and the diode QD at the 7.1 um
pitch, on one ring rail. The rppd chains continue the legs' resistor row to
the right at the same 0.68 um pitch, 17 segments of the leg's kind in two
runs, P to VB0 to G (2 + 7) and AVDD to N to XD (3 + 5). Their inner nets
are taken from the head joins. N (a lower join) and G (the last segment's
lower head) come up over the segments in Metal3. ``bias_mirror`` stands
above the chains at the right of the device row, its tap strip on the row's
ring rail. AVDD, N and XD run along the device row in Metal4.

QF0 drives VB0 through XRISO, a straight rppd (w = 0.5 um, l = 2 um) that
keeps the follower stable into the array's bases. It stands right of QD,
where the row has room before the mirror. Its lower head is tied to the QD
emitter (VB0), and its upper head runs back to the QF0 emitter (VF) in Metal2.

The MIM (w = l = 36.5 um) lies over the legs, from the upper part of their
resistors to the middle of the device row. Nothing below it is wired above
Metal4, so it takes no area of its own. Its Metal5 bottom plate is AVSS and
is reached by a via stack on the first leg's ground strap. The TopMetal1 top
plate is IREF and has a tab up to a TopVia1 on a Metal5 island, 0.34 um
above the bottom plate, over the Metal1 IREF wire between QRC and QF0.

=========  =============================================================
Port       Layer and place
=========  =============================================================
IREF       TopMetal1 tab of the top plate, above QRC and QF0
VB0        Metal1, leg base rail at the left edge
VBCAS      Metal4, right edge
AVDD       Metal4, right edge
AVSS       Metal1, leg ring rail at the left edge
=========  =============================================================

The cell is clean in signoff's drc, lvs (106 devices) and pex, and matches
on the kit's KLayout LVS deck (``signoff run`` and ``make lvs-klayout``,
2026-12-21).
