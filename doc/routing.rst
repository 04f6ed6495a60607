Routing
=======

``routed_array`` is the placed array of *Array layout* with its two output
trees and its AVSS bands drawn over it by ``rumgrid/route.py``. Every unary
cell's output reaches its pin through the same path, and the router writes
what each path is made of into ``designs/dac10_msb/trunks.csv``.

Output trees
------------

Each output is an H-tree over the 64 slots: six levels of binary splits,
TopMetal1 where a split runs in x and TopMetal2 where it runs in y, with a
TopVia2 wherever one level meets the next. The root sits at the centroid of
the leaves, near the array centre, and one TopMetal2 run takes it straight
down to a 2 x 2 um pin on the bottom edge. Every leaf therefore has the
same wire lengths and via count by construction.

IOUTP and IOUTN sit at the same height in a cell, 15.5 um apart, so the
IOUTN tree is the IOUTP tree moved 15.5 um in x and 4.0 um in y. Its x
segments then run one TopMetal1 pitch and more above the IOUTP ones, and
its y segments 5.8 um from the nearest IOUTP ones. Each IOUTN leaf climbs to
TopMetal1 at its pin and takes a 4.0 um TopMetal1 jog up to its tree.

=====================  ===============  ==========================================
Part                   Size             Rule
=====================  ===============  ==========================================
TopMetal1 segments     2.0 um wide      TM1.a 1.64 um, widened to carry a TopVia2
TopMetal2 segments     2.0 um wide      TM2.a
Via1 to Via4           2 x 2 cuts       V1.a, V1.b, 0.05 um enclosure (V1.c1)
TopVia1                2 x 2 cuts       TV1.a, TV1.b, TV1.c, TV1.d
TopVia2                1 cut            TV2.a, TV2.c, TV2.d
=====================  ===============  ==========================================

A unary leaf is a stack from the cell's Metal1 collector pin up to the tree.
Its Metal5 landings (1.46 um) sit at x = 17.75 and 33.25 um of each slot,
so Metal5 from x = 18.6 to 32.4 um of every slot stays free for the switch
lines: 13.8 um, enough for 22 lines a column at the Metal5 pitch. The bank's
collector pins have its own Metal2 beside them, so its leaves start on the
bank's output straps in Metal3 and reach the tree through a 1.0 um Metal5
stub.

Before the array, ``routed_tile`` runs the same router on a 2 x 2 tile of
unary cells with both trees. Both cells are clean in signoff's drc and lvs,
and match on the kit's KLayout LVS deck.

Switch lines
------------

Every switch input enters on the top edge as a Metal5 pin (D1 to D63, DB1
to DB63, B0 to B3, BB0 to BB3) and runs straight down its column in Metal5,
0.2 um wide (Mn.a) on a 0.46 um pitch, to the height of its cell's base
bar. There a Via4 takes it to a Metal4 jog, and single Via3, Via2 and Via1
cuts take it down to the base bar's end. The tracks lie between the two
tree stacks of each slot, 0.25 um (Mn.e) from their Metal5 landings, 29
tracks from x = 18.83 to 31.71 um of the slot. A unary cell's D line turns
left to its pin and its DB line right, so the D lines take tracks from the
left end and the DB lines from the right end; no two jogs at one height
overlap. The bank's column carries 14 unary lines and the bank's 8, with a
free track between the two lines of each bank pair, which turn at one
height: 26 tracks of the 29.

``designs/dac10_msb/switch_lines.csv`` gives each line's Metal5 and Metal4
lengths, cuts, resistance and wire capacitance to the substrate, by the
same table as the trunk report. The longest lines, to row 0, are 453 um of
Metal5 and 238 ohm; the shortest, to row 7, 37 um and 53 ohm.

