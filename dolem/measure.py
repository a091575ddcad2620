"""Transient points, their deck, and the delays and transitions measured."""
from __future__ import annotations

import csv
import math
from dataclasses import asdict, dataclass
from pathlib import Path

from . import decks, spice
from .netlist import port_copy, rails

T0_PS = 10.0  # ramp start: the circuit sits at its DC operating point before
SETTLE_FRACTION = 0.01  # of the supply, at the stop time
# tmax is the expected output transition over STEPS_PER_TRANSITION. At 20, nand3_1 and a21oi_2 at
# tt differed from a run at 200 by up to 0.68 % (nand3_1 C rise, 10 ps, 13.3 fF), past the 0.5 %
# that the half-step check allows; at 60 by at most 0.14 % (run of 2026-12-19, every fit and
# held-out point of both cells), for about 40 % more simulation time.
STEPS_PER_TRANSITION = 60
STOP_TRANSITIONS = 8.0  # stop = ramp end + this many expected output transitions
C_DRAIN_FF_PER_UM = 1.0  # drain capacitance per um of width on the output, estimate only

ROLES = ("fit", "heldout", "halfstep", "probe", "sweep", "cap", "stage")


class MeasureError(Exception):
    pass


@dataclass(frozen=True)
class Arc:
    """One arc in one side state: a switching input, an output and its edge."""

    pin: str
    out: str
    out_edge: str  # rise | fall
    in_edge: str  # rise | fall
    state: tuple  # ((pin, 0|1), ...) side inputs, in port order

    @property
    def key(self) -> str:
        bits = "".join(f"{p}{v}" for p, v in self.state) or "none"
        return f"{self.pin}-{self.out}-{self.out_edge}-{bits}"


@dataclass(frozen=True)
class Point:
    arc: Arc
    slew_ps: float
    load_fF: float
    role: str  # fit | heldout | halfstep | probe | sweep | cap | stage
    tmax_ps: float
    tstop_ps: float
    inner_load_fF: float = 0.0  # added on the inner node (stage runs only)

    @property
    def id(self) -> str:
        text = f"{self.arc.key}_{self.role}_{self.slew_ps:.6g}_{self.load_fF:.6g}"
        if self.role == "stage":
            text += f"_{self.inner_load_fF:.6g}"
        return text.replace(".", "p")


@dataclass
class Result:
    arc: str
    pin: str
    out: str
    out_edge: str
    in_edge: str
    state: str
    role: str
    slew_ps: float
    load_fF: float
    delay_ps: float
    transition_ps: float
    v_end: float
    tmax_ps: float
    tstop_ps: float
    inner_node: str = ""  # the inner node the arc drives its output through; '' for one stage
    inner_load_fF: float | None = None  # added on the inner node: 0 but in stage runs
    inner_delay_ps: float | None = None  # input to inner node
    inner_transition_ps: float | None = None  # of the inner node

    @property
    def staged(self) -> bool:
        return bool(self.inner_node)


INNER_FIELDS = ("inner_load_fF", "inner_delay_ps", "inner_transition_ps")


def expected_transition_ps(resistance: dict, w_eq_um: float, w_drain_um: float, edge: str,
                           load_fF: float, slew_ps: float) -> float:
    """Order-of-magnitude output transition: ln(4) R C for a step, or the input's share when
    slower. `resistance` is kohm um per device kind (n, p)."""
    r_kohm = resistance["p" if edge == "rise" else "n"] / w_eq_um
    step = math.log(4.0) * r_kohm * (load_fF + C_DRAIN_FF_PER_UM * w_drain_um)  # kohm fF = ps
    return max(step, 0.1 * slew_ps, 1.0)


def inner_delay_ps(resistance: dict, cin_per_um: float, stages) -> float:
    """Order-of-magnitude time of an arc's inner stages (netlist.inner_stages), each driving
    the gates on its node at cin_per_um (fF/um)."""
    return sum(expected_transition_ps(resistance, w_eq, w_drain, edge, cin_per_um * w_gate, 0.0)
               for _, edge, w_eq, w_gate, w_drain in stages)


def point(cell, arc: Arc, slew_ps, load_fF, role, step_scale=1.0, inner_load_fF=0.0) -> Point:
    """A transient of a cell (dolem.cell.CellKit) at (slew, load): tmax 1/60 of the expected
    output transition (times step_scale, 0.5 for the half-step check), stop a margin after
    the ramp, the output's transition and any inner stages' times. A stage run adds
    inner_load_fF on the arc's inner node."""
    kit = cell.kit
    resistance = kit.lib.resistance(kit.corner.process)
    expected = expected_transition_ps(resistance, cell.conducting_widths[arc.key],
                                      cell.drain_width, arc.out_edge, load_fF, slew_ps)
    inner = inner_delay_ps(resistance, kit.lib.cin_estimate_fF_per_um, cell.inner_stages[arc.key])
    if inner_load_fF:
        inner += added_delay_ps(resistance, cell, arc, inner_load_fF)
    tmax = expected / STEPS_PER_TRANSITION * step_scale
    tstop = T0_PS + ramp_ps(slew_ps, kit.header, arc.in_edge) + STOP_TRANSITIONS * (expected + inner)
    return Point(arc, float(slew_ps), float(load_fF), role, tmax, tstop, float(inner_load_fF))


