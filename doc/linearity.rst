Static linearity
================

The static transfer of dac10_msb is built from the currents that the
extracted block really delivers. One operating point of the rc-extracted
block, with every switch on its D side, gives the collector current of each
unary cell's D-side switch and of each binary bit's. Those currents are
summed in switching order over the 1024 codes: code c = 16u + b switches on
the unary cells with sequence numbers 1 to u and the bits of b. INL is
endpoint INL against the line through codes 0 and 1023, in LSB of that line,
and DNL is each of the 1023 steps in the same LSB, less one.

Because the currents come from the extracted block, the IR drop of the
wiring, the switching order and the bias distribution all reach the
figure. Mismatch reaches it when the operating point is a mismatch sample.
What the summing loop leaves out is that a cell's current moves slightly
with the code, through its output and AVSS voltages. The ``carry_gap`` row
measures that error at the 63 major carries at transistor level.

Benches
-------

Two ``command`` benches of ``signoff/dac10_msb.toml`` run on the block's
extracted netlist at every corner:

==============  ===================================  ===========================
Bench           Command                              Prints
==============  ===================================  ===========================
``linearity``   ``python3 -m rumgrid.benches.        ``inl_lsb``, ``dnl_lsb``,
                linearity``                          ``bias_spread_mv``,
                                                     ``carry_gap_lsb``, and the
                                                     codes, Newton iterations
                                                     and time of each run
``fullscale``   ``python3 -m rumgrid.benches.        ``ifs_ma``, the IOUTP
                fullscale``                          current at code 1023
==============  ===================================  ===========================

Both read one operating point. Under signoff the first bench of a corner to
ask for it solves it in ``block_op/`` beside the benches' run folders, under
a key of the corner's header and the netlist's text, and the other waits on
a lock and reads the stored result. The rows ``inl``, ``dnl``, ``ifs``,
``carry_gap`` and the block's own ``bias_spread`` (at most 0.5 mV) judge
the figures at all five corners, and ``inl_mc`` and ``dnl_mc`` at 40
mismatch samples at tt.

``rumgrid/benches/block_op.py`` finds the D-side switch of every unary cell
and bit in the extracted netlist by the pin on its base (D1 to D63, B0 to
B3), and requires its collector on IOUTP. It writes a deck that feeds IREF,
ties both outputs to AVDD through ``rload`` and a 0 V sense source, drives
every D and B input high and every DB and BB input low through ``rdrive``,
and prints each switch's collector current after one operating point. The
67 currents must add up to the current sensed in IOUTP within 0.01 %, or
the run fails, so a missing or misnamed probe cannot pass unseen.

For the bias spread it follows each unary cell's leg devices (the npn13G2
whose collector is a piece of the cell's tail) from their emitters through
the rppd chains and wires to the AVSS pieces at the chains' ends, and
prints VB0 at the legs' bases and the voltage of every such end. A cell's
offset is VB0 less the mean of its six ends, and ``bias_spread_mv`` is the
largest offset less the least. signoff's extraction gives no resistance to
a net that touches an npn13G2 terminal, so the 63 cells' bases are one node
of the netlist, and the VB0 drop inside the array is estimated by hand in
*The block*, section VB0 feed.

The deck runs KLU at ``reltol`` 1e-5 on one thread, starts VB0, VBCAS,
IREF, two nodes of the bias block and the tail and common node of every
cell and bit near their levels with ``.nodeset`` (139 nodes), asks for no
stepping, and adds no element to the block. It ends with ``rusage
totiter``, and the bench prints the run's Newton iterations and whether
ngspice started gmin or source stepping. ``rumgrid.spice`` holds the
corner header, the run in a folder of its own and the strict reading of
printed values that these benches and the scaling and settling studies
share.

A mismatch sample (rows ``inl_mc`` and ``dnl_mc``, 40 fixed seeds at tt)
runs the same deck on the kit's mismatch sections, first as an ``op`` with
gmin and source stepping turned off. About one sample in twelve cannot be
solved that way, and the bench then runs the deck again with the
temperature swept up from -40 C in place of the ``op`` (*Over mismatch*).
It prints the iterations and time of both runs.

