"""Path delay calculator on the corner's model cards."""
from __future__ import annotations

import json
import math
from dataclasses import dataclass
from pathlib import Path

from .. import mle
from ..card import read_card
from ..measure import parse_state
from ..runs import BUILD
from .read import PathError, PathNetlist, Stage


@dataclass(frozen=True)
class StageTiming:
    instance: str
    cell: str
    kind: str  # cell (one stage), inner (stage 1 of a two-stage arc), output (its output stage)
    arc: str  # the card's arc key
    pin: str
    side: dict  # side pin -> 0 | 1, the state the stage is timed in
    node: str  # where the stage's output is: the out net, or the cell's inner node (subcircuit name)
    in_edge: str
    out_edge: str
    g: float
    C_in_fF: float
    C_on_fF: float
    C_off_fF: float
    b: float
    h: float
    M_f: float
    theta: float  # tau units, at the stage's own t_in and h
    t_in_ps: float
    t_out_ps: float
    delay_ps: float
    slew_inside: bool  # the cell's input slew inside its card's characterised span
    load_inside: bool  # the cell's load inside it


@dataclass(frozen=True)
class PathTiming:
    name: str
    library: str
    corner: str
    in_edge: str
    out_edge: str
    slew_ps: float
    load_fF: float
    tau_ps: float
    stages: tuple  # StageTimings, input to output
    G: float
    B: float
    M: float
    H: float
    F: float
    f: float
    N: int
    theta_M: float  # tau units
    D_min: float  # N F^(1/N) + theta_M, tau units
    D: float  # sum (g h + theta) M_f, tau units
    delay_ps: float
    transition_ps: float


class AbsentCell(PathError):
    """A cell the path needs that the corner's library does not hold."""

    def __init__(self, cells: dict, corner: str):
        self.cells = dict(cells)  # short name -> its own measured miss, or why it was never built
        self.corner = corner
        super().__init__("; ".join(f"{cell} absent at {corner}: {miss}" for cell, miss in sorted(self.cells.items())))


@dataclass(frozen=True)
class CornerModels:
    """The model cards of one corner's library."""

    library: str
    variant: str
    corner: str
    tau_ps: float
    cards: dict  # short name -> card, the cells in the corner's library
    absent: dict  # short name -> miss text, cells characterised there and left out


def read_json(path: Path, missing: str):
    """A JSON file; a missing one fails with `missing`, a garbled one with its parse error."""
    try:
        return json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise PathError(f"{path}: {missing}") from None
    except json.JSONDecodeError as e:
        raise PathError(f"{path}: garbled: {e}") from None


def corner_models(library: str, corner: str, variant: str = "plain", models: Path | None = None) -> CornerModels:
    """The cards of the cells in the corner's library (those that passed every gate), and the
    measured miss of each cell left out."""
    folder = Path(models or BUILD / "models") / library / variant / corner
    summary_file = folder / "corner.json"
    summary = read_json(summary_file, "no corner summary; make builds it")
    try:
        tau, results = float(summary["tau_ps"]), summary["cells"]
    except (KeyError, TypeError, ValueError) as e:
        raise PathError(f"{summary_file}: lacks tau_ps or cells ({e})") from None
    found, absent = {}, {}
    for cell, result in sorted(results.items()):
        if not result.get("passed"):
            absent[cell] = result.get("miss") or "left out with no measured error given"
            continue
        card = read_card(folder / f"{cell}.json")
        if abs(card["tau_ps"] - tau) > 1e-9 * tau:
            raise PathError(f"{folder / cell}.json: tau {card['tau_ps']} ps, the corner's is {tau} ps")
        found[cell] = card
    return CornerModels(library, variant, corner, tau, found, absent)


# side states

def arc_state(arc: dict) -> dict:
    return parse_state(arc["state"])


