Bias block and binary bank
==========================

The bias block turns the reference current at pin IREF into the two bias
voltages of the array, VB0 for the legs' bases and VBCAS for the cascodes'
bases. The binary bank adds the four binary bits of the DAC (1, 2, 4 and
8 LSB) in one slot of the unary grid. Both are in ``signoff/dac10_msb.toml``
and hold their own rows, ``bias_*`` and ``bank_*``, on the extracted cells at
the five corners.

Bias block
----------

.. code-block:: text

   IREF ---+---------------+                 AVDD ---RA (3 seg)--- N ---RB (5 seg)--- XD
           |               |                                       |                |
         QRC (base XD)   QF0 --RISO-- VB0 <---- QD (diode, C = B = XD) ------------+
           |             (collector on VBCAS)                     |
           TR            QFB (base N, collector AVDD) -- VBCAS     RR (7 seg) -> G, RP (2 seg) -> P
           |                                                       bias_mirror: MR on G, M0A and M0B on P
      six legs (bases VB0)          CC (2 pF MIM) from IREF to AVSS

IREF flows into the collector of the replica's cascode QRC, whose emitter
feeds six legs drawn exactly as a unary cell's (``current_cell``, bases on
VB0). The follower QF0 drives VB0 from the IREF node, so the array's base
current, about 2 mA / beta, does not load the replica, and the loop sets VB0
so that the replica's legs sink IREF. The replica is one unary cell's legs,
so a unary cell carries IREF whatever the leg count (review F9).

VBCAS is set by an rppd string from AVDD through the diode QD into VB0. The
diode puts node XD one VBE above VB0, and the string drops a fraction of
the rest of the supply across RB, so N sits one VBE and the drop across RB
above VB0. The follower QFB cancels the VBE, which leaves VBCAS - VB0 equal
to 5/8 of AVDD - VB0 - VBE. That is about 0.32 V at ss_cold and 1.08 V at
ff_hot. A fixed offset of about 0.6 V, which would keep the cascodes' VCE
at ff_hot well below 1.5 V, does not fit. The follower's base would need
about 3.06 V at ss_cold, above the 3.0 V supply.

The string's current goes into VB0, and the LV NMOS mirror pulls VB0 down
through rppd resistors: RR feeds the diode-connected MR and RP feeds the two
halves of M0. The mirror's reference is VB0 itself, so the drains sit at
ratios of VB0 and no LV NMOS sees more than about 0.93 V. QF0's collector
hangs on VBCAS, which limits its VCE to VBCAS - VB0, and QFB's collector
stays on AVDD because AVDD - VBCAS is at most about 1.32 V.

Every npn13G2 of the bias block and every sg13_lv_nmos are budgeted at the
five corners (review F2):

==========  ==========================================================
Device      What holds its voltage
==========  ==========================================================
legs, QRC   QRC's base on XD keeps TR about one VBE above the legs'
            emitters, so legs and QRC see about one VBE
QF0         collector on VBCAS, VCE = VBCAS - VB0
QFB         collector on AVDD, VCE = AVDD - VBCAS
QD          diode, VCE = VBE
MR, M0      RR and RP above them, VDS below about 0.93 V
==========  ==========================================================

At ss_cold VBCAS is only 0.32 V above VB0. The cascodes' base-collector
junctions are then forward by 0.13 V, against 0.51 V with VBCAS 0.7 V above
VB0 as in the unary cell's own bench, and the legs' and QF0's by up to
0.56 V. At -40 C, where VBE is about 0.83 V, such a junction passes a
negligible current. At ff_hot VBCAS is 1.07 V above VB0, which puts the legs
at about 1.0 V and the cascodes at about 0.9 V of VCE.

The replica's legs see a VCE of about one VBE, and a unary cell's legs see
VBCAS - VB0. With the legs' 0.78 V of degeneration the Early effect moves the
current by under 0.01 % for that difference.

Loop stability
~~~~~~~~~~~~~~

The loop through QF0, the replica and QRC has its high-impedance node at
IREF. A 2 pF MIM (CC) from IREF to AVSS makes that node's pole dominant. The
legs' bases load VB0 with capacitance whose emitters are themselves
capacitive, and that load gives negative resistance at high frequency. With
QF0 driving VB0 directly, a 1 % step of IREF set up an oscillation that
swung the cell's current by up to 30 % (tt, 63 drawn cells, schematics). A 1.16 kohm rppd (RISO, w =
0.5 um, l = 2 um) between QF0 and VB0 removes it. The replica's base is on
the far side of RISO, so the resistor does not move VB0 at DC.

