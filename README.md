# rumgrid

rumgrid is a Python library on `klayout.db` that places, wires and signs off
unary current-source arrays for current-steering DACs in IHP SG13G2. It
treats the switching order as a design variable, tells a linear gradient
from a quadratic one, and reports what its router adds. Its first block,
`dac10_msb`, is the MSB segment of a 10-bit segmented DAC: 63 unary
npn13G2 cells with rppd degeneration, HBT switch pairs, stacked cascodes, a
4-bit binary bank, an LV NMOS bias mirror, dummy rows and a guard ring.

## Set-up and use

On a fresh machine with the tools below, two commands do everything:

| Command | What it does |
|---|---|
| `make` | builds every layout and the switching order from source and runs `signoff run signoff/dac10_msb.toml`, printing its verdict |
| `make test` | builds the layouts, the switching order and the array schematics, runs the layout checks and pytest, checks that `make layout` gives the same GDS twice, runs the kit's KLayout LVS deck, and runs `signoff run` |

`.ci/run` installs what the tests use, runs `make test`, and prints the
pending list and the time of each step and of each signoff check.

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list
(`signoff/pending`), which holds every row, cell and fault of the
specification that is not met or not built yet.

## Tools

The project needs these on PATH, and the IHP SG13G2 kit in
`$PDK_ROOT/ihp-sg13g2`:

| Tool | Version used | Used for |
|---|---|---|
| `signoff` | 1.6c | the sign-off: DRC, LVS, extraction, the specification's rows over corners and mismatch |
| KLayout | 0.30.8 | cell generators (SG13_dev PCells), the kit's DRC and LVS decks |
| ngspice | 45 | benches, on its KLU solver |
| Magic, Netgen | 8.3.629, 1.5.321 | extraction and LVS inside `signoff` |
| Python | 3.11, with NumPy and the `klayout` module | the library and its tests |
| matplotlib | 3.11 | `make sequence-plots`, `make array-plot` and `make linearity-plot` |

`.ci/run` installs pytest, matplotlib and the `rumgrid` package itself with
pip, and `make` and `diffutils` with apt-get where they are missing.

The kit's ngspice set-up reads `$PDK`, which points at another kit on these
machines, so the Makefile exports `PDK=ihp-sg13g2`.

## Switching order

`rumgrid.sequence` generates the switching order of a unary array with the
balanced algorithm, and needs NumPy only. *Switching sequences* under
`doc/` describes it and compares its INL with the published figures.

| Make target or command | Output |
|---|---|
| `make sequence` | `build/sequence/placement.csv`, the order of the 63 slots; signoff holds the committed `designs/dac10_msb/placement.csv` equal to it |
| `make sequence-plots` | `build/plots/CASE_array.png` and `CASE_inl.png` for every case |
| `python -m rumgrid.sequence.compare` | our INL and bounds beside the paper's, once the paper's bounds are reproduced |

## Layout

| Make target | Output |
|---|---|
| `make layout` | `build/gds/CELL.gds` for every cell below, and `build/route/trunks.csv` and `switch_lines.csv`, the router's reports; signoff holds the committed copies in `designs/dac10_msb/` equal to them |
| `make check-repeat` | builds twice and compares the GDS byte for byte |
| `make schematic` | `build/schematic/unary_array.spice` from the placement; signoff holds the committed `cells/unary_array.spice` equal to it |
| `make check-layout` | the dummy-row, guard-ring and label-order checks on the array's GDS, the trees' resistance against `trunks.csv`, the switching order traced through the routed array's switch lines, the block's npn13G2 emitter count, and that no npn13G2 of the block's schematic has base and emitter on one net |
| `make array-plot` | `build/plots/unary_array.png`, `routed_array.png` and `dac10_msb.png`, read back from their GDS: slots numbered through their switch lines, dummies, ring, trees and the bias block and decoupling |
| `make lvs-klayout` | the kit's KLayout LVS deck on each cell against its schematic, except `unary_array`, whose outputs are joined only in `routed_array` |
| `make pytest` | the library's tests |
| `make signoff` | `signoff run signoff/dac10_msb.toml` |
| `make scaling` | the time of one operating point and one full-scale transient of 8 to 64 extracted unary cells on the bias block, at tt and ss_hot (15 minutes on one core in `make scaling` of 2026-12-22; not in CI) |
| `make linearity` | signoff's linearity bench at every corner outside signoff: each switch's current from the full-scale operating point of the rc-extracted block, the INL and DNL that they give in switching order, and the VB0 - AVSS spread (`-j2` runs two corners at once) |
| `make mc SAMPLES=N` | the linearity bench at tt over N mismatch samples beyond CI's 40, in shards of `MC_SHARD` (50) samples that `make -j` runs side by side, each a `signoff sim` with its own draw; `build/mc/samples.csv`, the INL and DNL mean, sigma and worst, how many samples hold 0.5 LSB, and `build/mc/histogram.png` (not in CI) |
| `make carry` | the linearity bench with the 63 major carries swept at transistor level at every corner, and the largest gap between the measured and the summed step (`build/carry/<corner>/`; about 5 to 15 minutes a corner, not in CI) |
| `make carry-check` | the step at one major carry (`CARRY_PAIR`, 32) from two separate operating points at tt against the carry sweep's step there (needs `make carry-tt`; not in CI) |
| `make strap-check` | the rise along each ground strap of the extracted block at tt against the hand calculation (not in CI) |
| `make linearity-plot` | `build/plots/linearity.png`, INL and DNL against code at every corner that `make linearity` has run |
| `make settle-study` | the array's full-scale settling at every corner and load with and without the decoupling, and the hand cross-check of the common-node dip and the VBCAS charge (not in CI) |