def pin_capacitance(card: dict, pin: str, known: dict) -> float:
    """A pin's modelled capacitance (fF) in the state its other inputs' known values set; the
    largest of the states that agree with them where they leave it open or the card has no entry
    for it (the Liberty writes the largest)."""
    entries = card["pin_capacitance_fF"].get(pin)
    if not entries:
        raise PathError(f"{card['cell']}: no capacitance of pin {pin}")
    agree = [e["model"] for e in entries if all(known.get(k, v) == v for k, v in parse_state(e["state"]).items())]
    exact = [e["model"] for e in entries
             if parse_state(e["state"]) == {k: v for k, v in known.items() if k != pin}]
    if exact:
        return float(exact[0])
    return float(max(agree or [e["model"] for e in entries]))


def instance_known(path: PathNetlist, instance: str) -> dict:
    """{input pin: value} of an instance's inputs that the constants decide."""
    if instance not in path.instances:
        raise PathError(f"{path.source}: no instance {instance}")
    inputs = path.instances[instance].inputs
    return {pin: path.constants[net] for pin, net in inputs.items() if net in path.constants}


def candidate_arcs(card: dict, stage: Stage, in_edge: str) -> list:
    """The card's arcs of the stage's pin and input edge whose state agrees with the side values
    the constants set."""
    fixed = {pin: v for pin, v in stage.side.items() if v is not None}
    found = [a for a in card["arcs"] if a["pin"] == stage.pin and a["in_edge"] == in_edge
             and all(arc_state(a).get(pin) == v for pin, v in fixed.items())]
    if not found:
        raise PathError(f"{stage.instance} ({stage.cell}): no arc of {stage.pin} for an input {in_edge} "
                        f"with {_state_words(fixed)}; the stage is not sensitised")
    return found


def _state_words(state: dict) -> str:
    return ", ".join(f"{k} = {v}" for k, v in sorted(state.items())) or "no side input"


# stages

def _inside(value: float, axis: list) -> bool:
    low, high = axis[0], axis[-1]
    return low * (1 - 1e-9) <= value <= high * (1 + 1e-9)


def _rows(stage: Stage, card: dict, arc: dict, tau: float, t_in: float, c_on: float, c_off: float) -> list:
    """One StageTiming, or two for an arc driven through an inner node."""
    load = c_on + c_off
    index = card["index"]
    slew_inside = _inside(t_in, index["slews_ps"])
    load_inside = _inside(load, index["loads_fF"])
    side = arc_state(arc)
    common = dict(instance=stage.instance, cell=stage.cell, arc=arc["key"], pin=stage.pin, side=side,
                  slew_inside=slew_inside)
    total = float(mle.delay(arc, tau, t_in, load))
    t_out = float(mle.transition(arc, tau, t_in, load))
    inner = arc.get("stage1")
    if inner is None:
        g, cin, mf = arc["g"], arc["C_in_fF"], arc["M_f"]
        h = load / cin
        return [StageTiming(kind="cell", node=stage.out_net, in_edge=arc["in_edge"], out_edge=arc["out_edge"],
                            g=g, C_in_fF=cin, C_on_fF=c_on, C_off_fF=c_off, b=load / c_on, h=h, M_f=mf,
                            theta=total / (tau * mf) - g * h, t_in_ps=t_in, t_out_ps=t_out, delay_ps=total,
                            load_inside=load_inside, **common)]

    # stage 1 drives the inner node's own gates; the output stage reads its modelled transition
    d1 = float(mle.stage_delay(inner, tau, t_in))
    t1 = float(mle.stage_transition(inner, tau, t_in))
    cin, node_c = arc["C_in_fF"], inner["C_node_fF"]
    g1, mf1 = inner["g"], inner["M_f"]
    h1 = node_c / cin
    first = StageTiming(kind="inner", node=inner["node"], in_edge=arc["in_edge"], out_edge=inner["edge"],
                        g=g1, C_in_fF=cin, C_on_fF=node_c, C_off_fF=0.0, b=1.0, h=h1, M_f=mf1,
                        theta=d1 / (tau * mf1) - g1 * h1, t_in_ps=t_in, t_out_ps=t1, delay_ps=d1,
                        load_inside=True, **common)
    g2 = inner["g_out"]
    mf2 = arc["M_f"] * arc["g"] * node_c / (cin * g2)
    h2 = load / node_c
    d2 = total - d1
    second = StageTiming(kind="output", node=stage.out_net, in_edge=inner["edge"], out_edge=arc["out_edge"],
                         g=g2, C_in_fF=node_c, C_on_fF=c_on, C_off_fF=c_off, b=load / c_on, h=h2, M_f=mf2,
                         theta=d2 / (tau * mf2) - g2 * h2, t_in_ps=t1, t_out_ps=t_out, delay_ps=d2,
                         load_inside=load_inside, **common)
    return [first, second]


