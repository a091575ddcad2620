"""Model cards: the MLE figures of a cell's arcs."""
from __future__ import annotations

import json
from pathlib import Path

import numpy as np

from dataclasses import asdict

from . import gates, mle, points
from .cell import CellKit


class CardError(Exception):
    """A model card that is missing, garbled or inconsistent with its cell."""


def check_load_top(cell: str, cin_fF: dict, load_top_fF: float) -> None:
    """The index reaches CIN_TIMES times the largest measured input capacitance."""
    largest = max(cin_fF.values())
    if points.CIN_TIMES * largest > load_top_fF * (1 + 1e-9):
        raise CardError(f"{cell}: index tops at {load_top_fF:.4g} fF, short of {points.CIN_TIMES:g} times "
                        f"its measured input capacitance {largest:.4g} fF; raise the library's cin_estimate_fF_per_um")


MF_SIGMAS = 2.0  # M_f tolerance in standard errors of the slope


def arc_figures(fitted: dict, w_pin: float, w_ref: float, w_drain: float, tau: float, alpha: float,
                p_inv: float) -> dict:
    """g, C_in, M_f (with its tolerance), p, q, s_1 and s_0 of one arc, edge and state from its
    physical fit and widths. The tolerance of M_f is two standard errors of the fitted slope K,
    tau and alpha taken as exact."""
    g = w_pin / w_ref
    cin = alpha * w_pin
    effort = cin * fitted["K"] / (g * tau)
    p = p_inv * w_drain / w_ref
    return dict(g=g, C_in_fF=cin, M_f=effort, M_f_tol=MF_SIGMAS * cin * fitted["K_se"] / (g * tau), p=p,
                q=fitted["D0"] / (tau * effort) - p, s_1=fitted["S1"] * cin / (g * tau), s_0=fitted["S0"] / tau)


STAGES_CHOSEN_BY = (
    "16 x 16 index plus 15 x 15 midpoint ngspice sweeps of the staged arcs of sg13g2_stdcell mux2_1 (A0, S) and "
    "buf_8 (A) at slow_1p08V_125C and fast_1p32V_m40C and of sky130_fd_sc_hd xnor2_1 (B) at ss_100C_1v60 and "
    "ff_n40C_1v95, against the single-stage forms across both stages and the output stage fitted at the inner "
    "node's measured transition; see reports/forms.md, Two-stage arcs"
)


def stage_figures(stage: dict, cell: CellKit, key: str, w_pin: float, cin: float, tau: float, alpha: float, p_inv: float) -> dict:
    """Stage 1 of a staged arc: g1, h1 (fixed by the cell), M_f1 from the stage runs' slope, p1, q1 from
    its step intercept, and its ramp and transition shapes; the output stage's own g beside them."""
    node, edge, w_eq, w_gate, w_drain = cell.stage(key)
    if node != stage["node"]:
        raise CardError(f"{cell.short}: arc {key} was measured through {stage['node']}, not {node}")
    gamma = cell.kit.gamma
    w_ref = w_eq * (1 + gamma) if edge == "fall" else w_eq * (1 + 1 / gamma)
    g = w_pin / w_ref
    own = alpha * w_gate
    effort = cin * stage["K1"] / (g * tau)
    p = p_inv * w_drain / w_ref
    step_zero_load = stage["D_step"] - stage["K1"] * own
    return dict(node=node, edge=edge, W_ref_um=w_ref, W_drain_um=w_drain, W_gate_um=w_gate, C_node_fF=own,
                g=g, h=own / cin, M_f=effort, p=p, q=step_zero_load / (tau * effort) - p, r=stage["r"],
                s_0=stage["T0"] / tau, s_r=stage["s_r"], K1_loads_fF=stage["K1_loads"],
                K1_delays_ps=stage["K1_delays"], anchor=stage["anchor"],
                fit_worst_delay=stage["fit_worst_delay"], fit_worst_transition=stage["fit_worst_transition"],
                g_out=w_gate / cell.reference_widths[key])


