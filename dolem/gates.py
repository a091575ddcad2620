"""Accuracy gates and measurement checks."""
from __future__ import annotations

import numpy as np

from . import mle
from .fit import allowance
from .measure import settled
from .table import index_density_error, interpolate

HALF_STEP_PCT = 0.5
HALF_STEP_FLOOR_PS = 0.1
DENSITY_PCT = 1.0
DENSITY_FLOOR_PS = 0.4


class GateError(Exception):
    pass


def ratio(model, truth, pct, ps):
    """|model - truth| over the allowance max(pct % of |truth|, ps); <= 1 passes."""
    model, truth = np.asarray(model, float), np.asarray(truth, float)
    return np.abs(model - truth) / allowance(truth, pct, ps)


NO_ISOLATED = "no pin of the corner has an isolated device in a sensitising state, so alpha_iso is not fitted"


def _entries(caps: dict):
    """(W, W_iso, C) arrays of {(cell, pin, state): (W um, W_iso um, C fF)}, every figure checked."""
    if not caps:
        raise GateError("no pin capacitance measured")
    w, w_iso, c = (np.array([v[i] for v in caps.values()], float) for i in range(3))
    if np.any(~np.isfinite(w)) or np.any(w <= 0) or np.any(~np.isfinite(c)) or np.any(c <= 0):
        raise GateError(f"pin widths or capacitances not positive: {caps}")
    if np.any(~np.isfinite(w_iso)) or np.any(w_iso < 0) or np.any(w_iso > w * (1 + 1e-12)):
        raise GateError(f"isolated widths not between 0 and the pin's width: {caps}")
    return w, w_iso, c


def alpha(caps: dict) -> float:
    """alpha (fF/um): least squares of C = alpha*W through the origin over every (pin, state) entry
    of {(cell, pin, state): (W um, W_iso um, C fF)} with no isolated device."""
    w, w_iso, c = _entries(caps)
    plain = w_iso == 0
    if not plain.any():
        raise GateError("every pin capacitance entry has an isolated device; alpha has nothing to fit")
    return float(w[plain] @ c[plain] / (w[plain] @ w[plain]))


def alpha_iso(caps: dict, a: float) -> float | None:
    """alpha_iso (fF/um): least squares of C - alpha*(W - W_iso) = alpha_iso*W_iso over every entry
    with an isolated device, alpha held; None where there is no such entry (NO_ISOLATED)."""
    w, w_iso, c = _entries(caps)
    held = w_iso > 0
    if not held.any():
        return None
    found = float(w_iso[held] @ (c[held] - a * (w[held] - w_iso[held])) / (w_iso[held] @ w_iso[held]))
    if found <= 0:
        raise GateError(f"alpha_iso {found:.4g} fF/um is not positive: the isolated entries measure below "
                        f"alpha*(W - W_iso) alone")
    return found


def modelled_capacitance(w: float, w_iso: float, a: float, a_iso: float | None) -> float:
    """alpha*(W - W_iso) + alpha_iso*W_iso (fF); an isolated width with no alpha_iso fails."""
    if w_iso == 0:
        return a * w
    if a_iso is None:
        raise GateError(f"{w_iso:g} um isolated but no alpha_iso fitted")
    return a * (w - w_iso) + a_iso * w_iso


def capacitance(caps: dict, a: float, a_iso: float | None, bound_fF: float) -> dict:
    """Every (pin, state) entry's modelled capacitance against its measurement; the worst named."""
    _entries(caps)
    pins = []
    for (cell, pin, state), (w, w_iso, c) in sorted(caps.items()):
        model = modelled_capacitance(w, w_iso, a, a_iso)
        err = model - c
        pins.append(dict(cell=cell, pin=pin, state=state, W_um=w, W_iso_um=w_iso, C_ngspice_fF=c, C_model_fF=model,
                         error_fF=err, **{"pass": bool(abs(err) <= bound_fF)}))
    worst = max(pins, key=lambda p: abs(p["error_fF"]))
    return dict(bound_fF=bound_fF, alpha_fF_per_um=a, alpha_iso_fF_per_um=a_iso,
                alpha_iso_note=NO_ISOLATED if a_iso is None else "", pins=pins, worst=worst,
                passed=all(p["pass"] for p in pins))


