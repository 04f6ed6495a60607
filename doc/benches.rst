Unary cell benches
==================

Two ngspice decks hold ``unary_cell`` to its five rows in
``signoff/dac10_msb.toml``. Both bias the cell from a diode-connected replica
of six ``current_cell`` legs fed with ``iref``, hold VBCAS 0.7 V above VB0,
drive D and DB through ``rdrive`` from ideal sources whose high level is
AVDD - 0.35 V and low level 0.4 V below it, and tie each output to AVDD
through a 0 V sense source and ``rload``. Both run at a reltol of 1e-5,
because half an LSB is 1 uA on a 2 mA branch.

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

Run time
--------

The straight chain costs simulation time, not accuracy. With ten segments a
leg, the pair bench's extracted deck has 1,832 equations against 698 with the
bent resistor, and Sparse 1.3 fills its matrix in to 38,935 non-zeros against
878. Both need 392 iterations, including ngspice's dynamic gmin stepping, so
one operating point (ff_hot, seed 1, one thread) takes 2.4 s against 0.48 s.
On 8 cores, 300 samples at ff_hot take 2 min 56 s against 20 s.

``.options klu`` solved the same operating point in 0.35 s and printed the
same ``d_pct`` to six digits, but it failed the operating point of the
``unary`` bench at ss_hot ("timestep too small") in a full ``signoff run``,
so the benches keep ngspice's default solver. Every bench sets
``num_threads=1`` in its control block, because an OpenMP build of ngspice
otherwise evaluates the devices on two threads.
