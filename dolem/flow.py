"""The characterisation flow of one library, variant and corner.

simulate(cell): one ngspice process for every point of the cell (capacitance,
fit, held-out and half-step points), written to build/runs/.../<cell>/.
fit_corner(cells): alpha from every pin, tau and p_inv from the reference
inverter, a model card per cell, the gates, and a Liberty file per cell that
passes them (build/lib/...). merge(): the corner's library of passing cells.
"""
from __future__ import annotations

import json
import re
import subprocess
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from . import fit, gates, kits, liberty, measure, mle, points
from .header import check_corner_temperature, corner_header
from .kits import ROOT
from .lef import cell_area
from .logic import pg_pins, read_logic
from .netlist import conducting_width, drain_width, inverter_gamma, pin_width, read_subckt, reference_width

BUILD = ROOT / "build"


class FlowError(Exception):
    pass


def run_dir(lib, variant, corner, cell) -> Path:
    return BUILD / "runs" / lib.name / variant / corner.name / cell


def card_path(lib, variant, corner, cell) -> Path:
    return BUILD / "models" / lib.name / variant / corner.name / f"{cell}.json"


def lib_path(lib, variant, corner, cell) -> Path:
    return BUILD / "lib" / lib.name / variant / corner.name / f"{cell}.lib"


def merged_path(lib, variant, corner) -> Path:
    return BUILD / "liberty" / f"dolem_{lib.name}_{variant}__{corner.name}.lib"


def _context(lib_name, variant, corner_name):
    lib = kits.library(lib_name)
    corner = kits.corner(lib, corner_name, variant)
    return lib, corner, corner_header(lib, corner)


def _bodies(lib, sub) -> dict:
    """Body ports tied to their rails: nwell to the supply, pwell to the ground."""
    kinds = {name: kind for name, _, kind in pg_pins(lib)}
    supply = next(n for n, k in kinds.items() if k == "primary_power")
    ground = next(n for n, k in kinds.items() if k == "primary_ground")
    return {p: (supply if kinds[p] == "nwell" else ground) for p in sub.ports
            if kinds.get(p) in ("nwell", "pwell")}


def _ref_widths(lib) -> dict:
    ref = read_subckt(lib.spice(), lib.cell(lib.reference))
    out = [p for p in ref.ports if p == "Y"][0]
    pin = [d.g for d in ref.devices][0]
    return {e: conducting_width(ref, out, e, pin, {}) for e in ("rise", "fall")}


def load_top(lib, sub, logic, out: str):
    """(top load fF, drive over the reference inverter's, C_in estimate fF) of a cell's index:
    the widest conducting network per output edge over the reference inverter's, and the
    largest input's width at CIN_ESTIMATE_FF_PER_UM (held to the measured value after the run)."""
    best = {}
    for a in points.arcs(logic, out):
        w = conducting_width(sub, out, a.out_edge, a.pin, dict(a.state))
        best[a.out_edge] = max(best.get(a.out_edge, 0.0), w)
    ratio = points.drive_ratio(best, _ref_widths(lib))
    cin_est = points.CIN_ESTIMATE_FF_PER_UM * max(pin_width(sub, p) for p in logic.inputs)
    return points.load_top_fF(cin_est, ratio), ratio, cin_est


@dataclass(frozen=True)
class CellSetup:
    """What a cell's decks are built from: netlist, logic, arcs, widths and its load top."""
    full: str
    sub: object
    logic: object
    out: str
    arcs: list
    weq: dict  # arc key -> W_eq of its conducting network, um
    wd: float  # W_drain,out, um
    load_top_fF: float
    drive_ratio: float
    cin_estimate_fF: float


def cell_setup(lib, cell: str) -> CellSetup:
    full = lib.cell(cell)
    sub = read_subckt(lib.spice(), full)
    logic = read_logic(lib, full)
    if len(logic.outputs) != 1:
        raise FlowError(f"{full}: {len(logic.outputs)} outputs; one per cell in this release")
    out = logic.outputs[0]
    arcs = points.arcs(logic, out)
    weq = {a.key: conducting_width(sub, out, a.out_edge, a.pin, dict(a.state)) for a in arcs}
    top, ratio, cin_est = load_top(lib, sub, logic, out)
    return CellSetup(full, sub, logic, out, arcs, weq, drain_width(sub, out), top, ratio, cin_est)


