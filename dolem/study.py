"""Form study: dense sweeps and the forms' evidence."""
from __future__ import annotations

import argparse
import dataclasses
import inspect
import math
import sys
from pathlib import Path

import numpy as np

from . import fit, flow, kits, measure, mle, points, runs
from .cell import CellError, cell_kit, corner_kit
from .kits import ROOT

N_STUDY = 16  # study grid values per axis
STUDY = flow.BUILD / "study"
REPORT = ROOT / "reports" / "forms.md"
MARGIN = 0.8  # of the bound: the first study's target for the design (room for the table index)


class StudyError(Exception):
    pass


# sweep

def build_name(lib_name: str, variant: str) -> str:
    """The library's folder under the study: its name, with .VARIANT for a variant other than plain (the
    Makefile's build names)."""
    return lib_name if variant == "plain" else f"{lib_name}.{variant}"


def split_build(name: str) -> tuple[str, str]:
    """(library, variant) of a folder build_name wrote."""
    lib_name, _, variant = name.partition(".")
    return lib_name, variant or "plain"


def sweep_path(lib_name: str, corner_name: str, cell: str, variant: str = "plain") -> Path:
    return STUDY / build_name(lib_name, variant) / corner_name / cell / "sweep.csv"


def grid(cell, n: int = N_STUDY):
    """(slews ps, loads fF): n geometric values per axis over the cell's table index range
    (the kit cell's slew span, the cell's loads), rounded as dolem.points.index rounds."""
    index = points.index(cell.kit_cell.slew_min_ps, cell.kit_cell.slew_max_ps, cell.load_top_fF, n)
    return index.slews_ps, index.loads_fF


def grid_points(slews, loads) -> list[tuple[float, float]]:
    """Every (slew, load) of the grid, then every midpoint of adjacent values in both axes."""
    idx = [(s, c) for s in slews for c in loads]
    mid = [(points.midpoint(slews, i), points.midpoint(loads, j))
           for i in range(len(slews) - 1) for j in range(len(loads) - 1)]
    return idx + mid


def selected_arcs(cell, pins=None) -> list:
    """The cell's arcs from the named input pins (every arc when pins is None)."""
    if pins is None:
        return list(cell.arcs)
    unknown = [p for p in pins if p not in cell.logic.inputs]
    if unknown or not pins:
        raise StudyError(f"{cell.name}: pins {', '.join(unknown) or '(none)'} are not inputs of the cell "
                         f"({', '.join(cell.logic.inputs)})")
    return [arc for arc in cell.arcs if arc.pin in pins]


def stage_points(cell, arcs) -> tuple[str | None, list]:
    """(the node the stage deck brings out, the stage runs of the chosen arcs), as dolem.runs plans
    them for the cell's own runs."""
    node, planned = runs.plan_stages(cell)
    keys = {arc.key for arc in arcs}
    planned = [p for p in planned if p.arc.key in keys]
    return (node if planned else None), planned


def sweep(library: str, corner_name: str, short: str, pins=None, variant: str = "plain") -> Path:
    """Run the study grid for every arc, edge and side state of a cell (of the named pins only, when
    given), and the stage runs of its staged arcs; write sweep.csv. Widths, load top, time steps
    and stage runs as dolem.runs.simulate takes them."""
    cell = cell_kit(corner_kit(library, variant, corner_name), short)
    arcs = selected_arcs(cell, pins)
    slews, loads = grid(cell)
    planned = [measure.point(cell, arc, s, c, "sweep") for arc in arcs for s, c in grid_points(slews, loads)]
    node, staged = stage_points(cell, arcs)
    ids = [p.id for p in planned + staged]
    if len(set(ids)) != len(ids):
        raise StudyError(f"{cell.name}: two study points share a deck id")
    path = sweep_path(library, corner_name, short, variant)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.unlink(missing_ok=True)
    label = f"study sweep {build_name(library, variant)} {corner_name} {short}"
    flow.say(f"{label}: {len(planned)} transients, pins {', '.join(dict.fromkeys(a.pin for a in arcs))}")
    results, _ = measure.run_deck(cell, planned, path.parent, name="sweep", progress=runs.progress(label, len(planned)))

    # stage runs in the stage deck, as the cell's own runs take them
    if staged:
        flow.say(f"{label}: {len(staged)} stage transients, {node} brought out")
        found, _ = measure.run_deck(cell, staged, path.parent, name="stage", stage=node,
                                    progress=runs.progress(f"{label} stage", len(staged)))
        results += found
    measure.write_csv(path, results)
    return path


# design

def design(n: int = N_STUDY) -> list[tuple[int, int]]:
    """(slew position, load position) of the project's fit design on an n x n grid:
    len(points.FIT_LEVELS) levels at round(linspace(0, n - 1, levels)), the Latin squares
    i -> (a*i + b) mod levels of points.FIT_LATIN, plus the four corners (as
    dolem.points.fit_points places them on its N_INDEX-point index)."""
    k = len(points.FIT_LEVELS)
    if n < k:
        raise StudyError(f"a {n}-point grid can't hold {k} fit levels")
    lv = [int(v) for v in np.round(np.linspace(0, n - 1, k))]
    cells = {(lv[i], lv[(a * i + b) % k]) for a, b in points.FIT_LATIN for i in range(k)}
    cells |= {(0, 0), (0, n - 1), (n - 1, 0), (n - 1, n - 1)}
    return sorted(cells)


# report

def read_sweep(path: Path) -> list:
    """Rows of a sweep.csv; a missing, empty or garbled file, or a row whose role is not
    'sweep', fails naming the file."""
    try:
        rows = measure.read_csv(path)
    except measure.MeasureError as e:
        raise StudyError(f"sweep {e}") from None
    bad = [r for r in rows if r.role not in ("sweep", "stage")]
    if bad:
        raise StudyError(f"{path}: {len(bad)} rows are not study points (role {bad[0].role!r})")
    return rows


