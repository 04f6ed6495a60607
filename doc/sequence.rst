Switching sequences
===================

The 63 unary cells of ``dac10_msb`` are switched in an order chosen so that a
gradient across the array does not pile up into INL. The order is generated
by ``rumgrid.sequence`` with the balanced algorithm of *Balanced Switching
Schemes for Gradient-Error Compensation in Current-Steering DACs*
(Section 2), and written to ``designs/dac10_msb/placement.csv``, which the
placer reads. The package needs NumPy only and runs in any Python.

Model
-----

The array is a grid of slots with its origin at the array centre. A slot's
error is the field at its centre times its area in 8-bit unit cells, and the
errors of a set of sources are averaged to zero, so INL(k), the sum of the
first k errors, is endpoint INL in the units of the field. The fields are
the paper's linear field a11·x + a12·y (equation 13) and quadratic field
a21·(x − x0)² + a22·(y − y0)² (equation 14).

.. list-table::
   :header-rows: 1

   * - Case
     - Outline
     - Sources
   * - ``sym8_square``
     - 16 × 32 half cells of 1 × 0.5 units
     - 256, each two half cells placed point-symmetrically
   * - ``nonsym8_square``
     - 16 × 16 cells of 1 × 1 unit
     - 256
   * - ``nonsym6_square``
     - 8 × 8 cells of 2 × 2 units, centres at odd x and y from −7 to 7
     - 64
   * - ``dac10_msb``
     - as ``nonsym6_square``, with slot (row 3, column 4) left out for the
       binary bank (review F5)
     - 63

Rows count up from the bottom and columns from the left, both from 0. In a
symmetric array the linear part of any field cancels within each source, so
moving the quadratic centre changes nothing but a constant.

Bounds
------

``bound.simple`` is equation 2, max(emax/2, −emin/2) of the zero-averaged
errors. ``bound.exact`` is the least, over all orders, of the largest
partial sum. It works on integers: each error times a given scale must be
an integer exactly, or ``BoundUnscalable`` is raised, so a float such as
0.1 is refused. It runs a programme over subsets (up to 22 values) or over
the counts of each distinct value, whichever has fewer states, and raises
``BoundUndecided`` past 2²² states. The paper's example {−1, −3, 4} gives 3,
where equation 2 gives 2.

Balanced algorithm
------------------

Step I sets the bound B of the unplaced cells (equation 2 on their errors)
and, for a non-symmetric array, BX and BY, half the largest |x| and |y|.
Step II looks for the fewest cells A_p, at most two, whose running sums stay
within B + Δ (equation 4) and end within Δ of −B or +B (equations 5 and 6),
followed by the most positive and the most negative remaining cells, each
within Δ of the extreme (the 12 most extreme at most). Among the candidates
with the widest pair one is taken at random from the seeded generator. Step III numbers them, most positive first when the
sum is at or below zero. A non-symmetric array also holds the running sums
of x and y within BX + Δx and BY + Δy (equations 10 and 11), and holds
|Σx| + |Σy| within Δxy of BX + BY at every prefix.

Equation 12 as printed puts |X(a_i)| + |Y(a_i)| of one cell against BXY.
Read that way, no cell with |x| + |y| = 14 could be placed until Δxy reached
7, and the corner cells, which carry the largest quadratic errors, would all
be left to the end. The running-sum reading follows the paper's text, which
says that the x and y sums are never both small or both large, and is the
one built here.

When Step II finds no candidate, the first margin, in the order Δ, Δx, Δy,
Δxy, that leaves no candidate standing is widened by a fixed step, and
after 100 widenings in one step ``MarginsExhausted`` is raised. Each step
starts again from the initial margins.

.. list-table::
   :header-rows: 1

   * - Margin
     - Start
     - Step
   * - Δ
     - 0.02 × B at Step I
     - 0.02 × B at Step I
   * - Δx, Δy
     - 0
     - 0.25 × BX, 0.25 × BY
   * - Δxy
     - 0
     - 0.25 × (BX + BY)

A seed gives one order. A case lists fixed seeds (16 for the 6-bit
outlines), and the order kept is the one with the least sum of the average
INL over the paper's linear sweep and over the quadratic centre at every
slot. A symmetric case is scored on its centred quadratic INL.

Row-column order, the peer, switches the rows from the middle outwards,
alternating sides, and each row from left to right, skipping holes.

``placement.csv``
-----------------

The file's first line names its generator, the second the outline, the
third the seed. Each slot then has a row with ``row``, ``column``, ``x``,
``y`` (unit cells from the array centre), ``sequence``, ``weight`` (area in
unit cells) and the four margins in force when it was placed. The reader
refuses a file whose first line does not name the generator, a missing
column, a short or unparsable row, a slot off the outline or on a hole, a
slot listed twice, a slot with no number, numbers that are not 1 to N, and
symmetric halves that are not point-symmetric.

``make sequence`` writes ``build/sequence/placement.csv``, and signoff's
``rebuilt`` check holds the committed copy equal to it.

Published figures
-----------------

``python -m rumgrid.sequence.compare`` first computes the paper's bounds
with area weights and the paper's 9-point sweep of a11 and a12 (−0.1 to 0.1
in steps of 0.025), and prints none of our figures unless 0.42, 1.56 and
0.369 come out (review F10). The paper's figures are transcribed in
``tests/fixtures/paper_inl.csv`` from Table 3 (Section 3.3) and the text of
Section 3.2.

