Array layout
============

``unary_array`` is the 8 x 8 grid of ``dac10_msb``: 63 unary cells in their
switching order, the binary bank in the slot at row 3, column 4, one ring of
dummy pieces and a ptap guard ring. ``rumgrid/place.py`` draws it from
``designs/dac10_msb/placement.csv`` inside ``make layout``, and
``rumgrid.schematic`` writes its schematic from the same file.

Slots
-----

A slot is the unary cell's abutment box, 42.6 x 59.41 um, and the grid's
pitch is read from that box. Rows count up from the bottom and columns from
the left, as in ``placement.csv``. The placer puts a ``unary_cell`` at the
slot of every sequence number and the ``binary_bank`` in the outline's hole.
Cells abut on all four sides, so VB0, VBCAS and AVSS are shared through
their rails and Metal4 straps, and each cell keeps its own tail.

The array's top cell carries these labels:

==================  ===========================================================
Label               Place
==================  ===========================================================
D<k>, DB<k>         left and right ends of the switch bases of the cell with
                    sequence number k (1 to 63)
B0 to B3, BB0..BB3  the bank's switch bases
IOUTP, IOUTN        every cell's and the bank's collector ends, one label each
VB0, VBCAS, AVSS    once, on the rails of the cell at row 0, column 0
==================  ===========================================================

The outputs are separate pieces until the router joins them. signoff's lvs
takes the pieces of IOUTP and IOUTN as joined by the level above
(``joined`` in ``signoff/dac10_msb.toml``), and the schematic joins them,
as the routed array will.

Dummies
-------

An edge cell must see, within 7.0 um of its outline, the same front-end
layers as an inner cell sees from its neighbour. These are every layer below
the wiring: Activ, GatPoly, the implants and blocks, the npn13G2's own layers
and the contacts. The distance is one leg pitch (7.1 um) across and one npn
row (7.0 um) up, so every device at an edge has the nearest device of its
kind beyond the edge, as it has inside the grid. The effects that dummies
guard against (poly lithography and etch loading on the rppd segments, STI
stress and implant edges at the npn13G2) act over a micrometre or two.

Each dummy piece holds every device of a unary cell that reaches into the
7.0 um band beside the grid, at its place in the cell, and its outline is
that band grown to hold those devices whole (``rumgrid/cells/dummy.py``).
The pieces are therefore thinner than a slot. Those below the grid grow
further, away from it, to hold the rppd that ties their emitters:

=============  ================  =====================================================
Piece          Size (um)         Devices
=============  ================  =====================================================
left           7.1 x 59.41       the sixth leg: three npn13G2 and its rppd chain
right          10.35 x 59.41     the first leg and the cascode npn13G2
below          42.6 x 10.64      the cascode and switch-pair npn13G2 row
above          42.6 x 30.78      the six legs' rppd chains (60 segments)
corners        as their row      upper right: first leg's chain; upper left: sixth
               and column        leg's chain; lower right: cascode; lower left: none
=============  ================  =====================================================

The row above is the only deep one, because the cell's lowest 7 um is its
resistor field, and its segments are drawn whole (29.25 um) rather than cut
short, so they are the same devices as the legs'.

No dummy carries current. Every dummy npn13G2 is off, with its base and
collector bars strapped to its own ring rail (AVSS) and its emitter taken to
AVSS through rppd. Base and emitter must not share a net, because the kit's
VBIC model then returns a NaN temperature in ngspice's first Newton steps at
27 C, and the block's operating point falls back to gmin stepping.

=============  ==============================================================
Piece          Emitter tie
=============  ==============================================================
left, right    the leg's three emitters on the head of its own chain of ten
               segments, the far end on AVSS, as in a working leg; on the
               right the cascode's emitter joins them in Metal2
below          the three emitters on a Metal2 bus to one straight rppd
               (w = 0.5 um, l = 2 um) hung under the cascode, whose lower
               head rises to the ring rail
lower right    the cascode's emitter on the same 2 um segment
above, upper   no npn13G2; every rppd segment has both heads on one AVSS bar
corners
=============  ==============================================================

The 2 um segment lies wholly beyond the 7.0 um band, with its implants
0.31 um (EXTB.c) below the npn13G2's pSD, which makes the pieces below the
grid 3.53 um deeper than the band alone. The operating point of each tie
alone converges directly at 27 C and -40 C (``tests/test_dummy_tie.py``).