def _by(rows, **kw):
    return [r for r in rows if all(getattr(r, k) == v for k, v in kw.items())]


def _pct(model, truth):
    """Largest |error| in % of |truth| (reported only; the gate reads `ratio`)."""
    return float(np.max(100 * np.abs(model - truth) / np.maximum(np.abs(truth), 1e-9)))


def _planned(card: dict, key: str, role: str, probes: dict | None) -> list | None:
    """The points a role must hold for an arc: the probes the run planned, or None for a count."""
    if role != "probe":
        return None
    if probes is None or not probes.get(key):
        raise GateError(f"{card['cell']} {key}: no probe point planned")
    return sorted((float(s), float(c)) for s, c in probes[key])


def heldout(card: dict, rows, pct: float, ps: float, role: str = "heldout", probes: dict | None = None) -> list:
    """Errors of each arc, edge and state's model, read from the card, against its own ngspice
    runs of a role: the five held-out points, the fit points (as many as the card says), or the
    probe points the run planned ({arc key: [(slew, load), ...]})."""
    tau = card["tau_ps"]
    per_arc = []
    for a in card["arcs"]:
        hr = _by(rows, arc=a["key"], role=role)
        want = {"heldout": 5, "fit": a.get("fit_points")}.get(role)
        planned = _planned(card, a["key"], role, probes)
        if role not in ("heldout", "fit", "probe"):
            raise GateError(f"{card['cell']} {a['key']}: no gate reads role {role!r}")
        if planned is not None:
            got = sorted((r.slew_ps, r.load_fF) for r in hr)
            if got != planned:
                missing = [p for p in planned if p not in got]
                raise GateError(f"{card['cell']} {a['key']}: {len(hr)} probe points, not the {len(planned)} "
                                f"planned" + (f" (missing {missing[0]})" if missing else ""))
        elif len(hr) != want:
            raise GateError(f"{card['cell']} {a['key']}: {len(hr)} {'held-out' if role == 'heldout' else role} "
                            f"points, not {want}")
        s = np.array([r.slew_ps for r in hr])
        c = np.array([r.load_fF for r in hr])
        d, t = np.array([r.delay_ps for r in hr]), np.array([r.transition_ps for r in hr])
        md, mt = mle.delay(a, tau, s, c), mle.transition(a, tau, s, c)
        delay_ratio, transition_ratio = ratio(md, d, pct, ps), ratio(mt, t, pct, ps)
        k = int(np.argmax(np.maximum(delay_ratio, transition_ratio)))
        per_arc.append(dict(arc=a["key"], worst_ratio=float(max(delay_ratio.max(), transition_ratio.max())),
                            delay_ratio=float(delay_ratio.max()), transition_ratio=float(transition_ratio.max()),
                            worst_at=(float(s[k]), float(c[k])),
                            delay_pct=_pct(md, d),
                            delay_ps=float(np.max(np.abs(md - d))),
                            transition_pct=_pct(mt, t),
                            transition_ps=float(np.max(np.abs(mt - t)))))
    return per_arc