def split_grid(rows, what: str):
    """(slews, loads, is_midpoint) of one arc's rows: the grid values are every other of the
    sorted distinct values, the midpoints between them; the rows must be exactly the
    N_STUDY x N_STUDY grid and its midpoints, each once."""
    us = sorted({r.slew_ps for r in rows})
    uc = sorted({r.load_fF for r in rows})
    n = N_STUDY
    if len(us) != 2 * n - 1 or len(uc) != 2 * n - 1:
        raise StudyError(f"{what}: {len(us)} slews and {len(uc)} loads, not {2 * n - 1} "
                         f"({n} grid values and {n - 1} midpoints per axis)")
    slews, loads = us[0::2], uc[0::2]
    for axis, mids, name in ((slews, us[1::2], "slew"), (loads, uc[1::2], "load")):
        for i, m in enumerate(mids):
            if not math.isclose(m, points.midpoint(axis, i), rel_tol=1e-9):
                raise StudyError(f"{what}: {name} {m} is not the midpoint of {axis[i]} and {axis[i + 1]}")
    want = set(grid_points(slews, loads))
    got = [(r.slew_ps, r.load_fF) for r in rows]
    if len(got) != len(want) or set(got) != want:
        raise StudyError(f"{what}: {len(got)} rows ({len(set(got))} distinct) are not the "
                         f"{len(want)} grid points and midpoints")
    on_grid = set(slews)
    mid = np.array([s not in on_grid for s, _ in got])
    return tuple(slews), tuple(loads), mid


def worst(err, s, c) -> tuple[float, float, float]:
    """(signed error, slew, load) where |err| is largest (the first such point on a tie)."""
    err = np.asarray(err, float)
    if err.size == 0 or not np.all(np.isfinite(err)):
        raise StudyError(f"worst of {err.size} errors, not all finite")
    j = int(np.argmax(np.abs(err)))
    return float(err[j]), float(s[j]), float(c[j])


def evaluate(rows, pct: float, ps: float, what: str) -> dict:
    """Fit one arc's delay and transition on the design's points; the worst error over
    allowance at the other grid points and at the midpoints, and at the fit points."""
    slews, loads, mid = split_grid(rows, what)
    s = np.array([r.slew_ps for r in rows])
    c = np.array([r.load_fF for r in rows])
    chosen = {(slews[i], loads[j]) for i, j in design(len(slews))}
    on_fit = np.array([(a, b) in chosen for a, b in zip(s, c)])
    other = ~on_fit & ~mid
    out = dict(fit_points=int(on_fit.sum()), slews=slews, loads=loads)
    for kind, y, fitter, model in (
            ("delay", np.array([r.delay_ps for r in rows]), fit.fit_delay, mle.physical_delay),
            ("transition", np.array([r.transition_ps for r in rows]), fit.fit_transition,
             mle.physical_transition)):
        try:
            a0, a1, shape, _ = fitter(s[on_fit], c[on_fit], y[on_fit], pct, ps, f"{what} {kind}")
        except fit.FitError as e:
            out[kind] = dict(raised=str(e))
            continue
        err = (model(a0, a1, shape, s, c) - y) / fit.allowance(y, pct, ps)
        out[kind] = dict(raised=None, other=worst(err[other], s[other], c[other]),
                         mid=worst(err[mid], s[mid], c[mid]), fit_max=float(np.max(np.abs(err[on_fit]))),
                         fitted=(a0, a1, shape), err=err)
    if not out["delay"]["raised"] and not out["transition"]["raised"]:
        (D0, K, ramp), (S0, S1, slew) = out["delay"]["fitted"], out["transition"]["fitted"]
        fitted = dict(key=what, D0=D0, K=K, r=ramp, S0=S0, S1=S1, s_r=slew)
        err = np.maximum(np.abs(out["delay"]["err"]), np.abs(out["transition"]["err"]))
        fit_rows = [r for r, on in zip(rows, on_fit) if on]
        out["probes"] = probe_shares(fitted, fit_rows, rows, err, mid, slews, loads, pct, ps, what)
    return out


# probes

PROBE_COUNTS = (2, 4, 6, 8)


def heldout_cells(n: int) -> list[tuple[int, int]]:
    """dolem.points' held-out cells scaled from its N_INDEX-point index to an n-point grid."""
    scale = (n - 2) / (points.N_INDEX - 2)
    return [(round(i * scale), round(j * scale)) for i, j in points.HELDOUT_INTERVALS]


def probe_shares(fitted: dict, fit_rows, rows, err, mid, slews, loads, pct: float, ps: float, what: str) -> dict:
    """{probe count, or 'held-out': the largest |error|/allowance at those midpoints over the largest at
    any midpoint}: the probes as dolem.points chooses them on this grid (one fit-level step apart),
    and the held-out cells at their places on it."""
    at = {(r.slew_ps, r.load_fF): k for k, r in enumerate(rows)}
    worst_mid = float(np.max(err[mid]))
    if not worst_mid > 0:
        raise StudyError(f"{what}: no error at any midpoint")

    def share(cells) -> float:
        found = [at.get((points.midpoint(slews, i), points.midpoint(loads, j))) for i, j in cells]
        if None in found:
            raise StudyError(f"{what}: a probe cell's midpoint is not in the sweep")
        return float(max(err[k] for k in found)) / worst_mid

    scored = points.probe_scores(fitted, fit_rows, slews, loads, (), pct, ps, what)
    out = {n: share([p.cell for p in points.rank(scored, n, points.step(len(slews)))]) for n in PROBE_COUNTS}
    out["held-out"] = share(heldout_cells(len(slews)))
    return out


# two-stage arcs