def model_card(cell: CellKit, fitted: list, tau: float, alpha: float, p_inv: float, caps: dict,
               plan: dict, alpha_iso: float | None) -> dict:
    """The model card: MLE figures per arc, edge and state, from the physical fits and widths.
    `caps` holds {(cell, pin, state): (W um, W_iso um, C fF)}; each arc's C_in is the modelled
    capacitance of its pin in its own side state."""
    kit = cell.kit
    modelled = {}
    for (short, pin, state), (w, w_iso, c) in caps.items():
        if short == cell.short:
            modelled[(pin, state)] = (w_iso, c, gates.modelled_capacitance(w, w_iso, alpha, alpha_iso))
    arcs = []
    for a in fitted:
        if a["key"] not in cell.reference_widths:
            raise CardError(f"{cell.short}: measured arc {a['key']} is not an arc of the cell")
        if (a["pin"], a["state"]) not in modelled:
            raise CardError(f"{cell.short}: no capacitance of {a['pin']} with {a['state'] or 'no side state'}")
        w_pin, w_ref = cell.pin_widths[a["pin"]], cell.reference_widths[a["key"]]
        w_iso, _, cin = modelled[(a["pin"], a["state"])]
        staged = {}
        if "stage1" in a:
            staged["stage1"] = stage_figures(a["stage1"], cell, a["key"], w_pin, cin, tau, alpha, p_inv)
        elif cell.stage_nodes[a["key"]] is not None:
            raise CardError(f"{cell.short}: arc {a['key']} is driven through {cell.stage_nodes[a['key']]}, "
                            "but its fit has no stage 1")
        arcs.append(dict(
            key=a["key"], pin=a["pin"], out=a["out"], out_edge=a["out_edge"], in_edge=a["in_edge"],
            state=a["state"], sense=cell.logic.sense(cell.out, a["pin"]),
            W_pin_um=w_pin, W_iso_um=w_iso, W_ref_um=w_ref, W_drain_um=cell.drain_width,
            # pass the state's modelled capacitance per um of the pin, so that C_in is that state's
            **arc_figures(a, w_pin, w_ref, cell.drain_width, tau, cin / w_pin, p_inv),
            r=a["r"], s_r=a["s_r"], fit_points=a["fit_points"], fit_worst_delay=a["fit_worst_delay"],
            fit_worst_transition=a["fit_worst_transition"], **staged,
        ))
    check_load_top(cell.short, {a["key"]: a["C_in_fF"] for a in arcs}, plan["load_top_fF"])
    card = dict(library=kit.lib.name, variant=kit.variant, corner=kit.corner.name, cell=cell.short,
                cell_name=cell.name, out=cell.out, function=cell.logic.function(cell.out),
                inputs=list(cell.logic.inputs), area_um2=cell.area_um2, tau_ps=tau, alpha_fF_per_um=alpha,
                alpha_iso_fF_per_um=alpha_iso, p_inv=p_inv, gamma=kit.gamma, index=plan["index"],
                load_top_fF=plan["load_top_fF"], deck=plan["deck"], deck_temp=plan["deck_temp"],
                pin_capacitance_fF={p: [dict(state=state, W_iso_um=w_iso, ngspice=c, model=cin)
                                        for (pin, state), (w_iso, c, cin) in sorted(modelled.items()) if pin == p]
                                    for p in cell.logic.inputs},
                forms=dict(delay=mle.DELAY.name, slew=mle.SLEW.name, stage_delay=mle.INNER_DELAY.name,
                           stage_slew=mle.INNER_SLEW.name, chosen_by=mle.FORMS_CHOSEN_BY,
                           stages_chosen_by=STAGES_CHOSEN_BY),
                arcs=arcs)
    card["max_transition_ps"] = kit.header.max_transition_ps()
    card["max_capacitance_fF"] = mle.max_capacitance(card, card["max_transition_ps"])
    card["table_index"] = table_index(card)
    return card


def table_index(card: dict, models: dict | None = None) -> dict:
    """The written table's index: the first of points.TABLE_SIZES, over the card's slew and load
    span, on which bilinear interpolation of every table's model meets the density check; the
    largest where none does (and the gate then fails the cell). `models` defaults to the card's
    state maxima."""
    models = models or mle.state_maximum(card)
    slews, loads = card["index"]["slews_ps"], card["index"]["loads_fF"]
    for n in points.TABLE_SIZES:
        index = asdict(points.index(slews[0], slews[-1], loads[-1], n))
        if all(d["pass"] for d in gates.density(index, models)):
            return index
    return index


CARD_FIELDS = ("library", "variant", "corner", "cell", "cell_name", "out", "function", "inputs", "area_um2",
               "tau_ps", "alpha_fF_per_um", "index", "table_index", "load_top_fF", "max_transition_ps",
               "max_capacitance_fF",
               "arcs")
