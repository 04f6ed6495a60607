Unary cell benches
==================

Two ngspice decks hold ``unary_cell`` to its five rows in
``signoff/dac10_msb.toml``. Both bias the cell from a diode-connected replica
of six ``current_cell`` legs fed with ``iref``, hold VBCAS 0.7 V above VB0,
drive D and DB through ``rdrive`` from ideal sources whose high level is
AVDD - 0.35 V and low level 0.4 V below it, and tie each output to AVDD
through a 0 V sense source and ``rload``. Both run at a reltol of 1e-5,
because half an LSB is 1 uA on a 2 mA branch, and on the KLU solver from
node sets described under *Solver and starting point*.

``benches/unary.sp``
   Solves the operating point with D high and with D low, then runs a
   transient with a rising edge at 1 ns and a falling edge at 4 ns. It prints
   ``iout_ua`` and ``ioff_pct`` (once for each switch state) and writes
   ``op_high.raw``, ``op_low.raw`` and ``tran.raw``, each with the vector
   ``idiff`` = i(VSP) - i(VSN). Its ``post`` reads those files with
   ``rumgrid.measure.vce`` (``vce_max_v`` and ``vbc_max_v`` over every
   npn13G2 under the DUT, found in the netlist that ngspice ran) and
   ``rumgrid.measure.settle`` (``t_settle_ns``, once for each edge, with the
   final values taken from the two operating points).

``benches/unary_pair.sp``
   Biases two cells from one replica with D high on both and prints
   ``d_pct`` = (IA - IB)/(IA + IB) x sqrt(2) x 100, the spread of one cell.
   The replica's own mismatch moves both cells together, so it drops out of
   the difference.

Running them
------------

You run a bench at one corner with::

   signoff sim signoff/dac10_msb.toml unary --corner tt
   signoff sim signoff/dac10_msb.toml unary_pair --corner tt

Add ``--schematic`` to simulate the schematics instead of the extracted
netlists. The ``unary`` bench runs three times at each corner: once plain and
once for each ``rload`` of the settle row. ``unary_pair`` runs the row's 40
mismatch samples at each of the five corners.

The ``post`` starts in the project's root, not in the run folder, so it
names every file as ``$SIGNOFF_DIR/...``. Any ``name = number`` line that it
prints becomes a figure. If you move the edges in the deck (``t1``, ``t2``),
change ``--edges`` in the post to match.

Results
-------

Extracted netlists of the layout with each leg's resistor as a chain of ten
straight rppd segments, from ``signoff run signoff/dac10_msb.toml --only
spec`` on 2026-12-21. Settling is the worst of both edges at ``rload`` 12.5
and 25 ohm, and the off-side share is the larger of the two switch states.

=======  ==========  ============  ===========  ===========  ============
Corner   IOUTP (uA)  Off side (%)  VCE max (V)  Settle (ns)  sigma d (%)
=======  ==========  ============  ===========  ===========  ============
tt       31.112      4.4e-5        1.196        0.0772       0.102
ss_hot   30.801      1.7e-3        1.084        0.0916       0.112
ss_cold  31.118      1.5e-5        1.269        0.0745       0.090
ff_cold  31.231      1.7e-5        1.272        0.0681       0.096
ff_hot   31.146      1.7e-3        1.299        0.0818       0.126
Limit    30.655 to   at most 0.03  at most 1.5  at most 1.5  at most 0.15
         31.594
=======  ==========  ============  ===========  ===========  ============

The ``unary_iout`` limits come from the base currents and the Early effect,
not from these results; the TOML comment above the row gives the
derivation. The largest VCE is the off switch's (``xsw_xqn``) at four corners
and the cascode's (``xqc``), during an edge, at ff_hot.

The post also prints ``vbc_max_v``, which no row judges. At ss_cold the
cascode's base sits up to 0.59 V above its collector during an edge (0.51 V
at DC), because VBCAS = VB0 + 0.7 V rises with VBE while COM = VH - VBE falls,
and AVDD is 3.0 V there. Its VBE is 0.83 V at -40 C, its beta at that point
(821) is no lower than at tt, and the cell current is unchanged, so the
junction carries no useful forward current yet. The bias block should choose
VBCAS with this in view.

Straight chain against bent resistor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cell was first drawn with one bent rppd a leg (b = 9, ten segments of
28.84 um). The table puts both layouts side by side. Each column pair comes
from ``signoff run signoff/dac10_msb.toml --only spec`` on 2026-12-21, one
run on this layout and one on the bent layout of the previous release,
with the same decks and seeds.

=======  =================  ===============  =================  =================
Corner   IOUTP (uA)         sigma d (%)      VCE max (V)        Settle (ns)
         bent / chain       bent / chain     bent / chain       bent / chain
