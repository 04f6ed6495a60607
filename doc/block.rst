Block dac10_msb
===============

``dac10_msb`` is the routed array of *Routing* with the bias block and the
decoupling of VB0 and VBCAS beside it (``rumgrid/block.py``). Its schematic,
``cells/dac10_msb.spice``, is generated from the placement by
``rumgrid.schematic`` and holds the routed array, the bias block and the
decoupling as three instances, with no ideal element.

Floorplan
---------

The array with its dummies and guard ring takes 361.59 x 520.04 um. A
20 um TopMetal2 ground strap stands 2 um outside each side of it, and a
20 um TopMetal1 run lies 2 um below it, as described under *Ground
return*. The bias block (54.42 x 59.1 um) sits 4 um left of the left strap
with its bottom 45.7 um above the array's, and the decoupling (48.2 x
289.5 um) stands 10 um above the bias block, both right-aligned to the same
line. The block is 469.01 x 542.04 um, 254,222 um2 (0.254 mm2) from ``make
layout`` of 2026-12-22, against the 0.3 mm2 limit. Before the straps, the
run and the taller bottom dummy row it was 424.86 x 516.51 um (219,444 um2).

VBCAS reaches the array in Metal5 and drops through Via4 onto the Metal4
VBCAS strap of column 0, which every cell shares by abutment. The bias
block's VBCAS leaves its right edge in Metal4 and climbs to Metal5 in row 1.
The decoupling's TopMetal1 plates of each net are taken out on its right
side in TopMetal1 and reach column 0's VB0 and VBCAS straps in Metal5 in
rows 2 and 5. Every feed enters at a height clear of the AVSS bands' tie
stacks. VB0 is fed into every column, as described under *VB0 feed*.

Ground return
-------------

Each AVSS band of the routed array is extended in TopMetal1 under the
strap on its side, and a 10 x 10 array of TopVia2 cuts joins it to the
strap, so both ends of every band reach a strap. The straps run from the
run below the array up to the top band, and each strap meets the run
through another 10 x 10 TopVia2 array. The run spans both straps, and the
block's only AVSS pin (TopMetal1, 4 x 4 um) sits on the bottom edge at the
run's centre, which is the array's centre, so both straps see the same
path to the pin. The bias block's AVSS and the decoupling's Metal5 bottom
plates run in TopMetal1 into the joins of rows 0 and 3 under the left
strap. ``routed_array`` keeps its own AVSS pins at the band ends.

The IOUTP and IOUTN TopMetal2 runs of the array continue down over the
AVSS run to pins on the block's bottom edge. The straps and the run derive
from the array's extent and its band pins, so a taller dummy row moves
them with it.

By hand, with the sheet resistances of *Routing*, a strap has 59.41 / 20 =
2.97 squares of TopMetal2 per row pitch, or 0.033 ohm, and 24 squares
(0.26 ohm) from the run to the top band. Each band sends 0.125 mA to each
strap, so the segment below row k carries (8 - k) x 0.125 mA. The top band
therefore sits 0.033 ohm x 0.125 mA x (1 + 2 + ... + 7) = 0.114 mV above the
bottom band, and the 65 um from the bottom band to the run add 1 mA x
0.036 ohm = 0.036 mV, 0.15 mV in all from the top band to the run. Each
half of the run is 193 um of 20 um TopMetal1, 0.17 ohm, which drops
0.17 mV at 1 mA, the same for both straps. A TopVia2 array is 1.1 ohm /
100 = 0.011 ohm, which is 1.4 uV at a band's 0.125 mA.

VB0 feed
--------

The bias block's VB0 leaves its left edge, climbs to Metal5 and drops 1 um
wide to y = 20 um of row 0, below the legs. A 6 um Metal5 run then crosses
the bottom row, and a Via4 stack lands it on the Metal4 VB0 strap of every
column. In columns 1 to 7 a 2 um Metal5 riser continues up the strap to
row 7, with a Via4 stack in every row. Column 0 has no riser because the
VBCAS feeds cross it in Metal5. The run lies below every switch line's
end, and a riser sits at x = 0.65 um of its slot, 2.8 um from the tie
stacks' Metal5 and 17 um from the switch-line tracks.

VB0 carries the legs' base currents and the bank's diode leg (5.21 uA),
which sits at row 3, column 4. In signoff's rc extraction the bases of all
63 unary cells are one node, so the drop along VB0 in the array is
estimated by hand. A Metal4 strap is 17.43 ohm per row pitch, the three
Metal1 base bars of a row 6.51 ohm per column pitch, the 6 um run 0.63 ohm
per column pitch and a 2 um riser beside its strap 2.27 ohm per row pitch.
Before the run, VB0 entered column 0 only and spread along row 0's base
bars, I x 6.51 ohm x (7 + 6 + ... + 1) / 8 to column 7, and climbed the
eight straps in parallel. With the run, each column draws its own current
where it meets the run, so the bank's 5.21 uA crosses only four column
pitches of the 6 um run.