You can run the bench outside signoff on every corner with::

    make -j2 linearity
    make linearity-plot

``make linearity`` extracts the block with ``signoff extract``, runs the
bench at each corner in ``build/linearity/<corner>/``, and ``make
linearity-plot`` draws INL and DNL against code in
``build/plots/linearity.png``.

Results
-------

From signoff's spec check in the clean-clone CI run of commit d393c27 on
2026-12-22 (rows ``inl``, ``dnl``, ``ifs`` and ``bias_spread``). The
bench run outside signoff on the extraction of 7969e53, the same layout,
gave the same INL, DNL and bias spread to the digits shown, with ``op``
and gmin stepping at the hot corners where signoff's run swept the
temperature (*Convergence and cost*).

==========  =========  =======  =========  =======  ==========  ===========
Corner      INL (LSB)  at code  DNL (LSB)  at code  Full scale  Bias spread
                                                    (mA)        (mV)
==========  =========  =======  =========  =======  ==========  ===========
tt          0.0157     31       0.0166     192      1.99593     0.1308
ss_hot      0.0283     31       0.0295     192      1.98557     0.1312
ss_cold     0.0058     936      0.0052     264      1.99560     0.1308
ff_cold     0.0077     24       0.0077     1000     1.99973     0.1306
ff_hot      0.0421     31       0.0438     192      1.99744     0.1309
Limit       0.5                 0.5                 1.8 to 2.2  0.5
==========  =========  =======  =========  =======  ==========  ===========

The ground return
-----------------

Before the repair, the block's AVSS port was one node at a band end and
the other bands reached it only through the array, and the 81 dummy
npn13G2 had base and emitter on one node. The ties and the straps are
described in *Array layout* and *The block*. Each cell's current against
the mean of the 63, and its VB0 - AVSS offset, at tt without mismatch:

=====  ==================  ==================  ===================  ===================
Row    Current, before     Current, after      VB0 - AVSS, before   VB0 - AVSS, after
       (% of the mean)     (% of the mean)     (mV above 1461 mV)   (mV above 1463 mV)
=====  ==================  ==================  ===================  ===================
0      +0.131              +0.006              1.838                0.932
1      +0.041              +0.004              1.117                0.915
2      -0.007              +0.002              0.727                0.896
3      -0.011              +0.002              0.699                0.896
4      -0.035              -0.002              0.501                0.869
5      -0.040              -0.003              0.463                0.860
6      -0.041              -0.004              0.454                0.855
7      -0.040              -0.004              0.459                0.854
=====  ==================  ==================  ===================  ===================

Row 0 is the bottom row. "Before" is the bench on the extracted block of
6d185e6 with its 81 shorted dummies removed from the netlist, "after" the
bench on the block of 7969e53 as drawn, both at tt on 2026-12-22. The
bottom row's offset from the mean fell from +0.131 % (cells 0.066 to
0.171 %) to +0.006 %. The 63 cells spread by 0.059 % (one sigma) before and
0.0045 % after, and from largest to least by 0.227 % and 0.017 %. The bias
spread fell from 1.83 to 0.131 mV, and the full scale rose from 1.99075 to
1.99593 mA at tt. INL fell from 0.035 to 0.016 LSB.

Convergence and cost
--------------------

At tt, ss_cold and ff_cold the bench solves one ``op``. At 125 C it runs
``dc temp -40 125 55`` in its place, a sweep through -40, 15, 70 and 125 C,
and reads the last point. The kit's VBIC model starts Newton from junction
voltages that it sets from the 27 C saturation current and the 125 C
thermal voltage, about 1.21 V. At 125 C the saturation current is some
37,000 times larger, so one leg device starts at about 0.8 A and 2.4 W,
Newton asks its self-heating node for some 290 K, and the run ends in the
NaN temperature and gmin stepping. A sweep starts that way only at -40 C,
where the start is harmless, and each later point starts from the last
solution. The bench prints whatever stepping ngspice starts, so a point
that falls back to gmin stepping shows in its output.

