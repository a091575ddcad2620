"""Arcs, table index, fit and held-out points of a cell."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import fit, mle
from .measure import Arc
from .table import geometric_index

# 40 points per axis: the index check (bilinear interpolation of the model within 1 %, 0.4 ps
# floor, at every cell midpoint) failed at 16 on all four cells of the first tt run (up to 4.7
# times its bound, slow slews and small loads, where delays cross zero) and at 32 x 32 on inv_8
# (1.19); 40 x 40 met it on all four (worst 0.81, inv_8 cell_fall). A point costs no transient.
N_INDEX = 40
# Sizes of the written table's index, tried in order: the first whose bilinear interpolation of
# the model meets the density check is written. At ss_100C_1v60, whose kit slews run to 5 ns,
# inv_1 and a21oi_2 take 56 and inv_8 64 (the corner report's Measurement checks).
TABLE_SIZES = (40, 48, 56, 64, 80)
LOAD_MIN_FF = 0.5
LOAD_FLOOR_FF = 300.0
CIN_TIMES = 60.0

# Fit design: three Latin squares on FIT_LEVELS levels per axis (positions in the
# N_INDEX-point index), permutations i -> (a*i + b) mod 9, plus the four corners: 28 points
# on 9 levels per axis (chosen on the sweeps of reports/forms.md). Designs of 10 to 12 points on
# 7 or 9 levels, fitted with earlier delay forms, reached 1.4 to 11.5 times the bound at tt
# (reports/forms.md, the first study's record).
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


def fit_cells(index: Index) -> list[tuple[int, int]]:
    """(slew position, load position) in the index of the fit design: Latin square plus corners."""
    if len(index.slews_ps) != N_INDEX or len(index.loads_fF) != N_INDEX:
        raise PointsError(f"index has {len(index.slews_ps)} x {len(index.loads_fF)} points, not {N_INDEX}")
    n = len(FIT_LEVELS)
    cells = {(FIT_LEVELS[i], FIT_LEVELS[(a * i + b) % n]) for a, b in FIT_LATIN for i in range(n)}
    lo, hi = FIT_LEVELS[0], FIT_LEVELS[-1]
    cells |= {(lo, lo), (lo, hi), (hi, lo), (hi, hi)}
    return sorted(cells)


def fit_points(index: Index) -> list[tuple[float, float]]:
    """(slew ps, load fF) of the fit design on index values."""
    return [(index.slews_ps[i], index.loads_fF[j]) for i, j in fit_cells(index)]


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


# fits of a cell's arcs

def fit_arcs(rows, cell: str, pct: float, ps: float) -> list:
    """Physical fits (D0, K, shapes) of every arc, edge and state of a cell, on its fit points. A
    staged arc's D0, K and shapes are its output stage's, fitted at stage 1's modelled transition
    and the load, and its 'stage1' holds stage 1's fit (fit_stage)."""
    out = []
    for key in dict.fromkeys(r.arc for r in rows if r.role != "stage"):
        chosen = [r for r in rows if r.arc == key and r.role == "fit"]
        if not chosen:
            raise PointsError(f"{cell}: arc {key} has no fit points")
        staged = {r.staged for r in chosen}
        if len(staged) != 1:
            raise PointsError(f"{cell}: arc {key}: inner node measured at some fit points only")
        stage1 = fit_stage(rows, chosen, cell, key, pct, ps) if staged.pop() else None
        c = [r.load_fF for r in chosen]
        s = [r.slew_ps for r in chosen]
        d = [r.delay_ps for r in chosen]
        fast = None
        if stage1 is not None:
            # the output stage at stage 1's modelled transition, less stage 1's modelled delay
            s1 = np.array(s)
            d = list(np.array(d) - stage1["D_step"] - mle.inner_ramp(stage1["r"], s1))
            s = list(mle.inner_transition(stage1["T0"], stage1["s_r"], s1))
            fast = [r.slew_ps == min(q.slew_ps for q in chosen) for r in chosen]
        D0, K, ramp, delay_worst = fit.fit_delay(s, c, d, pct, ps, f"{cell} {key} delay", fast)
        K_se = fit.slope_error(s, c, d, D0, K, ramp, pct, ps, f"{cell} {key} delay")
        # the output stage of a staged arc holds the fixed knee power
        S0, S1, slew, transition_worst = fit.fit_transition(s, c, [r.transition_ps for r in chosen], pct, ps,
                                                             f"{cell} {key} transition",
                                                             None if stage1 is None else mle.KNEE_POWER)
        first = chosen[0]
        arc = dict(key=key, pin=first.pin, out=first.out, out_edge=first.out_edge, in_edge=first.in_edge,
                   state=first.state, D0=D0, K=K, K_se=K_se, r=ramp, S0=S0, S1=S1, s_r=slew,
                   fit_points=len(chosen), fit_worst_delay=delay_worst,
                   fit_worst_transition=transition_worst)
        if stage1 is not None:
            arc["stage1"] = stage1
            arc["fit_worst_delay"], arc["fit_worst_transition"] = composed_worst(arc, chosen, pct, ps)
        out.append(arc)
    return out