==========================================================  ========  ========
Quantity                                                    tt        ss_cold
==========================================================  ========  ========
leg device beta at 1.74 uA                                  1090      862
base current of a unary cell                                28.7 nA   36.3 nA
VB0 current into the array                                  7.05 uA   7.53 uA
column 0's feed to row 7, column 7, before                  0.21 mV   0.22 mV
column 0's feed to row 7, column 7, with the run            0.019 mV  0.020 mV
bias pin to column 0's feed, before (0.3 um Metal5)         0.27 mV   0.28 mV
bias pin to column 0's feed, with the 1 um drop and run     0.046 mV  0.049 mV
==========================================================  ========  ========

The betas are from the one-device sweeps ``tests/cases/npn_dc`` and
``tests/cases/npn_dc_ss_cold`` in ``make pytest``. The drop from the bias
pin is the same for every cell and lowers the full scale by about 0.12 %
per mV. The bank's current rising in column 4 makes the largest
difference between cells. Up its riser it is at most 5.21 uA x 3 x 2.27
ohm = 0.035 mV, and less because the base bars share it with the
neighbouring risers.

Ports
-----

======================  =====================================  ==================================
Port                    Layer and place                        Description
======================  =====================================  ==================================
AVDD                    Metal4, right edge of the bias block   3.3 V analog supply
AVSS                    TopMetal1, bottom edge, centre         ground and substrate
IREF                    TopMetal1 tab of the bias block        reference current into the pin
IOUTP, IOUTN            TopMetal2, bottom edge                 current outputs
D1 to D63, DB1 to DB63  Metal5, top edge                       switch inputs, D<k> to sequence k
B0 to B3, BB0 to BB3    Metal5, top edge                       the bank's switch inputs
======================  =====================================  ==================================

Sign-off
--------

``dac10_msb`` is a cell of ``signoff/dac10_msb.toml`` with
``parasitics = "rc"``. It is clean in signoff's drc and lvs (139 ports;
its rc netlist holds 6,021 devices, 111,718 wire resistors and 95,109
capacitors in the CI run of d393c27) and matches on the kit's KLayout LVS deck
(``make lvs-klayout``), and its ``area`` row is measured. The order check
of *Routing* traces its switch lines in the routed array. The
``linearity`` and ``fullscale`` benches hold its ``inl``, ``dnl``, ``ifs``
and ``bias_spread`` rows at five corners, and ``inl_mc`` and ``dnl_mc`` over
signoff's 40 mismatch samples at tt (*Static linearity*). The major carries
are measured outside CI, so ``carry_gap`` stays on the pending list, as do
the settling and stress rows, whose benches are not built yet.

Extraction and first operating point
------------------------------------

Signoff's rc extraction of the block before the dummy ties and the
ground straps gave 6,012 devices (1,456 npn13G2, 4,544 rppd segments,
7 cmim, 5 sg13_lv_nmos), 111,829 wire resistors and 88,674 capacitors on
about 20,600 nodes, in 11 minutes on one core (``signoff extract`` of
2026-12-22 at commit f321560). One operating point of that netlist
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

From the first version of that bench (``scripts/block_op.py``, since
replaced by the linearity bench) on 2026-12-22, on the block before the
dummy ties and the ground straps, each corner on one core of its own. The lumped ``array_settle`` bench, with no wiring between the
cells, gives 1.9951 and 1.9850 mA at the same corners, 0.2 % more.

AVSS at the cells
-----------------

With the straps and the run, ``signoff extract signoff/dac10_msb.toml
dac10_msb`` of 2026-12-22 gives 116,594 wire resistors and 93,821
capacitors in 5.4 minutes on one core. The extracted AVSS is one port node
at the pin, and the rest of the net carries resistance, so the operating
point shows how far each cell's ground sits above the pin. The figures
below come from the full-scale deck of the linearity bench's first version
run on that netlist with the 81 shorted dummy npn13G2 removed, outside the
make targets, before the dummies were tied off. signoff's ``linearity``
bench now prints the spread at every corner (*Static linearity*). A cell's AVSS end is the mean of its six emitter resistors' ground
ends, and the spread is that of VB0 - AVSS over the 63 unary cells, whose
budget is 0.5 mV.

======================  =====================  ================  ==========
Layout and corner       AVSS ends above the    Spread of         Full scale
                        pin (mV)               VB0 - AVSS (mV)   (mA)
======================  =====================  ================  ==========
bands only, tt          1.36 to 3.19           1.83              1.9908
with straps, tt         0.70 to 0.83           0.129             1.9959
with straps, ss_cold    0.70 to 0.83           0.129             1.9956
======================  =====================  ================  ==========

Both were run on 2026-12-22, the first on the extraction before the
straps. With bands only, every band end was labelled AVSS but reached the
port only through the array, so the rows nearest the port's end sat lowest.
With the straps, row 0 sits 0.70 to 0.74 mV above the pin and row 7 0.74 to
0.83 mV, close to the 0.15 mV that the straps add by hand, and each row is
up to 0.09 mV higher in its middle than at its ends. A cell's current moves
about 0.12 % per mV, so 0.129 mV is a spread of about 0.015 %.
