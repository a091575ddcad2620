"""Characterisation flow of one library, variant and corner."""
from __future__ import annotations

import json
import subprocess
from pathlib import Path

import numpy as np

from . import card as cards
from . import gates, kits, liberty, measure, mle, points
from .cell import CellKit, CornerKit, cell_kit
from .runs import BUILD, clear, deck_temperature, read_plan, run_dir, say
from .header import check_corner_temperature
from .kits import ROOT
from .netlist import isolated_devices, read_subckt

class FlowError(Exception):
    pass


def _corner_dir(kind: str, kit: CornerKit) -> Path:
    return BUILD / kind / kit.lib.name / kit.variant / kit.corner.name


def card_path(kit: CornerKit, cell: str) -> Path:
    return _corner_dir("models", kit) / f"{cell}.json"


def summary_path(kit: CornerKit) -> Path:
    return _corner_dir("models", kit) / "corner.json"


def lib_path(kit: CornerKit, cell: str) -> Path:
    return _corner_dir("lib", kit) / f"{cell}.lib"


def merged_path(kit: CornerKit) -> Path:
    return BUILD / "liberty" / f"dolem_{kit.lib.name}_{kit.variant}__{kit.corner.name}.lib"


def merge_note_path(kit: CornerKit) -> Path:
    """What the corner's merge did: the library it wrote, or that the corner is left out."""
    return _corner_dir("models", kit) / "merged.txt"


# fit

def state_widths(cell: CellKit) -> dict:
    """{(pin, state): (W um, W_iso um)} of every sensitising side state of the cell's inputs,
    W_iso the summed width of the pin's devices that the state isolates (netlist.isolated_devices)."""
    out = {}
    for arc in cell.arcs:
        key = (arc.pin, measure.state_text(arc.state))
        if key not in out:
            isolated = isolated_devices(cell.sub, arc.pin, dict(arc.state))
            out[key] = (cell.pin_widths[arc.pin], sum((dev.w_um for dev in isolated), 0.0))
    return out


def pin_capacitances(rows, widths: dict, vdd: float, where) -> dict:
    """{(pin, state): (W um, W_iso um, C fF)}, C the larger of the rising and falling ramp in that
    side state; `widths` {(pin, state): (W, W_iso)} names the states (state_widths). Every state
    needs exactly one settled run of each ramp."""
    ramps = {}
    for row in rows:
        if not measure.settled(row, vdd):
            raise FlowError(f"{where}: {row.pin} capacitance run ({row.state or 'no side state'}, {row.in_edge}) "
                            f"not settled (output {row.v_end:.4g} V)")
        key = (row.pin, row.state)
        if key not in widths:
            raise FlowError(f"{where}: capacitance of {row.pin} with {row.state or 'no side state'}, which is "
                            "not an input in a sensitising state")
        if row.in_edge in ramps.setdefault(key, {}):
            raise FlowError(f"{where}: two {row.in_edge} capacitance runs of {row.pin} with "
                            f"{row.state or 'no side state'}")
        ramps[key][row.in_edge] = row.c_fF
    missing = [f"{pin} {edge} ({state or 'no side state'})" for (pin, state) in sorted(widths)
               for edge in ("rise", "fall") if edge not in ramps.get((pin, state), {})]
    if missing:
        raise FlowError(f"{where}: no capacitance run of {', '.join(missing)}")
    return {key: (*widths[key], max(ramps[key].values())) for key in sorted(widths)}