=======  =================  ===============  =================  =================
tt       31.1123 / 31.1123  0.105 / 0.102    1.1967 / 1.1961    0.0769 / 0.0772
ss_hot   30.8014 / 30.8014  0.117 / 0.112    1.0841 / 1.0836    0.0912 / 0.0916
ss_cold  31.1177 / 31.1177  0.091 / 0.090    1.2696 / 1.2691    0.0743 / 0.0745
ff_cold  31.2308 / 31.2308  0.098 / 0.096    1.2727 / 1.2719    0.0679 / 0.0681
ff_hot   31.1464 / 31.1464  0.133 / 0.126    1.2993 / 1.2993    0.0814 / 0.0818
=======  =================  ===============  =================  =================

The current does not move, because the replica is built from the same leg
and follows it. VCE moves by at most 0.06 % and settling by at most 0.47 %
(ff_hot). Over 40 samples sigma is 0.001 to 0.008 lower with the chain. That
is within the spread of a 40-sample estimate (about 11 % of sigma), since ten
segments draw other random numbers than one bent resistor. The 300-sample
figures are in the section below.

======================  ===================  ===================
Layout                  Bent resistor        Straight chain
======================  ===================  ===================
unary_cell area         2,527.7 um2          2,530.9 um2
                        (42.6 x 59.335 um)   (42.6 x 59.41 um)
Kit KLayout LVS deck    mismatch             match
``make lvs-klayout``    (l read as 29.895)   (one rppd of 292.5 um)
Abuts on four sides     no                   yes (``unary_tile``)
======================  ===================  ===================

An earlier draft of this layout ran a Metal2 VBCAS rail under the D and DB
rails. It raised settling by 2 to 3 % at every corner, because the switch
inputs then drive an extra capacitance to VBCAS through ``rdrive``. The rail
was moved above the switch pair, and the figures above are from that layout.

Mismatch
--------

signoff draws the samples from the kit's mismatch libraries
(``hbt_typ_mismatch``, ``res_typ_mismatch`` and their corner variants) with
seeds 1 to 40. The kit gives every npn13G2 instance a 10 % area sigma
whatever its size, and that term scales with VT, so the spread is largest at
125 C and at the ff corners, where the rppd drop is smallest. A first leg of
one npn13G2 over its resistor met the budget at tt only. Three recorded
attempts, all with ``signoff sim signoff/dac10_msb.toml unary_pair`` on
2026-12-21 (40 samples a corner, sigma of d in %):

==========================  =====  ======  =======  =======  ======  =========
Leg                         tt     ss_hot  ss_cold  ff_cold  ff_hot  Netlist
==========================  =====  ======  =======  =======  ======  =========
one npn13G2                 0.137  0.165   0.099    0.119    0.200   extracted
two npn13G2 in parallel     0.130  0.145   0.109    0.119    0.165   schematic
three npn13G2 in parallel   0.098  0.110   0.084    0.091    0.125   schematic
three, bent resistor        0.105  0.117   0.091    0.098    0.133   extracted
three, straight chain       0.102  0.112   0.090    0.096    0.126   extracted
==========================  =====  ======  =======  =======  ======  =========

The cell is drawn with three npn13G2 a leg. Each leg's emitter resistor is
unchanged, so the drop across it and the resistor's share of the spread stay
as they were, and the three devices share the leg current. The cost is 600
um2 a cell (2,528 um2 against 1,931 um2 for one device a leg).

With one device a leg, 300 samples at tt gave 0.147 % (extracted) and
0.152 % (schematic), and a split with 100 seeds of each mismatch library
alone gave 0.139 % from the npn13G2 and 0.075 % from the rppd (ngspice runs
of the schematic tt deck, 2026-12-21).

With three devices a leg, ``signoff sim signoff/dac10_msb.toml unary_pair
--corner ff_hot --samples 300`` on 2026-12-21 gave 0.130 % for the straight
chain and 0.135 % for the bent resistor of the previous release, both
extracted. The 40-sample figures of the row are within 0.01 of these.

Tolerance study
---------------

The tolerance study and the VCE cross-check below were run on the
bent-resistor layout. A copy of the project in ``/tmp`` whose decks read
``.options reltol=1e-6 abstol=1e-13 vntol=1e-7 chgtol=1e-15``, a tenth of
the committed reltol and of ngspice's default abstol, vntol and chgtol, ran
``signoff sim signoff/dac10_msb.toml unary --corner CORNER`` at all five
corners and ``unary_pair`` on the extracted netlists on 2026-12-21. The
committed decks were not changed.

==================  ===========  ===========  ======================
Figure              Committed    Tenfold      Largest change,
                    (tt)         tighter      any corner
                                 (tt)
