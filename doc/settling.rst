Full-scale settling and decoupling
==================================

Every switch edge dips the common node of each switch pair and pushes charge
into VBCAS through the cascode, and through the tails into VB0. When all 63
cells and the bank switch at once, the bias block must absorb 63 times that
charge, and the output settles only as fast as VB0 and VBCAS recover. The
``array_settle`` bench measures this full-scale step on the extracted bias
block, and it sized the MIM decoupling of both nodes.

Bench
-----

``benches/array_settle.sp`` feeds IREF into the bias block and hangs the
``decoupling`` cell on VB0 and VBCAS. One extracted unary cell and the
extracted binary bank sit on those nodes, each switch input on its own
``rdrive`` with ``tedge`` edges, and both outputs go to AVDD through
``rload`` and a sense source. Every input steps up at 1 ns (code 0 to 1023)
and down at 4 ns.

The other 62 cells are lumped: the drawn cell's VB0, VBCAS, IOUTP and IOUTN
pins are reached through 1 ohm, and four voltage-controlled sources draw 62
times the current in each of those resistors from the same node. All 63
cells see the same nodes and switch together, so this copies their coupling
capacitances, base currents and output currents edge for edge. The drop
across 1 ohm is 31 uV at the outputs and well under 1 uV at the bias pins.
The array's own wiring between cells is not in the lumped form.

The settling time is measured as for the unary cell
(``rumgrid.measure.settle``), with the final values from the operating points
at code 1023 and code 0 and a band of 1/2046 of the step (0.5 LSB). The row
``array_settle`` of ``signoff/dac10_msb.toml`` holds both edges at all five
corners and both loads to 1.5 ns. The block's own ``settle`` row stays on the
pending list until the block is drawn.

Sources controlled by the current in a 0 V sense source failed KLU's
operating point at ff_hot in every gmin and source stepping that ngspice
tried, and Sparse took 2.7 minutes a run at tt and over 6 at ss_hot. With voltage control KLU
converges at every corner, provided VB0 starts low: it sits at 1.25 V at
ff_hot, and a ``.nodeset`` above about 1.35 V fails there, so the bench
starts it at 1.3 V. A run then takes 13 to 20 s on one core.

Decoupling
----------

The review of the cell change estimated about 3.9 uA of error at 1.5 ns for
1.3 kohm followers and no decoupling. The bias block drives VB0 through
about 2.2 kohm and VBCAS through about 0.8 kohm, yet without decoupling the
step settles in 0.56 to 0.77 ns: the estimate was pessimistic, and the limit
is met without a capacitor. The settling time falls with the decoupling on
each node, at tt and 12.5 ohm:

==================  =========  =========
Decoupling (each)   Rise (ns)  Fall (ns)
==================  =========  =========
none                0.672      0.647
5 pF                0.276      0.278
10 pF               0.228      0.230
20 pF               0.177      0.178
40 pF               0.124      0.125
1 nF                0.097      0.097
==================  =========  =========

These runs (``python -m scripts.settle_study --corners tt --loads 12.5
--decoupling none,5,10,20,40,1000``, 2026-12-22) put one kit cap_cmim
element of the stated value on each node. The drawn 9.96 pF gives 0.229 and
0.230 ns.

Beyond 10 pF the gain is small against the area. 10 pF each brings every
corner under 0.3 ns, five times inside the limit, and leaves that margin for
what the block adds: VB0 and VBCAS reach the far cells through the rails of
the array, whose resistance the lumped bench does not see. The capacitor
also holds the bias nodes against code-dependent disturbance.

``decoupling`` holds three 47 x 47 um cmim plates on each node (3.32 pF
each at cap_typ, 9.96 pF a node). The bottom plates share one Metal5 sheet
on AVSS, and the TopMetal1 top plates of each node are joined by a 1.64 um
strap. The cell is 48.2 x 289.5 um (13,954 um2) and clean in signoff's drc,
lvs and pex.

Floorplan
~~~~~~~~~

The decoupling sits outside the guard ring on the left, in one column with
the bias block (54.4 um wide), and both fit beside the array's 520.0 um
height. It is not placed over the array: the MIM lies between Metal5 and
TopMetal1, which carry the switch lines and the output trees there. The
cell uses Metal5 and TopMetal1 only within its own outline, so the router
keeps Metal5, TopMetal1 and TopMetal2 over the whole array, and TopMetal2
also over the capacitor. Its area counts toward the block's, and
``make layout`` prints the estimate: array 188,041 um2, bias 3,216 um2 and
decoupling 13,954 um2, 205,211 um2 (0.205 mm2) against 0.3 mm2.

Results
-------