def fit_stage(rows, chosen, cell: str, key: str, pct: float, ps: float) -> dict:
    """Stage 1 of a staged arc: its delay's ramp and its transition fitted on the arc's fit points
    in the input slew alone, its delay anchored, and its slope K1 (ps/fF) taken, on the arc's stage
    runs (the runs' added loads 0 and two others, at one slew and load)."""
    runs = sorted((r for r in rows if r.arc == key and r.role == "stage"), key=lambda r: r.inner_load_fF)
    nodes = {r.inner_node for r in chosen + runs}
    if len(nodes) != 1:
        raise PointsError(f"{cell}: arc {key}: inner node {sorted(nodes)} differs between runs")
    added = [r.inner_load_fF for r in runs]
    if len(runs) != 3 or added[0] != 0 or not 0 < added[1] < added[2] or \
            len({(r.slew_ps, r.load_fF) for r in runs}) != 1:
        raise PointsError(f"{cell}: arc {key}: stage runs at added loads {added} fF, not 0 and two others at "
                          f"one slew and load")
    anchor, low, high = runs
    slope = (high.inner_delay_ps - low.inner_delay_ps) / (high.inner_load_fF - low.inner_load_fF)
    if not slope > 0:
        raise PointsError(f"{cell}: arc {key}: stage 1's delay falls with added load ({slope:.4g} ps/fF)")
    s = [r.slew_ps for r in chosen]
    shape, step, delay_worst = fit.fit_stage_delay(s, [r.inner_delay_ps for r in chosen], anchor.slew_ps,
                                                   anchor.inner_delay_ps, pct, ps, f"{cell} {key} stage 1 delay")
    T0, slew, transition_worst = fit.fit_stage_transition(s, [r.inner_transition_ps for r in chosen], pct, ps,
                                                          f"{cell} {key} stage 1 transition")
    return dict(node=anchor.inner_node, D_step=step, K1=slope, K1_loads=[low.inner_load_fF, high.inner_load_fF],
                K1_delays=[low.inner_delay_ps, high.inner_delay_ps], anchor=[anchor.slew_ps, anchor.inner_delay_ps],
                r=shape, T0=T0, s_r=slew, fit_worst_delay=delay_worst, fit_worst_transition=transition_worst)


def stage_models(fitted: dict):
    """(delay(s, c), transition(s, c)) in ps of a physical fit (fit_arcs), composed through stage 1
    where the arc has one."""
    (_, _, x_delay, delay), (_, _, x_transition, transition) = forms(fitted)
    return (lambda s, c: delay(np.array(x_delay, float), s, c),
            lambda s, c: transition(np.array(x_transition, float), s, c))


def composed_worst(fitted: dict, chosen, pct: float, ps: float) -> tuple[float, float]:
    """Worst normalised residual of the composed delay and transition at the arc's fit points."""
    delay, transition = stage_models(fitted)
    s = np.array([r.slew_ps for r in chosen])
    c = np.array([r.load_fF for r in chosen])
    worst = []
    for model, column in ((delay, "delay_ps"), (transition, "transition_ps")):
        y = np.array([getattr(r, column) for r in chosen])
        worst.append(float(np.max(np.abs(model(s, c) - y) / fit.allowance(y, pct, ps))))
    return worst[0], worst[1]


# Probe design: after the first pass, each arc, edge and state gets PROBES more runs at index-cell
# midpoints (never on a fit level) where its fitted forms are least supported. A midpoint scores,
# for the delay and for the transition, the |normalised residual| of its nearest fit point plus
# the prediction's standard error over the allowance there, and takes the larger of the two. The
# highest scores are taken in order, skipping a midpoint closer than one fit-level step to one
# already taken. On the study sweeps (reports/forms.md, Probes) 4 probes found 0.80 of each arc's
# worst midpoint error on average and the five held-out cells 0.54; 8 probes found 0.89.
PROBES = 4
SCORE_DIGITS = 3  # significant digits of the scores ranked, so that last bits never choose


@dataclass(frozen=True)
class Probe:
    cell: tuple  # (slew interval, load interval) of the index, 0-based
    score: float  # as ranked, rounded to SCORE_DIGITS
    form: str  # delay | transition: the one that gave the score


def rounded(value: float) -> float:
    return float(f"{value:.{SCORE_DIGITS - 1}e}")


