"""Our INL and bounds beside the paper's"""

import argparse
import csv
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rumgrid.sequence import balanced, bound, cases, fields, inl, rowcol

PAPER = Path(__file__).resolve().parents[2] / "tests" / "fixtures" / "paper_inl.csv"
ARRAYS = {
    "sym8_square": "8-bit symmetric",
    "nonsym8_square": "8-bit non-symmetric",
    "nonsym6_square": "6-bit non-symmetric",
}
PROPOSED = {
    "sym8_square": "Proposed square scheme",
    "nonsym8_square": "Proposed round scheme",
    "nonsym6_square": "Proposed square scheme",
}


class PaperError(ValueError):
    """The paper's table cannot be read."""


@dataclass(frozen=True)
class Published:
    label: str
    ours: float
    paper: float
    digits: int
    required: bool

    @property
    def reproduced(self):
        return round(self.ours, self.digits) == round(self.paper, self.digits)


def read_paper(path=PAPER):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise PaperError(f"{path}: {error.strerror}") from None
    rows = list(csv.DictReader(text.splitlines()))
    needed = {"array", "scheme", "linear", "quadratic", "where"}
    if not rows or not needed <= set(rows[0]):
        raise PaperError(f"{path}: needs the columns {', '.join(sorted(needed))}")
    table = {}
    for number, row in enumerate(rows, start=2):
        if None in row or any(row[name] is None for name in needed):
            raise PaperError(f"{path}: line {number} has the wrong number of fields")
        figures = []
        for name in ("linear", "quadratic"):
            try:
                figures.append(float(row[name]) if row[name].strip() else None)
            except ValueError:
                raise PaperError(f"{path}: line {number}: {name} {row[name]!r}") from None
        table[(row["array"], row["scheme"], row["where"])] = tuple(figures)
    return table


def paper_figure(table, array, scheme, column, where="Table 3"):
    key = (array, scheme, where)
    if key not in table:
        raise PaperError(f"the paper's table has no row {key}")
    value = table[key][0 if column == "linear" else 1]
    if value is None:
        raise PaperError(f"the paper's row {key} has no {column} figure")
    return value


def average_bound(outline, sweep_fields):
    return float(np.mean([bound.simple(fields.source_errors(outline, error))
                          for _, error in sweep_fields]))


def published_bounds(table):
    """Equation 2 with the paper's weights and sweeps, beside the published bounds."""
    nonsym8 = cases.CASES["nonsym8_square"].outline
    nonsym6 = cases.CASES["nonsym6_square"].outline
    sym8 = cases.CASES["sym8_square"].outline
    linear = inl.linear_fields()
    centred = bound.simple(fields.source_errors(sym8, fields.quadratic()))
    return [
        Published("8-bit non-symmetric square, linear, 9 x 9 coefficients",
                  average_bound(nonsym8, linear),
                  paper_figure(table, "8-bit non-symmetric", "Bound square", "linear"), 2, True),
        Published("6-bit non-symmetric square, linear, 9 x 9 coefficients",
                  average_bound(nonsym6, linear),
                  paper_figure(table, "6-bit non-symmetric", "Bound square", "linear"), 2, True),
        Published("8-bit symmetric square, centred quadratic",
                  centred,
                  paper_figure(table, "8-bit symmetric", "Bound square", "quadratic",
                               "Section 3.2"), 3, True),
        Published("8-bit non-symmetric square, quadratic, centre at every slot",
                  average_bound(nonsym8, inl.quadratic_fields(inl.cell_centre_grid(nonsym8))),
                  paper_figure(table, "8-bit non-symmetric", "Bound square", "quadratic"),
                  2, False),
        Published("6-bit non-symmetric square, quadratic, centre at every slot",
                  average_bound(nonsym6, inl.quadratic_fields(inl.cell_centre_grid(nonsym6))),
                  paper_figure(table, "6-bit non-symmetric", "Bound square", "quadratic"),
                  2, False),
        Published("6-bit non-symmetric square, quadratic, centre on the slot-index grid",
                  average_bound(nonsym6, inl.quadratic_fields(inl.index_grid(nonsym6))),
                  paper_figure(table, "6-bit non-symmetric", "Bound square", "quadratic"),
                  2, False),
    ]