# Candidates for a staged arc, each fitted on the design's points of the sweep and its stage runs.
# 'composed' is dolem.points' own fit; 'single' and 'measured' are written here for the study only.
CANDIDATES = ("composed", "single", "measured")
CANDIDATE_TEXT = {
    "composed": "stage 1 in the input slew, the output stage fitted and evaluated at stage 1's modelled "
                "transition T1(s), as dolem.points.fit_arcs fits it",
    "single": "(a) the single-stage forms across both stages, the model before stages, as dolem.points.fit_arcs "
              "fits the rows without their inner node",
    "measured": "(b) stage 1 as in dolem.points, the output stage fitted at the inner node's measured "
                "transition and evaluated at T1(s)",
}
INNER_FIELDS = ("inner_node", *measure.INNER_FIELDS)


def arc_groups(rows, stage_nodes: dict, name: str, what) -> dict:
    """{arc key: (sweep rows, stage rows)} of a sweep; an arc that the cell drives through an inner
    node (stage_nodes, as dolem.cell reads them) needs that node measured on every sweep row and
    its stage runs, and a single-stage arc has neither."""
    keys = list(dict.fromkeys(r.arc for r in rows if r.role == "sweep"))
    stray = sorted({r.arc for r in rows if r.role == "stage"} - set(keys))
    if stray:
        raise StudyError(f"{what}: {name}: stage runs of {', '.join(stray)}, which the sweep does not hold")
    out = {}
    for key in keys:
        if key not in stage_nodes:
            raise StudyError(f"{what}: {name} has no arc {key}")
        node = stage_nodes[key]
        swept = [r for r in rows if r.arc == key and r.role == "sweep"]
        staged = [r for r in rows if r.arc == key and r.role == "stage"]
        if node is None:
            if staged or any(r.staged for r in swept):
                raise StudyError(f"{what}: {name}: arc {key} is a single stage, but its sweep measures an "
                                 "inner node")
        elif any(r.inner_node != node for r in swept + staged):
            raise StudyError(f"{what}: {name}: arc {key} is driven through {node}, but its rows do not all "
                             "measure that node")
        elif len(staged) != len(runs.STAGE_LOADS):
            raise StudyError(f"{what}: {name}: arc {key} is driven through {node}, but the sweep holds "
                             f"{len(staged)} stage runs of it, not {len(runs.STAGE_LOADS)}; sweep it again")
        out[key] = (swept, staged)
    return out


def single_stage_fit(fit_rows, cell: str, pct: float, ps: float) -> dict:
    """Candidate (a): dolem.points' fit of the rows as if the arc had no inner node."""
    plain = [dataclasses.replace(r, **{k: ("" if k == "inner_node" else None) for k in INNER_FIELDS})
             for r in fit_rows]
    return points.fit_arcs(plain, cell, pct, ps)[0]


def measured_fit(fit_rows, stage_rows, cell: str, key: str, pct: float, ps: float) -> dict:
    """Candidate (b): stage 1 as dolem.points fits it; the output stage fitted on the inner node's
    measured transition (the delay less stage 1's modelled delay, as dolem.points takes it)."""
    stage1 = points.fit_stage(fit_rows + stage_rows, fit_rows, cell, key, pct, ps)
    s = np.array([r.slew_ps for r in fit_rows])
    c = [r.load_fF for r in fit_rows]
    inner = [r.inner_transition_ps for r in fit_rows]
    d = np.array([r.delay_ps for r in fit_rows]) - stage1["D_step"] - mle.inner_ramp(stage1["r"], s)
    fast = s <= s.min() * (1 + 1e-9)
    D0, K, ramp, _ = fit.fit_delay(inner, c, d, pct, ps, f"{cell} {key} delay", fast)
    S0, S1, slew, _ = fit.fit_transition(inner, c, [r.transition_ps for r in fit_rows], pct, ps,
                                         f"{cell} {key} transition", mle.KNEE_POWER)
    return dict(key=key, D0=D0, K=K, r=ramp, S0=S0, S1=S1, s_r=slew, stage1=stage1)


def judge(fitted: dict, rows, on_fit, mid, pct: float, ps: float) -> dict:
    """Worst signed error over allowance of a fit's composed model (dolem.points.stage_models) at
    the other grid points and at the midpoints, and the largest at the fit points; delay and
    transition."""
    s = np.array([r.slew_ps for r in rows])
    c = np.array([r.load_fF for r in rows])
    other = ~on_fit & ~mid
    out = dict(raised=None)
    for kind, model in zip(("delay", "transition"), points.stage_models(fitted)):
        y = np.array([getattr(r, f"{kind}_ps") for r in rows])
        err = (model(s, c) - y) / fit.allowance(y, pct, ps)
        out[kind] = dict(raised=None, other=worst(err[other], s[other], c[other]),
                         mid=worst(err[mid], s[mid], c[mid]), fit_max=float(np.max(np.abs(err[on_fit]))))
    return out


def stage1_figures(stage1: dict, rows, on_fit, pct: float, ps: float) -> dict:
    """Stage 1's fit residuals at the fit points (dolem.points), and its modelled delay and
    transition against the inner node's measured ones at every other point of the sweep."""
    s = np.array([r.slew_ps for r in rows])
    c = np.array([r.load_fF for r in rows])
    delay = stage1["D_step"] + mle.inner_ramp(stage1["r"], s)
    transition = mle.inner_transition(stage1["T0"], stage1["s_r"], s)
    out = dict(node=stage1["node"], K1=stage1["K1"], fit_delay=stage1["fit_worst_delay"],
               fit_transition=stage1["fit_worst_transition"])
    for kind, model in (("delay", delay), ("transition", transition)):
        y = np.array([getattr(r, f"inner_{kind}_ps") for r in rows])
        err = (model - y) / fit.allowance(y, pct, ps)
        out[kind] = worst(err[~on_fit], s[~on_fit], c[~on_fit])
    return out