def step(n_index: int) -> int:
    """Least distance in positions (the larger of the slew and load offsets) between two probes:
    one fit-level step of an n_index-point index."""
    return max(1, round((n_index - 1) / (len(FIT_LEVELS) - 1)))


def rank(scored, count: int, spacing: int) -> list:
    """The `count` best of [(score, (i, j), form)]: by score rounded to SCORE_DIGITS, highest first,
    ties by position (slew, then load); a cell closer than `spacing` positions (the larger of its
    slew and load offsets) to one already taken is skipped."""
    out = []
    for score, cell, form in sorted(scored, key=lambda item: (-rounded(item[0]), tuple(item[1]))):
        if len(out) == count:
            break
        if any(max(abs(cell[0] - p.cell[0]), abs(cell[1] - p.cell[1])) < spacing for p in out):
            continue
        out.append(Probe(tuple(cell), rounded(score), form))
    return out


def jacobian(fun, x, h=1e-6):
    """Central differences of a vector function, one column per parameter."""
    x = np.asarray(x, float)
    columns = []
    for i in range(x.size):
        delta = h * max(1.0, abs(x[i]))
        up, down = x.copy(), x.copy()
        up[i] += delta
        down[i] -= delta
        columns.append((np.asarray(fun(up), float) - np.asarray(fun(down), float)) / (2 * delta))
    return np.column_stack(columns)


def forms(fitted: dict):
    """The arc's fitted delay and transition (points.fit_arcs) as (form, column, parameters,
    model(parameters, slew, load)). For a staged arc the parameters are the output stage's, read
    at stage 1's fitted transition, and stage 1's delay is added."""
    stage = fitted.get("stage1")

    def slew_in(s):
        return s if stage is None else mle.inner_transition(stage["T0"], stage["s_r"], s)

    def delay(v, s, c):
        out = mle.physical_delay(v[0], v[1], dict(zip(mle.DELAY.params, v[2:])), slew_in(s), c)
        return out if stage is None else out + stage["D_step"] + mle.inner_ramp(stage["r"], s)

    # a staged arc's knee power is held, not fitted, so it is no parameter here
    slew_params = [n for n in mle.SLEW.params if stage is None or n != "n"]
    held = {} if stage is None else {"n": fitted["s_r"]["n"]}

    def transition(v, s, c):
        return mle.physical_transition(v[0], v[1], dict(zip(slew_params, v[2:]), **held), slew_in(s), c)

    return (("delay", "delay_ps", [fitted["D0"], fitted["K"]] + [fitted["r"][n] for n in mle.DELAY.params], delay),
            ("transition", "transition_ps",
             [fitted["S0"], fitted["S1"]] + [fitted["s_r"][n] for n in slew_params], transition))


def spread(model, x, s, c, y, at_s, at_c, pct: float, ps: float, what: str):
    """(normalised residuals at the fit points, one standard error of the prediction at
    (at_s, at_c) over the allowance there): sqrt(r.r / (points - parameters)) times the norm of
    the prediction's gradient through (J^T J)^-1, J the residuals' Jacobian."""
    x = np.asarray(x, float)
    scale = fit.allowance(y, pct, ps)

    def residual(v):
        return (model(v, s, c) - y) / scale

    r = residual(x)
    dof = r.size - x.size
    if dof <= 0:
        raise PointsError(f"{what}: {r.size} fit points leave no degree of freedom for {x.size} parameters")
    allow = fit.allowance(model(x, at_s, at_c), pct, ps)
    J = jacobian(residual, x)
    G = jacobian(lambda v: model(v, at_s, at_c) / allow, x)
    _, R = np.linalg.qr(J)
    try:
        through = np.linalg.solve(R.T, G.T).T
    except np.linalg.LinAlgError:
        raise PointsError(f"{what}: singular Jacobian at the fit; no prediction error") from None
    se = np.sqrt(float(r @ r) / dof) * np.linalg.norm(through, axis=1)
    if not (np.all(np.isfinite(r)) and np.all(np.isfinite(se))):
        raise PointsError(f"{what}: residuals or prediction errors not finite")
    return r, se


def nearest(cells, fit_cells) -> np.ndarray:
    """Per index cell (i, j), the position in fit_cells of the fit point nearest its midpoint
    (i + 1/2, j + 1/2), by the larger of the slew and load offsets; the first on a tie."""
    fit_at = np.asarray(fit_cells, float)
    mid = np.asarray(cells, float) + 0.5
    distance = np.max(np.abs(mid[:, None, :] - fit_at[None, :, :]), axis=2)
    return np.argmin(distance, axis=1)


