Design review
=============

Findings F1 to F11 come from the design review of the plan that preceded any
design work, F12 to F14 from the review of the plan's changes after the unary
cell was drawn, cases R2-1 onwards from a second review, which read the
plan and the specification without simulating, R3-1 to R3-5 from the
review of the routing plan, and R4-1 to R4-9 from the review of the
block's benches, which simulated the extracted block. Each row names the case that fails,
how severe it is, the fix that the design carries, and the row, test or run
that covers it. A finding whose part is not built yet says so, and its rows
stay on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 25 35

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - An output cascode above the switch leaves its emitter node to be
       recharged by its own decaying current, so the tail needs about 10 ns
       to fall below 0.5 LSB.
     - high
     - The stack is legs, cascode, switch, and the switch drives the outputs.
       The settling measurement takes its final value from an operating
       point.
     - Cell: rows ``unary_settle`` (both edges, 12.5 and 25 ohm) and
       ``unary_vce`` (DC each way and over both edges), five corners.
       Block: the ``settle`` row is not built yet (pending).
   * - F2
     - A bias follower fed from AVDD, a beta-helper replica and an
       sg13_lv_nmos on VB0 exceed 1.5 V VCE or 1.32 V.
     - high
     - Every bias device is budgeted at five corners, with dropped or
       cascoded collectors and a resistor or npn13G2 above every LV NMOS
       sink.
     - Bias block: rows ``bias_vce`` (every npn13G2 of the bias block, the
       binary bank and the unary cell they bias) and ``bias_lv_stress``
       (every sg13_lv_nmos), DC in the bench's five switch states, five
       corners, extracted, from the ``bias`` bench. The voltage budget is in
       *Bias block and binary bank*.
       Block: the ``vce`` and ``lv_stress`` rows are not built yet
       (pending).
   * - F3
     - A router that swaps two switch inputs, or reads the placement upside
       down, passes LVS, INL and the rebuild check.
     - high
     - An own check traces every D and DB label to the slot it drives and
       compares it with ``placement.csv``.
     - Array: ``rumgrid.checks.labels`` in ``make check-layout`` finds each
       D<k> and DB<k> label of ``unary_array`` in the slot that
       ``placement.csv`` gives. ``rumgrid.checks.order`` traces each of the
       134 switch lines of ``routed_array`` from its pin on the top edge to
       the switch it drives and compares the slot and side with
       ``placement.csv``; the fault ``d_swap`` (lines 1 and 2 exchanged at
       their pins) fails it while lvs matches. ``dac10_msb`` carries the
       routed array and its lines unchanged (*Block dac10_msb*).
   * - F4
     - Step II of the balanced algorithm can retry forever, because the
       margin Δxy below 1 can never be met on the 6-bit grid.
     - high
     - Step II caps the subset size, widens the failing margin in fixed steps
       up to a fixed count, records the margins used, and raises
       ``MarginsExhausted`` past the count.
     - ``test_zero_xy_margin_ends`` starts Δxy at 0 on the 8 × 8 grid and
       ends with Δxy widened to 7 at the corner cells;
       ``test_margins_exhausted`` raises with no widening allowed. The
       margins used are written into ``placement.csv``.
   * - F5
     - The binary bank's slot taken out of a 64-cell scheme adds up to
       0.40 LSB of INL.
     - high
     - The sequence is generated for the 63-slot outline with that slot as a
       hole.
     - Sequence: ``designs/dac10_msb/placement.csv`` is generated with slot
       (3, 4) as a hole, and the tests of *Switching sequences* run on it.
       Array: ``unary_array`` holds the binary bank in that slot, which
       ``rumgrid.checks.labels`` holds to the placement.
   * - F6
     - The 1.1 × bound test and the swap fault cannot fail cleanly: the exact
       bound raises on 256 sources, floats defeat the count method, and a
       swap of twin sources changes nothing.
     - high
     - The test compares against equation 2, the exact bound works on
       integer-scaled errors and raises ``BoundUndecided`` past its state
       count, and the swap fault is pinned to a Step III pair with unequal
       errors.
     - ``test_symmetric_within_bound`` (ratio 1.017 at the worst centre),
       the ``sequence_swap`` fault (the first Step III pair numbered the
       wrong way round gives 2.129), and the bound tests on integers,
       scaled floats, unscalable floats and the state limit.
   * - F7
     - Half an LSB is 1 µA on a 2 mA branch, below what ngspice resolves at
       a reltol of 1e-3.
     - medium
     - Output current is sensed through 0 V sources, and current and
       settling benches run at a reltol of 1e-5.
     - Cell: the ``unary`` and ``unary_pair`` benches, the tenfold tolerance
       run recorded in the bench guide, and the single-pole test of the
       settling measurement (``tests/test_settle.py``). Block benches are not
       built yet.
   * - F8
     - Four legs give a cell spread of 0.16 to 0.19 %, above the 0.15 % that
       40 of 40 INL samples need, and a fault on one leg of six would not be
       caught.
     - medium
     - Six rppd legs at w = 0.5 µm, and the planted fault lengthens every leg
       of the first-switched cell.
     - Cell: row ``unary_sigma`` (two extracted cells on one replica, 40
       samples at each of the five corners). It showed that one npn13G2 a
       leg exceeds the budget at 125 C, so a leg now has three in parallel
       over its resistor. Block: rows ``inl_mc`` and ``dnl_mc`` (40
       samples at tt) and the fault ``rppd_long``, which ``spec:inl``
       catches at every corner at 0.725 to 0.742 LSB (*Static linearity*).
   * - F9
     - A replica of one cell fed with 50 µA sets full scale to 3.2 mA.
     - medium
     - IREF is 31.281 µA, one cell's current, so the replica is one cell
       whatever the leg count.
     - Cell: row ``unary_iout`` (replica of six legs, ratio 1). Bias block:
       row ``bias_cell_current`` (a unary cell on the drawn bias block,
       within 5 % of IREF, five corners, extracted) and the hand calculation
       of VB0, the replica ratio and the base-current error in *Bias block
       and binary bank*. Block: the ``ifs`` row is not built yet (pending).
   * - F10
     - The paper comparison would print our figures a factor of 4 (6-bit) or
       2 (8-bit symmetric) from the paper's, and a 21-point sweep gives 1.47
       where the paper has 1.56.
     - medium
     - Cells are weighted by area in 8-bit unit cells, and the sweep uses the
       paper's 9-point grid.
     - ``tests/test_sequence_compare.py`` reproduces 0.42, 1.56 and 0.369,
       and ``python -m rumgrid.sequence.compare`` prints none of our figures
       unless they are reproduced.
   * - F11
     - The plan's CI steps added up to 77 minutes against a 60-minute limit.
     - high
     - CI is budgeted at 60 minutes on 2 cores, with 40 minutes for
       ``signoff run``.
     - ``.ci/run`` prints the time of each step (install, each step of
       ``make test``, each signoff check) and its own, with the core count.
   * - F12
     - The drawn cell could not abut. Its tail rails ran the full cell width,
       so cells side by side would share one tail and their cascodes would
       split it by emitter area (about 9 LSB of INL), and a stacked cell
       broke pSD.b and EXTB.c at the resistor's lower edge.
     - high
     - Only AVSS, VB0 and VBCAS reach the cell's edges (Metal1 rails across,
       Metal4 straps up and down, VBCAS in Metal3 along the top), the tail
       rails stop 0.2 um short of the side edges, and the resistor's implant
       and block layers keep 0.31 um from the bottom edge of the prBoundary.
     - ``unary_tile`` (2 x 2 cells at the prBoundary pitch): signoff's drc and
       lvs with four separate tails, and ``make lvs-klayout``. The layout is
       described in *Cell layouts*, section Abutment.
   * - F13
     - Each switch edge dips the common node and couples charge into VBCAS
       and, through the tail, into VB0. With about 1.3 kohm followers and no
       decoupling the full-scale output is still about 3.9 uA off at 1.5 ns.
     - high
     - VB0 and VBCAS each get about 10 pF of MIM decoupling, budgeted in the
       floorplan. The cell's VBCAS rail runs above the switch pair, away from
       the D and DB rails.
     - The bias block is drawn. VB0 is driven through about 2.2 kohm (QF0
       and RISO) and VBCAS through about 0.8 kohm (QFB) at tt. The
       ``array_settle`` bench steps 63 cells and the bank at once on the
       extracted bias block and the drawn ``decoupling`` (9.96 pF on each
       node), and its row ``array_settle`` holds both edges to 1.5 ns at
       five corners and both loads (*Full-scale settling and decoupling*).
       The block's ``settle`` row is not built yet (pending).
   * - F14
     - The block's extraction is capacitance-only by default, so trunk and
       rail IR drop never reach the INL figure, and a cell moves about 0.12 %
       per mV of its local AVSS.
     - medium
     - The block is extracted with ``parasitics = "rc"``, and the trunk
       report's resistances are compared with the extracted ones.
     - Not built yet: the block, its linearity bench and the trunk report
       (pending).
   * - R2-1
     - No check holds the shipped 63-slot order to a quadratic gradient. The
       63-slot case sweeps linear errors only, and the quadratic case runs on
       the point-symmetric 8-bit array, where a shift of the centre adds the
       same error to every source. An order that switches opposite corners
       first cancels linear errors but, under a centred 0.01 quadratic field
       with weight 4, reaches about 28 LSB against 1.1 from equation 2.
     - high
     - The committed 63-slot ``placement.csv`` must hold its worst INL within
       a stated multiple of equation 2 under quadratic fields with the centre
       swept over the array, and under linear and quadratic fields combined.
     - ``test_placement_quadratic`` holds the committed order within 2 ×
       equation 2 with the centre at every slot (1.518), on a 9 × 9 grid
       from edge to edge (1.614), under linear plus centred quadratic
       fields (1.451), and at the drawn pitch (1.863). An order that
       switches the corners first reaches 16.9 and fails.
   * - R3-1
     - signoff's rc extraction puts no resistance on a net that touches an
       npn13G2 terminal, so the output trees, the switch lines and VBCAS
       extract as capacitance only.
     - high
     - The trunk report is checked against KLayout's own resistance
       extractor, and the block's documents bound the missing resistance by
       hand.
     - ``rumgrid.checks.tree_resistance`` in ``make check-layout`` extracts
       both trees of ``routed_array`` with ``klayout.pex`` and holds the
       nearest, the farthest and the bank's leaf to ``trunks.csv`` within
       10 % (within 0.4 % on 2026-12-22). *Routing* bounds what the trees'
       missing resistance changes. The switch lines are not built yet
       (pending).
   * - R3-2
     - ngspice's default solver fills in the rppd chains' matrix, so a
       64-cell block would take hours for each operating point, and with
       KLU the ``unary`` bench's transient operating point failed at ss_hot.
     - high
     - Every bench runs on KLU. Each deck starts VB0 and every cell's TAIL
       and COM near their levels with ``.nodeset``, because from zero the
       first Newton steps throw those nodes far out, where the rppd model's
       slope collapses.
     - Every bench of ``signoff/dac10_msb.toml`` at all five corners, with
       the solvers compared in *Unary cell benches*, section Solver and
       starting point. ``make scaling`` times 8 to 64 extracted cells on
       the bias block (64 cells: 2.1 s for the operating point and 244 s
       for the transient at tt, 17 s and 248 s at ss_hot, from ``make
       scaling`` on 2026-12-22).
   * - R3-3
     - A 5 % longer rppd segment does not fit the cell, so the planted rppd
       fault would short its legs and fail for the wrong reason.
     - high
     - The faulted copy must be clean in DRC and LVS, and may raise its slot
       pitch.
     - The faulted copy has a slot pitch of 60.88 um and is clean in
       signoff's drc and lvs; ``spec:inl`` catches it at every corner
       (*Static linearity*, section Planted fault).
   * - R3-4
     - With one AVSS exit the guard ring carries half of the 2 mA round the
       array, and the AVSS spread reaches 0.78 to 2.3 mV against 0.5 mV.
     - medium
     - AVSS leaves the ring on both sides, or the ring carries a TopMetal1
       band of at least 15 um.
     - ``routed_array`` carries a 20 um TopMetal1 band over every row of
       slots, tied to each slot's AVSS strap and pinned at both side edges,
       so no ring carries the current round the array. ``make
       avss-spread`` solves signoff's rc netlist of ``routed_array``: the
       63 cells spread over 0.111 mV against 0.5 mV (2026-12-22, *Routing*).
       The linearity bench's ``bias_spread`` row holds the block's spread
       at every corner (R4-2).
   * - R3-5
     - IOUTP and IOUTN lie at the same height in a cell, so H-trees offset
       only in x overlap on TopMetal1.
     - medium
     - Every IOUTN leaf takes the same jog of at least 3.5 um in y, and the
       IOUTN tree is the IOUTP tree moved in x and y.
     - The IOUTN tree is the IOUTP tree moved 15.5 um in x and 4.0 um in y.
       ``routed_tile`` (2 x 2 cells, both trees) and ``routed_array`` are
       clean in signoff's drc and lvs and match on the kit's KLayout LVS
       deck (``make lvs-klayout``).
   * - R4-1
     - The 81 dummy npn13G2 had all four terminals on AVSS. With base and
       emitter on one node the kit's VBIC model returns a NaN temperature
       in the first Newton steps at 27 C, and the block's tt operating point
       needed gmin stepping (210 s against 14 s without those devices).
     - high
     - Every dummy npn13G2 has base and collector on AVSS and its emitter
       through rppd: the leg's own chain in the side pieces, a 2 um segment
       under the row below the grid.
     - ``rumgrid.checks.base_emitter`` in ``make check-layout`` finds no
       npn13G2 of the block with base and emitter on one net (1,456
       devices), and on the extracted netlist of 7969e53 neither.
       ``tests/test_dummy_tie.py`` runs both ties at 27 C and -40 C. The
       linearity bench's tt operating point converges in 22 iterations
       without stepping (*Static linearity*).
   * - R4-2
     - The block's AVSS port was one node and the bands reached it only
       through the array, so the legs' AVSS ends sat 1.4 to 3.2 mV above it
       and the bottom row ran 0.13 to 0.17 % high.
     - high
     - TopMetal2 straps on both sides join every band's ends, a TopMetal1
       run joins the straps to the block's one AVSS pin, and VB0 is fed
       into every column.
     - The ``bias_spread`` row at five corners (0.131 mV at tt against
       0.5 mV). *Static linearity* gives the bottom row before and after
       (+0.131 % to +0.006 %) and ``make strap-check`` the straps' rise
       against the hand ladder (ratios 1.30 and 1.29).
   * - R4-3
     - ss_hot and ff_hot needed gmin stepping with or without the dummies.
     - medium
     - The bench prints its iterations and stepping. At 125 C it sweeps
       the temperature up from -40 C in three steps in place of ``op``.
     - The bench's printed iterations at every corner: 44 and 46 at the
       hot corners without stepping. *Static linearity*, section
       Convergence and cost, records six attempts.
   * - R4-4
     - A transistor-level SFDR record of the extracted block costs about
       100 s of one core a nanosecond.
     - medium
     - The signoff form rebuilds the output from the block's own runs, and
       ``make sfdr`` runs a transistor-level record at tt outside CI.
     - Not built yet: the SFDR issue. The ``sfdr`` row is a stretch row
       and gates nothing.
   * - R4-5
     - The time budget gave the settle transients 40 core-minutes where
       ten runs cost about 100, and left out the code-0 and code-512
       operating points.
     - high
     - Every run's cost is measured on the block as drawn and printed, and
       a row enters signoff with it.
     - CI prints the time of each step and signoff check. The five
       full-scale operating points take 2.9 core-minutes of analysis. The
       40 mismatch samples took 53 core-minutes in the CI run of cf84edd,
       against 20 in the budget, and 26 in the run of dee2e82, where the
       bench tries a direct ``op`` first. The carry sweep takes 262 s at
       tt and did not finish in 86 minutes at three other corners, so it
       runs outside CI and
       ``carry_gap`` is pending (*Static linearity*). The settle and stress
       rows are not built yet (the settling issue).
   * - R4-6
     - The costs were measured without the dummies, and the new tie had
       never been simulated.
     - high
     - A one-device deck of each tie runs in the tests; the block's costs
       are measured again as drawn.
     - ``tests/test_dummy_tie.py`` (8 and 12 iterations at 27 C, 5 at
       -40 C). On the block as drawn: 22 iterations at tt, and one
       full-scale transient at tt in 1,048 iterations. Of ten mismatch
       samples at tt nine converged in 22 iterations and one fell back to
       gmin stepping (341). Swept up in temperature from -40 C, all 240
       samples of the CI run of cf84edd and of ``make mc`` converged
       without stepping; a sample now tries ``op`` without stepping first
       and sweeps only where that fails (*Static linearity*).
   * - R4-7
     - signoff's extraction gives VBCAS and the switch lines no
       resistance, so its settle bench would see every cascode base on one
       node.
     - medium
     - An own settle check adds those resistances from ``klayout.pex``.
     - Not built yet: the settling issue (pending).
   * - R4-8
     - The gradient study's checks measured the wrong things.
     - medium
     - One cell raised by 1 K and one rppd by 10 K check the offsets;
       fields along x, y and a diagonal; a zero-field point is subtracted.
     - Not built yet: the gradient study.
   * - R4-9
     - A signoff SFDR bench sized to its budget buys about 3 ns of block
       transient, which is not an SFDR.
     - medium
     - A coherent FFT of the output rebuilt from the code-1023 currents and
       the measured full-scale response, compared once with ``make sfdr``.
     - Not built yet: the SFDR issue. The ``sfdr`` row is a stretch row
       and gates nothing.