Hand calculation
~~~~~~~~~~~~~~~~

At tt one npn13G2 has VBE = 0.67991 V at a leg device's 1.7376 uA, and beta
1090 there and 1016 at a cell's 31.2 uA (``tests/test_npn_dc.py``, from the
kit's model). A leg's resistor is 149,935 ohm (*Cell layouts*, leg
resistor).

IREF divides at the IREF node into QRC's collector and QF0's base current.
QRC's emitter current, its collector current times (1 + 1/beta), feeds the
replica's six legs. A unary cell's legs carry the same current, and the
cell's cascode and switch each pass alpha of it, so

   I_cell = alpha (IREF - I_F0 / beta)

where I_F0 is QF0's emitter current. By hand at tt, with the node voltages of
the bias bench, QF0 carries the mirror's 9.50 uA in RR and twice that in M0,
the array's base current of 2006 uA / beta, the bank's dummy leg (5.21 uA)
and the replica's base current, less the string's 9.28 uA:

==================================  ==============  ==============  ==============
Figure at tt                        beta = 300      beta = 1016     simulated
==================================  ==============  ==============  ==============
I_F0                                31.2 uA         26.5 uA         28.8 uA
QF0's base current / IREF           0.33 %          0.083 %
I_cell                              31.073 uA       31.224 uA       31.205 uA
I_cell / IREF - 1                   -0.66 %         -0.18 %         -0.24 %
VB0 = VBE + I_leg x 149,935 ohm     1.4616 V        1.4617 V        1.4629 V
==================================  ==============  ==============  ==============

The simulated figures are from ``signoff sim signoff/dac10_msb.toml bias
--corner tt --schematic`` (2026-12-21), and the simulated I_F0 is the drop
across RISO over its 1,156 ohm. M0 runs at a higher VDS than MR and carries
20.5 uA, not 19.0, which is most of the difference in I_F0. With the kit's
beta the hand figure for the current is within 0.06 % of the simulation. At
beta = 300 the base currents cost 0.66 %, well inside the 5 % that the
``bias_cell_current`` row allows. VB0 by hand is 1.2 mV below the
simulation, since the device was characterised at a VCE of 1.4 V and the
legs run at about 0.6 V.

Full scale follows from the replica ratio of one: 1023/16 cells of 31.205 uA
is 1.9951 mA at tt, 0.24 % below 2 mA.

Results
~~~~~~~

Extracted cells, ``signoff run signoff/dac10_msb.toml`` (2026-12-21). The
currents and voltages are with every switch on its D side, and VCE and the
LV NMOS voltage are the largest over the bench's five states:

========  ==========  ========  ========  ===========  ==========  ==========
Corner    Cell (uA)   VB0 (V)   VBCAS     IREF room    VCE max     LV max
                                (V)       (V)          (V)         (V)
========  ==========  ========  ========  ===========  ==========  ==========
tt        31.205      1.4629    2.1245    1.049        1.176       0.849
ss_hot    31.047      1.4320    1.9689    0.871        1.031       0.856
ss_cold   31.199      1.6268    1.9435    0.493        1.184       0.934
ff_cold   31.260      1.4618    2.2783    1.288        1.322       0.826
ff_hot    31.229      1.2527    2.3255    1.707        1.274       0.740
========  ==========  ========  ========  ===========  ==========  ==========

The cell's current stays within 0.75 % of IREF (row ``bias_cell_current``,
5 %). The largest VCE is QFB's at four corners and at ss_cold the unary
cell's off switch (row ``bias_vce``, 1.5 V). The largest LV NMOS voltage is
M0's drain-source at ss_cold (row ``bias_lv_stress``, 1.32 V). IREF room is
AVDD minus the pin's voltage (row ``bias_iref_headroom``, 0.3 V).

The loop was checked for stability with a 1 % step of IREF on the
schematics, the bias block driving 63 unary cells and the bank, whose dummy
leg was then tied to AVSS (ngspice, 150 ns, 2026-12-21). At tt, ss_cold,
ff_cold and ff_hot the cell's current rises without ringing toward the new
value with the loop's slow pole, by 0.27 to 0.30 uA of the 0.31 uA step
after 130 ns. At ss_hot ngspice found no operating point for the 63-cell
circuit, so that corner was not run. These runs are not in CI.

Binary bank
-----------