The bench's operating point, run outside signoff on the extraction of
7969e53 (tt, ss_cold and ff_cold) and with the sweep of d393c27 (the hot
corners), each on one core while other runs shared the machine. The CI run
of d393c27 printed the same iteration counts.
The analysis time is ngspice's, and the run adds 17 to 27 s of reading the
netlist and the OSDI models.

==========  ======================  ==========  ========  ============  ========
Corner      Analysis                Iterations  Stepping  Analysis (s)  Run (s)
==========  ======================  ==========  ========  ============  ========
tt          op                      22          none      7.5           27.4
ss_cold     op                      21          none      8.4           24.1
ff_cold     op                      22          none      8.2           27.9
ss_hot      dc temp -40 125 55      44          none      73.5          100.0
ff_hot      dc temp -40 125 55      46          none      75.0          98.8
==========  ======================  ==========  ========  ============  ========

The five operating points take 173 s of analysis, 2.9 core-minutes, and
about 4.6 with the reading. The sweep gives the same figures as the
gmin-stepped op at both hot corners: the same full scale to eight digits,
every cell's current within 3.2e-7 of its own, and the same INL, DNL and
bias spread to six digits. A point at 125 C costs 1.6 s an iteration
against 0.35 s at tt, as every device's temperature terms are evaluated
again at each point.

Attempts at a direct solution at 125 C, on a copy of the extracted block
of 6d185e6 without its 81 shorted dummies, one thread each while other
runs shared the machine:

====================================================  ============  ==========  =========
Attempt                                               ss_hot        ff_hot      Stepping
====================================================  ============  ==========  =========
``op``, the bench's node sets                         477, 134 s    608, 262 s  gmin
``op`` with ``noopiter``                              471, 129 s    not run     gmin
node sets on 529 npn13G2 nets from the saved          373, 83 s     1094, 492 s gmin
gmin-stepped solution of the same corner
``dc temp 27 125 98``                                 32, 58 s      721, 287 s  none at
                                                                                ss_hot;
                                                                                gmin at
                                                                                ff_hot
``dc temp -40 125 165``                               501, 130 s    33, 34 s    gmin at
                                                                                ss_hot;
                                                                                none at
                                                                                ff_hot
``dc temp -40 125 55``                                44, 65 s      46, 63 s    none
====================================================  ============  ==========  =========

Each cell gives the iterations and the wall time. Node sets at all 27,935
nodes from the saved solution were stopped after 40 minutes: ngspice clears
every node-set row by scanning every node, and one matrix load took 84 s.
On the block as drawn the plain ``op`` took 477 iterations at ss_hot and
929 at ff_hot, both with dynamic gmin stepping, in the bench run outside
signoff on the extraction of 7969e53.

Major carries
-------------

The summing loop takes every cell's current from the full-scale operating
point. The ``carry_gap`` row checks it at the 63 major carries, codes 16u - 1
and 16u for u = 1 to 63, where cell u turns on and the bank's 15 LSB turn
off. ``python3 -m rumgrid.benches.linearity --carry`` (``make carry`` at
every corner) adds one DC sweep of the extracted block to the bench. The
sweep climbs through codes 15, 31 .. 1007 with the bank on, steps to 1008,
and comes down through 992 .. 16 with the bank off, so each point switches
one cell. Ideal comparators in the bench set every switch input from the
sweep, through ``rdrive`` as in the full-scale deck, and each point starts
from the solution of the last. ``carry_gap_lsb`` is the largest difference,
in LSB of the loop, between the step that the sweep measures at a carry and
the step that the loop predicts from the full-scale currents (cell u less
the bank), and ``carry_gap_u`` names the carry.

The comparators read ngspice's ``time``, which a DC sweep sets to the swept
value after each point, so a point is solved with the code of the point
before it. The sweep therefore has 127 points, the bench writes ``time``
beside the current, and each row is given the code that its ``time``
selects. The first two rows are both code 15 and must agree within 1e-5.
Comparators on the swept node itself made the first point fall back to gmin
stepping. The same code held by fixed sources converged in 22 iterations.

Attempts at tt, each on one core while other runs shared the machine:

