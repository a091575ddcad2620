"""Arcs, table index, fit and held-out points of a cell."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .measure import Arc
from .table import geometric_index

# 40 points per axis: the index check (bilinear interpolation of the model within 1 %, 0.4 ps
# floor, at every cell midpoint) failed at 16 on all four cells of the first tt run (up to 4.7
# times its bound, slow slews and small loads, where delays cross zero) and at 32 x 32 on inv_8
# (1.19); 40 x 40 met it on all four (worst 0.81, inv_8 cell_fall). A point costs no transient.
N_INDEX = 40
# Sizes of the written table's index, tried in order: the first whose bilinear interpolation of
# the model meets the density check is written. At ss_100C_1v60, whose kit slews run to 5 ns,
# 40 points missed on inv_1, a21oi_2 and inv_8 (up to 1.90 of the bound) and 64 met it.
TABLE_SIZES = (40, 48, 56, 64, 80)
LOAD_MIN_FF = 0.5
LOAD_FLOOR_FF = 300.0
CIN_TIMES = 60.0

# Fit design: three Latin squares on FIT_LEVELS levels per axis (positions in the
# N_INDEX-point index), permutations i -> (a*i + b) mod 9, plus the four corners: 28 points
# on 9 levels per axis (chosen on the sweeps of reports/forms.md). With the first candidate
# forms, 11 points on 7 levels left errors of up to 15 times the bound away from the fit
# points (a scratch study on 12 x 12 tt sweeps; reports/forms.md quotes the first study's record).
FIT_LEVELS = tuple(int(v) for v in np.round(np.linspace(0, N_INDEX - 1, 9)))
FIT_LATIN = ((4, 0), (2, 4), (7, 2))
# Held-out: intervals (slew interval, load interval) of the index, 0-based, spread over the table
# (fast and slow slews, small and large loads); the last is the last interval of both axes.
_I = N_INDEX - 1  # intervals
HELDOUT_INTERVALS = tuple((round(a * _I), round(b * _I)) for a, b in
                          ((0.08, 0.6), (0.33, 0.07), (0.6, 0.8), (0.8, 0.27))) + ((_I - 1, _I - 1),)


class PointsError(Exception):
    pass


@dataclass(frozen=True)
class Index:
    slews_ps: tuple
    loads_fF: tuple


def arcs(logic, out: str) -> list[Arc]:
    """Every arc into `out`, per input pin, side state and input edge."""
    found = []
    for pin in logic.inputs:
        for state, sense in logic.sensitising_states(out, pin):
            st = tuple((p, state[p]) for p in logic.inputs if p in state)
            for in_edge in ("rise", "fall"):
                out_edge = in_edge if sense == "positive" else ("fall" if in_edge == "rise" else "rise")
                found.append(Arc(pin, out, out_edge, in_edge, st))
    return found


def load_top_fF(cin_max_fF: float, drive_ratio: float) -> float:
    return max(LOAD_FLOOR_FF, CIN_TIMES * cin_max_fF, LOAD_FLOOR_FF * drive_ratio)


def index(slew_min_ps: float, slew_max_ps: float, load_top: float, n: int = N_INDEX) -> Index:
    """Geometric index over the kit cell's own slew span and the cell's loads, rounded to
    1 fs and 1 aF (what the Liberty file holds), so that the simulated points, the model's
    table values and the written index are the same numbers."""
    slews = np.round(geometric_index(slew_min_ps, slew_max_ps, n), 3)
    loads = np.round(geometric_index(LOAD_MIN_FF, load_top, n), 3)
    return Index(tuple(float(v) for v in slews), tuple(float(v) for v in loads))


def fit_points(index: Index) -> list[tuple[float, float]]:
    """(slew ps, load fF) of the fit design: Latin square plus corners, on index values."""
    if len(index.slews_ps) != N_INDEX or len(index.loads_fF) != N_INDEX:
        raise PointsError(f"index has {len(index.slews_ps)} x {len(index.loads_fF)} points, not {N_INDEX}")
    n = len(FIT_LEVELS)
    cells = {(FIT_LEVELS[i], FIT_LEVELS[(a * i + b) % n]) for a, b in FIT_LATIN for i in range(n)}
    lo, hi = FIT_LEVELS[0], FIT_LEVELS[-1]
    cells |= {(lo, lo), (lo, hi), (hi, lo), (hi, hi)}
    return [(index.slews_ps[i], index.loads_fF[j]) for i, j in sorted(cells)]


def midpoint(axis, i: int) -> float:
    return 0.5 * (axis[i] + axis[i + 1])


def heldout_points(index: Index) -> list[tuple[float, float]]:
    """Arithmetic midpoints of adjacent index values in both axes, at HELDOUT_INTERVALS."""
    return [(midpoint(index.slews_ps, i), midpoint(index.loads_fF, j)) for i, j in HELDOUT_INTERVALS]


def levels(points) -> tuple[int, int]:
    """Distinct slew and load levels of a point set."""
    return len({round(s, 9) for s, _ in points}), len({round(c, 9) for _, c in points})


def check_design(fit, held) -> None:
    """At least 11 fit points on at least 5 levels per axis; no held-out point on a fit level."""
    ns, nc = levels(fit)
    if len(fit) < 11 or ns < 5 or nc < 5:
        raise PointsError(f"fit design has {len(fit)} points on {ns} slew and {nc} load levels; "
                          "needs at least 11 on 5 and 5")
    fs = {round(s, 9) for s, _ in fit}
    fc = {round(c, 9) for _, c in fit}
    for s, c in held:
        if round(s, 9) in fs or round(c, 9) in fc:
            raise PointsError(f"held-out point ({s} ps, {c} fF) lies on a fit level")
    if len(held) != 5:
        raise PointsError(f"{len(held)} held-out points, not 5")


def widest_per_edge(widths) -> dict:
    """{output edge: the largest conducting width} of (edge, width um) pairs."""
    out = {}
    for edge, width in widths:
        out[edge] = max(out.get(edge, 0.0), width)
    if not out:
        raise PointsError("no conducting width")
    return out


def drive_ratio(widths: dict, reference_widths: dict) -> float:
    """Largest conducting width per edge over the reference inverter's, over edges."""
    return max(widths[edge] / reference_widths[edge] for edge in widths)


def as_array(points):
    a = np.asarray(points, float)
    return a[:, 0], a[:, 1]