def added_delay_ps(resistance: dict, cell, arc: Arc, added_fF: float) -> float:
    """Order-of-magnitude time that a load added on the arc's inner node costs its inner stage."""
    stage = cell.stage(arc.key)
    if stage is None:
        raise MeasureError(f"{cell.name} {arc.key}: a stage run on an arc with no inner node")
    _, edge, w_eq, _, _ = stage
    return expected_transition_ps(resistance, w_eq, 0.0, edge, added_fF, 0.0)


def ramp_ps(slew_ps: float, header, edge: str) -> float:
    """0-100 % time of the input ramp whose threshold-to-threshold time is slew * derate."""
    lo = getattr(header, f"slew_lower_threshold_pct_{edge}")
    hi = getattr(header, f"slew_upper_threshold_pct_{edge}")
    return slew_ps * header.slew_derate_from_library / ((hi - lo) / 100.0)


def _wave(v0: float, v1: float, t0: float, ramp: float) -> str:
    return f"0 {v0:.6g} {t0:.6g}p {v0:.6g} {t0 + ramp:.9g}p {v1:.6g}"


def inner_meas(node: str, edge: str, header, vdd: float, at_ps: float) -> list[str]:
    """The inner node's crossing and transition, with the output's thresholds for its edge."""
    th = getattr(header, f"output_threshold_pct_{edge}") / 100 * vdd
    lo = getattr(header, f"slew_lower_threshold_pct_{edge}") / 100 * vdd
    hi = getattr(header, f"slew_upper_threshold_pct_{edge}") / 100 * vdd
    return [f"tmid when v({node})={th:.6g} {edge}=1",
            f"tlo1 when v({node})={lo:.6g} {edge}=1",
            f"thi1 when v({node})={hi:.6g} {edge}=1",
            f"vend1 find v({node}) at={at_ps:.9g}p"]


def deck_points(points: list[Point], inputs: list[str], header, vdd: float, nodes: dict | None = None) -> list[dict]:
    """Per point: the pwl waves of every input and the .meas lines. `nodes` gives, per arc key, the
    (node as the deck names it, its edge) of a staged arc, whose crossing is measured too."""
    nodes = nodes or {}
    out = []
    for p in points:
        a = p.arc
        ramp = ramp_ps(p.slew_ps, header, a.in_edge)
        rising = a.in_edge == "rise"
        state = dict(a.state)
        waves = []
        for pin in inputs:
            if pin == a.pin:
                waves.append((pin, _wave(0 if rising else vdd, vdd if rising else 0, T0_PS, ramp)))
            elif pin in state:
                v = vdd * state[pin]
                waves.append((pin, f"0 {v:.6g} 1 {v:.6g}"))
            else:
                raise MeasureError(f"{a.key}: input {pin} has no side state")
        th_in = getattr(header, f"input_threshold_pct_{a.in_edge}") / 100 * vdd
        th_out = getattr(header, f"output_threshold_pct_{a.out_edge}") / 100 * vdd
        lo = getattr(header, f"slew_lower_threshold_pct_{a.out_edge}") / 100 * vdd
        hi = getattr(header, f"slew_upper_threshold_pct_{a.out_edge}") / 100 * vdd
        edge = a.out_edge
        meas = [
            f"tin when v({a.pin})={th_in:.6g} {a.in_edge}=1",
            f"tout when v({a.out})={th_out:.6g} {edge}=1",
            f"tlo when v({a.out})={lo:.6g} {edge}=1",
            f"thi when v({a.out})={hi:.6g} {edge}=1",
            f"vend find v({a.out}) at={p.tstop_ps - p.tmax_ps:.9g}p",
        ]
        if a.key in nodes:
            meas += inner_meas(*nodes[a.key], header, vdd, p.tstop_ps - p.tmax_ps)
        out.append(dict(id=p.id, waves=waves, load_fF=p.load_fF, tstep_ps=p.tmax_ps,
                        tstop_ps=p.tstop_ps, tmax_ps=p.tmax_ps, meas=meas))
    return out


ARC_MEASURES = ("tin", "tout", "tlo", "thi", "vend")
INNER_MEASURES = ("tmid", "tlo1", "thi1", "vend1")
CAP_MEASURES = ("q", "vend")


