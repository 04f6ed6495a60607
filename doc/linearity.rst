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

Bench
-----

``scripts/block_bench.py`` finds the D-side switch of every unary cell and
bit in the extracted netlist by the pin on its base (D1 to D63, B0 to B3),
and requires its collector on IOUTP. It writes a deck that feeds IREF, ties
both outputs to AVDD through ``rload`` and a 0 V sense source, drives every
D and B input high and every DB and BB input low through ``rdrive``, and
prints each switch's collector current after one operating point. The 67
currents must add up to the current sensed in IOUTP within 0.01 %, or the
run fails, so a missing or misnamed probe cannot pass unseen. The currents
go to ``currents.csv``, and ``rumgrid.measure.linearity`` turns them into
``inl_lsb``, ``dnl_lsb``, the codes where they peak, and ``ifs_ma``.

The deck starts VB0, VBCAS and every cell's tail and common node near their
levels with ``.nodeset``, runs KLU at ``reltol`` 1e-5 on one thread, and adds
no element to the block.

You can run it on every corner with::

    make -j2 linearity
    make linearity-plot

``make linearity`` extracts the block with ``signoff extract``, runs the
operating point and the summing loop at each corner in
``build/linearity/<corner>/``, and ``make linearity-plot`` draws INL and DNL
against code in ``build/plots/linearity.png``.

Results without mismatch
------------------------

From ``make linearity`` on 2026-12-22 (layout of commit f321560), each
corner on one core of its own. The LSB is the endpoint line's, about
1.946 uA.

==========  =========  ========  =========  ========  ==========  ===============
Corner      INL (LSB)  at code   DNL (LSB)  at code   Full scale  Operating point
                                                      (mA)        (s)
==========  =========  ========  =========  ========  ==========  ===============
tt          0.0349     271       0.0417     896       1.990753    358
ss_hot      0.0418     271       0.0518     896       1.980991    324
ss_cold     0.0299     856       0.0218     896       1.990802    20
ff_cold     0.0340     856       0.0354     896       1.993875    23
ff_hot      0.0566     271       0.0708     896       1.991864    520
==========  =========  ========  =========  ========  ==========  ===============

The full scale is the current sensed in IOUTP less that in IOUTN. Every row
is far inside 0.5 LSB and 2 mA within 10 %. These are nominal runs; the
40 mismatch samples follow below.

At tt the 63 cells spread by 0.059 % (one sigma) without mismatch. The
cells of the bottom row of the array run 0.13 to 0.17 % high (sequence
numbers 17, 21, 23, 33, 54 and 56) and the corner cells of that row 0.07 %
high, while the other rows lie within 0.05 % of the mean. Every device of
the extracted block has the drawn size, so the difference comes from the
wiring. Its cause has not been traced yet. The balanced order spreads
the bottom row over the whole code range, which keeps INL at 0.035 LSB.
The largest DNL is at code 896, the carry onto sequence number 56.

Results over mismatch
---------------------

``make linearity-mc`` runs the same operating point at tt on 40 mismatch
samples (seeds 1 to 40, the kit's mismatch sections, as signoff draws
them) and prints the distribution. From the run of 2026-12-22, six samples
at a time on six cores:

==================  =========  =========
Figure              INL (LSB)  DNL (LSB)
==================  =========  =========
worst of 40         0.268      0.179
mean of 40          0.147      0.092
==================  =========  =========

All 40 samples hold both 0.5 LSB limits. The worst INL is seed 15's, at
code 450, and the worst DNL seed 25's, at code 288. Each sample's 63 cells
spread by 0.118 % (rms over the samples), which holds the 0.059 % of the
nominal run. Every sample needed gmin stepping, and its operating point
took 215 to 762 s (median 266 s) while six ran side by side.

As a hand check, endpoint INL of 63 independent cells of spread sigma is a
Brownian bridge, whose largest excursion has the mean 0.869 sigma sqrt(63).
With sigma = 0.118 % of 16 LSB that is 0.130 LSB, against the 0.147 LSB
measured. The measured mean also holds the 0.035 LSB of the nominal run and
the bank's own mismatch, so a factor of two in the spread or a loop that
summed in the wrong order would show.

Checks of the figures
---------------------

The summing loop is checked in ``tests/test_linearity.py`` against a hand
calculation: 63 cells of 16 uA, bits of 1, 2, 4 and 8 uA, and the cell with
sequence number 1 1 % low. By hand the LSB is (1023 - 0.16)/1023 uA, INL
peaks at code 16 and DNL at the step from 15 to 16, and the loop gives both
to 1e-9.

The full scale is checked against the bias bench, which measures one unary
cell on the extracted bias block (``bias.iout_ua`` of the CI run of
commit f321560). Sixty-three cells and 15/16 of a cell in the bank give:

==========  ==================  ===================  ===================
Corner      Bias bench cell     63 15/16 cells (mA)  Block (mA)
            (uA)
==========  ==================  ===================  ===================
tt          31.2046             1.99514              1.99075 (-0.22 %)
ss_hot      31.0467             1.98505              1.98099 (-0.20 %)
ss_cold     31.1995             1.99482              1.99080 (-0.20 %)
ff_cold     31.2596             1.99866              1.99388 (-0.24 %)
ff_hot      31.2294             1.99673              1.99186 (-0.24 %)
==========  ==================  ===================  ===================

The block gives 0.2 % less than the lumped sum, the same as the lumped
``array_settle`` bench against the drawn block in *The block*, so a factor
of two or a lost bank would show at once.

Convergence and cost
--------------------

At ss_cold and ff_cold the operating point converges by direct Newton
iteration in about 20 s on one core. At tt and ss_hot direct iteration
fails, the VBIC self-heating reports a NaN temperature on the way, and
ngspice's dynamic gmin stepping finds the point after 328 iterations in
about 360 s (Total iterations of the tt run). ff_hot takes 520 s the same
way. Other starts were tried at tt on 2026-12-22 and none converged
faster. Direct iteration with 400 iterations in place of 100 was stopped
after 17 minutes. Extra node sets on both outputs, no node sets at all, the
supply at 3.0 or 3.6 V, and a temperature sweep up from -40 C each fell
back to the same gmin stepping. The fixed gmin ladder and source stepping
failed. Each iteration costs about 1.1 s, 0.8 s of it in loading the
6,012 devices.

That cost decides how the rows reach signoff. ``inl``, ``dnl`` and ``ifs``
need five operating points, but ``inl_mc`` and ``dnl_mc`` need 40 samples
at tt, and at 215 to 360 s each those take about two hours on CI's two
cores, on top of the 33 minutes that CI takes now. The bench
therefore runs outside signoff until the tt operating point converges
without gmin stepping, and the six rows stay on the pending list.