====================================================  ==========  ========  ============
Sweep                                                 Iterations  Stepping  Analysis (s)
====================================================  ==========  ========  ============
codes 1008, 1007, 992, 991 .. 15 in turn,             2,345       gmin      605
comparators on the swept node (the bank switches at
every point)
one cell a point, comparators on the swept node       2,197       gmin      471
the first point of that sweep alone                   445         gmin      169
one cell a point, comparators on ``time``             1,652       none      262
====================================================  ==========  ========  ============

Holding each code for two points, so that ngspice's predictor starts every
change from a settled solution, did not help: 13 points cost 102 iterations
with the holds (six codes) and 168 without (twelve), 12 to 13 iterations a
code either way. A switch pair that changes sides needs about ten Newton
iterations whatever the start, because the junction limiting lets the
turning-on base rise only a little at each step.

Only tt is affordable. In ``signoff sim`` of 840766d, which ran the sweep
inside the bench (2026-12-22, three corners at a time on a shared
machine), tt took 1,652 iterations and 262 s and gave a gap of 7.3e-6 LSB
at carry 3,
while ss_hot, ss_cold and ff_cold had not finished after signoff's 30
minutes. At ff_hot, run alone with ``make carry-ff_hot``, the point after
the first failed its direct solve, fell back to a fresh start at 125 C,
and every stepping ngspice has failed after 4,221 iterations and 1,214 s.
A higher limit on a sweep point's iterations (``itl2=400``) did not rescue
the cold and hot corners either: 13 points at ss_cold and 7 at ff_hot had
not finished after 20 minutes. Run again on the extraction of c049f27
(``python3 -m rumgrid.benches.linearity --carry``, 2026-12-23, one core
each while other runs shared the machine), the sweeps at ss_hot, ss_cold
and ff_cold had still not finished after 86 minutes and were stopped.

At the cold corners separate operating points solve directly where the
sweep does not finish. There each of the codes 15, 16, 511, 512, 1007 and 1008 converged directly in 21
or 22 iterations and 7 to 16 s of analysis
(``rumgrid.benches.carry.code_current`` in one-off runs on the extraction
of c049f27, 2026-12-23), and the steps at carries 1, 32 and 63 differ from
the loop's prediction by at most 6.7e-6 LSB (ss_cold) and 4.6e-6 LSB
(ff_cold). At ss_hot code 15 took 477 iterations and dynamic gmin stepping
(175 s). With the netlist read each time, a code costs about 25 s at the
cold corners, so the 126 codes would take about an hour of one core a
corner. The same codes in one run, each switch input on a
voltage-controlled source whose gain was altered between operating
points, kept 21 iterations a code, but four codes at ss_cold took 624 s of
analysis on a core shared with one other run, so that form was dropped.

The plan's *Time budget* gives the
five sweeps 12 core-minutes, so the sweep stays out of the signoff bench
and ``carry_gap`` stays on the pending list. ``make carry`` runs it, and
``make carry-check`` compares one carry with two separate operating
points.

The check at carry 32 (codes 511 and 512, at tt on the extraction of
7969e53): the sweep's step is 1.014224 LSB and the two operating points'
1.014191 LSB, 3.3e-5 LSB apart, with the operating points' currents
printed to seven digits. A factor of two or a step taken the wrong way
round would show as about 1 LSB.

Checks of the figures
---------------------

The summing loop is checked in ``tests/test_linearity.py`` against a hand
calculation: 63 cells of 16 uA, bits of 1, 2, 4 and 8 uA, and the cell with
sequence number 1 1 % low. By hand the LSB is (1023 - 0.16)/1023 uA, INL
peaks at code 16 and DNL at the step from 15 to 16, and the loop gives both
to 1e-9. ``tests/test_linearity_bench.py`` repeats the case through the
bench's own printing.

The full scale is checked against the bias bench, which measures one unary
cell on the extracted bias block (``bias.iout_ua`` of the CI run of
commit f321560; the bias block has not changed since). Sixty-three cells
and 15/16 of a cell in the bank give:

==========  ================  ==================  ===============  ===============
Corner      Bias bench cell   63 15/16 cells      Block before     Block after
            (uA)              (mA)                (mA)             (mA)