@dataclass
class CapResult:
    pin: str
    state: str
    in_edge: str
    slew_ps: float
    c_fF: float  # charge drawn from the pin's source over the swing
    v_end: float  # the output at the stop time
    out_edge: str


def state_text(state) -> str:
    """Side state as written in the CSVs: 'A1=0,A2=1' ('' for none)."""
    return ",".join(f"{k}={v}" for k, v in state)


def parse_state(text: str) -> dict:
    """The inverse of state_text; a garbled state fails."""
    out = {}
    for part in filter(None, text.split(",")):
        name, eq, value = part.partition("=")
        if not eq or not name or value not in ("0", "1"):
            raise MeasureError(f"side state {text!r}: can't read {part!r}")
        out[name] = int(value)
    return out


def cap_meas(p: Point) -> list[str]:
    """Charge through the pin's source from the ramp's start to the stop time."""
    return [f"q integ i(V{p.arc.pin}) from={T0_PS:.6g}p to={p.tstop_ps - p.tmax_ps:.9g}p",
            f"vend find v({p.arc.out}) at={p.tstop_ps - p.tmax_ps:.9g}p"]


STAGE_NET = "inner"  # the top-level net of a stage deck's inner-node port


def stage_subckt(cell) -> str:
    return f"{cell.sub.name}__stage"


def staged_nodes(cell, points: list[Point], stage: str | None) -> dict:
    """{arc key: (node as the deck names it, its edge)} of the staged arcs among the points; in a
    stage deck (`stage` the node brought out) the node is the port's net."""
    out = {}
    for p in points:
        node = cell.stage_nodes[p.arc.key]
        if node is None or p.role == "cap":
            continue
        if stage is not None and node != stage:
            raise MeasureError(f"{cell.name}: a stage deck of {stage} holds {p.arc.key}, staged through {node}")
        edge = cell.stage(p.arc.key)[1]
        out[p.arc.key] = (STAGE_NET if stage else f"xdut.{node}", edge)
    return out


def write_deck(cell, points: list[Point], run_dir: Path, name: str = "cell", stage: str | None = None) -> Path:
    """Write one deck for every point of a cell (dolem.cell.CellKit) as <run_dir>/<name>.sp.

    Points whose role is 'cap' measure the pin's charge; the others the arc's delay and
    transition, and a staged arc's inner node too. With `stage`, the deck runs a copy of the
    subcircuit with that inner node as a port, loaded by each point's inner_load_fF."""
    kit = cell.kit
    header, vdd = kit.header, kit.corner.vdd
    outs = {p.arc.out for p in points}
    if len(outs) != 1:
        raise MeasureError(f"{cell.name}: one output per deck, got {sorted(outs)}")
    out = outs.pop()
    supply, ground, _ = rails(cell.sub)
    used = {p.arc.pin for p in points} | {pin for p in points for pin, _ in p.arc.state}
    inputs = [port for port in cell.sub.ports if port in used]
    bodies = cell.bodies()
    if (stage is None) != all(p.role != "stage" for p in points):
        raise MeasureError(f"{cell.name}: stage runs go in a stage deck, and only there")
    deck_rows = deck_points(points, inputs, header, vdd, staged_nodes(cell, points, stage))
    for row, p in zip(deck_rows, points):
        row["inner_load_fF"] = p.inner_load_fF
        if p.role == "cap":
            row["meas"] = cap_meas(p)
    ports = [bodies.get(port, port) for port in cell.sub.ports]
    copy = None
    if stage is not None:
        copy = run_dir / f"{name}_subckt.sp"
        copy.parent.mkdir(parents=True, exist_ok=True)
        copy.write_text(f"* {cell.name} with inner node {stage} as its last port; written by dolem.measure\n"
                        + port_copy(cell.sub, stage, stage_subckt(cell)))
        ports.append(STAGE_NET)
    return decks.write(
        run_dir / f"{name}.sp", "arc.sp.j2",
        cell=cell.name, corner=kit.corner, library=kit.lib.name, variant=kit.variant,
        model_lines=kit.lib.model_lines(kit.corner), netlist=str(cell.netlist),
        supply=supply, ground=ground, vdd=vdd, inputs=inputs, ports=ports,
        subckt=stage_subckt(cell) if stage else cell.sub.name, out=out, points=deck_rows,
        stage=dict(file=str(copy.resolve()), net=STAGE_NET) if stage else None,
    )


def spiceinit(kit) -> str:
    """The .spiceinit text a deck of the corner (dolem.cell.CornerKit) runs with."""
    return decks.render("spiceinit.j2", lines=kit.lib.spiceinit_lines())