def simulate(lib_name: str, variant: str, corner_name: str, cell: str) -> Path:
    """Run every point of `cell` at the corner; write measure.csv, caps.csv and plan.json."""
    lib, corner, header = _context(lib_name, variant, corner_name)
    if variant != "plain":
        raise FlowError(f"variant {variant}: not built yet")
    cs = cell_setup(lib, cell)
    full, sub, out, arcs, weq, wd = cs.full, cs.sub, cs.out, cs.arcs, cs.weq, cs.wd
    top, ratio, cin_est = cs.load_top_fF, cs.drive_ratio, cs.cin_estimate_fF
    ix = points.index(lib.name, top)
    fitp, held = points.fit_points(ix), points.heldout_points(ix)
    points.check_design(fitp, held)
    pts = []
    kinds_done = set()
    for a in arcs:
        for s, c in fitp:
            pts.append(measure.point(lib, corner, header, a, s, c, "fit", weq[a.key], wd))
        for s, c in held:
            pts.append(measure.point(lib, corner, header, a, s, c, "heldout", weq[a.key], wd))
        if (a.pin, a.out_edge) not in kinds_done:  # the half-step check, once per arc kind
            kinds_done.add((a.pin, a.out_edge))  # at two table corners and every held-out point
            for s, c in [(ix.slews_ps[-1], ix.loads_fF[0]), (ix.slews_ps[0], ix.loads_fF[-1])] + held:
                pts.append(measure.point(lib, corner, header, a, s, c, "halfstep", weq[a.key], wd, 0.5))
    for a in arcs:  # pin capacitance: a rising and a falling ramp in each sensitising state
        pts.append(measure.point(lib, corner, header, a, ix.slews_ps[0], ix.loads_fF[0], "cap",
                                 weq[a.key], wd))
    rd = run_dir(lib, variant, corner, cell)
    rd.mkdir(parents=True, exist_ok=True)
    results, caps = measure.run_deck(lib, variant, corner, full, sub, _bodies(lib, sub), pts, header, rd)
    measure.write_csv(rd / "measure.csv", results)
    measure.write_csv(rd / "caps.csv", caps)
    plan = dict(cell=cell, out=out, index=asdict(ix), load_top_fF=top, drive_ratio=ratio,
                cin_estimate_fF=cin_est, deck=str((rd / "cell.sp").relative_to(ROOT)),
                transients=len(pts), deck_temp=_deck_temp(rd / "cell.sp"))
    (rd / "plan.json").write_text(json.dumps(plan, indent=1))
    return rd


def _deck_temp(deck: Path) -> float:
    m = re.search(r"^\.temp\s+(\S+)", deck.read_text(), re.M)
    if not m:
        raise FlowError(f"{deck}: no .temp line")
    return float(m.group(1))


def _pin_caps(lib, variant, corner, cells):
    """{(cell, pin): (W_pin um, C fF: the larger of rise and fall over states)}."""
    out = {}
    for cell in cells:
        rd = run_dir(lib, variant, corner, cell)
        sub = read_subckt(lib.spice(), lib.cell(cell))
        for r in measure.read_csv(rd / "caps.csv", measure.CapResult):
            if not measure.settled_cap(r, corner.vdd):
                raise FlowError(f"{rd / 'cell.sp'}: {cell} {r.pin} capacitance run not settled "
                                f"(output {r.v_end:.4g} V)")
            key = (cell, r.pin)
            w = pin_width(sub, r.pin)
            out[key] = (w, max(out.get(key, (w, 0.0))[1], r.c_fF))
    return out