def fit_corner(kit: CornerKit, cells: list[str]) -> dict:
    """Fit, gate and write every cell of the corner; returns the corner summary."""
    lib, corner = kit.lib, kit.corner
    if lib.reference not in cells:
        raise FlowError(f"{lib.reference} (the reference inverter) must be characterised too")
    clear([summary_path(kit)] + [p for c in cells for p in (card_path(kit, c), lib_path(kit, c))])
    spec = kits.acceptance()
    pct, ps = spec["arcs"]["heldout_error_pct"], spec["arcs"]["heldout_error_ps"]
    records = {c: cell_kit(kit, c) for c in cells}
    plans = {c: read_plan(kit, records[c]) for c in cells}
    rows = {c: measure.read_csv(run_dir(kit, c) / "measure.csv") for c in cells}
    caps = {}
    for c in cells:
        where = run_dir(kit, c) / "caps.csv"
        found = pin_capacitances(measure.read_csv(where, measure.CapResult), state_widths(records[c]), corner.vdd,
                                 where)
        caps.update({(c, pin, state): value for (pin, state), value in found.items()})
    alpha = gates.alpha(caps)
    alpha_iso = gates.alpha_iso(caps, alpha)
    cap_gate = gates.capacitance(caps, alpha, alpha_iso, spec["input_capacitance"][lib.capacitance_key])
    fits = {c: fit_cell_arcs(rows[c], c, pct, ps) for c in cells}
    reference = records[lib.reference]
    tau, _, p_inv = reference_figures(fits[lib.reference], alpha * reference.pin_widths[reference.logic.inputs[0]])
    summary = dict(library=lib.name, variant=kit.variant, corner=corner.name, tau_ps=tau, alpha_fF_per_um=alpha,
                   alpha_iso_fF_per_um=alpha_iso, p_inv=p_inv, gamma=kit.gamma, capacitance=cap_gate,
                   max_transition_ps=kit.header.max_transition_ps(), cells={})
    for c in cells:
        say(f"fit {lib.name} {kit.variant} {corner.name} {c}")
        cell = records[c]
        card = cards.model_card(cell, fits[c], tau, alpha, p_inv, caps, plans[c], alpha_iso)
        path = card_path(kit, c)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(json.dumps(card, indent=1))
        card = cards.read_card(path)  # the gates and the Liberty read the card as written
        tables = corner_tables(card)
        result = gates.judge_cell(card, tables, rows[c], corner.vdd, pct, ps, plan_probes(plans[c], c))
        misses = [p for p in cap_gate["pins"] if p["cell"] == c and not p["pass"]]
        result["capacitance_pass"] = not misses
        result["passed"] = result["passed"] and not misses
        result["miss"] = gates.miss_text(result, misses)
        result["max_capacitance_fF"] = card["max_capacitance_fF"]
        result["kit_max_capacitance_fF"] = cell.kit_cell.max_capacitance_fF.get(cell.out)
        result["kit_top_transition"] = cell.kit_cell.top_transition.get(cell.out)
        summary["cells"][c] = result
        if result["passed"]:
            notes = limit_notes(kit, {c: result})
            liberty.write_library(lib_path(kit, c), header_view(kit, notes), [cell_view(kit, card, tables)])
        say(f"fit {lib.name} {kit.variant} {corner.name} {c}: {'pass' if result['passed'] else 'MISS'}; "
            f"worst held-out {result['worst_heldout']['arc']} {result['worst_heldout']['worst_ratio']:.2f} "
            f"of the bound, at probes {result['worst_probe']['arc']} {result['worst_probe']['worst_ratio']:.2f}, "
            f"at fit points {result['worst_fit']['arc']} {result['worst_fit']['worst_ratio']:.2f}")
    summary_path(kit).write_text(json.dumps(summary, indent=1))
    return summary


def plan_probes(plan: dict, cell: str) -> dict:
    """{arc key: [(slew, load), ...]}: the probe points the cell's run planned."""
    probes = plan.get("probes")
    if not isinstance(probes, dict) or not probes:
        raise FlowError(f"{cell}: the run's plan names no probe points; simulate {cell} again")
    return {key: [tuple(p) for p in found] for key, found in probes.items()}


def reference_figures(reference_arcs: list, cin_inv_fF: float):
    """tau (ps), M_f per edge and p_inv of the reference inverter.

    tau = C_in,inv (K_rise + K_fall) / 2 with the step-delay slopes K of its two arcs;
    M_f = C_in,inv K / tau (g = 1); p_inv the mean over edges of D0 / (tau M_f)."""
    slope = {a["out_edge"]: a["K"] for a in reference_arcs}
    intercept = {a["out_edge"]: a["D0"] for a in reference_arcs}
    if sorted(slope) != ["fall", "rise"] or len(reference_arcs) != 2:
        raise FlowError(f"the reference inverter needs one rise and one fall arc, got {sorted(slope)}")
    if not all(v > 0 for v in slope.values()) or cin_inv_fF <= 0:
        raise FlowError(f"reference inverter slopes {slope} or C_in {cin_inv_fF} fF not positive")
    tau = cin_inv_fF * (slope["rise"] + slope["fall"]) / 2.0
    effort = {e: cin_inv_fF * slope[e] / tau for e in slope}
    p_inv = float(np.mean([intercept[e] / (tau * effort[e]) for e in slope]))
    return tau, effort, p_inv


def fit_cell_arcs(rows, cell: str, pct: float, ps: float) -> list:
    """Physical fits (D0, K, shapes) of every arc, edge and state of a cell, on its fit points
    (dolem.points.fit_arcs, the fit the run's probe choice made)."""
    try:
        return points.fit_arcs(rows, cell, pct, ps)
    except points.PointsError as e:
        raise FlowError(str(e)) from None