def probe_scores(fitted: dict, fit_rows, slews, loads, skip, pct: float, ps: float, what: str) -> list:
    """[(score, (i, j), form)] of every index cell but those in `skip`: per form, the |normalised
    residual| of the nearest fit point plus the prediction's standard error over its allowance at
    the cell's midpoint, and the larger over the forms (the delay's when they round alike)."""
    position = ({v: i for i, v in enumerate(slews)}, {v: j for j, v in enumerate(loads)})
    try:
        placed = sorted((((position[0][r.slew_ps], position[1][r.load_fF]), r) for r in fit_rows),
                        key=lambda item: item[0])
    except KeyError:
        raise PointsError(f"{what}: a fit point is not on the index") from None
    if len({cell for cell, _ in placed}) != len(placed):
        raise PointsError(f"{what}: two fit runs at one point")
    at = [cell for cell, _ in placed]
    fit_rows = [r for _, r in placed]
    skip = set(skip)
    cells = [(i, j) for i in range(len(slews) - 1) for j in range(len(loads) - 1) if (i, j) not in skip]
    at_s = np.array([midpoint(slews, i) for i, _ in cells])
    at_c = np.array([midpoint(loads, j) for _, j in cells])
    s = np.array([r.slew_ps for r in fit_rows])
    c = np.array([r.load_fF for r in fit_rows])
    near = nearest(cells, at)
    best = None
    for form, column, x, model in forms(fitted):
        y = np.array([getattr(r, column) for r in fit_rows])
        r, se = spread(model, x, s, c, y, at_s, at_c, pct, ps, f"{what} {form}")
        score = np.abs(r)[near] + se
        best = [(float(v), form) for v in score] if best is None else \
            [(float(v), form) if rounded(v) > rounded(b[0]) else b for v, b in zip(score, best)]
    return [(score, cell, form) for (score, form), cell in zip(best, cells)]


def choose_probes(index: Index, fitted: list, rows, pct: float, ps: float, what: str) -> dict:
    """{arc key: [Probe, ...]}: PROBES per arc, edge and state (fit_arcs' fits), off the fit levels
    and the held-out cells."""
    out = {}
    for arc_fit in fitted:
        key = arc_fit["key"]
        chosen = [r for r in rows if r.arc == key and r.role == "fit"]
        scored = probe_scores(arc_fit, chosen, index.slews_ps, index.loads_fF, HELDOUT_INTERVALS, pct, ps,
                              f"{what} {key}")
        out[key] = rank(scored, PROBES, step(len(index.slews_ps)))
        if len(out[key]) != PROBES:
            raise PointsError(f"{what} {key}: {len(out[key])} probe cells, not {PROBES}")
    return out


# Points where independent ngspice runs found a written table outside the bound that the gates had
# passed. They run with the probes of their pin and output edge and are judged as probes, so that
# the gate keeps looking there.
# {(library, variant, corner, cell): {arc key: ((slew ps, load fF), ...)}}
CHECK_POINTS = {
    ("sg13g2_stdcell", "plain", "fast_1p32V_m40C", "nor3_1"): {"A-Y-rise-B0C0": ((93.0, 0.5),)},
    ("sg13g2_stdcell", "plain", "slow_1p08V_125C", "a21oi_1"): {"B1-Y-fall-A11A20": ((30.0, 8.6),)},
    # the input ramp ends inside the output's 20 to 80 % window
    ("sky130_fd_sc_hd", "extracted", "tt_025C_1v80", "o211ai_1"): {"A2-Y-rise-A10B11C11": ((415.068, 0.5),)},
}


def check_points(library: str, variant: str, corner: str, cell: str, arcs: list) -> dict:
    """{arc key: ((slew ps, load fF), ...)} of CHECK_POINTS for a cell; an arc it names that the
    cell does not have fails."""
    found = CHECK_POINTS.get((library, variant, corner, cell), {})
    unknown = sorted(set(found) - {a.key for a in arcs})
    if unknown:
        raise PointsError(f"{library} {variant} {corner} {cell}: check points name arcs it does not have: "
                          f"{', '.join(unknown)}")
    return found


def probe_plan(index: Index, arcs: list, chosen: dict, checks: dict | None = None) -> dict:
    """{arc key: [(slew ps, load fF), ...]}: every probe chosen, and every check point given
    ({arc key: points}), for any state of an arc's table (its pin, timing group sense and output
    edge), so that each table is read against its slowest state at each of them."""
    checks = checks or {}
    plan = {}

    def table(a):
        return a.pin, mle.group_sense(a.out_edge, a.in_edge), a.out_edge

    for arc in arcs:
        group = [a.key for a in arcs if table(a) == table(arc)]
        cells = sorted({p.cell for key in group for p in chosen[key]})
        found = {(midpoint(index.slews_ps, i), midpoint(index.loads_fF, j)) for i, j in cells}
        found |= {(float(s), float(c)) for key in group for s, c in checks.get(key, ())}
        plan[arc.key] = sorted(found)
    return plan