ARC_FIELDS = ("key", "pin", "out", "out_edge", "in_edge", "state", "sense", "C_in_fF", "g", "M_f", "M_f_tol", "p",
              "q", "r", "s_1", "s_0", "s_r")


STAGE_FIELDS = ("node", "g", "h", "M_f", "p", "q", "r", "s_0", "s_r")


def check_stage(path, key: str, stage) -> None:
    """Stage 1 of an arc on a card: every field the evaluation reads, finite, and g, h, M_f positive."""
    if not isinstance(stage, dict):
        raise CardError(f"{path}: arc {key}: stage1 is not a table of figures")
    lack = [f for f in STAGE_FIELDS if f not in stage]
    if lack:
        raise CardError(f"{path}: arc {key}: stage1 lacks {', '.join(lack)}")
    if set(stage["r"]) != set(mle.INNER_DELAY.params) or set(stage["s_r"]) != set(mle.INNER_SLEW.params):
        raise CardError(f"{path}: arc {key}: stage1's shape parameters are not the forms'")
    numbers = [stage[f] for f in ("g", "h", "M_f", "p", "q", "s_0")] + list(stage["r"].values()) + \
        list(stage["s_r"].values())
    if not all(isinstance(v, (int, float)) and np.isfinite(v) for v in numbers):
        raise CardError(f"{path}: arc {key}: a stage1 figure is not a finite number")
    if min(stage["g"], stage["h"], stage["M_f"], stage["s_0"]) <= 0:
        raise CardError(f"{path}: arc {key}: stage1's g, h, M_f and s_0 must be positive")


def read_card(path: Path) -> dict:
    """A model card, every field the evaluation reads present and every number finite."""
    try:
        card = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise CardError(f"{path}: no model card") from None
    except json.JSONDecodeError as e:
        raise CardError(f"{path}: not a model card: {e}") from None
    if not isinstance(card, dict):
        raise CardError(f"{path}: not a model card")
    missing = [f for f in CARD_FIELDS if f not in card]
    if missing or not card["arcs"]:
        raise CardError(f"{path}: model card lacks {', '.join(missing) or 'arcs'}")
    for a in card["arcs"]:
        lack = [f for f in ARC_FIELDS if f not in a]
        if lack:
            raise CardError(f"{path}: arc {a.get('key', '?')} lacks {', '.join(lack)}")
        numbers = [a[f] for f in ("C_in_fF", "g", "M_f", "M_f_tol", "p", "q", "s_1", "s_0")]
        numbers += list(a["r"].values()) + list(a["s_r"].values())
        if set(a["r"]) != set(mle.DELAY.params) or set(a["s_r"]) != set(mle.SLEW.params):
            raise CardError(f"{path}: arc {a['key']}: shape parameters are not the forms' "
                            f"({sorted(a['r'])}, {sorted(a['s_r'])})")
        if not all(isinstance(v, (int, float)) and np.isfinite(v) for v in numbers):
            raise CardError(f"{path}: arc {a['key']}: a figure is not a finite number")
        if a["C_in_fF"] <= 0 or a["g"] <= 0 or a["M_f"] <= 0 or a["M_f_tol"] < 0:
            raise CardError(f"{path}: arc {a['key']}: C_in, g and M_f must be positive and M_f_tol not negative")
        if "stage1" in a:
            check_stage(path, a["key"], a["stage1"])
    for key in ("tau_ps", "max_transition_ps", "max_capacitance_fF"):
        if not (isinstance(card[key], (int, float)) and card[key] > 0):
            raise CardError(f"{path}: {key} must be a positive number")
    if card["max_capacitance_fF"] > card["load_top_fF"] * (1 + 1e-12):
        raise CardError(f"{path}: max_capacitance_fF {card['max_capacitance_fF']} is past the index's "
                        f"{card['load_top_fF']} fF")
    for axis in ("slews_ps", "loads_fF"):
        spans = [card[key].get(axis) if isinstance(card[key], dict) else None for key in ("index", "table_index")]
        if not all(isinstance(v, list) and len(v) >= 2 for v in spans) or \
                (spans[0][0], spans[0][-1]) != (spans[1][0], spans[1][-1]):
            raise CardError(f"{path}: table_index {axis} must span the characterised index")
    return card