def corner_tables(card: dict) -> dict:
    """{(pin, timing_sense, 'cell_rise'|...): 2-D array in ps} on the card's table index: per
    timing group (mle.state_maximum), the pointwise maximum over the states (and input edges)
    that give each output edge."""
    slews = np.array(card["table_index"]["slews_ps"])[:, None]
    loads = np.array(card["table_index"]["loads_fF"])[None, :]
    return {key: f(slews, loads) for key, f in mle.state_maximum(card).items()}


def cell_view(kit: CornerKit, card: dict, tables: dict) -> liberty.CellView:
    """The cell's Liberty view from its card and its tables (ps), in the header's units. Its pg pins
    come from the ports and device bodies of the netlist it was characterised on."""
    lib = kit.lib
    time_ps, cap_fF = kit.header.time_scale_ps(), kit.header.cap_scale_fF()
    power, ground = lib.rail("primary_power"), lib.rail("primary_ground")
    sub = read_subckt(kits.netlist_path(lib, kit.variant, card["cell_name"]), card["cell_name"])
    bodies = {kind: {device.b for device in sub.devices if device.kind == kind} for kind in ("n", "p")}
    pg_pins = tuple(liberty.PgPin(*entry) for entry in lib.cell_pg_pins(sub.ports, bodies))
    index_1 = [v / time_ps for v in card["table_index"]["slews_ps"]]
    index_2 = [v / cap_fF for v in card["table_index"]["loads_fF"]]
    by_pin = {a["pin"]: a for a in card["arcs"]}
    pins, arcs = [], []
    for pin in card["inputs"]:
        cap = max(a["C_in_fF"] for a in card["arcs"] if a["pin"] == pin) / cap_fF
        pins.append(liberty.Pin(pin, "input", capacitance=cap, rise_capacitance=cap, fall_capacitance=cap,
                                related_power_pin=power, related_ground_pin=ground))

        # one timing group per sense: a non_unate pin gets a positive_unate and a negative_unate one
        declared = by_pin[pin]["sense"]
        senses = [sense for sense in mle.GROUP_SENSES if any(key[:2] == (pin, sense) for key in tables)]
        if senses != (list(mle.GROUP_SENSES) if declared == "non_unate" else [declared]):
            raise FlowError(f"{card['cell']} {pin}: a {declared} pin with tables of "
                            f"{', '.join(senses) or 'no sense'}")
        for sense in senses:
            found = {kind: liberty.Table(index_1, index_2, (tables[(pin, sense, kind)] / time_ps).tolist())
                     for kind in liberty.TABLES if (pin, sense, kind) in tables}
            arcs.append(liberty.Arc(related_pin=pin, timing_sense=sense, **found))
    pins.append(liberty.Pin(card["out"], "output", function=card["function"],
                            max_capacitance=card["max_capacitance_fF"] / cap_fF, arcs=tuple(arcs),
                            related_power_pin=power, related_ground_pin=ground))
    return liberty.CellView(card["cell_name"], card["area_um2"], pg_pins, tuple(pins))


LIMIT_RULE = ("max_capacitance of each output: the load at which its slowest modelled transition, at an input "
              "slew of default_max_transition, reaches default_max_transition, never above the characterised load")


def limit_deviations(kit: CornerKit, results: dict) -> list[str]:
    """Per cell whose max_capacitance sits below the kit's own figure: both figures and the kit's
    own transition at its tables' last slew and load."""
    out = []
    for short, r in results.items():
        kit_figure = r.get("kit_max_capacitance_fF")
        if kit_figure is None or r["max_capacitance_fF"] >= kit_figure * (1 - 1e-6):
            continue
        text = f"{kit.lib.cell(short)} {r['max_capacitance_fF']:.1f} fF against the kit's {kit_figure:g} fF"
        top = r.get("kit_top_transition")
        if top:
            text += (f" (the kit's own transition at {kit.header.max_transition_ps():g} ps and {top[1]:g} fF "
                     f"is {top[0]:.1f} ps)")
        out.append(text)
    return out


def limit_notes(kit: CornerKit, results: dict) -> tuple[str, ...]:
    """The header sentence naming where max_capacitance departs from the kit's, with its reason."""
    found = limit_deviations(kit, results)
    if not found:
        return ()
    return (f"max_capacitance below the kit's own figure, because the slowest transition at an input slew of "
            f"default_max_transition passes default_max_transition before the kit's load: {'; '.join(found)}",)