def fit_corner(lib_name: str, variant: str, corner_name: str, cells: list[str]) -> dict:
    """Fit, gate and write every cell of the corner; returns the corner summary."""
    lib, corner, header = _context(lib_name, variant, corner_name)
    spec = kits.acceptance()
    pct, ps = spec["arcs"]["heldout_error_pct"], spec["arcs"]["heldout_error_ps"]
    cap_bound = spec["input_capacitance"][lib.limits_fF]
    if lib.reference not in cells:
        raise FlowError(f"{lib.reference} (the reference inverter) must be characterised first")
    caps = _pin_caps(lib, variant, corner, cells)
    alpha = gates.alpha(caps)
    cap_gate = gates.capacitance(caps, alpha, cap_bound)
    ref_sub = read_subckt(lib.spice(), lib.cell(lib.reference))
    gamma = inverter_gamma(ref_sub)
    fits = {cell: _fit_cell_arcs(lib, variant, corner, cell, pct, ps) for cell in cells}
    ref = fits[lib.reference]
    cin_inv = alpha * pin_width(ref_sub, ref[0]["pin"])
    tau, mf_inv, p_inv = reference_figures(ref, cin_inv)
    summary = dict(library=lib.name, variant=variant, corner=corner.name, tau_ps=tau,
                   alpha_fF_per_um=alpha, p_inv=p_inv, gamma=gamma, cin_inv_fF=cin_inv,
                   capacitance=cap_gate, cells={})
    for cell in cells:
        card = _card(lib, variant, corner, cell, fits[cell], tau, alpha, p_inv, gamma, caps)
        cp = card_path(lib, variant, corner, cell)
        cp.parent.mkdir(parents=True, exist_ok=True)
        cp.write_text(json.dumps(card, indent=1))
        card = read_card(cp)  # the gates and the Liberty read the card as written
        tabs = tables(card)
        result = gates.judge_cell(card, tabs, measure.read_csv(run_dir(lib, variant, corner, cell) / "measure.csv"),
                                  corner.vdd, pct, ps)
        cap_miss = [p for p in cap_gate["pins"] if p["cell"] == cell and not p["pass"]]
        result["capacitance_pass"] = not cap_miss
        result["passed"] = result["passed"] and not cap_miss
        summary["cells"][cell] = result
        lp = lib_path(lib, variant, corner, cell)
        if lp.exists():
            lp.unlink()
        if result["passed"]:
            liberty.write_library(lp, header_view(lib, variant, corner, header), [cell_view(lib, card, tabs)])
    sp = BUILD / "models" / lib.name / variant / corner.name / "corner.json"
    sp.write_text(json.dumps(summary, indent=1))
    return summary


def reference_figures(ref_arcs: list, cin_inv_fF: float):
    """tau (ps), M_f per edge and p_inv of the reference inverter (architecture section 2).

    tau = C_in,inv * (dD_rise/dC_L + dD_fall/dC_L) / 2 with the step-delay slopes K of
    its two arcs; M_f,e = C_in,inv * K_e / tau (g = 1); p_inv = mean over edges of
    D0_e / (tau * M_f,e), D0 the step-input zero-load intercept."""
    k = {a["out_edge"]: a["K"] for a in ref_arcs}
    d0 = {a["out_edge"]: a["D0"] for a in ref_arcs}
    if sorted(k) != ["fall", "rise"] or len(ref_arcs) != 2:
        raise FlowError(f"the reference inverter needs one rise and one fall arc, got {sorted(k)}")
    if not all(v > 0 for v in k.values()) or cin_inv_fF <= 0:
        raise FlowError(f"reference inverter slopes {k} or C_in {cin_inv_fF} fF not positive")
    tau = cin_inv_fF * (k["rise"] + k["fall"]) / 2.0
    mf = {e: cin_inv_fF * k[e] / tau for e in k}
    p_inv = float(np.mean([d0[e] / (tau * mf[e]) for e in k]))
    return tau, mf, p_inv


CARD_FIELDS = ("library", "variant", "corner", "cell", "cell_name", "out", "function", "inputs", "area_um2",
               "tau_ps", "alpha_fF_per_um", "index", "load_top_fF", "arcs")
ARC_FIELDS = ("key", "pin", "out", "out_edge", "in_edge", "state", "sense", "C_in_fF", "g", "M_f", "p", "q",
              "r", "s_1", "s_0", "s_r")


def read_card(path: Path) -> dict:
    """A model card, every field the evaluation reads present and every number finite."""
    try:
        card = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise FlowError(f"{path}: no model card") from None
    except json.JSONDecodeError as e:
        raise FlowError(f"{path}: not a model card: {e}") from None
    if not isinstance(card, dict):
        raise FlowError(f"{path}: not a model card")
    missing = [f for f in CARD_FIELDS if f not in card]
    if missing or not card["arcs"]:
        raise FlowError(f"{path}: model card lacks {', '.join(missing) or 'arcs'}")
    for a in card["arcs"]:
        lack = [f for f in ARC_FIELDS if f not in a]
        if lack:
            raise FlowError(f"{path}: arc {a.get('key', '?')} lacks {', '.join(lack)}")
        nums = [a[f] for f in ("C_in_fF", "g", "M_f", "p", "q", "s_1", "s_0")]
        nums += list(a["r"].values()) + list(a["s_r"].values())
        if set(a["r"]) != set(mle.DELAY.params) or set(a["s_r"]) != set(mle.SLEW.params):
            raise FlowError(f"{path}: arc {a['key']}: shape parameters are not the forms' "
                            f"({sorted(a['r'])}, {sorted(a['s_r'])})")
        if not all(isinstance(v, (int, float)) and np.isfinite(v) for v in nums):
            raise FlowError(f"{path}: arc {a['key']}: a figure is not a finite number")
        if a["C_in_fF"] <= 0 or a["g"] <= 0 or a["M_f"] <= 0:
            raise FlowError(f"{path}: arc {a['key']}: C_in, g and M_f must be positive")
    if not (isinstance(card["tau_ps"], (int, float)) and card["tau_ps"] > 0):
        raise FlowError(f"{path}: tau_ps must be a positive number")
    return card