def figures(outline, order):
    """Average INL: linear sweep, centre at every slot, centre on the index grid."""
    if outline.symmetric:
        linear = 0.0
    else:
        linear = inl.summary(inl.sweep(outline, order, inl.linear_fields()))["average"]
    slots = inl.summary(inl.sweep(outline, order,
                                  inl.quadratic_fields(inl.cell_centre_grid(outline))))["average"]
    index = inl.summary(inl.sweep(outline, order,
                                  inl.quadratic_fields(inl.index_grid(outline))))["average"]
    return linear, slots, index


def compare_case(name, table):
    case = cases.CASES[name]
    outline = case.outline
    print(f"\n{name}: {case.about}")

    # Time both generators in one run
    started = time.perf_counter()
    seed, result = cases.best_order(case)
    generated = time.perf_counter() - started
    started = time.perf_counter()
    peer = rowcol.generate(outline)
    peer_time = time.perf_counter() - started
    each = generated / len(case.seeds)
    print(f"  balanced: {len(case.seeds)} seeds in {generated:.2f} s ({each:.2f} s each), "
          f"kept seed {seed}; row-column {peer_time * 1e3:.2f} ms; "
          f"ratio {each / max(peer_time, 1e-9):.0f} per seed")

    rows = [("balanced", *figures(outline, result.order)),
            ("row-column", *figures(outline, peer)),
            ("equation 2", 0.0 if outline.symmetric else average_bound(outline, inl.linear_fields()),
             average_bound(outline, inl.quadratic_fields(inl.cell_centre_grid(outline))),
             average_bound(outline, inl.quadratic_fields(inl.index_grid(outline))))]
    paper = {}
    if name in ARRAYS:
        array = ARRAYS[name]
        paper = {"balanced": (array, PROPOSED[name]), "row-column": (array, "Row-Column"),
                 "equation 2": (array, "Bound square")}
    print(f"  {'order':12s} {'linear':>8s} {'quad slot':>10s} {'quad index':>11s}   paper")
    for label, linear, slots, index in rows:
        note = "no figure in the paper"
        if label in paper and (*paper[label], "Table 3") in table:
            array, scheme = paper[label]
            linear_paper, quadratic_paper = table[(array, scheme, "Table 3")]
            note = f"{linear_paper:g} / {quadratic_paper:g} ({scheme})"
        print(f"  {label:12s} {linear:8.3f} {slots:10.3f} {index:11.3f}   {note}")
    if name == "sym8_square":
        centred = inl.worst(fields.source_errors(outline, fields.quadratic()), result.order)
        limit = bound.simple(fields.source_errors(outline, fields.quadratic()))
        print(f"  centred quadratic: INL {centred:.4f}, equation 2 {limit:.4f}, "
              f"ratio {centred / limit:.4f}; paper 0.375 and 0.369 (Section 3.2)")
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rumgrid.sequence.compare",
                                     description="Our INL and bounds beside the paper's")
    parser.add_argument("--case", action="append", choices=sorted(cases.CASES),
                        help="a case to build; every case when left out")
    parser.add_argument("--paper", default=str(PAPER))
    options = parser.parse_args(argv)

    try:
        table = read_paper(options.paper)
        published = published_bounds(table)
    except PaperError as error:
        print(f"compare: {error}", file=sys.stderr)
        return 1

    # Reproduce the published bounds before printing ours
    print("Published bounds, equation 2 with area weights and the paper's sweeps")
    for item in published:
        state = "reproduced" if item.reproduced else "NOT reproduced"
        print(f"  {item.label:70s} ours {item.ours:.4f}  paper {item.paper:g}  {state}")
    failed = [item.label for item in published if item.required and not item.reproduced]
    if failed:
        print(f"compare: the paper's bounds are not reproduced ({'; '.join(failed)}), "
              f"so no figure of ours is printed", file=sys.stderr)
        return 1

    for name in options.case or list(cases.CASES):
        try:
            compare_case(name, table)
        except balanced.MarginsExhausted as error:
            print(f"compare: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