The segments of the pieces above are shorted devices, which signoff's lvs
drops. The tied dummies are not, so ``cells/unary_array.spice`` lists them
and ``cells/routed_array.spice`` lists the shorted segments as well. The
dummies' Metal1 differs from the cell's: the leg rails are left out, so
that no dummy metal meets the array's VB0 rails at the edges. Each dummy's
ring rail meets the array's AVSS row rail at the grid's side edges.

Guard ring
----------

A closed ptap frame of Activ, pSD and Metal1 surrounds the dummies at
1.0 um from their outline, with two rows of contacts along its whole
length. Every dummy rail that reaches the outer edge of the dummies is
carried to the ring's Metal1, so each row's AVSS rails reach the ring on
both sides through the side dummies.

=================  ==========  ===============================================
Parameter          Value       From the kit's rules
=================  ==========  ===============================================
``GUARD_ROWS``     2           contact rows
``GUARD_WIDTH``    0.64 um     2 x Cnt.a + Cnt.b + 2 x Cnt.c
``GUARD_PITCH``    0.34 um     Cnt.a + Cnt.b
``PSD_C1``         0.03 um     pSD.c1, pSD enclosure of the ring's Activ
``GUARD_SPACE``    1.0 um      Activ of the ring to the dummies' outline
=================  ==========  ===============================================

Area
----

``make layout`` of 2026-12-22 printed these figures:

===========================================  ==================================
Item                                         Area
===========================================  ==================================
Array with dummies and ring                  361.59 x 520.04 um, 188,041 um2
64 slots alone                               340.8 x 475.28 um, 161,975 um2
Bias block                                   3,216 um2
Decoupling of VB0 and VBCAS, 9.96 pF each    48.2 x 289.5 um, 13,954 um2
Block estimate                               205,211 um2 (0.205 mm2)
===========================================  ==================================

The estimate counts no wiring between the parts. The drawn block, with
its ground straps, the run below the array and the gaps, is 254,222 um2
(*The block*), under the 0.3 mm2 limit. *Full-scale settling and
decoupling* says where the capacitors sit.
Full-size dummy slots would have made the array alone 0.253 mm2.

Layout checks
-------------

``make check-layout`` runs three checks on ``build/gds/unary_array.gds``.
They read only the GDS with ``klayout.db`` and fail on a missing or
unreadable file.

==================================  ==========================================================
Check                               Fails when
==================================  ==========================================================
``rumgrid.checks.dummy_row``        the front-end layers within 7.0 um beside any edge slot,
                                    on each of its eight sides that face no slot, differ from
                                    what a unary cell holds at that place; it names a whole
                                    missing row or column
``rumgrid.checks.guard_ring``       no closed ptap frame encloses every device, the frame is
                                    not rectangular, or a side has no contact or a stretch of
                                    more than 1.0 um without one
``rumgrid.checks.labels``           a D<k> or DB<k> lies in another slot than
                                    ``placement.csv`` gives, or a label is missing, doubled or
                                    outside every slot
==================================  ==========================================================

``make check-layout`` also runs ``rumgrid.checks.base_emitter`` on
``cells/dac10_msb.spice``. It flattens the netlist below the named
subcircuit and fails when any npn13G2 has its base and emitter on one net,
naming the first few. A netlist that cannot be read, a missing subcircuit
and one without npn13G2 fail as well (exit 2). It reads the flat netlist of
``signoff extract`` too, for example:

.. code-block:: sh

   python -m rumgrid.checks.base_emitter build/extracted/dac10_msb.spice --top dac10_msb

Two planted faults hold the first two checks to their task. Each is a patch
to the placer that signoff applies to a copy, rebuilds with ``make layout``
and runs ``make check-layout`` on:

* ``tests/faults/no_dummy_row.patch`` leaves out the row of dummies above
  the grid, and ``dummy_row`` fails.
* ``tests/faults/no_guard_ring.patch`` leaves out the ring, and
  ``guard_ring`` fails.

``make array-plot`` writes ``build/plots/unary_array.png`` from the GDS,
with each slot's sequence number, the dummies and the ring.

Sign-off
--------

``unary_array`` is a cell of ``signoff/dac10_msb.toml``. It is clean in
signoff's drc, lvs and pex. The kit's KLayout LVS deck is not run on it
(``make lvs-klayout`` leaves it out), because the deck takes the output
pieces as separate nets. ``routed_array`` (*Routing*) takes its place
there, with the shorted dummy segments listed in its schematic too,
because that deck keeps shorted devices where signoff's lvs drops them.