def tables_heldout(card: dict, tables: dict, rows, pct: float, ps: float, role: str = "heldout",
                   probes: dict | None = None) -> list:
    """The written tables (interpolated on the card's table index) and the states' model maximum
    against the slowest state's ngspice value at each held-out point, or at each probe point
    (every state of a table is run at every probe point of the table's arcs). A table's states
    are those of its pin, timing group sense and output edge."""
    index = card["table_index"]
    out = []
    for (pin, sense, kind), table in sorted(tables.items()):
        edge = kind.split("_")[1] if kind.startswith("cell_") else kind.split("_")[0]
        arcs = [a for a in card["arcs"] if a["pin"] == pin and a["out_edge"] == edge
                and mle.group_sense(a["out_edge"], a["in_edge"]) == sense]
        if not arcs:
            raise GateError(f"{card['cell']} {pin} {sense} {kind}: no arc of the card gives the table")
        col = "delay_ps" if kind.startswith("cell_") else "transition_ps"
        evaluate = mle.delay if kind.startswith("cell_") else mle.transition
        points, runs = {}, {}
        for a in arcs:
            for r in _by(rows, arc=a["key"], role=role):
                p = (r.slew_ps, r.load_fF)
                runs[p] = runs.get(p, 0) + 1
                slowest = max(points.get(p, (-np.inf, None))[0], getattr(r, col))
                model = max(points.get(p, (None, -np.inf))[1],
                            float(evaluate(a, card["tau_ps"], r.slew_ps, r.load_fF)))
                points[p] = (slowest, model)
        if role == "probe":
            planned = sorted({p for a in arcs for p in _planned(card, a["key"], role, probes)})
            short = [p for p in planned if runs.get(p, 0) != len(arcs)]
            if sorted(points) != planned or short:
                raise GateError(f"{card['cell']} {pin} {sense} {kind}: probe points {len(points)} of {len(planned)} "
                                f"planned, {len(short)} not run in all {len(arcs)} states")
        elif len(points) != 5:
            raise GateError(f"{card['cell']} {pin} {sense} {kind}: {len(points)} held-out points, not 5")
        worst = None
        for (s, c), (truth, model) in points.items():
            read = interpolate(index["slews_ps"], index["loads_fF"], table, s, c)
            table_ratio, model_ratio = float(ratio(read, truth, pct, ps)), float(ratio(model, truth, pct, ps))
            item = dict(pin=pin, sense=sense, table=kind, at=(s, c), ngspice_ps=truth, table_ps=read, model_ps=model,
                        table_ratio=table_ratio, model_ratio=model_ratio)
            if worst is None or max(table_ratio, model_ratio) > max(worst["table_ratio"], worst["model_ratio"]):
                worst = item
        out.append(worst)
    return out


def half_step(rows) -> list:
    """Each half-step run against the fit or held-out run at the same arc and point."""
    out = []
    for h in _by(rows, role="halfstep"):
        ref = [r for r in rows if r.arc == h.arc and r.role in ("fit", "heldout")
               and (r.slew_ps, r.load_fF) == (h.slew_ps, h.load_fF)]
        if len(ref) != 1:
            raise GateError(f"half-step point {h.arc} ({h.slew_ps}, {h.load_fF}) has no fit or held-out "
                            "run to compare")
        r = ref[0]
        worst = 0.0
        for col in ("delay_ps", "transition_ps"):
            a, b = getattr(h, col), getattr(r, col)
            worst = max(worst, abs(a - b) / max(HALF_STEP_PCT / 100 * abs(b), HALF_STEP_FLOOR_PS))
        out.append(dict(arc=h.arc, at=(h.slew_ps, h.load_fF), ratio=worst, delay_ps=(r.delay_ps, h.delay_ps),
                        transition_ps=(r.transition_ps, h.transition_ps), **{"pass": worst <= 1.0}))
    if not out:
        raise GateError("no half-step run")
    return out


def density(index: dict, models: dict) -> list:
    """Interpolation of each table's model between index values (slews_ps, loads_fF), at every
    cell midpoint."""
    out = []
    for (pin, sense, kind), f in models.items():
        e = index_density_error(f, index["slews_ps"], index["loads_fF"], DENSITY_PCT, DENSITY_FLOOR_PS, unit_ps=1.0)
        out.append(dict(pin=pin, sense=sense, table=kind, pct=e.pct, ps=e.ps, at=e.where, ratio=e.ratio,
                        **{"pass": e.ok}))
    return out


