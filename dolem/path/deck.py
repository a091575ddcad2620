"""Transistor-level path runs."""
from __future__ import annotations

import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import decks, spice
from ..measure import SETTLE_FRACTION, T0_PS, _wave, ramp_ps, spiceinit
from . import read
from .calc import PathTiming
from .read import HIGH, LOW, PathError, PathNetlist

NAME = re.compile(r"[A-Za-z][A-Za-z0-9_]*")
KINDS = ("cell", "inner", "output")
EDGES = ("rise", "fall")
PATH_MEASURES = ("tin", "tout", "tlo", "thi", "vend")


def stage_names(i: int) -> tuple:
    return (f"ts{i}", f"los{i}", f"his{i}", f"vs{i}")


@dataclass(frozen=True)
class Job:
    """One transient: a path at the timing's edge, input transition and load."""

    name: str  # the path's own name; its nets are prefixed with it in the deck
    path: PathNetlist
    timing: PathTiming

    @property
    def id(self) -> str:
        t = self.timing
        return f"{self.name}_{t.in_edge}_{t.slew_ps:.6g}_{t.load_fF:.6g}".replace(".", "p")


@dataclass(frozen=True)
class StageMeasured:
    delay_ps: float  # the stage's output crossing less its input's
    transition_ps: float  # at its own output


@dataclass(frozen=True)
class Measured:
    name: str
    in_edge: str
    slew_ps: float
    load_fF: float
    delay_ps: float  # input port to output port
    transition_ps: float  # of the output port
    stages: tuple  # StageMeasured, aligned with PathTiming.stages


def _clean(name: str) -> str:
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


class _Names:
    """Deck names of every path's nets and instances, checked to be distinct (ngspice folds case)."""

    def __init__(self, reserved):
        self.owner = {name.lower(): ("deck", name) for name in reserved}

    def take(self, deck_name: str, owner: tuple) -> str:
        held = self.owner.setdefault(deck_name.lower(), owner)
        if held != owner:
            raise PathError(f"{owner[0]} {owner[1]!r} and {held[0]} {held[1]!r} share the deck name {deck_name}")
        return deck_name


def subckt_ports(spice_file: Path) -> dict:
    """{subcircuit: its ports} of every .subckt in a SPICE file. Only the .subckt lines are read,
    because netlist.read_subckt refuses the resistors of the tie cells (conb_1)."""
    lines = []
    for raw in Path(spice_file).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    out = {}
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            out[words[1]] = tuple(w for w in words[2:] if "=" not in w)
    return out


def side_levels(job: Job, justify) -> dict:
    """{free input port: 0 | 1} that puts every stage's side inputs in the state its timing chose.

    A side input on a constant must already hold that state; the others go to `justify`, which must
    set every free input of the path."""
    path, wanted = job.path, {}
    for stage in job.timing.stages:
        x = path.instances.get(stage.instance)
        if x is None:
            raise PathError(f"{job.id}: stage {stage.instance} is no instance of {path.module}")
        for pin, value in stage.side.items():
            if value not in (0, 1):
                raise PathError(f"{job.id}: {stage.instance} side {pin} = {value!r}, not 0 or 1")
            net = x.inputs.get(pin)
            if net is None:
                raise PathError(f"{job.id}: {stage.instance} has no input {pin}")
            tied = {LOW: 0, HIGH: 1}.get(net, path.constants.get(net))
            if tied is not None:
                if tied != value:
                    raise PathError(f"{job.id}: {stage.instance} side {pin} timed at {value}, "
                                    f"but net {net} is tied to {tied}")
                continue
            if wanted.setdefault(net, value) != value:
                raise PathError(f"{job.id}: net {net} is wanted at both 0 and 1")
    levels = dict(justify(path, wanted))
    extra = sorted(set(levels) - set(path.free_inputs))
    if extra:
        raise PathError(f"{job.id}: justify set {', '.join(extra)}, which are not free inputs of {path.module}")
    for port in path.free_inputs:
        if levels.get(port) not in (0, 1):
            raise PathError(f"{job.id}: free input {port} has no level 0 or 1 from justify ({levels.get(port)!r})")
    return levels