==========  ================  ==================  ===============  ===============
tt          31.2046           1.99514             1.99075 (-0.22)  1.99593 (+0.04)
ss_hot      31.0467           1.98505             1.98099 (-0.20)  1.98557 (+0.03)
ss_cold     31.1995           1.99482             1.99080 (-0.20)  1.99560 (+0.04)
ff_cold     31.2596           1.99866             1.99388 (-0.24)  1.99973 (+0.05)
ff_hot      31.2294           1.99673             1.99186 (-0.24)  1.99744 (+0.04)
==========  ================  ==================  ===============  ===============

The percentages are against the lumped sum. "Before" is ``make
linearity`` of 2026-12-22 on the block of f321560, "after" the CI run of
d393c27.
The 0.2 % that the block lost to its ground return is gone, and a factor of
two or a lost bank would show at once.

``make strap-check`` checks the drop along the ground straps, which sets
most of the spread from row to row. It runs the bench at tt with every
node voltage saved, finds the extracted AVSS pieces that lie on each strap
at the height of a band's join (from the node places of signoff's
extraction), and compares the rise between the lowest and the highest with
the hand ladder of *The block*, section Ground return, in which every band
sends 1/16 of the full scale into each strap. The check fails outside 2/3
to 3/2 of the hand figure. On the block of 7969e53 at tt:

======  ===========  ===========  =========  =====
Strap   From y (um)  To y (um)    Measured   Ratio
                                  / by hand
                                  (mV)
======  ===========  ===========  =========  =====
left    46.9         349.9        0.1324 /   1.30
                                  0.1017
right   171.6        231.1        0.0254 /   1.29
                                  0.0198
======  ===========  ===========  =========  =====

Both straps rise about 30 % more than by hand, which points to the
extraction's sheet resistance or its coarse pieces, not to the current.
Magic keeps few pieces on the straps, so the right strap is measured over
one row pitch only.

Over mismatch
-------------

From a direct start at 27 C about one mismatch sample in twelve falls back
to gmin stepping (seed 8 of the first ten), and a start from the nominal
solution through node sets costs more than it saves, because ngspice
clears every node-set row by scanning every node at each iteration until
the node sets are released. A sweep of the temperature from -40 C, where
the start is harmless, solved every sample directly, but it costs about
four times a direct ``op``, as every device's temperature terms are
evaluated again at each point. The bench therefore tries an ``op`` without
stepping first and sweeps only where that fails. Without stepping, ngspice
still tries its transient operating point over 1 ns before it gives up,
and a sample that only that transient solves is swept too. Attempts on
seed 8 at tt, on the extraction of 7969e53, one core each while other runs
shared the machine:

=====================================================  ==========  ========  ============
Start                                                  Iterations  Stepping  Analysis (s)
=====================================================  ==========  ========  ============
``op`` with the bench's 139 node sets                  341         gmin      225
node sets from the nominal tt solution at the 696      194         gmin      356
non-AVSS terminals of every npn13G2 and sg13_lv_nmos
node sets from the nominal solution at 1,840 named     stopped after 9.5 min
nodes
``dc temp -40 27 67``                                  32          none      55
``op`` without gmin or source stepping                 446         transient fails after
                                                                   op, fails 95 s of run
=====================================================  ==========  ========  ============

The rows ``inl_mc`` and ``dnl_mc`` take signoff's 40 fixed seeds at tt. In
the clean-clone CI run of cf84edd on 2026-12-22, whose samples all swept
the temperature, every sample converged without stepping in 27 to 32
iterations, and every one held both rows:

=====  ==========  ===========  ================
Row    Mean (LSB)  Sigma (LSB)  Worst (LSB)
=====  ==========  ===========  ================
INL    0.135       0.030        0.233 (sample 3)
DNL    0.087       0.033        0.183 (sample 12)
=====  ==========  ===========  ================