def run_deck(cell, points: list[Point], run_dir: Path, name: str = "cell", progress=None,
             stage: str | None = None):
    """Write one deck for every point of a cell (dolem.cell.CellKit), run it, read it.

    Points whose role is 'cap' measure the pin's charge; the others the arc's delay and
    transition, and a staged arc's inner node. Returns (arc Results, CapResults) in the order of
    `points`."""
    kit = cell.kit
    header, vdd = kit.header, kit.corner.vdd
    deck = write_deck(cell, points, run_dir, name, stage)
    nodes = staged_nodes(cell, points, stage)
    init = spiceinit(kit)
    output = spice.run(deck, init, progress=progress, env=kit.lib.env())
    got = spice.parse(output, deck, {p.id: CAP_MEASURES if p.role == "cap" else
                                     ARC_MEASURES + (INNER_MEASURES if p.arc.key in nodes else ()) for p in points})
    arcs, caps = [], []
    for p in points:
        m = got[p.id]
        a = p.arc
        state = state_text(a.state)
        if p.role == "cap":
            caps.append(CapResult(a.pin, state, a.in_edge, p.slew_ps, abs(m["q"]) / vdd * 1e15, m["vend"],
                                  a.out_edge))
            continue
        trans = (m["thi"] - m["tlo"]) if a.out_edge == "rise" else (m["tlo"] - m["thi"])
        inner = {}
        if a.key in nodes:
            _, edge = nodes[a.key]
            if abs(m["vend1"] - (vdd if edge == "rise" else 0.0)) > SETTLE_FRACTION * vdd:
                raise MeasureError(f"{cell.name} {p.id}: inner node {cell.stage_nodes[a.key]} not settled "
                                   f"({m['vend1']:.4g} V at the stop time)")
            inner = dict(inner_node=cell.stage_nodes[a.key], inner_load_fF=p.inner_load_fF,
                         inner_delay_ps=(m["tmid"] - m["tin"]) * 1e12,
                         inner_transition_ps=abs(m["thi1"] - m["tlo1"]) * 1e12 / header.slew_derate_from_library)
        arcs.append(Result(
            arc=a.key, pin=a.pin, out=a.out, out_edge=a.out_edge, in_edge=a.in_edge,
            state=state, role=p.role, slew_ps=p.slew_ps, load_fF=p.load_fF,
            delay_ps=(m["tout"] - m["tin"]) * 1e12,
            transition_ps=trans * 1e12 / header.slew_derate_from_library,
            v_end=m["vend"], tmax_ps=p.tmax_ps, tstop_ps=p.tstop_ps, **inner,
        ))
    return arcs, caps


def settled(row, vdd: float) -> bool:
    """The output of a run (Result or CapResult) sits within 1 % of its final rail at the stop time."""
    target = vdd if row.out_edge == "rise" else 0.0
    return abs(row.v_end - target) <= SETTLE_FRACTION * vdd


def write_csv(path: Path, rows: list) -> None:
    if not rows:
        raise MeasureError(f"{path}: nothing to write")
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.DictWriter(f, fieldnames=list(type(rows[0]).__dataclass_fields__))
        w.writeheader()
        for r in rows:
            w.writerow(asdict(r))


def read_csv(path: Path, cls=Result) -> list:
    """Rows of `cls` (Result or CapResult); a missing, empty or garbled file fails."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except FileNotFoundError:
        raise MeasureError(f"{path}: no measurements") from None
    fields = cls.__dataclass_fields__
    floats = {k for k, v in fields.items() if v.type in ("float", float)}
    optional = {k for k, v in fields.items() if v.type == "float | None"}
    out = []
    for n, row in enumerate(rows, 2):
        if set(row) != set(fields) or None in row.values():
            raise MeasureError(f"{path}: line {n}: columns {sorted(row)} are not {sorted(fields)}")
        # a staged arc's inner figures are all given, a single stage's all blank
        staged = bool(row.get("inner_node"))
        if optional and [k for k in optional if (row[k] == "") == staged]:
            raise MeasureError(f"{path}: line {n}: inner node {row.get('inner_node')!r} with inner figures "
                               f"{[row[k] for k in sorted(optional)]}")
        try:
            values = {k: (float(v) if k in floats or (k in optional and staged) else v) for k, v in row.items()}
        except (TypeError, ValueError) as e:
            raise MeasureError(f"{path}: line {n}: {e}") from None
        values.update({k: None for k in optional if not staged})
        bad = [k for k in floats | (optional if staged else set()) if not math.isfinite(values[k])]
        bad += [k for k in ("in_edge", "out_edge") if k in values and values[k] not in ("rise", "fall")]
        if "role" in values and values["role"] not in ROLES:
            bad.append("role")
        if bad:
            raise MeasureError(f"{path}: line {n}: bad {', '.join(bad)}: {row}")
        out.append(cls(**values))
    if not out:
        raise MeasureError(f"{path}: no measurements")
    return out