def check_job(kit, job: Job) -> None:
    """The timing belongs to the corner and the path, and its edges chain from input to output."""
    path, timing = job.path, job.timing
    if not NAME.fullmatch(job.name):
        raise PathError(f"path name {job.name!r}: letters, digits and _ only, a letter first")
    if (path.library, timing.library, timing.corner) != (kit.lib.name, kit.lib.name, kit.corner.name):
        raise PathError(f"{job.id}: path of {path.library}, timing of {timing.library} {timing.corner}; "
                        f"the deck is {kit.lib.name} {kit.corner.name}")
    if not timing.stages:
        raise PathError(f"{job.id}: the timing has no stages")
    if timing.in_edge not in EDGES or timing.out_edge not in EDGES:
        raise PathError(f"{job.id}: edges {timing.in_edge} to {timing.out_edge}")
    edge = timing.in_edge
    for stage in timing.stages:
        if stage.kind not in KINDS:
            raise PathError(f"{job.id}: {stage.instance} stage kind {stage.kind!r}")
        if stage.in_edge != edge or stage.out_edge not in EDGES:
            raise PathError(f"{job.id}: {stage.instance} is timed {stage.in_edge} to {stage.out_edge} "
                            f"after a {edge} edge")
        if not (stage.t_out_ps > 0 and math.isfinite(stage.t_out_ps)):
            raise PathError(f"{job.id}: {stage.instance} t_out {stage.t_out_ps} ps")
        edge = stage.out_edge
    last = timing.stages[-1]
    if last.kind == "inner" or last.node != path.output or last.out_edge != timing.out_edge:
        raise PathError(f"{job.id}: the last stage drives {last.node} {last.out_edge}, "
                        f"the path ends at {path.output} {timing.out_edge}")
    if not (math.isfinite(timing.delay_ps) and timing.delay_ps >= 0):
        raise PathError(f"{job.id}: timed delay {timing.delay_ps} ps")


# tmax is the fastest stage's modelled transition over PATH_STEPS. Runs of the sky130_fd_sc_hd
# tt_025C_1v80 path set (24 jobs) at 8, 20 and 60 steps agreed within 0.02 % in delay and 0.08 % in
# transition, and 60 steps took 244 s of ngspice against 43 s at 8.
PATH_STEPS = 20
# the stop: the ramp, 1.5 timed path delays and this many of the slowest stage's transitions, so
# that an exponential tail has passed 1 % of the swing; every node's settling is checked there
STOP_PATH_TRANSITIONS = 4.0


def times(kit, timing: PathTiming) -> tuple[float, float, float]:
    """(ramp, tmax, stop) in ps."""
    ramp = ramp_ps(timing.slew_ps, kit.header, timing.in_edge)
    t_out = [s.t_out_ps for s in timing.stages]
    tmax = min(t_out) / PATH_STEPS
    stop = T0_PS + ramp + 1.5 * timing.delay_ps + STOP_PATH_TRANSITIONS * max(t_out)
    return ramp, tmax, stop


def _crossing(name: str, node: str, volts: float, edge: str) -> str:
    return f"{name} when v({node})={volts:.6g} {edge}=1"


def job_measures(kit, job: Job, layout: dict, at_ps: float) -> list[str]:
    """Path delay and output transition, then each stage's node: crossing, slew points, final value."""
    header, vdd, timing = kit.header, kit.corner.vdd, job.timing

    def volts(name, edge):
        return getattr(header, f"{name}_pct_{edge}") / 100 * vdd

    def node_lines(names, node, edge):
        crossing, lo, hi, end = names
        return [_crossing(crossing, node, volts("output_threshold", edge), edge),
                _crossing(lo, node, volts("slew_lower_threshold", edge), edge),
                _crossing(hi, node, volts("slew_upper_threshold", edge), edge),
                f"{end} find v({node}) at={at_ps:.9g}p"]

    out = [_crossing("tin", layout["input_net"], volts("input_threshold", timing.in_edge), timing.in_edge)]
    out += node_lines(PATH_MEASURES[1:], layout["output_net"], timing.out_edge)
    for i, stage in enumerate(timing.stages):
        out += node_lines(stage_names(i), stage_node(job, stage, layout), stage.out_edge)
    return out


def saved_nodes(job: Job, layout: dict) -> list[str]:
    """The nodes a job's measures read, the only ones ngspice keeps."""
    nodes = [layout["input_net"], layout["output_net"]]
    nodes += [stage_node(job, s, layout) for s in job.timing.stages]
    return [f"v({n})" for n in dict.fromkeys(nodes)]


def stage_node(job: Job, stage, layout: dict) -> str:
    """The deck name of a stage's output: its out net, or the inner node inside its instance."""
    if stage.kind == "inner":
        return f"{layout['instance_names'][stage.instance].lower()}.{stage.node}"
    if stage.node not in layout["nets"]:
        raise PathError(f"{job.id}: {stage.instance} drives {stage.node}, no net of {job.path.module}")
    return layout["nets"][stage.node]


def stage_measures(timing: PathTiming) -> tuple:
    return PATH_MEASURES + tuple(name for i in range(len(timing.stages)) for name in stage_names(i))