In that run a sample took 56 to 106 s of one of CI's two cores, 33 to 63 s
of it in the analysis and the rest in reading the netlist, and the 40 took
53 core-minutes against 20 in the plan's *Time budget*. A direct ``op`` of
a sample takes about 13 s of analysis, which is why the bench now tries it
first. Seed 1 gives the same INL both ways to five digits, and seed 8,
which needs the sweep, costs 153 s in all (``python3 -m
rumgrid.benches.linearity --seed``, 2026-12-22). In the clean-clone CI
run of dee2e82, 38 samples converged directly in 22 iterations, seeds 8
and 34 needed the sweep (478 and 476 iterations with the failed attempt),
the figures were the same as above, and the 40 took 26 core-minutes.

``make mc SAMPLES=200`` ran 200 further samples (seeds 10001 to 10050,
20001 to 20050, 30001 to 30050 and 40001 to 40050) in four shards of 50 on
840766d, all sweeping the temperature, on 2026-12-22. It took 75 minutes
with the four shards side by side while other runs shared the machine, 285
core-minutes in all, about ten of them in each shard's extraction and
nominal run, which on 840766d still swept the carries. Every sample converged without stepping (27 to 35 iterations), and all
200 held 0.5 LSB in both rows:

=====  ==========  ===========  ===========================  ==============
Row    Mean (LSB)  Sigma (LSB)  Worst (LSB)                  Mean + 3 sigma
=====  ==========  ===========  ===========================  ==============
INL    0.144       0.042        0.279 (seed 30042)           0.270
DNL    0.084       0.032        0.190 (seed 30042)           0.180
=====  ==========  ===========  ===========================  ==============

The samples by their largest INL and DNL (``build/mc/histogram.png`` draws
the same):

============  ====  ====
Bin (LSB)     INL   DNL
============  ====  ====
0 to 0.05     0     25
0.05 to 0.10  26    127
0.10 to 0.15  92    40
0.15 to 0.20  62    8
0.20 to 0.25  17    0
0.25 to 0.30  3     0
============  ====  ====

Planted fault
-------------

The fault ``rppd_long`` (``tests/faults/rppd_long.patch``) draws the cell
with sequence number 1 with every rppd segment of its six legs 30.715 um
long in place of 29.25 um, 5.01 % longer (exactly 5 % would leave the PCell
off the 5 nm grid). It does not fit the slot, so the faulted copy is drawn
with a slot pitch of 60.88 um in place of 59.41 um, its AVSS bands and the
decoupling's ground tap move with it, and its schematics name the new cells
``unary_cell_long`` and ``current_cell_long``. The copy is clean in
signoff's drc (but for the ``npn13G2.bR`` tool row, as on the design) and
lvs (``dac10_msb``: 6,021 devices and 139 ports match), both from
``signoff run --only drc,lvs`` on the copy of b0f80c1 (94dec81 changed only
the patch's first lines).

By hand, a leg of ten segments goes from 151.70 to 159.22 kOhm (+4.96 %, the
segments' heads do not grow), and with 0.791 V across it and VBE's
logarithmic give the cell's current falls 4.58 %, 0.733 LSB of its 16. The
endpoint INL is then 0.733 (1 - 16/1023) = 0.722 LSB. The plan's 0.76 LSB
is the linear estimate for exactly 5 % of the leg's resistance. signoff's
faults check (``signoff run --only faults`` of b0f80c1) caught it on
``spec:inl`` at every corner:

==========  =========  =========
Corner      INL (LSB)  DNL (LSB)
==========  =========  =========
tt          0.727      0.717
ss_hot      0.735      0.700
ss_cold     0.729      0.742
ff_cold     0.725      0.729
ff_hot      0.742      0.679
==========  =========  =========

At tt the faulted cell carries 29.786 uA against a mean of 31.215 uA for
the other 62, 4.58 % low, as by hand. The fault's own run, an extraction
and five operating points, took 654 s of one core. In the clean-clone CI
run of cf84edd the faults check caught it again at the same five values
(0.72468 to 0.74174 LSB); the fault's run took 683 s and the whole faults
check 873 s.

In the faulted copy the placer's label and order checks and
``test_schematic_from_committed_placement`` also fail, because they take
only a cell named ``unary_cell`` as a unary slot, and the dummy-row check
fails on the bands around the taller slot. The fault is listed for
``spec:inl`` alone.