==================  ===========  ===========  ======================
``iout_ua``         31.11229     31.11229     0.000 %
``ioff_pct``        4.36299e-5   4.36302e-5   0.001 %
``vce_max_v``       1.19669      1.19676      0.038 % (ss_cold)
``t_settle_ns``     0.0769283    0.0771736    0.47 % (ff_cold)
sigma of ``d_pct``  0.105        0.105        0.000 %
==================  ===========  ===========  ======================

Every figure moved by less than 1 %.

VCE cross-check
---------------

At the tt operating point with D high (extracted, run folder of the
``signoff run`` above), the worst device is the off switch
``xdut.xsw_xqn``. A second ngspice run of the same deck printed the device's
own junction voltages:

======================================================  ===========
Source                                                  VCE (V)
======================================================  ===========
``rumgrid.measure.vce`` on ``op_high.raw``              1.1071
v(ioutn) - v(xdut.com) in ``op_high.raw``               1.10710
@q...[vbe] - @q...[vbc] of ``xsw_xqn``                  1.10710
By hand: AVDD - (VH - VBE) = 3.3 - (2.95 - 0.756)        1.106
======================================================  ===========

The settling measurement is checked against a single-pole waveform, whose
time to 1/32 is tau ln 32, in ``tests/test_settle.py``.

Solver and starting point
-------------------------

Every bench runs on ngspice's KLU solver, which ``[spice] options = "klu"``
in ``signoff/dac10_msb.toml`` sets for every simulation. The default solver,
Sparse 1.3, fills in the matrix of the rppd chains: the pair bench's
extracted deck has 1,832 equations, and Sparse fills its matrix in to 38,935
non-zeros, against 878 when a leg had one bent resistor.

Each deck starts VB0 and every cell's TAIL and COM near their levels with
``.nodeset``. Without the node sets, the ``unary`` bench's transient
operating point failed with KLU at ss_hot and ff_hot ("timestep too small").
The first Newton solve of an operating point failed, and gmin stepping
took over, at tt, ss_hot and ff_hot on Sparse and at every corner on KLU.
The failure runs as follows:

1. ngspice starts from zero volts with every npn13G2 off. TAIL and COM then
   hang on gmin alone, and IREF drives its current into the replica's VB0,
   so the first Newton steps throw these nodes far beyond any real voltage.
   In the last landing's ``unary_pair`` and ``bias`` runs at 125 C the
   rppd model warns hundreds to thousands of times that a terminal stands
   more than its ``vmax`` of 9.9e9 V from its body.
2. The kit's rppd model saturates there. One 29.25 um segment carries at
   most 0.87 A at any voltage (velocity saturation), so its slope falls from
   5.9e-5 S at 1 V to 8.7e-7 S at 1 MV (one segment at ss_hot, an ngspice
   run of 2026-12-22). A join net of a chain, tied to two segment ends and
   nothing else, is then left with an all but empty row, and the
   factorisation stops there. This is why the singular-matrix warnings name
   a chain's join net or an rppd model's internal node (``nr1#i1``).
3. The npn13G2's self-heating node takes the same steps, which ngspice
   reports as "The temperature limiting function received NaN".
4. Sparse recovers by gmin stepping, slowly on its filled-in matrix. KLU's
   gmin stepping diverged at 125 C.

With the node sets, every operating point at tt, ss_cold and ff_cold
converges at the first Newton solve with no warning. At 125 C the kit's
npn13G2 still fails the first Newton solve from ngspice's junction
initialisation, even as one device between two ideal sources and with its
self-heating switched off (a test deck outside the project, 2026-12-22), so
the hot corners still run gmin stepping. There the warnings name an
npn13G2's internal collector node, and the solve converges. The bias bench
at 125 C needs true gmin stepping, because dynamic gmin stepping fails
there.

The shunts of 1 Tohm that the bias bench used to hang on every node were
dropped. They were put in for the singular first matrix, whose cause is
the one above, and they moved the bank's figures by up to 1.2e-4 LSB.

Two solvers against each other
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares three sets of runs on the extracted netlists, all with
the seeds 1 to 40. The first set is ``signoff sim signoff/dac10_msb.toml
unary unary_pair bias``, on KLU. The second is the same command with the
``[spice]`` table removed from a copy of the configuration, so that the same
decks run on Sparse. The third is the last landing's decks (no node sets,
the shunts in the bias bench) on Sparse, from a CI run of that landing on a
clean clone. All three were run on 2026-12-22. The last three columns give
the largest difference from the first set over every corner, load and
sample, and the tolerance that this document holds the solvers to.

=============================  ==============  ============  ==============  ===========
Figure                         Largest value   Sparse, same  Sparse, decks   Tolerance
                               on KLU          decks         as they were
=============================  ==============  ============  ==============  ===========
``iout_ua`` (unary)            31.2308 uA      8e-9 uA       9e-9 uA         1e-4 uA
``ioff_pct``                   1.696e-3 %      1.8e-5 of     2.1e-5 of       1e-4 of
                                               the value     the value       the value