def _absent(models: CornerModels, cells) -> dict:
    """{cell: its own miss, or why it has none} of the cells the corner's library lacks."""
    return {cell: models.absent.get(cell, "not characterised in this release") for cell in cells
            if cell not in models.cards}


def _card(models: CornerModels, cell: str) -> dict:
    if cell not in models.cards:
        raise AbsentCell(_absent(models, [cell]), models.corner)
    return models.cards[cell]


def needed_cells(path: PathNetlist) -> list:
    """The cells the calculator reads cards of: every stage's, and every cell loading a stage."""
    cells = {s.cell for s in path.stages} | {p.cell for s in path.stages for p in s.off_path}
    return sorted(cells)


def check_present(path: PathNetlist, models: CornerModels) -> None:
    missing = _absent(models, needed_cells(path))
    if missing:
        raise AbsentCell(missing, models.corner)


def time_path(path: PathNetlist, models: CornerModels, in_edge: str, slew_ps: float, load_fF: float,
              name: str | None = None) -> PathTiming:
    """The path's stages and figures for an input edge, input transition (ps) and output load (fF).
    A side input the constants leave open takes, per stage, its slowest sensitising state at the
    stage's own input transition and load; those choices and the loads they set are repeated until
    they settle."""
    if in_edge not in ("rise", "fall"):
        raise PathError(f"input edge {in_edge!r} is not rise or fall")
    if not (slew_ps > 0 and load_fF > 0):
        raise PathError(f"input transition {slew_ps} ps and load {load_fF} fF must be positive")
    if not path.stages:
        raise PathError(f"{path.source}: no stage between {path.input} and {path.output}")
    check_present(path, models)
    tau = models.tau_ps

    # the off-path load on each stage's output
    c_off = []
    for stage in path.stages:
        total = 0.0
        for pin in stage.off_path:
            total += pin_capacitance(_card(models, pin.cell), pin.pin, instance_known(path, pin.instance))
        c_off.append(total)

    # open side inputs start at their largest-capacitance state
    chosen = [None] * len(path.stages)
    for _ in range(len(path.stages) + 2):
        rows, edge, t_in, picks = [], in_edge, float(slew_ps), []
        for i, stage in enumerate(path.stages):
            card = _card(models, stage.cell)
            if i + 1 < len(path.stages):
                after = path.stages[i + 1]
                c_on = _next_capacitance(_card(models, after.cell), after, chosen[i + 1])
            else:
                c_on = float(load_fF)
            arcs = candidate_arcs(card, stage, edge)
            load = c_on + c_off[i]
            arc = max(arcs, key=lambda a: float(mle.delay(a, tau, t_in, load)))
            picks.append(arc_state(arc))
            stage_rows = _rows(stage, card, arc, tau, t_in, c_on, c_off[i])
            rows += stage_rows
            edge, t_in = stage_rows[-1].out_edge, stage_rows[-1].t_out_ps
        if picks == chosen:
            break
        chosen = picks
    else:
        raise PathError(f"{path.source}: the slowest side states of the open side inputs do not settle "
                        f"({[_state_words(p) for p in picks]})")
    return _figures(name or path.module, models, in_edge, slew_ps, load_fF, rows)