The generators are in `rumgrid/cells/`, one function a primitive, and the
array placer is `rumgrid/place.py`. They run inside `klayout -zz` with
`KLAYOUT_PATH` pointing at the kit's KLayout folder, since the SG13_dev
PCells are loaded from there. The schematics are SPICE in `cells/`, written
by hand except `unary_array.spice`, which `rumgrid.schematic` generates from
the placement.

## Cells

| Cell | Ports | Contents |
|---|---|---|
| `current_cell` | C, B, AVSS | one leg: three npn13G2 in parallel over one rppd emitter resistor, a chain of ten straight segments (w = 0.5 µm, l = 29.25 µm), about 0.78 V at tt |
| `switch_pair` | IOUTP, IOUTN, D, DB, COM, AVSS | two npn13G2 with common emitters; D high steers the current to IOUTP |
| `unary_cell` | IOUTP, IOUTN, D, DB, VB0, VBCAS, AVSS | six legs on VB0, one cascode on VBCAS, one switch pair; 31.28 µA (16 LSB), 42.6 × 59.41 µm, abuts on all four sides |
| `unary_tile` | IOUTP0 to IOUTP3, IOUTN0 to IOUTN3, D0 to D3, DB0 to DB3, VB0, VBCAS, AVSS | 2 × 2 unary cells, abutted, each with its own tail |
| `binary_bank` | IOUTP, IOUTN, B0 to B3, BB0 to BB3, VB0, VBCAS, AVSS | 1, 2, 4 and 8 LSB cells, each with its cascode and switch pair, on one shared emitter resistor, and a dummy leg; one slot of the unary grid |
| `bank_tile` | the eight unary cells' ports with suffixes 0 to 7, the bank's with suffix 8, VB0, VBCAS, AVSS | 3 × 3 slots with the bank in the centre, abutted |
| `bias_mirror` | G, P, AVSS | sg13_lv_nmos mirror 1:2, interdigitated with a dummy at each end |
| `bias` | IREF, VB0, VBCAS, AVDD, AVSS | replica of one unary cell's legs, VB0 and VBCAS followers, LV NMOS pull-down and a MIM loop capacitor |
| `decoupling` | VB0, VBCAS, AVSS | three 47 × 47 µm cmim plates from each of VB0 and VBCAS to AVSS, 9.96 pF a node; 48.2 × 289.5 µm |
| `unary_array` | IOUTP, IOUTN, D1 to D63, DB1 to DB63, B0 to B3, BB0 to BB3, VB0, VBCAS, AVSS | the 8 × 8 grid in switching order with the bank at row 3, column 4, a ring of dummies and a ptap guard ring; 361.59 × 520.04 µm; its outputs are pieces that the router joins |
| `routed_tile` | IOUTP, IOUTN, D0 to D3, DB0 to DB3, VB0, VBCAS, AVSS | 2 × 2 unary cells with both output trees and the AVSS bands, the router's first test |
| `routed_array` | IOUTP, IOUTN, D1 to D63, DB1 to DB63, B0 to B3, BB0 to BB3, VB0, VBCAS, AVSS | `unary_array` with its IOUTP and IOUTN H-trees (TopMetal1 in x, TopMetal2 in y) to pins on the bottom edge, the switch lines in Metal5 from pins on the top edge, and a TopMetal1 AVSS band over every row, pinned on both sides; extracted with wire resistance |
| `dac10_msb` | AVDD, AVSS, IREF, IOUTP, IOUTN, D1 to D63, DB1 to DB63, B0 to B3, BB0 to BB3 | the block: `routed_array` with a TopMetal2 ground strap on each side joined to every band end and a TopMetal1 run below it to the one AVSS pin, the bias block and the decoupling left of the strap, VBCAS fed into column 0 and VB0 into every column in Metal5; 469.01 × 542.04 µm, 0.254 mm² |

Every npn13G2 has the bottom of its own substrate ring contacted to AVSS.
A leg has three npn13G2 because the kit gives each instance a 10 % area
sigma whatever its size, and one device a leg left the cell's spread above
the 0.15 % budget at 125 C.
The layouts are described in *Cell layouts*, the benches of the unary cell
and their results in *Unary cell benches*, the bias block and the binary
bank, their hand calculation and results in *Bias block and binary bank*,
the array's placement, dummies, guard ring and checks in *Array layout*, its
output trees, AVSS bands and trunk report in *Routing*, the
full-scale settling of the array and its decoupling in *Full-scale settling
and decoupling*, the block's floorplan, ports and sign-off in *Block
dac10_msb*, its INL, DNL and full scale from the extracted block in *Static
linearity*, and the review findings and what covers them in *Design review*, all under
`doc/`.