``vce_max_v``, ``vbc_max_v``   1.29933 V       0             0               1e-5 V
(unary)
``t_settle_ns``                0.091588 ns     0             0               1e-5 ns
``d_pct``, one sample          0.2943 %        5.1e-5 %      5.1e-5 %        1e-4 %
sigma of ``d_pct``, a corner   0.12564 %       1e-5 %        1e-5 %          1e-4 %
``iout_ua`` (bias)             31.2984 uA      5.7e-6 uA     4.6e-5 uA       1e-4 uA
bias voltages (six figures)    2.3255 V        1.0e-6 V      1.0e-5 V        2e-5 V
``share0`` to ``share3``       1.0187          4e-6          4e-5            1e-4
bank errors in LSB (six        0.1666 LSB      1.6e-5 LSB    1.2e-4 LSB      2e-4 LSB
figures)
bank sigma/mean (four rows)    0.0086622       0             7.1e-7          2e-6
=============================  ==============  ============  ==============  ===========

The bias voltages are ``vb0_v``, ``vbcas_v``, ``iref_headroom_v``,
``vce_max_v``, ``vbc_max_v`` and ``lv_vmax_v``. The bank errors are
``err0_lsb`` to ``err3_lsb``, ``ratio_err_lsb`` and ``carry_lsb``. A zero
means equal in every printed digit. Every row of ``signoff/dac10_msb.toml``
is met in all three sets, so the 40-sample rows give the same verdict. The
middle column holds the solvers' own differences, which lie within the
reltol of 1e-5. The larger differences of the bank in the right-hand column
come from the shunts.

Run time
~~~~~~~~

One run of the ``unary_pair`` bench at ss_hot (seed 15, one thread) takes
127 s as the decks were, 2.4 s with the node sets on Sparse, and 0.40 s on
KLU. On a clean clone and 2 cores, ``.ci/run`` took 1,943 s with the last
landing's decks, 1,866 s of it in signoff's spec check, and 223 s with the
present ones, 146 s of it in the spec check (both on 2026-12-22). Every bench sets ``num_threads=1`` in its control block, because an
OpenMP build of ngspice otherwise evaluates the devices on two threads.

Cost of the block
-----------------

``make scaling`` extracts ``unary_cell`` and ``bias`` with ``signoff
extract`` and runs ``scripts/scaling.py``. Its deck puts N extracted unary
cells on one extracted bias block, with every output on one 12.5 ohm load
a side and every switch input driven through its own ``rdrive`` with the
locked edge. It solves one operating point at full scale and one transient
with a full-scale step up at 1 ns and down at 4 ns (7 ns at a step of at
most 2 ps), on KLU with the node sets above, on one thread. The script
runs one case at a time and takes each time from ngspice's own analysis
timer. The table is from ``make scaling`` on 2026-12-22, on an 8-core
machine with the case pinned to one otherwise idle core.

=====  ======  ======  =============  =============  ===============
Cells  Corner  Op (s)  Transient (s)  Whole run (s)  Full scale (uA)
=====  ======  ======  =============  =============  ===============
8      tt      0.10    23.9           24.4           249.71
16     tt      0.24    57.7           58.4           499.42
32     tt      0.86    111.2          113.5          998.81
64     tt      2.13    243.8          248.1          1,997.50
8      ss_hot  0.55    21.6           22.4           248.73
16     ss_hot  1.54    45.5           47.6           497.41
32     ss_hot  3.35    112.0          116.2          994.57
64     ss_hot  17.22   248.4          267.7          1,988.19
=====  ======  ======  =============  =============  ===============

A least-squares fit of log time against log N gives an operating point that
grows as N^1.5 at tt and N^1.6 at ss_hot, and a transient that grows as
N^1.1 at tt and N^1.2 at ss_hot. The operating point of 64 cells at ss_hot
is the one that runs gmin stepping. The transient's cost is set by its
step of at most 2 ps (about 3,500 time points), so a block bench should
choose that step from the edge it must resolve. Each whole run is the
process's wall time and exceeds the two analyses by the netlist's loading.
At tt, 64 cells give 1,997.50 uA at full scale, and 64 times the bias
bench's cell current at tt (31.205 uA) is 1,997.1 uA.

The extracted block itself is the linearity and full-scale benches' deck,
described in *Static linearity*. Its operating point takes 21 or 22
iterations (about 8 s of analysis) at tt and the cold corners, and a
temperature sweep of 44 or 46 iterations (about 75 s) at the hot ones. The
corner header, the run in a folder of its own and the reading of printed
values come from ``rumgrid.spice``, which ``scripts/scaling.py`` and
``scripts/settle_study.py`` share with the block's benches.