def judge_cell(card: dict, tables: dict, rows, vdd: float, pct: float, ps: float, probes: dict) -> dict:
    """Every gate and measurement check of one cell, its written tables (flow.corner_tables)
    among them, at its held-out points, fit points and the probe points its run planned
    ({arc key: [(slew, load), ...]}); 'passed' only if all pass."""
    unsettled = [f"{r.arc} ({r.slew_ps:.4g} ps, {r.load_fF:.4g} fF): {r.v_end:.4g} V" for r in rows
                 if not settled(r, vdd)]
    arcs = heldout(card, rows, pct, ps)
    fitted = heldout(card, rows, pct, ps, "fit")
    probed = heldout(card, rows, pct, ps, "probe", probes)
    read = tables_heldout(card, tables, rows, pct, ps)
    probe_read = tables_heldout(card, tables, rows, pct, ps, "probe", probes)
    steps = half_step(rows)
    dens = density(card["table_index"], mle.state_maximum(card))
    passed = (not unsettled and all(a["worst_ratio"] <= 1 for a in arcs + fitted + probed)
              and all(max(t["table_ratio"], t["model_ratio"]) <= 1 for t in read + probe_read)
              and all(s["pass"] for s in steps) and all(d["pass"] for d in dens))
    worst = max(arcs, key=lambda a: a["worst_ratio"])
    return dict(cell=card["cell"], passed=passed, heldout_arcs=arcs, heldout_tables=read, half_step=steps,
                density=dens, unsettled=unsettled, worst_heldout=worst,
                worst_fit=max(fitted, key=lambda a: a["worst_ratio"]), probe_arcs=probed, probe_tables=probe_read,
                worst_probe=max(probed, key=lambda a: a["worst_ratio"]))


def table_label(item: dict, items: list) -> str:
    """'PIN KIND' of a table's item, with the timing_sense where its pin has two timing groups
    among `items`."""
    split = len({i["sense"] for i in items if i["pin"] == item["pin"]}) > 1
    return f"{item['pin']} {item['sense']} {item['table']}" if split else f"{item['pin']} {item['table']}"


def pin_label(entry: dict) -> str:
    """A pin of the capacitance gate with its side state: 'B (A=1)', or 'A' where it has none."""
    return f"{entry['pin']} ({entry['state']})" if entry.get("state") else entry["pin"]


def miss_text(result: dict, capacitance_misses: list) -> str:
    """Each miss of a judged cell with its measured figure, '' when it passed. A pending row
    for a cell left out must carry this text."""
    said = []
    worst = result["worst_heldout"]
    if worst["worst_ratio"] > 1:
        said.append(f"held-out {worst['arc']} {worst['worst_ratio']:.2f} of the bound")
    fit = result["worst_fit"]
    if fit["worst_ratio"] > 1:
        said.append(f"fit points {fit['arc']} {fit['worst_ratio']:.2f} of the bound")
    probe = result["worst_probe"]
    if probe["worst_ratio"] > 1:
        said.append(f"probe {probe['arc']} {probe['worst_ratio']:.2f} of the bound at ({probe['worst_at'][0]:.4g} ps, "
                    f"{probe['worst_at'][1]:.4g} fF)")
    for t in result["heldout_tables"]:
        ratio = max(t["table_ratio"], t["model_ratio"])
        if ratio > 1:
            said.append(f"table {table_label(t, result['heldout_tables'])} {ratio:.2f} of the bound")
    for t in result["probe_tables"]:
        ratio = max(t["table_ratio"], t["model_ratio"])
        if ratio > 1:
            said.append(f"table {table_label(t, result['probe_tables'])} at probe ({t['at'][0]:.4g} ps, "
                        f"{t['at'][1]:.4g} fF) {ratio:.2f} of the bound")
    said += [f"input capacitance {pin_label(p)} {p['error_fF']:+.3f} fF" for p in capacitance_misses]
    if result["unsettled"]:
        said.append(f"{len(result['unsettled'])} runs unsettled")
    steps = [h["ratio"] for h in result["half_step"] if not h["pass"]]
    if steps:
        said.append(f"half-step {max(steps):.2f} of its bound")
    dense = [d["ratio"] for d in result["density"] if not d["pass"]]
    if dense:
        said.append(f"index density {max(dense):.2f} of its bound")
    return "; ".join(said)