def _path_layout(job: Job, lib, ports: dict, names: _Names) -> dict:
    """A path's deck names (each net and instance under the path's prefix), instances and sources."""
    path, prefix = job.path, f"{job.name}_"
    supply, ground = lib.rail("primary_power"), lib.rail("primary_ground")
    rails = {LOW: ground, HIGH: supply}
    kinds = {pin: kind for pin, _, kind in lib.pg_pins}
    bodies = {"primary_power": supply, "nwell": supply, "primary_ground": ground, "pwell": ground}

    # signal nets
    nets = {}
    for x in path.instances.values():
        for n in (*x.inputs.values(), *x.outputs.values()):
            nets[n] = rails.get(n) or names.take(prefix + _clean(n), (f"{job.name} net", n))
    for port in (path.input, path.output, *path.free_inputs):
        nets[port] = names.take(prefix + _clean(port), (f"{job.name} net", port))

    # instances, ports in the subcircuit's order
    instances, cards = {}, []
    for x in path.instances.values():
        subckt = lib.cell(x.cell)
        if subckt not in ports:
            raise PathError(f"{job.name}: instance {x.name}: no subcircuit {subckt} in {lib.spice()}")
        instances[x.name] = names.take(f"X{prefix}{_clean(x.name)}", (f"{job.name} instance", x.name))
        wired = []
        for port in ports[subckt]:
            if port in x.inputs or port in x.outputs:
                wired.append(nets[x.inputs.get(port, x.outputs.get(port))])
            elif kinds.get(port) in bodies:
                wired.append(bodies[kinds[port]])
            else:
                # an output the module leaves open, such as a tie cell's unused side
                open_port = f"{x.name}.{port}"
                wired.append(names.take(prefix + _clean(open_port), (f"{job.name} open port", open_port)))
        cards.append(dict(name=instances[x.name], nets=wired, subckt=subckt))

    return dict(netlist=path, name=job.name, module=path.module, input=path.input, output=path.output,
                input_net=nets[path.input], output_net=nets[path.output],
                source=f"V{nets[path.input]}", load=f"C{prefix}load",
                free=[dict(port=p, net=nets[p], source=f"V{nets[p]}") for p in path.free_inputs],
                instances=cards, nets=nets, instance_names=instances)


def _rows(kit, jobs: list[Job], justify):
    """The deck's paths, in the order of first use, and per job its waves, levels, load, time
    step and measures."""
    lib, vdd = kit.lib, kit.corner.vdd
    if kit.variant != "plain":
        raise PathError(f"{kit.config}: paths are run on the kit's plain netlists only")
    supply, ground = lib.rail("primary_power"), lib.rail("primary_ground")
    ports = subckt_ports(lib.spice())
    names = _Names(("0", supply, ground))
    paths = {}
    for job in jobs:
        check_job(kit, job)
        if job.name not in paths:
            paths[job.name] = _path_layout(job, lib, ports, names)
        elif paths[job.name]["netlist"] != job.path:
            raise PathError(f"{job.id}: path {job.name} is given two netlists")
    rows = []
    for job in jobs:
        if any(row["id"] == job.id for row in rows):
            raise PathError(f"{job.id}: two jobs of one path, edge, input transition and load")
        layout = paths[job.name]
        levels = side_levels(job, justify)
        ramp, tmax, stop = times(kit, job.timing)

        # the active path ramps, every other path's input sits at 0 V
        rising = job.timing.in_edge == "rise"
        ramped = _wave(0.0 if rising else vdd, vdd if rising else 0.0, T0_PS, ramp)
        waves = [(p["source"], ramped if name == job.name else "0 0 1 0") for name, p in paths.items()]

        rows.append(dict(
            id=job.id, waves=waves, load=layout["load"], load_fF=job.timing.load_fF,
            levels=[(f["source"], vdd * levels[f["port"]]) for f in layout["free"]],
            tmax_ps=tmax, tstop_ps=stop, meas=job_measures(kit, job, layout, stop - tmax),
            save=saved_nodes(job, layout)))
        for free in layout["free"]:
            free.setdefault("volts", vdd * levels[free["port"]])
    return list(paths.values()), rows, supply, ground


def write_deck(kit, jobs: list[Job], run_dir: Path, justify=read.justify) -> Path:
    """Write one deck of every job of a corner (dolem.cell.CornerKit) as <run_dir>/paths.sp."""
    if not jobs:
        raise PathError(f"{run_dir}: no jobs")
    paths, rows, supply, ground = _rows(kit, jobs, justify)
    return decks.write(
        Path(run_dir) / "paths.sp", "path.sp.j2",
        library=kit.lib.name, variant=kit.variant, corner=kit.corner,
        model_lines=kit.lib.model_lines(kit.corner), netlist=str(kit.lib.spice()),
        supply=supply, ground=ground, vdd=kit.corner.vdd, paths=paths, jobs=rows)