.. list-table:: Published bounds against equation 2 here
   :header-rows: 1

   * - Bound
     - Here
     - Paper
     - Reproduced
   * - 8-bit non-symmetric square, linear
     - 0.4167
     - 0.42
     - yes
   * - 6-bit non-symmetric square, linear
     - 1.5556
     - 1.56
     - yes
   * - 8-bit symmetric square, centred quadratic
     - 0.3688
     - 0.369
     - yes
   * - 8-bit non-symmetric square, quadratic, centre at every slot
     - 0.9500
     - 0.95
     - yes
   * - 6-bit non-symmetric square, quadratic, centre at every slot
     - 3.3600
     - 2.24
     - no
   * - 6-bit non-symmetric square, quadratic, centre on the slot-index grid
     - 2.2400
     - 2.24
     - yes

The 6-bit quadratic bound of 2.24 is reproduced only with the centre on
the grid of slot indices, ±3.5 in steps of 1, which spans half the array.
With the centre at the slot centres it is 3.36. The test keeps this as a
listed miss. Our quadratic figures below are given both ways.

The table gives the average INL of each order, from the compare run of
2026-12-22 (``python -m rumgrid.sequence.compare``, every case). Quadratic
figures are averaged over the centre at every slot centre, and in brackets
over the slot-index grid.

.. list-table::
   :header-rows: 1

   * - Case
     - Order
     - Linear, here
     - Quadratic, here
     - Paper, linear / quadratic
   * - ``sym8_square``
     - balanced (seed 1)
     - 0
     - 0.372
     - 0 / 0.37 (0.375 in Section 3.2)
   * -
     - row-column
     - 0
     - 21.55
     - 0 / 3.92
   * -
     - equation 2
     - 0
     - 0.369
     - 0 / 0.37
   * - ``nonsym8_square``
     - balanced (seed 0)
     - 0.990
     - 1.449
     - none for a square array (0.54 / 0.90 for the paper's round one)
   * -
     - row-column
     - 6.989
     - 24.44
     - 6.49 / 13.0
   * -
     - equation 2
     - 0.417
     - 0.950
     - 0.42 / 0.95
   * - ``nonsym6_square``
     - balanced (seed 8)
     - 2.336
     - 3.950 (2.560)
     - 2.18 / 2.62
   * -
     - row-column
     - 13.12
     - 27.82 (23.96)
     - none
   * -
     - equation 2
     - 1.556
     - 3.360 (2.240)
     - 1.56 / 2.24
   * - ``dac10_msb``
     - balanced (seed 13)
     - 2.320
     - 3.914 (2.467)
     - none
   * -
     - row-column
     - 13.12
     - 27.19 (23.24)
     - none
   * -
     - equation 2
     - 1.558
     - 3.347 (2.227)
     - none

The symmetric scheme comes within 1 % of its bound, as the paper's does.
The 6-bit scheme is 7 % above the paper's under linear errors and 2 %
below it under quadratic errors on the slot-index grid. Our row-column
order of the symmetric array is far worse than the paper's 3.92, because
it switches whole rows of half cells, whose quadratic errors all have one
sign near the middle. The paper does not say how its symmetric row-column
order pairs the halves.

Tests
-----

.. list-table::
   :header-rows: 1

   * - Test
     - Holds
     - Figure (pytest, 2026-12-22)
   * - ``test_symmetric_within_bound``
     - ``sym8_square`` (seed 0) within 1.1 × equation 2 with the centre on
       a 9 × 9 grid from edge to edge
     - 1.017
   * - ``test_placement_half_of_rowcol``
     - the committed 63-slot order at most half of row-column's average
       linear INL
     - 2.320 against 13.121, 0.177
   * - ``test_placement_quadratic``
     - the committed order within 2 × equation 2 with the centre at every
       slot, on a 9 × 9 grid, and under linear plus centred quadratic
       fields (second review, case 1)
     - 1.518, 1.614, 1.451
   * - ``test_placement_quadratic_in_micrometres``
     - the same at the drawn pitch of 42.6 × 59.41 µm
     - 1.863
   * - ``test_zero_xy_margin_ends``
     - Step II from Δxy = 0 on the 8 × 8 grid ends (review F4)
     - 20 steps, 154 widenings, Δxy up to 7
   * - ``test_required_bounds``
     - 0.42, 1.56 and 0.369 reproduced (review F10)
     - see above

The multiple of 2 for the committed order was set after the first
placement had been measured at 1.518, 1.451 and 1.863. An order that
switches the corners first reaches 16.9 and fails it, and row-column order
reaches 14.1 with the centre at every slot.

The planted fault ``sequence_swap`` numbers the first Step III pair of a
symmetric order the wrong way round, so the most negative source follows a
sum already near −B. ``test_symmetric_within_bound`` then fails at 2.129 ×
equation 2 and prints the ratio.

Generation time
---------------

In the compare run above, one seed of ``sym8_square`` took 0.18 s, about
700 times the row-column order's 0.25 ms. A 63-slot seed took 0.57 s, and
a seed of the 256-cell non-symmetric square 16.8 s, most of it in pairs of
cells for A_p.

Pictures
--------

``make sequence-plots`` draws each case's array with its sequence numbers
(``build/plots/CASE_array.png``) and its INL curves under 0.1x, 0.1y and
the centred quadratic field beside row-column order
(``build/plots/CASE_inl.png``). ``dac10_msb`` is drawn from the committed
``placement.csv``.