LVS cannot see the switching order, because the 63 cells are identical.
``rumgrid.checks.order`` (in ``make check-layout``) traces every pin through
the metal and via layers of the GDS to the switch transistors whose base
bars it reaches, and compares their slots and sides with ``placement.csv``
(and the bank's bits with its own labels). It prints every mismatch, a line
that reaches no switch or two, a switch that no line reaches, and a missing
pin. The planted fault ``tests/faults/d_swap.patch`` gives the lines of
sequence numbers 1 and 2 each other's pins; lvs still matches and the order
check fails.

Trunk report
------------

``trunks.csv`` has a row for each leaf of each tree, and ``[[rebuilt]]``
holds it equal to the one that ``make layout`` writes.

===================  ===============================================================
Column               Meaning
===================  ===============================================================
tree, row, column    the tree and the leaf's slot
sequence             the cell's sequence number, or ``bank``
leaf_x_um, _y_um     where the router's path starts, in the array's coordinates
leaf_layer           the layer there (Metal1 for a cell, Metal3 for the bank)
metal1_um ...        length of the path on each layer, root run included
via1 ... topvia2     cuts of each kind on the path
resistance_ohm       leaf to pin, as sheet resistance x squares plus cut resistance
capacitance_ff       wire capacitance of the path to the substrate
===================  ===============================================================

The sheet and cut resistances are the kit's typical extraction values
(Magic's tech file): 0.088 ohm/sq for Metal2 to Metal5, 0.018 for
TopMetal1, 0.011 for TopMetal2, 9 ohm a cut of Via1 to Via4, 2.2 ohm for
TopVia1 and 1.1 ohm for TopVia2. Capacitance uses the same table's area and
fringe values to the substrate, so it is a lower bound: over the array each
wire also sees the cells' metal below it. The summary lines give each
tree's total wire capacitance, each segment counted once.

From ``make layout`` of 2026-12-22 at commit d393c27, with the bottom
dummy row 3.53 um taller than when the trees were first drawn:

===================  ===========  ===========  =========  ==========  ===========
Leaves               Resistance   TopMetal1    TopMetal2  Cuts        Path C
                     (ohm)        (um)         (um)       (Via1-4,    (fF)
                                                          TV1, TV2)
===================  ===========  ===========  =========  ==========  ===========
63 unary, IOUTP      21.2536      149.1        483.94     16, 4, 7    46.14
63 unary, IOUTN      21.3116      153.1        487.94     16, 4, 7    46.75
bank, IOUTP          18.0146      149.1        483.94     8, 4, 7     47.03
bank, IOUTN          17.9054      153.1        487.94     8, 4, 7     47.53
===================  ===========  ===========  =========  ==========  ===========

The 63 unary leaves of each tree agree to the last printed digit, well
inside the 1 % that the report must hold. Of a unary leaf's 21.25 ohm,
17.25 ohm are cuts (9.0 in the Via1 to Via4 arrays, 0.55 in TopVia1 and
7.7 in the seven single TopVia2) and 4.0 ohm is wire. The bank's leaves
are lower because they start on Metal3 and skip Via1 and Via2, and they
add 14.3 and 12.4 um of Metal5 stub. The trees' wire capacitance to the
substrate is 351.5 fF for IOUTP and 373.7 fF for IOUTN. Signoff's rc
extraction of ``routed_array`` gave 24,514 fF of wiring in all before the
dummy row grew (CI run of f321560).

Resistance cross-check
----------------------

signoff's rc extraction gives no resistance to a net that touches an
npn13G2 terminal, so IOUTP, IOUTN, D, DB, VBCAS and COM extract as
capacitance only, while AVSS, VB0 and the tails carry resistors.
``rumgrid.checks.tree_resistance`` therefore extracts each tree from the
GDS with KLayout's own resistance extractor (``klayout.pex``, square
counting, the same sheet and cut values) and compares the pin-to-leaf
resistance with the report. It runs in ``make check-layout`` and fails
beyond 10 %.

From ``make check-layout`` on 2026-12-22 at commit d393c27:

=====  =========  ======  ===========  ============  =====
Tree   Leaf       Slot    Report       Extracted     Ratio
                          (ohm)        (ohm)
=====  =========  ======  ===========  ============  =====
IOUTP  4          (4, 3)  21.254       21.275        0.999
IOUTP  6          (7, 7)  21.254       21.275        0.999
IOUTP  bank       (3, 4)  18.015       17.983        1.002
IOUTN  4          (4, 3)  21.312       21.297        1.001
IOUTN  6          (7, 7)  21.312       21.297        1.001
IOUTN  bank       (3, 4)  17.905       17.837        1.004
=====  =========  ======  ===========  ============  =====

Sequence 4 is the unary leaf nearest the centre and 6 the one farthest from
the pin. Every one of the 128 leaves agreed within 0.4 % (``--leaves all``)
before the dummy row grew; that run was not repeated.
The extraction takes about 4 s.

What the missing resistance changes
-----------------------------------

All 64 leaves of a tree in parallel look like about 4.5 ohm from the pin:
1.5 ohm of root run, 1.1 ohm of the root's TopVia2, and the rest shared
down the levels (by hand from the report's parts). At full scale that
drops the cells' collectors by 2 mA x 4.5 ohm = 9 mV against the pin.
The ``array_settle`` runs give the array's output conductance: raising the
load from 12.5 to 25 ohm a side lowers the output by 25 mV and the full
scale by 8 nA at tt (5 nA at ss_hot and ff_hot), 0.32 uS in all. The
trees' 9 mV therefore cost about 3 nA, or 0.0015 LSB, of full scale, and
less between codes. The same runs moved the settling time by 2 to 4 ps
for 12.5 ohm more of load, so the trees' 4.5 ohm moves it by less than
that.

VBCAS carries only the cascodes' base currents (about 35 nA a cell at
ff_hot, 2.2 uA for the array) along the cells' Metal3 rail and Metal4
straps, so its missing resistance shifts no cell measurably. The switch
lines are not drawn yet; the block's order check and its documents take
them up.

VB0 is different, because besides the legs' base currents it feeds the
bank's diode leg, 5.21 uA at row 3, column 4. In the extracted block the
bases of all 63 unary cells are one node, so its drop is found by hand. In
``dac10_msb`` VB0 is fed in Metal5 onto the bottom of every column's
Metal4 strap and rises in Metal5 up columns 1 to 7, which holds the
farthest cell within about 0.02 mV of column 0's feed at tt and ss_cold
(*Block dac10_msb*, *VB0 feed*).

AVSS
----

Each row of slots has a 20 um TopMetal1 band (y = 34 to 54 um of the
slot, clear of both trees) that runs over the dummies and the guard ring
to both side edges, where it carries an AVSS pin. In every slot three stacks
of 2 x 2 Via4 and 2 x 2 TopVia1 cuts tie it to the cell's Metal4 AVSS strap.
So AVSS leaves the array on the left and the right from every row, and no
ring carries current round the array. In ``dac10_msb`` both ends of every
band join a TopMetal2 strap beside the array, and the two straps meet the
block's one AVSS pin through a TopMetal1 run below it (*Block dac10_msb*,
*Ground return*). The routed array keeps a pin at each band end for its
own LVS and extraction. A band of 15 um or more round the
ring, the other way out, would still bring every row's current along the
ring to where AVSS leaves. A row band fed from both ends drops only
I_row R_band / 8 = 0.25 mA x 0.33 ohm / 8 = 10 uV.

``make avss-spread`` (after ``make signoff``) solves the AVSS resistor
network of signoff's rc netlist of ``routed_array``
(``rumgrid.measure.avss``). Each unary cell draws 31.28 uA at its six
resistor ends, the bank 29.3 uA at its shared resistor and its diode leg
5.21 uA, and the AVSS pieces at the bands' tie stacks are held at 0 V,
located through the piece coordinates of the extraction's ``.res.ext``.
Magic's network keeps no node at the band ends, so the bands are taken as
held at their ties; what the bands add is the 10 uV above.

From ``make avss-spread`` on 2026-12-22: the 63 unary cells sit 0.251 to
0.361 mV above their bands, a spread of 0.111 mV against 0.5 mV. The
cells beside the bank are the highest, as the bank's 29.3 uA enters AVSS at
one resistor. By hand, one cell's rise above its band is its ring rail
(a leg's 5.2 uA over 1.56 ohm a pitch, 0.075 mV on average over six
legs), the single-cut Via1, Via2 and Via3 from its ring rails to the
Metal4 strap (27 ohm a path, four paths, 0.211 mV) and the three tie stacks
(0.029 mV): 0.315 mV, against the solver's mean of 0.294 mV.
