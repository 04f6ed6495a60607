Block dac10_msb
===============

``dac10_msb`` is the routed array of *Routing* with the bias block and the
decoupling of VB0 and VBCAS beside it (``rumgrid/block.py``). Its schematic,
``cells/dac10_msb.spice``, is generated from the placement by
``rumgrid.schematic`` and holds the routed array, the bias block and the
decoupling as three instances, with no ideal element.

Floorplan
---------

The array with its dummies and guard ring takes 361.59 x 520.04 um. The
bias block (54.42 x 59.1 um) sits 4 um left of the guard ring with its
bottom 45.7 um above the array's, and the decoupling (48.2 x 289.5 um)
stands 10 um above the bias block, both right-aligned to the same line.
The block is 424.86 x 520.04 um, 220,944 um2 (0.221 mm2) from ``make
layout`` of 2026-12-22, against the plan's estimate of about 0.23 mm2 and
the 0.3 mm2 limit.

VB0 and VBCAS reach the array in Metal5 and drop through Via4 onto the
Metal4 VB0 and VBCAS straps of column 0, which every cell shares by
abutment. The bias block's VB0 leaves its left edge, climbs to Metal5 and
runs under the block to row 0; its VBCAS leaves its right edge in Metal4 and
climbs to Metal5 in row 1. The decoupling's TopMetal1 plates of each net are
taken out on its right side in TopMetal1 and reach the straps in Metal5 in
rows 2 and 5. Every feed enters at a height clear of the AVSS bands' tie
stacks.

The bias block's AVSS and the decoupling's Metal5 bottom plates run in
TopMetal1 into the AVSS bands of rows 0 and 3. The block's AVSS pins are
the sixteen band ends, on both sides of the array.

Ports
-----

======================  =====================================  ==================================
Port                    Layer and place                        Description
======================  =====================================  ==================================
AVDD                    Metal4, right edge of the bias block   3.3 V analog supply
AVSS                    TopMetal1, both ends of every band     ground and substrate
IREF                    TopMetal1 tab of the bias block        reference current into the pin
IOUTP, IOUTN            TopMetal2, bottom edge                 current outputs
D1 to D63, DB1 to DB63  Metal5, top edge                       switch inputs, D<k> to sequence k
B0 to B3, BB0 to BB3    Metal5, top edge                       the bank's switch inputs
======================  =====================================  ==================================

Sign-off
--------

``dac10_msb`` is a cell of ``signoff/dac10_msb.toml`` with
``parasitics = "rc"``. It is clean in signoff's drc and lvs (6,012 devices
with the dummies, 139 ports) and matches on the kit's KLayout LVS deck
(``make lvs-klayout``), and its ``area`` row is measured. The order check
of *Routing* traces its switch lines in the routed array. The block's
electrical rows (linearity, full scale, settling, stress) wait for their
benches on this netlist and stay on the pending list.

Extraction and first operating point
------------------------------------

Signoff's rc extraction of the block gives 6,012 devices (1,456 npn13G2,
4,544 rppd segments, 7 cmim, 5 sg13_lv_nmos), 111,829 wire resistors and
88,674 capacitors on about 20,600 nodes, in 11 minutes on one core
(``signoff extract`` of 2026-12-22). One operating point of that netlist
with every switch on its D side, on KLU and one core, gives the full-scale
current and the cost that the block's benches are sized from. It starts
VB0, VBCAS and every cell's tail and common node near their levels, as the
benches do. *Static linearity* gives it at every corner with ``make
linearity``.

==========  ===============  ==============================
Corner      Full scale (mA)  Operating point, one core (s)
==========  ===============  ==============================
tt          1.9908           475
ss_hot      1.9810           435
==========  ===============  ==============================

From the first version of that bench (``scripts/block_op.py``, since folded
into ``scripts/block_bench.py``) on 2026-12-22, each corner on one core
of its own. The lumped ``array_settle`` bench, with no wiring between the
cells, gives 1.9951 and 1.9850 mA at the same corners, 0.2 % more.
