"""Outlines of the arrays studied, and the choice among seeds"""

from dataclasses import dataclass

from rumgrid.sequence import balanced, fields, inl

# Bank slot of dac10_msb, one of the four middle slots
BANK_SLOT = (3, 4)


@dataclass(frozen=True)
class Case:
    outline: fields.Outline
    seeds: tuple
    about: str


CASES = {
    "sym8_square": Case(fields.symmetric_square("sym8_square", 16, 32), tuple(range(4)),
                        "8-bit symmetric, square: 256 sources as point-symmetric half cells"),
    "nonsym8_square": Case(fields.square("nonsym8_square", 16, 1.0), (0,),
                           "8-bit non-symmetric, square: 256 unit cells"),
    "nonsym6_square": Case(fields.square("nonsym6_square", 8, 2.0), tuple(range(16)),
                           "6-bit non-symmetric, square: 64 cells of 2 x 2 units"),
    "dac10_msb": Case(fields.square("dac10_msb", 8, 2.0, holes=[BANK_SLOT]), tuple(range(16)),
                      "dac10_msb: 63 cells of 2 x 2 units, the bank's slot left out"),
}


def score(outline, order):
    """Average INL over the paper's linear sweep plus average over centres at every slot.

    A symmetric outline cancels linear errors and is scored on the centred field.
    """
    if outline.symmetric:
        return inl.worst(fields.source_errors(outline, fields.quadratic()), order)
    linear = inl.summary(inl.sweep(outline, order, inl.linear_fields()))
    quadratic = inl.summary(inl.sweep(outline, order,
                                      inl.quadratic_fields(inl.cell_centre_grid(outline))))
    return linear["average"] + quadratic["average"]


def best_order(case, settings=balanced.Settings()):
    """The seed whose order scores least; the first such seed on a tie."""
    best = None
    for seed in case.seeds:
        result = balanced.generate(case.outline, seed=seed, settings=settings)
        value = score(case.outline, result.order)
        print(f"  seed {seed}: score {value:.4f}", flush=True)
        if best is None or value < best[0] - 1e-12 * max(1.0, abs(best[0])):
            best = (value, seed, result)
    if best is None:
        raise ValueError(f"{case.outline.name}: no seeds")
    return best[1], best[2]