def evaluate_staged(rows, stage_rows, pct: float, ps: float, what: str, cell: str) -> dict:
    """Every candidate fitted on the design's points of one staged arc's sweep and its stage runs,
    and judged at the other grid points and midpoints; stage 1's figures."""
    slews, loads, mid = split_grid(rows, what)
    chosen = {(slews[i], loads[j]) for i, j in design(len(slews))}
    on_fit = np.array([(r.slew_ps, r.load_fF) in chosen for r in rows])
    fit_rows = [dataclasses.replace(r, role="fit") for r, on in zip(rows, on_fit) if on]
    key = rows[0].arc
    fits = dict(composed=lambda: points.fit_arcs(fit_rows + stage_rows, cell, pct, ps)[0],
                single=lambda: single_stage_fit(fit_rows, cell, pct, ps),
                measured=lambda: measured_fit(fit_rows, stage_rows, cell, key, pct, ps))
    out = dict(fit_points=int(on_fit.sum()), slews=slews, loads=loads, stage1=None,
               stage_runs=[(r.slew_ps, r.load_fF, r.inner_load_fF) for r in stage_rows])
    for name in CANDIDATES:
        try:
            fitted = fits[name]()
        except (points.PointsError, fit.FitError) as e:
            out[name] = dict(raised=str(e))
            continue
        out[name] = judge(fitted, rows, on_fit, mid, pct, ps)
        if name == "composed":
            out["stage1"] = stage1_figures(fitted["stage1"], rows, on_fit, pct, ps)
    return out


def candidate_worst(ev: dict):
    """The largest |error|/allowance of a candidate over the other grid points and midpoints, delay
    and transition; None when its fit raised."""
    if ev["raised"]:
        return None
    return max(abs(ev[k][w][0]) for k in ("delay", "transition") for w in ("other", "mid"))


def choose(worsts: dict) -> tuple[str | None, dict]:
    """(the candidate whose largest per-arc worst is least, {candidate: (largest, arcs above MARGIN,
    arcs above 1.0, fits raised)}) from {candidate: [per-arc worst or None]}. A candidate with a fit
    that raised is never chosen; ties go to the first in CANDIDATES."""
    table = {}
    for name in CANDIDATES:
        values = worsts[name]
        scored = [w for w in values if w is not None]
        table[name] = (max(scored) if scored else None, sum(1 for w in scored if w > MARGIN),
                       sum(1 for w in scored if w > 1.0), len(values) - len(scored))
    fair = [n for n in CANDIDATES if table[n][3] == 0 and table[n][0] is not None]
    best = min(fair, key=lambda n: table[n][0]) if fair else None
    return best, table


def arc_worst(ev: dict):
    """The largest |error|/allowance over the other grid points and midpoints, delay and
    transition, of the fits that did not raise (None when both raised)."""
    vals = [abs(ev[k][w][0]) for k in ("delay", "transition") if not ev[k]["raised"] for w in ("other", "mid")]
    return max(vals) if vals else None


def sweeps(root: Path = STUDY) -> list[Path]:
    found = sorted(root.glob("*/*/*/sweep.csv"))
    if not found:
        raise StudyError(f"{root}: no */*/*/sweep.csv (run `make forms`)")
    return found


def summary(worsts: list) -> tuple:
    """(count, largest, how many above MARGIN, how many above 1.0) of per-arc worst ratios;
    None (a fit that raised on both forms) is counted but not scored."""
    scored = [w for w in worsts if w is not None]
    return (len(worsts), max(scored) if scored else None, sum(1 for w in scored if w > MARGIN),
            sum(1 for w in scored if w > 1.0))


def form_comments(source: str | None = None) -> dict:
    """The comment block above DELAY = and SLEW = in dolem/mle.py (or `source`), as written there."""
    lines = (inspect.getsource(mle) if source is None else source).splitlines()
    out = {}
    for name in ("DELAY", "SLEW", "INNER_DELAY"):
        at = [i for i, ln in enumerate(lines) if ln.startswith(f"{name} = Shape(")]
        if len(at) != 1:
            raise StudyError(f"{mle.__file__}: not one '{name} = Shape(' line but {len(at)}")
        i = at[0]
        block = []
        while i > 0 and lines[i - 1].startswith("#"):
            i -= 1
            block.insert(0, lines[i])
        if not block:
            raise StudyError(f"{mle.__file__}: no comment above {name}")
        out[name] = "\n".join(block)
    return out



def _at(v) -> str:
    return f"{v[0]:+.2f} ({v[1]:.0f}, {v[2]:.1f})"


def _cell(ev: dict, kind: str, which: str) -> str:
    e = ev[kind]
    if e["raised"]:
        return "raised"
    return f"{e[which]:.2f}" if which == "fit_max" else _at(e[which])


