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
runs the same deck on the kit's mismatch sections. It solves no ``op``
but sweeps the temperature up from -40 C to the corner's in one step,
because about one sample in twelve falls back to gmin stepping from a
direct start at 27 C (*Over mismatch*). A sample has no carry sweep.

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

Ten mismatch samples at tt (seeds 1 to 10, ``make linearity-mc
LINEARITY_SAMPLES=10``, four at a time) were run on the block of 7969e53
to measure their cost. Nine converged directly in 22 iterations (7.0 to
12.3 s of analysis). Seed 8 fell back to dynamic gmin stepping, 341
iterations and 137 s. The worst INL of the ten is 0.233 LSB (seed 3) and
the worst DNL 0.114 LSB (seed 3). The 40 samples of the ``inl_mc`` and
``dnl_mc`` rows remain for the next issue, with a start from the nominal
solution.
