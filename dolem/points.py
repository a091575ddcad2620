"""Where a cell is simulated: its arcs and side states, its table index, fit and held-out points.

- Arcs: every input to every output, in every side state that sensitises it
  (from the kit's Verilog), both input edges; each state is its own model.
- Index: geometric, N_INDEX points per axis; slews from the kit's smallest
  table slew to SLEW_MAX_PS; loads from LOAD_MIN_FF to the largest of 300 fF,
  60 times the cell's largest input capacitance (estimated from widths, then
  held to the measured value) and 300 fF times the cell's drive over the
  reference inverter's (review case: a buffer or wide driver is tabled to its
  drive, not to its input).
- Fit points on index values (a Latin square on FIT_LEVELS levels plus the four
  corners); held-out points at the arithmetic midpoints of adjacent index
  values in both axes, four inside and one in the last interval of both axes.
"""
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
SLEW_MIN_PS = {"sky130_fd_sc_hd": 10.0, "sg13g2_stdcell": 10.0}  # the kits' own smallest table slew
SLEW_MAX_PS = 1500.0  # the slowest slew the paths reach is at most this in this release
LOAD_MIN_FF = 0.5
LOAD_FLOOR_FF = 300.0
CIN_TIMES = 60.0
CIN_ESTIMATE_FF_PER_UM = 1.6  # estimate only, before the measure; the index is then held to it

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


def index(lib_name: str, load_top: float) -> Index:
    """Geometric index, rounded to 1 fs and 1 aF (what the Liberty file holds), so the
    simulated points, the model's table values and the written index are the same numbers."""
    s = np.round(geometric_index(SLEW_MIN_PS[lib_name], SLEW_MAX_PS, N_INDEX), 3)
    c = np.round(geometric_index(LOAD_MIN_FF, load_top, N_INDEX), 3)
    return Index(tuple(float(v) for v in s), tuple(float(v) for v in c))


def fit_points(ix: Index) -> list[tuple[float, float]]:
    """(slew ps, load fF) of the fit design: Latin square plus corners, on index values."""
    if len(ix.slews_ps) != N_INDEX or len(ix.loads_fF) != N_INDEX:
        raise PointsError(f"index has {len(ix.slews_ps)} x {len(ix.loads_fF)} points, not {N_INDEX}")
    n = len(FIT_LEVELS)
    cells = {(FIT_LEVELS[i], FIT_LEVELS[(a * i + b) % n]) for a, b in FIT_LATIN for i in range(n)}
    lo, hi = FIT_LEVELS[0], FIT_LEVELS[-1]
    cells |= {(lo, lo), (lo, hi), (hi, lo), (hi, hi)}
    return [(ix.slews_ps[i], ix.loads_fF[j]) for i, j in sorted(cells)]


def midpoint(axis, i: int) -> float:
    return 0.5 * (axis[i] + axis[i + 1])


def heldout_points(ix: Index) -> list[tuple[float, float]]:
    return [(midpoint(ix.slews_ps, i), midpoint(ix.loads_fF, j)) for i, j in HELDOUT_INTERVALS]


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


def drive_ratio(widths: dict, ref_widths: dict) -> float:
    """Largest conducting width per edge over the reference inverter's, over edges."""
    return max(widths[e] / ref_widths[e] for e in widths)


def as_array(points):
    a = np.asarray(points, float)
    return a[:, 0], a[:, 1]