Both edges at every corner and load, with the drawn decoupling and without
any, from ``python -m scripts.settle_study --decoupling cell,none`` on
2026-12-22 (the runs that ``make settle-study`` makes). The row
``array_settle`` is met at every corner with the decoupling, and would be
without it.

=========  ==========  ==========  ===================  ===================
Corner     Full scale  Load        With decoupling      Without
           (mA)        (ohm)       rise / fall (ns)     rise / fall (ns)
=========  ==========  ==========  ===================  ===================
tt         1.9951      12.5        0.229 / 0.230        0.672 / 0.647
tt         1.9951      25          0.231 / 0.233        0.677 / 0.652
ss_hot     1.9850      12.5        0.268 / 0.270        0.764 / 0.747
ss_hot     1.9850      25          0.272 / 0.273        0.770 / 0.754
ss_cold    1.9949      12.5        0.221 / 0.223        0.558 / 0.537
ss_cold    1.9948      25          0.224 / 0.225        0.562 / 0.541
ff_cold    1.9987      12.5        0.196 / 0.198        0.560 / 0.537
ff_cold    1.9987      25          0.198 / 0.200        0.565 / 0.540
ff_hot     1.9967      12.5        0.239 / 0.241        0.762 / 0.779
ff_hot     1.9966      25          0.241 / 0.243        0.766 / 0.787
=========  ==========  ==========  ===================  ===================

Full scale is i(VSP) - i(VSN) at code 1023, 63 cells and the bank. The
slowest case with the decoupling is ss_hot at 25 ohm, 0.273 ns.

Lumped against drawn cells
--------------------------

At tt and 12.5 ohm, 63 drawn cells, each on its own drivers, in place of
the one cell and its 62 copies (``python -m scripts.settle_study --corners
tt --loads 12.5 --decoupling none,cell --form cells``, 2026-12-22):

==================  ===============  ===============  ==========  =========
Decoupling          Lumped           63 drawn cells   Full scale  Run (s)
                    rise/fall (ns)   rise/fall (ns)   (mA)        drawn
==================  ===============  ===============  ==========  =========
none                0.672 / 0.647    0.672 / 0.647    1.9951      500
drawn, 9.96 pF      0.229 / 0.230    0.229 / 0.230    1.9951      491
==================  ===============  ===============  ==========  =========

They agree in every printed digit, as they should: 63 identical cells on
the same nodes are one cell and 62 exact copies. The comparison holds the
lumped form's gain and sense, not the wiring between cells. A run of the
extracted ``unary_array`` in its place, which carries that wiring (40,751
coupling capacitors), had not finished after 45 minutes at tt and was
stopped; the routed block's rails come with the router.

Common node and VBCAS charge
----------------------------

On an edge the higher of the two switch bases falls to the crossing and
rises again, at 0.4 V in 50 ps (8 V/ns). The common node follows it down
only as fast as the cell current discharges it, and bottoms out where the
rising base catches up, so by hand

  dip = s r T / (r + s),  s = I_cell / C_COM,  r = swing / T

with T = ``tedge``. C_COM is the extracted wiring on COM (3.578 fF) plus the
device capacitances that the operating point gives on it: the cascode's
base-collector and collector-substrate capacitances and both switches'
base-emitter ones (7.493 fF), 11.07 fF in all. With I_cell = 31.20 uA this
is s = 2.82 V/ns and a dip of 104.2 mV, against 182 mV if COM could follow
(swing/2 - VT ln 2). COM couples to VBCAS through 0.1245 fF of extracted
wiring and the cascode's base-collector capacitance (cbc, cbcx and the
parasitic pnp's cbep, 1.2556 fF at the operating point), so the charge one
cell pushes into VBCAS is (0.1245 + 1.2556) fF x 104.2 mV = 0.1438 fC.

At tt, 12.5 ohm, with the drawn decoupling (``make settle-study``, cross-check
step, 2026-12-22):

=============================  =========  ==========  =====
Figure                         By hand    Simulated   Ratio
=============================  =========  ==========  =====
COM dip on the rising edge     104.2 mV   88.4 mV     0.848
Charge into VBCAS, one cell    0.1438 fC  0.1622 fC   1.128
=============================  =========  ==========  =====

The simulated charge is the largest running integral of the current in the
cell's VBCAS pin after the edge, positive into the cell, as the hand figure
expects. For all 63 cells it is 10.2 fC, which moves 9.96 pF by 1.0 mV.

Running it
----------

``make settle-study`` extracts the bias block, the unary cell, the bank and
the decoupling, runs the bench at every corner and load with and without the
decoupling, two runs at a time, and then the cross-check at tt. It takes
about 5 minutes on two cores and is not part of CI. ``--form cells`` runs
63 drawn cells in place of the lumped form at about 8 minutes a run at tt.