def header_source(kit: CornerKit) -> str:
    """Where the corner's thresholds, units and limits come from, in one sentence."""
    lib, corner = kit.lib, kit.corner
    source = lib.shipped_liberty(corner.name).name
    if lib.has_shipped_table(corner.name):
        return (f"thresholds, units, derate, voltage_map and default_max_transition read from the kit header "
                f"{source}")
    return (f"the kit ships no {corner.name} Liberty, so thresholds, units, derate, voltage_map and "
            f"default_max_transition are read from {source} (same library and supply) and process, voltage "
            f"and temperature from the locked limits")


def header_view(kit: CornerKit, notes: tuple = ()) -> liberty.HeaderView:
    lib, corner, header = kit.lib, kit.corner, kit.header
    return liberty.HeaderView(
        library_name=f"dolem_{lib.name}_{kit.variant}__{corner.name}",
        corner_name=corner.name, process=1.0, voltage=corner.vdd, temperature=corner.temp,
        time_unit=header.time_unit, voltage_unit=header.voltage_unit,
        capacitive_load_unit=header.capacitive_load_unit,
        thresholds={k: getattr(header, k) for k in liberty.THRESHOLDS},
        slew_derate_from_library=header.slew_derate_from_library,
        voltage_map=dict(header.voltage_map),
        default_max_transition=header.default_max_transition,
        comment=(f"Generated by DOLEM (dolem.flow, make) from its own ngspice runs, {lib.name} {kit.variant} "
                 f"at {corner.name}; tables are the fitted MLE model evaluated",
                 header_source(kit), LIMIT_RULE, *notes),
    )


def merge(kit: CornerKit, cells: list[str]) -> Path | None:
    """The corner's library: the per-cell files of the cells that passed, under the corner's header.
    A corner left out of sign-off gets none, so that nobody picks up a library that missed; its
    cards, per-cell files and report stay."""
    out, note = merged_path(kit), merge_note_path(kit)
    clear([out, note])
    if not kits.judged_corners(kit.lib, kit.variant)[kit.corner.name]:
        note.parent.mkdir(parents=True, exist_ok=True)
        note.write_text(f"{kit.corner.name} is left out of sign-off: no merged library\n")
        return None
    merged = [c for c in cells if lib_path(kit, c).exists()]
    if not merged:
        raise FlowError(f"{kit.lib.name} {kit.variant} {kit.corner.name}: no cell passed; nothing to merge")
    try:
        results = json.loads(summary_path(kit).read_text())["cells"]
        notes = limit_notes(kit, {c: results[c] for c in merged})
    except (OSError, ValueError, KeyError) as e:
        raise FlowError(f"{summary_path(kit)}: can't read the corner summary: {e}") from None
    liberty.merge([lib_path(kit, c) for c in merged], header_view(kit, notes), out)
    temperature = written_temperature(liberty.read_library(out), out)
    for c in cells:
        check_corner_temperature(temperature, deck_temperature(run_dir(kit, c) / "cell.sp"), kit.corner.temp)
    note.write_text(f"{out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}\n")
    return out


def library_cells(kit: CornerKit, cells: list[str]) -> set[str]:
    """Full names of the cells the corner's library holds: the merged file's, or at a corner left
    out of sign-off (which has none) the per-cell files'."""
    out = merged_path(kit)
    if kits.judged_corners(kit.lib, kit.variant)[kit.corner.name]:
        return {liberty.text(g.args[0]) for g in liberty.read_library(out).groups if g.group_name == "cell"}
    if out.exists():
        raise FlowError(f"{out}: {kit.corner.name} is left out of sign-off, but its merged library was written")
    found = set()
    for c in cells:
        if lib_path(kit, c).exists():
            found |= {liberty.text(g.args[0]) for g in liberty.read_library(lib_path(kit, c)).groups
                      if g.group_name == "cell"}
    return found


def written_temperature(group, path) -> float:
    for g in group.groups:
        if g.group_name == "operating_conditions":
            return float(g["temperature"])
    raise FlowError(f"{path}: no operating_conditions")


def commit() -> str:
    """The short commit of the checkout, and whether the code or specification differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", "dolem", "decks", "spec", "Makefile"],
                                cwd=ROOT, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as e:
        raise FlowError(f"git failed ({e}); a report names the commit that made it") from None
    return head + (" (with uncommitted changes under dolem/, decks/, spec/ or Makefile)" if status.strip() else "")