An LSB is one sixteenth of a unary cell. Each bit's npn13G2 carry one LSB
each (1, 2, 4 and 8 devices), so every device runs at the same current
density and the bits' VBEs are equal. Each bit's emitters go through their
own rppd chain (8, 4, 2 and 1 segments of 33.8 um) to a node Z, and one more
segment runs from Z to AVSS. Since the bits share Z and their VBEs, the
ratio of their currents is the ratio of their chains, 1 : 2 : 4 : 8. The
shared segment carries most of the drop (0.51 V of 0.78 V at tt), so the
bank needs 16 segments where a chain for each bit to AVSS would need about
45, and the bank fits one slot with a dummy leg. Each bit has its own cascode and switch
pair, as a unary cell.

A bank device runs at 1 LSB (1.955 uA) where a unary leg's device runs at
1.738 uA, so its VBE is 3.05 mV higher at tt. The segment length of 33.8 um
absorbs that at tt. The difference follows VT and moves by under 1 mV over
the corners.

Each bit's own drop is only 0.27 V, so a device's 2.6 mV of VBE spread
weighs more than in a unary cell. For bit 3 that is about 0.3 % of 8 LSB
(0.03 LSB), and the ``bank_sigma_*`` rows print it.

The dummy leg is a ``current_cell`` with collector and base on VB0. It
draws one leg's current from VB0 into AVSS and gives the bank's first column
the neighbourhood of a unary cell's first leg.

Bank results
~~~~~~~~~~~~

Extracted cells, ``signoff run signoff/dac10_msb.toml`` (2026-12-21). The
error of a bit is its current over its share of the unary cell (one
sixteenth per LSB), minus one, in LSB. The carry is the bank with every bit
on plus one LSB against the unary cell.

========  ==================  ==================
Corner    Largest bit error   Carry step error
          (LSB)               (LSB)
========  ==================  ==================
tt        0.0042              0.0072
ss_hot    0.0072              0.0084
ss_cold   0.0131              0.0237
ff_cold   0.0107              0.0199
ff_hot    0.0171              0.0184
========  ==================  ==================

Both rows hold at every corner (``bank_ratio``, 0.05 LSB, and
``bank_carry``, 0.25 LSB). Over 40 mismatch samples at tt each bit's
current over its share of the unary cell in the same sample spreads by
sigma/mean = 0.87 %, 0.76 %, 0.63 % and 0.58 % for bits 0 to 3, that is
0.009, 0.015, 0.025 and 0.047 LSB. The figure holds the unary cell's own
spread too.

Bench
-----

``benches/bias.sp`` feeds the bias block from ``iref`` and lets it drive one
unary cell (D high), the binary bank and the other 62 cells of the array,
lumped into one leg device of 62 x 18 emitters over 1/372 of a leg's
resistor, a cascode and a switch of 62 emitters each. Each lumped device
draws the base current of the devices it stands for. At tt, 62 drawn unary
cells in place of the lumped ones gave the same VB0 within 2 uV, VBCAS within
69 uV, and the cell's and the bank's currents within 0.0002 % (schematics,
an ngspice run of the bench's circuit with each load, 2026-12-21).

The bench solves the operating point with every switch on its D side and
prints ``iout_ua``, ``vb0_v``, ``vbcas_v``, ``iref_headroom_v`` (AVDD minus
the IREF pin) and ``carry_lsb``, the bank with every bit on plus one LSB
against the unary cell. It then turns on one bit at a time and prints
``share0`` to ``share3``, each bit's current over its share of the unary
cell, and ``ratio_err_lsb``, the largest error of a bit in LSB. Each of the
five operating points is written to a raw file, and the ``post`` runs
``rumgrid.measure.vce`` over the bias block, the bank and the unary cell with
``--lv``, printing ``vce_max_v``, ``vbc_max_v`` and ``lv_vmax_v``. Every bank
switch is on each side in some of these states. The unary cell under test
stays on its D side, since the ``unary`` bench scans both of its states and
its edges, and the bank's switching transients are a unary cell's.

``.nodeset`` starts the bias nodes and every tail and common node near their
levels, for the reasons given under *Solver and starting point* in *Unary
cell benches*, and the bench runs on KLU. One run takes 0.40 s at tt and
2.7 s at ss_hot, where true gmin stepping still runs (extracted netlists,
one thread, 2026-12-22). An operating point with every switch on its DB
side failed at ss_hot on Sparse even with the shunts that the bench then
had, so the bench has no such state.

You run it at one corner with::

   signoff sim signoff/dac10_msb.toml bias --corner tt