def render(results: list, files: list, pct: float, ps: float, commit: str, staged: list = ()) -> str:
    """reports/forms.md from the single-stage [(lib, corner, cell, arc, evaluation)], the staged
    [(lib, corner, cell, arc, evaluate_staged)] and [(path, rows, unsettled)]."""
    worsts = [(arc_worst(ev), r) for *r, ev in results]
    n_arc, largest, n_margin, n_bound = summary([w for w, _ in worsts])
    top = next((r for w, r in worsts if w is not None and w == largest), None)
    raised = [(r, k, ev[k]["raised"]) for *r, ev in results for k in ("delay", "transition") if ev[k]["raised"]]
    unsettled = [(path, r) for path, _, bad in files for r in bad]
    comments = form_comments()
    lv = [int(v) for v in np.round(np.linspace(0, N_STUDY - 1, len(points.FIT_LEVELS)))]
    dz = design()
    L = [
        "# Delay and transition forms, and the fit design: the study",
        "",
        "The evidence for the forms in dolem/mle.py, the fit design in dolem/points.py and the fit of "
        "two-stage arcs: per arc, edge and side state, both forms fitted by dolem.fit on the design's "
        "points of a dense ngspice sweep, and the error at every other point of the sweep against the "
        f"specification's allowance, max({pct:g} % of |ngspice|, {ps:g} ps) (spec/acceptance.toml [arcs]). "
        "Arcs whose output is driven through an inner node are judged in their own section, Two-stage arcs.",
        "",
        f"Generated by `python -m dolem.study report` (run by `make forms`) at commit {commit}, from "
        "the sweeps `python -m dolem.study sweep LIBRARY CORNER CELL [--pins PINS] [--variant VARIANT]` wrote "
        "(decks build/study/LIBRARY/CORNER/CELL/sweep.sp and stage.sp: dolem.measure, decks/arc.sp.j2, one ngspice "
        "process and one thread per cell and corner). Not part of `make` or `make check`; rerun when the forms or "
        "the design change. A library named LIBRARY.extracted is swept on the extracted netlists that "
        "`signoff extract` writes, every other on the kit's plain netlists.",
        "",
        "## Sweeps",
        "",
        f"Per arc, edge and side state: a {N_STUDY} x {N_STUDY} geometric grid over the cell's table index "
        f"range (slew: the kit cell's own table span at that corner; load {points.LOAD_MIN_FF:g} fF to the "
        f"cell's load top), plus the "
        f"{N_STUDY - 1} x {N_STUDY - 1} arithmetic midpoints of adjacent grid values in both axes: "
        f"{N_STUDY ** 2 + (N_STUDY - 1) ** 2} transients each. An arc driven through an inner node adds "
        f"its {len(runs.STAGE_LOADS)} stage runs (dolem.runs.plan_stages, the stage deck), so that it can be "
        "fitted from the sweep alone. A sweep restricted to some of the cell's pins names them.",
        "",
        "| library | corner | cell | pins | arc-edge-states | transients | of which stage runs | slew (ps) "
        "| load (fF) | unsettled |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for p, rows, u in files:
        lib, corner, cell = p.parts[-4:-1]
        swept = [r for r in rows if r.role == "sweep"]
        keys = list(dict.fromkeys(r.arc for r in swept))
        slews, loads, _ = split_grid([r for r in swept if r.arc == keys[0]], str(p))
        pins = ", ".join(dict.fromkeys(r.pin for r in swept))
        L.append(f"| {lib} | {corner} | {cell} | {pins} | {len(keys)} | {len(rows)} | {len(rows) - len(swept)} "
                 f"| {slews[0]:g}..{slews[-1]:g} | {loads[0]:g}..{loads[-1]:g} | {len(u)} |")
    total = sum(len(rows) for _, rows, _ in files)
    stage_total = sum(1 for _, rows, _ in files for r in rows if r.role == "stage")
    two_stage = sum(1 for _, rows, _ in files for r in rows if r.staged)
    L += ["", f"{total} transients in all, {two_stage} of them on arcs driven through an inner node "
          f"({stage_total} stage runs among these)."]
    L += ["", "## Forms (dolem/mle.py, its comments as written there)", "",
          f"Delay ramp `{mle.DELAY.name}`, parameters D0, K, {', '.join(mle.DELAY.params)}:", "", "```",
          comments["DELAY"], "```", "",
          f"Transition `{mle.SLEW.name}`, parameters S1, ln_cp, {', '.join(mle.SLEW.params)}:", "", "```",
          comments["SLEW"], "```", "",
          "Fits: dolem.fit (lmfit `leastsq`) on (model - ngspice)/allowance from the forms' fixed, ordered "
          f"starts ({len(mle.DELAY.starts)} delay, {len(mle.SLEW_CP_STARTS) * len(mle.SLEW.starts)} transition); "
          "each start run to convergence inside the forms' domain, a start still moving refused; the lowest "
          "cost among the optima that pass the rank check kept, optima tied within 1e-6 going to the first "
          "start; a fit with no converged start, or none that passes the rank check, raises.", "",
          "## Design", "",
          f"dolem.points: FIT_LEVELS = {len(points.FIT_LEVELS)} levels per axis on its {points.N_INDEX}-point "
          f"index, FIT_LATIN = {points.FIT_LATIN} (Latin squares i -> (a*i + b) mod {len(points.FIT_LEVELS)}), "
          f"plus the four corners. On the {N_STUDY}-point study grid the levels are positions {lv} "
          f"(round(linspace(0, {N_STUDY - 1}, {len(points.FIT_LEVELS)}))): {len(dz)} fit points, "
          f"(slew position, load position):", "",
          "    " + " ".join(f"({i},{j})" for i, j in dz), "",
          f"Evidence: worst signed error/allowance over the {N_STUDY ** 2 - len(dz)} other grid points and "
          f"over the {(N_STUDY - 1) ** 2} midpoints, at (slew ps, load fF).", "",
          "## Summary", "",
          "Single-stage arcs (the two-stage arcs are summarised in their own section):", ""]
    L.append(f"{n_arc} arc-edge-states; worst {largest:.2f} ({' '.join(top)}); above {MARGIN}: {n_margin}; "
             f"above 1.0: {n_bound}; fits raised: {len(raised)}; unsettled points: {len(unsettled)}"
             if top else f"{n_arc} arc-edge-states; every fit raised; unsettled points: {len(unsettled)}")
    L += ["", f"Misses (above {MARGIN} of the bound, a fit that raised, an unsettled run):", ""]
    miss = []
    for *r, ev in results:
        for k in ("delay", "transition"):
            e = ev[k]
            if e["raised"]:
                continue
            for w, name in (("other", "grid"), ("mid", "midpoint")):
                if abs(e[w][0]) > MARGIN:
                    miss.append(f"- {r[2]} {r[1]} {r[3]} {k}: {_at(e[w])} {name}")
    miss += [f"- {r[2]} {r[1]} {r[3]} {k}: fit raised: {msg}" for r, k, msg in raised]
    miss += [f"- {p}: {u.arc} ({u.slew_ps:g} ps, {u.load_fF:g} fF): output {u.v_end:.4g} V at the stop time"
             for p, u in unsettled]
    L += miss or ["- none"]
    L += ["", "Worst per cell and corner (|error|/allowance over the other grid points and midpoints):", "",
          "| library | corner | cell | delay | transition |", "|---|---|---|---|---|"]
    for p, _, _ in files:
        key = tuple(p.parts[-4:-1])
        evs = [ev for *r, ev in results if tuple(r[:3]) == key]
        if not evs:
            continue
        cols = []
        for k in ("delay", "transition"):
            v = [abs(ev[k][w][0]) for ev in evs if not ev[k]["raised"] for w in ("other", "mid")]
            n_raised = sum(1 for ev in evs if ev[k]["raised"])
            cols.append((f"{max(v):.2f}" if v else "-") + (f" ({n_raised} raised)" if n_raised else ""))
        L.append(f"| {' | '.join(key)} | {cols[0]} | {cols[1]} |")
    L += probe_section(results)
    L += ["", "## Evidence", "",
          "| corner | cell | arc | fit pts | delay: worst other grid point | delay: worst midpoint | delay fit max "
          "| transition: worst other grid point | transition: worst midpoint | transition fit max | raised |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for (w, r), (*_, ev) in zip(worsts, results):
        flag = f" **above {MARGIN}**" if w is not None and w > MARGIN else ""
        rz = ", ".join(k for k in ("delay", "transition") if ev[k]["raised"]) or "no"
        L.append(f"| {r[1]} | {r[2]} | {r[3]} | {ev['fit_points']} | {_cell(ev, 'delay', 'other')} | "
                 f"{_cell(ev, 'delay', 'mid')} | {_cell(ev, 'delay', 'fit_max')} | "
                 f"{_cell(ev, 'transition', 'other')} | {_cell(ev, 'transition', 'mid')} | "
                 f"{_cell(ev, 'transition', 'fit_max')} | {rz}{flag} |")
    L += staged_section(staged, pct, ps)
    L += ["", FIRST_STUDY, ""]
    return "\n".join(L)


def probe_section(results: list) -> list[str]:
    """How much of each arc's worst midpoint error the probes find, against the held-out cells."""
    shares = [ev["probes"] for *_, ev in results if "probes" in ev]
    if not shares:
        return ["", "## Probes", "", "No arc has both forms fitted; no probe was scored."]
    L = ["", "## Probes", "",
         "Per arc, edge and state whose two forms fitted: the probe cells dolem.points chooses on the fit above "
         f"(the study grid's midpoints, one fit-level step of {points.step(N_STUDY)} positions apart), and the "
         "largest |error|/allowance at their midpoints over the largest at any midpoint of the sweep. The "
         "held-out row takes dolem.points' five held-out cells at their places on this grid.", "",
         "| points | per arc | mean share of the worst midpoint error | arcs at 0.9 or more | arcs at 0.8 or more "
         "| least share |", "|---|---|---|---|---|---|"]
    for key in ("held-out", *PROBE_COUNTS):
        values = np.array([s[key] for s in shares])
        name, count = ("held-out cells", len(points.HELDOUT_INTERVALS)) if key == "held-out" else ("probes", key)
        L.append(f"| {name} | {count} | {values.mean():.3f} | {int((values >= 0.9).sum())} of {len(values)} | "
                 f"{int((values >= 0.8).sum())} of {len(values)} | {values.min():.3f} |")
    return L


def staged_worsts(staged: list) -> dict:
    """{candidate: [per-arc worst or None]} over the staged arcs, in their order."""
    return {name: [candidate_worst(ev[name]) for *_, ev in staged] for name in CANDIDATES}


def _worst_text(value) -> str:
    return "raised" if value is None else f"{value:.2f}"


def staged_section(staged: list, pct: float, ps: float) -> list[str]:
    """The Two-stage arcs section: the candidates' worst per arc, the choice, stage 1's residuals."""
    L = ["", "## Two-stage arcs", ""]
    if not staged:
        return L + ["No sweep holds an arc driven through an inner node."]
    best, table = choose(staged_worsts(staged))
    comments = form_comments()
    cells = sorted({(r[0], r[1], r[2]) for *r, _ in staged})
    L += [
        "An arc whose output is driven through an inner node (dolem.netlist.driving_node) is fitted as two "
        "stages. Stage 1 runs from the input to the inner node and drives only that node's own load, so its "
        "delay and transition are fitted in the input slew alone, on the arc's fit points, with its step delay "
        "anchored by the stage runs (forms `phi1` and `psi1` below). The output stage takes the single-stage "
        "forms in the load and in the transition that reaches it. The candidates differ in that transition "
        "and in whether there are stages at all:",
        "",
        "| candidate | fit |",
        "|---|---|",
        *[f"| {name} | {CANDIDATE_TEXT[name]} |" for name in CANDIDATES],
        "",
        "The output stage cannot be evaluated at the inner node's measured transition, because a table "
        "knows only the input slew and the load. Candidate (b) therefore fits it at the measured transition "
        "and evaluates it at T1(s). Note that the inner node's measured transition moves with the output "
        "load through the output stage's gate-drain capacitance, which T1(s) does not.",
        "",
        f"Every candidate is fitted on the same {staged[0][-1]['fit_points']} design points of each sweep "
        "(the design above) and judged, as the single-stage arcs are, at every other grid point and "
        "midpoint: the worst |error|/allowance of the delay and the transition, allowance "
        f"max({pct:g} % of |ngspice|, {ps:g} ps). The sweeps choose the candidate whose worst arc is least. "
        "A candidate whose fit raised on any arc is not chosen.",
        "",
        f"Stage 1's forms (dolem/mle.py, `{mle.INNER_DELAY.name}` and `{mle.INNER_SLEW.name}`, its comments "
        "as written there):",
        "", "```", comments["INNER_DELAY"], "```", "",
        "### Choice", "",
        f"Sweeps: {', '.join(f'{lib} {cell} at {corner}' for lib, corner, cell in cells)}; "
        f"{len(staged)} staged arc-edge-states.",
        "",
        "| candidate | worst arc | arcs above 0.8 | arcs above 1.0 | fits raised |",
        "|---|---|---|---|---|",
    ]
    for name in CANDIDATES:
        largest, margin, bound, raised = table[name]
        L.append(f"| {name} | {_worst_text(largest)} | {margin} | {bound} | {raised} |")
    if best is None:
        L += ["", "The sweeps choose no candidate: every one raised on some arc."]
    else:
        L += ["", f"The sweeps choose **{best}**, whose worst arc is {table[best][0]:.2f} of the bound."]
        if table[best][2]:
            L[-1] += (f" It still misses the bound on {table[best][2]} of the {len(staged)} staged arc-edge-states "
                      "(Worst per arc below).")
        if best != "composed":
            L[-1] += " This is not the fit dolem.points makes."
    L += ["", "Worst arc per cell and corner:", "",
          "| library | corner | cell | composed | (a) single | (b) measured |", "|---|---|---|---|---|---|"]
    for lib, corner, cell in sorted(dict.fromkeys((r[0], r[1], r[2]) for *r, _ in staged)):
        group = [ev for *r, ev in staged if (r[0], r[1], r[2]) == (lib, corner, cell)]
        cols = []
        for name in CANDIDATES:
            values = [candidate_worst(ev[name]) for ev in group]
            cols.append("raised" if None in values else f"{max(values):.2f}")
        L.append(f"| {lib} | {corner} | {cell} | {' | '.join(cols)} |")
    L += ["", "### Worst per arc", "",
          "Worst |error|/allowance over the other grid points and midpoints, delay and transition:", "",
          "| library | corner | cell | arc | composed | (a) single | (b) measured | least |",
          "|---|---|---|---|---|---|---|---|"]
    for *r, ev in staged:
        values = {name: candidate_worst(ev[name]) for name in CANDIDATES}
        scored = {n: v for n, v in values.items() if v is not None}
        least = min(scored, key=scored.get) if scored else "-"
        L.append(f"| {' | '.join(r)} | " + " | ".join(_worst_text(values[n]) for n in CANDIDATES) + f" | {least} |")
    L += ["", "### Stage 1", "",
          "Stage 1's worst normalised residual at the fit points (as dolem.points reports it on the card), "
          "and its modelled delay and transition against the inner node's measured ones at every other point "
          "of the sweep (signed, at slew ps, load fF). K1 is the slope of the stage runs' inner delay "
          "in the load added on the inner node.", "",
          "| corner | cell | arc | node | stage runs: slew ps, load fF, added fF | K1 (ps/fF) | fit: delay "
          "| fit: transition | delay, other points | transition, other points |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    fit_worsts = []
    for *r, ev in staged:
        one = ev["stage1"]
        if one is None:
            L.append(f"| {r[1]} | {r[2]} | {r[3]} | raised | | | | | | |")
            continue
        fit_worsts.append((max(one["fit_delay"], one["fit_transition"]), r))
        runs_text = "; ".join(f"{s:g}, {c:g}, {a:g}" for s, c, a in ev["stage_runs"])
        L.append(f"| {r[1]} | {r[2]} | {r[3]} | {one['node']} | {runs_text} | {one['K1']:.4g} | "
                 f"{one['fit_delay']:.2f} | {one['fit_transition']:.2f} | {_at(one['delay'])} | "
                 f"{_at(one['transition'])} |")
    if fit_worsts:
        value, r = max(fit_worsts, key=lambda x: x[0])
        L += ["", f"Worst stage-1 fit residual: {value:.2f} of the bound ({' '.join(r)})."]
    L += ["", "### Evidence", "",
          "| corner | cell | arc | candidate | delay: worst other grid point | delay: worst midpoint | delay fit max "
          "| transition: worst other grid point | transition: worst midpoint | transition fit max |",
          "|---|---|---|---|---|---|---|---|---|---|"]
    for *r, ev in staged:
        for name in CANDIDATES:
            e = ev[name]
            if e["raised"]:
                L.append(f"| {r[1]} | {r[2]} | {r[3]} | {name} | raised: {e['raised']} | | | | | |")
                continue
            L.append(f"| {r[1]} | {r[2]} | {r[3]} | {name} | {_cell(e, 'delay', 'other')} | "
                     f"{_cell(e, 'delay', 'mid')} | {_cell(e, 'delay', 'fit_max')} | "
                     f"{_cell(e, 'transition', 'other')} | {_cell(e, 'transition', 'mid')} | "
                     f"{_cell(e, 'transition', 'fit_max')} |")
    return L


def staged_summary(staged: list) -> str:
    """One line: the candidate the sweeps choose and each candidate's worst arc."""
    if not staged:
        return "no staged arc swept"
    best, table = choose(staged_worsts(staged))
    worsts = ", ".join(f"{name} {_worst_text(table[name][0])}" for name in CANDIDATES)
    return f"{len(staged)} staged arc-edge-states; chosen {best or 'none'} (worst arc: {worsts})"


def report(out: Path = REPORT, root: Path = STUDY) -> str:
    """Evaluate every sweep.csv under `root` and write `out`; returns the summary lines."""
    spec = kits.acceptance()
    pct, ps = spec["arcs"]["heldout_error_pct"], spec["arcs"]["heldout_error_ps"]
    results, staged, files = [], [], []
    for path in sweeps(root):
        lib_name, corner_name, short = path.parts[-4:-1]
        rows = read_sweep(path)
        cell = cell_kit(corner_kit(*split_build(lib_name), corner_name), short)
        files.append((path.relative_to(ROOT) if path.is_relative_to(ROOT) else path, rows,
                      [r for r in rows if not measure.settled(r, cell.kit.corner.vdd)]))
        for key, (swept, stage_rows) in arc_groups(rows, cell.stage_nodes, cell.name, path).items():
            what = f"{path}: {key}"
            if stage_rows:
                ev = evaluate_staged(swept, stage_rows, pct, ps, what, cell.name)
                staged.append((lib_name, corner_name, short, key, ev))
            else:
                results.append((lib_name, corner_name, short, key, evaluate(swept, pct, ps, what)))
    text = render(results, files, pct, ps, flow.commit(), staged)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".md.tmp")
    tmp.write_text(text)
    tmp.replace(out)
    return next(ln for ln in text.splitlines() if "arc-edge-states;" in ln) + "; " + staged_summary(staged)


# The first study's record, quoted from its report (run with its own scipy fit code and a
# scratch copy of dolem's measurement code, not with this module).
FIRST_STUDY_QUOTE = """\
Design comparison with these forms (56 arc-edge-states, worst of delay and transition):

| design | fit points | worst | > 0.8 | > 1.0 |
|---|---|---|---|---|
| 2 Latin squares on 9 levels + corners | 20 | 1.21 | 11 | 4 |
| same + 4 points at the smallest load / slew | 24 | 1.22 | 11 | 2 |
| 5 x 5 full factorial | 25 | 1.23 | 7 | 4 |
| **3 Latin squares on 9 levels + corners (chosen)** | **28** | **1.22** | **5** | **2** |
| 2 Latin squares on all 16 levels + corners | 33 | 1.56 | 11 | 6 |
| 255 of 256 index points | 255 | 1.10 | 2 | 2 |

Designs of 10..12 points (one Latin square on 7 or 9 levels + corners, earlier 7- and
9-coefficient delay forms) reached 1.4 to 11.5 (tt only).

Rejected (full grid = fitted on all index points, worst over those points; tt):

- delay `form3` (7 coefficients, no small-load bend): full-grid 0.98 (a21oi_2 tt B1 rise
  A10A21 at (10, 4.2)); 20..33 design points 0.84..0.96 at tt.
- delay with m fixed at 1/2 (6): full-grid 1.77 (a21oi_2 tt B1 fall, (1500, 0.5)).
- two-step delay, x = s/(s1*(C + cx)) from the transition fit (6 or 5): full-grid 3.2 on
  inv_8 fall, 2.1 on nand3_1 A fall: the delay's knee capacitance is not the transition's.
- delay with a bump term (a1*x) or free knee sharpness n (8): worst over the tt arcs unchanged
  (0.98, 0.97); n free on top of the chosen form: <= 0.09 better on single arcs.
- transition `lin4`, `pow4`, `mx` (5, 4, 5; 12 x 12 grids): worst 1.6, 2.6, 1.6; sqrt(s*T0)-plus-linear
  slow term (`phys` 4, 12 x 12: 1.7; `px` 5, 16 x 16: 3.6 at (1500, 0.5)); same with free exponent
  (`pxm`, 6): full grid like mxx but 1.48 on 20 points; knee sharpness 3, 6 or free, or a small-load
  bend of T0 (`mxxc`, 8): no gain at the worst arcs.

From its robustness notes: a 9-coefficient delay (separate cq for the small-load bend) raised
"Jacobian rank 8 < 9" on one arc and was dropped."""
FIRST_STUDY = "\n".join([
    "## The first study's record (quoted)", "",
    "Quoted below from the first study's report. That study ran a scratch copy of this project's "
    "measurement code and its own scipy fit code (`least_squares(method=\"lm\", x_scale=\"jac\")`), "
    "not dolem.study and dolem.fit; its grid ran loads to 300 fF on every cell but inv_8 (2400 fF). "
    "Names such as `form3`, `lin4` or `mxx` are its forms.", ""]
    + [("> " + ln).rstrip() for ln in FIRST_STUDY_QUOTE.splitlines()])


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python -m dolem.study", description=__doc__.split("\n\n")[0])
    sub = ap.add_subparsers(dest="cmd", required=True)
    p = sub.add_parser("sweep")
    p.add_argument("library")
    p.add_argument("corner")
    p.add_argument("cell")
    p.add_argument("--pins", help="comma-separated input pins to sweep (default: every pin)")
    p.add_argument("--variant", default="plain", help="netlists to sweep: plain (default) or extracted")
    sub.add_parser("report")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "sweep":
            pins = args.pins.split(",") if args.pins else None
            path = sweep(args.library, args.corner, args.cell, pins, args.variant)
            lib = kits.library(args.library)
            vdd = kits.corner(lib, args.corner).vdd
            rows = read_sweep(path)
            bad = sum(1 for r in rows if not measure.settled(r, vdd))
            staged = sum(1 for r in rows if r.role == "stage")
            print(f"dolem: study sweep {build_name(args.library, args.variant)} {args.corner} {args.cell}: "
                  f"{len(rows)} transients "
                  f"({staged} stage runs), {bad} unsettled: {path.relative_to(ROOT)}")
        else:
            print(f"dolem: study report: {REPORT.relative_to(ROOT)}: {report()}")
    except (StudyError, kits.KitError, measure.MeasureError, flow.FlowError, points.PointsError,
            fit.FitError, runs.RunError, CellError) as e:
        print(f"dolem: study: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