def _next_capacitance(card: dict, stage: Stage, state: dict | None) -> float:
    """C_on: the next stage's pin in its state, the chosen one once chosen."""
    if state is None:
        state = {pin: v for pin, v in stage.side.items() if v is not None}
    return pin_capacitance(card, stage.pin, state)


def _figures(name, models, in_edge, slew_ps, load_fF, rows) -> PathTiming:
    tau = models.tau_ps
    N = len(rows)
    G = math.prod(r.g for r in rows)
    B = math.prod(r.b for r in rows)
    M = math.prod(r.M_f for r in rows)
    H = load_fF / rows[0].C_in_fF
    F = G * B * M * H
    f = F ** (1.0 / N)
    theta_M = sum(r.M_f * r.theta for r in rows)
    D = sum(r.M_f * (r.g * r.h + r.theta) for r in rows)
    return PathTiming(name=name, library=models.library, corner=models.corner, in_edge=in_edge,
                      out_edge=rows[-1].out_edge, slew_ps=float(slew_ps), load_fF=float(load_fF), tau_ps=tau,
                      stages=tuple(rows), G=G, B=B, M=M, H=H, F=F, f=f, N=N, theta_M=theta_M,
                      D_min=N * f + theta_M, D=D, delay_ps=D * tau, transition_ps=rows[-1].t_out_ps)


def stage_table(t: PathTiming) -> list[str]:
    """The calculator's stage table and path figures, as `dolem path` prints them."""
    lines = [f"{t.name} at {t.corner}: input {t.in_edge}, {t.slew_ps:g} ps, load {t.load_fF:g} fF, "
             f"tau {t.tau_ps:.3f} ps",
             f"{'stage':<18} {'arc':<20} {'side':<12} {'edge':<10} {'g':>6} {'C_on':>8} {'C_off':>8} {'b':>6} "
             f"{'h':>8} {'M_f':>6} {'theta':>7} {'t_in':>8} {'t_out':>8} {'delay':>8}  range",
             f"{'':<18} {'':<20} {'':<12} {'':<10} {'':>6} {'fF':>8} {'fF':>8} {'':>6} {'':>8} {'':>6} "
             f"{'tau':>7} {'ps':>8} {'ps':>8} {'ps':>8}"]
    for s in t.stages:
        name = f"{s.instance} {s.cell}" + ("" if s.kind == "cell" else f" {s.kind}")
        side = ",".join(f"{k}={v}" for k, v in sorted(s.side.items())) or "none"
        inside = "inside" if s.slew_inside and s.load_inside else \
            "EXTRAPOLATED " + " and ".join(w for w, ok in (("slew", s.slew_inside), ("load", s.load_inside)) if not ok)
        lines.append(f"{name:<18} {s.arc:<20} {side:<12} {s.in_edge + '>' + s.out_edge:<10} {s.g:6.3f} "
                     f"{s.C_on_fF:8.3f} {s.C_off_fF:8.3f} {s.b:6.3f} {s.h:8.3f} {s.M_f:6.3f} {s.theta:7.3f} "
                     f"{s.t_in_ps:8.2f} {s.t_out_ps:8.2f} {s.delay_ps:8.2f}  {inside}")
    lines += [f"G {t.G:.4g}  B {t.B:.4g}  M {t.M:.4g}  H {t.H:.4g}  F {t.F:.4g}  f {t.f:.4g}  N {t.N}",
              f"minimum delay N F^(1/N) + theta_M = {t.D_min:.3f} tau ({t.D_min * t.tau_ps:.2f} ps), "
              f"theta_M {t.theta_M:.3f} tau",
              f"delay D = {t.D:.3f} tau = {t.delay_ps:.2f} ps, output {t.out_edge} transition {t.transition_ps:.2f} ps"]
    return lines