def measured(kit, job: Job, got: dict) -> Measured:
    """A job's figures from its measures (seconds and volts); a node off its rail at the stop fails."""
    vdd, derate, timing = kit.corner.vdd, kit.header.slew_derate_from_library, job.timing

    def settled(value, edge, node):
        if abs(value - (vdd if edge == "rise" else 0.0)) > SETTLE_FRACTION * vdd:
            raise PathError(f"{job.id}: node {node} not settled ({value:.4g} V at the stop time, "
                            f"{edge} to {vdd if edge == 'rise' else 0.0:g} V)")

    def transition(lo, hi, edge, node):
        width = (hi - lo) if edge == "rise" else (lo - hi)
        if not width > 0:
            raise PathError(f"{job.id}: node {node} crosses its slew thresholds out of order")
        return width * 1e12 / derate

    settled(got["vend"], timing.out_edge, job.path.output)
    before, stages = got["tin"], []
    for i, stage in enumerate(timing.stages):
        node = stage.node if stage.kind != "inner" else f"{stage.instance}.{stage.node}"
        settled(got[f"vs{i}"], stage.out_edge, node)
        stages.append(StageMeasured((got[f"ts{i}"] - before) * 1e12,
                                    transition(got[f"los{i}"], got[f"his{i}"], stage.out_edge, node)))
        before = got[f"ts{i}"]
    return Measured(job.name, timing.in_edge, float(timing.slew_ps), float(timing.load_fF),
                    (got["tout"] - got["tin"]) * 1e12,
                    transition(got["tlo"], got["thi"], timing.out_edge, job.path.output), tuple(stages))


def run_corner(kit, jobs: list[Job], run_dir: Path, progress=None, justify=read.justify) -> list[Measured]:
    """Run every job of a corner in one ngspice process; Measured rows in the order of `jobs`."""
    deck = write_deck(kit, jobs, run_dir, justify)
    output = spice.run(deck, spiceinit(kit), progress=progress, env=kit.lib.env())
    got = spice.parse(output, deck, {job.id: stage_measures(job.timing) for job in jobs})
    return [measured(kit, job, got[job.id]) for job in jobs]


FLOATS = ("slew_ps", "load_fF", "delay_ps", "transition_ps")
LISTS = ("stage_delay_ps", "stage_transition_ps")
FIELDS = ("name", "in_edge") + FLOATS + LISTS


def write_csv(path: Path, rows: list[Measured]) -> None:
    """One line per job; the stage figures space-separated, input to output."""
    if not rows:
        raise PathError(f"{path}: nothing to write")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        w = csv.writer(f)
        w.writerow(FIELDS)
        for r in rows:
            w.writerow([r.name, r.in_edge, *(repr(float(getattr(r, k))) for k in FLOATS),
                        " ".join(repr(float(s.delay_ps)) for s in r.stages),
                        " ".join(repr(float(s.transition_ps)) for s in r.stages)])


def read_csv(path: Path) -> list[Measured]:
    """Measured rows; a missing, empty or garbled file fails."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except FileNotFoundError:
        raise PathError(f"{path}: no path measurements") from None
    out = []
    for n, row in enumerate(rows, 2):
        if set(row) != set(FIELDS) or None in row.values():
            raise PathError(f"{path}: line {n}: columns {sorted(k for k in row if k)} are not {sorted(FIELDS)}")
        try:
            values = {k: float(row[k]) for k in FLOATS}
            delays, transitions = ([float(v) for v in row[k].split()] for k in LISTS)
        except ValueError as e:
            raise PathError(f"{path}: line {n}: {e}") from None
        if not all(math.isfinite(v) for v in [*values.values(), *delays, *transitions]):
            raise PathError(f"{path}: line {n}: a figure is not finite: {row}")
        if len(delays) != len(transitions) or not delays:
            raise PathError(f"{path}: line {n}: stage delays and transitions of unequal or no length")
        if not NAME.fullmatch(row["name"]) or row["in_edge"] not in EDGES:
            raise PathError(f"{path}: line {n}: path {row['name']!r}, edge {row['in_edge']!r}")
        stages = tuple(StageMeasured(d, t) for d, t in zip(delays, transitions))
        out.append(Measured(name=row["name"], in_edge=row["in_edge"], stages=stages, **values))
    if not out:
        raise PathError(f"{path}: no path measurements")
    return out