def _fit_cell_arcs(lib, variant, corner, cell, pct, ps):
    """Physical fits (D0, K, shapes) of every arc, edge and state of a cell, on its fit points."""
    rows = measure.read_csv(run_dir(lib, variant, corner, cell) / "measure.csv")
    out = []
    for key in dict.fromkeys(r.arc for r in rows):
        fr = [r for r in rows if r.arc == key and r.role == "fit"]
        if not fr:
            raise FlowError(f"{cell}: arc {key} has no fit points")
        s = [r.slew_ps for r in fr]
        c = [r.load_fF for r in fr]
        D0, K, rshape, dworst = fit.fit_delay(s, c, [r.delay_ps for r in fr], pct, ps, f"{cell} {key} delay")
        S0, S1, sshape, tworst = fit.fit_transition(s, c, [r.transition_ps for r in fr], pct, ps,
                                                    f"{cell} {key} transition")
        r0 = fr[0]
        out.append(dict(key=key, pin=r0.pin, out=r0.out, out_edge=r0.out_edge, in_edge=r0.in_edge,
                        state=r0.state, D0=D0, K=K, r=rshape, S0=S0, S1=S1, s_r=sshape,
                        fit_points=len(fr), fit_worst_delay=dworst, fit_worst_transition=tworst))
    return out


def _card(lib, variant, corner, cell, fitted, tau, alpha, p_inv, gamma, caps) -> dict:
    """The model card: MLE figures per arc, edge and state, from the physical fits and widths."""
    full = lib.cell(cell)
    sub = read_subckt(lib.spice(), full)
    logic = read_logic(lib, full)
    plan = json.loads((run_dir(lib, variant, corner, cell) / "plan.json").read_text())
    out = logic.outputs[0]
    wd = drain_width(sub, out)
    arcs = []
    for a in fitted:
        state = measure.parse_state(a["state"])
        wref = reference_width(sub, out, a["out_edge"], a["pin"], state, gamma)
        w_pin = pin_width(sub, a["pin"])
        g = w_pin / wref
        cin = alpha * w_pin
        mf = cin * a["K"] / (g * tau)
        p = p_inv * wd / wref
        q = a["D0"] / (tau * mf) - p
        arcs.append(dict(
            key=a["key"], pin=a["pin"], out=a["out"], out_edge=a["out_edge"], in_edge=a["in_edge"],
            state=a["state"], sense=logic.sense(out, a["pin"]),
            W_pin_um=w_pin, W_ref_um=wref, W_drain_um=wd, C_in_fF=cin,
            g=g, M_f=mf, p=p, q=q, r=a["r"],
            s_1=a["S1"] * cin / (g * tau), s_0=a["S0"] / tau, s_r=a["s_r"],
            fit_points=a["fit_points"], fit_worst_delay=a["fit_worst_delay"],
            fit_worst_transition=a["fit_worst_transition"],
        ))
    cin_max = max(a["C_in_fF"] for a in arcs)
    if points.CIN_TIMES * cin_max > plan["load_top_fF"] * (1 + 1e-9):
        raise FlowError(f"{cell}: index tops at {plan['load_top_fF']:.4g} fF, short of {points.CIN_TIMES:g} times "
                        f"its measured input capacitance {cin_max:.4g} fF; raise CIN_ESTIMATE_FF_PER_UM")
    return dict(library=lib.name, variant=variant, corner=corner.name, cell=cell, cell_name=full,
                out=out, function=logic.function(out), inputs=list(logic.inputs),
                area_um2=cell_area(lib.lef(), full), tau_ps=tau, alpha_fF_per_um=alpha,
                p_inv=p_inv, gamma=gamma, index=plan["index"], load_top_fF=plan["load_top_fF"],
                deck=plan["deck"], deck_temp=plan["deck_temp"],
                pin_capacitance_fF={p: caps[(cell, p)][1] for p in logic.inputs},
                forms=dict(delay=mle.DELAY.name, slew=mle.SLEW.name, chosen_by=mle.FORMS_CHOSEN_BY),
                arcs=arcs)


def tables(card: dict):
    """{(pin, 'cell_rise'|...): 2-D array in ps} on the card's index: the pointwise
    maximum over the states (and input edges) that give each output edge."""
    ix = card["index"]
    s = np.array(ix["slews_ps"])[:, None]
    c = np.array(ix["loads_fF"])[None, :]
    return {key: f(s, c) for key, f in mle.state_maximum(card).items()}


def cell_view(lib, card: dict, tabs: dict) -> liberty.CellView:
    """The cell's Liberty view from its card and its tables (`tables(card)`, ps)."""
    pgs = pg_pins(lib)
    power = next(n for n, _, k in pgs if k == "primary_power")
    ground = next(n for n, _, k in pgs if k == "primary_ground")
    ix = card["index"]
    i1 = [v / 1000.0 for v in ix["slews_ps"]]  # ns
    i2 = [v / 1000.0 for v in ix["loads_fF"]]  # pF
    pins = []
    by_pin = {a["pin"]: a for a in card["arcs"]}
    for pin in card["inputs"]:
        cap = by_pin[pin]["C_in_fF"] / 1000.0
        pins.append(liberty.Pin(pin, "input", capacitance=cap, rise_capacitance=cap, fall_capacitance=cap,
                                related_power_pin=power, related_ground_pin=ground))
    arcs = []
    for pin in card["inputs"]:
        kw = {}
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if (pin, kind) in tabs:
                kw[kind] = liberty.Table(i1, i2, (tabs[(pin, kind)] / 1000.0).tolist())
        arcs.append(liberty.Arc(related_pin=pin, timing_sense=by_pin[pin]["sense"], **kw))
    pins.append(liberty.Pin(card["out"], "output", function=card["function"],
                            max_capacitance=card["load_top_fF"] / 1000.0, arcs=tuple(arcs),
                            related_power_pin=power, related_ground_pin=ground))
    return liberty.CellView(card["cell_name"], card["area_um2"],
                            tuple(liberty.PgPin(n, v, k) for n, v, k in pgs), tuple(pins))


def commit() -> str:
    """The short commit of the checkout, and whether the code or specification differ from it.
    A report names the commit that made it, so a failing git is an error."""
    try:
        c = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                           text=True, check=True).stdout.strip()
        st = subprocess.run(["git", "status", "--porcelain", "--", "dolem", "decks", "spec", "Makefile"],
                            cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        raise FlowError(f"git failed ({e}); a report names the commit that made it") from None
    return c + (" (with uncommitted changes under dolem/, decks/, spec/ or Makefile)" if st.strip() else "")


def header_view(lib, variant, corner, header) -> liberty.HeaderView:
    return liberty.HeaderView(
        library_name=f"dolem_{lib.name}_{variant}__{corner.name}",
        corner_name=corner.name, process=1.0, voltage=corner.vdd, temperature=corner.temp,
        time_unit=header.time_unit, voltage_unit=header.voltage_unit,
        capacitive_load_unit=header.capacitive_load_unit,
        thresholds={k: getattr(header, k) for k in liberty.THRESHOLDS},
        slew_derate_from_library=header.slew_derate_from_library,
        voltage_map=dict(header.voltage_map),
        comment=(f"Generated by DOLEM (dolem.flow, make) from its own ngspice runs, {lib.name} {variant} "
                 f"at {corner.name}; tables are the fitted MLE model evaluated",
                 f"thresholds, units, derate and voltage_map read from the kit header "
                 f"{lib.shipped_liberty(corner.name).name}"),
    )


def merge(lib_name: str, variant: str, corner_name: str, cells: list[str]) -> Path:
    """The corner's library: the per-cell files of the cells that passed, under the corner's header."""
    lib, corner, header = _context(lib_name, variant, corner_name)
    hv = header_view(lib, variant, corner, header)
    paths = [lib_path(lib, variant, corner, c) for c in cells if lib_path(lib, variant, corner, c).exists()]
    if not paths:
        raise FlowError(f"{lib.name} {variant} {corner.name}: no cell passed; nothing to merge")
    out = merged_path(lib, variant, corner)
    liberty.merge(paths, hv, out)
    written = liberty.read_library(out)
    temp = _written_temperature(written, out)
    for c in cells:
        rd = run_dir(lib, variant, corner, c)
        check_corner_temperature(temp, _deck_temp(rd / "cell.sp"), corner.temp)
    return out


def _written_temperature(group, path) -> float:
    for g in group.groups:
        if g.group_name == "operating_conditions":
            return float(g["temperature"])
    raise FlowError(f"{path}: no operating_conditions")
