"""Run folders: each cell's transients at a corner."""
from __future__ import annotations

import json
import re
from dataclasses import asdict
from pathlib import Path

from . import kits, measure, points
from .cell import CellKit, CornerKit, cell_kit
from .kits import ROOT

BUILD = ROOT / "build"


class RunError(Exception):
    """A run folder that is missing, stale or garbled."""


def run_dir(kit: CornerKit, cell: str) -> Path:
    return BUILD / "runs" / kit.lib.name / kit.variant / kit.corner.name / cell


RUN_FILES = ("measure.csv", "caps.csv", "plan.json")
DECK_FILES = ("cell.sp", "cell.out", "probe.sp", "probe.out", "stage.sp", "stage.out", "stage_subckt.sp", ".spiceinit")


def clear(paths) -> None:
    """Remove a step's outputs before it runs, so that a stale file is never read as its own."""
    for path in paths:
        Path(path).unlink(missing_ok=True)


def say(message: str) -> None:
    print(f"dolem: {message}", flush=True)


def progress(label: str, total: int):
    """A callback for each finished transient that prints every tenth of `total`."""
    done = [0]

    def point_done(_):
        done[0] += 1
        if done[0] % max(1, total // 10) == 0:
            say(f"{label}: {done[0]} of {total}")

    return point_done



def plan_points(cell: CellKit) -> list:
    """Every transient of a cell: fit, held-out, half-step and capacitance points."""
    index = cell.index
    fit_points, held = points.fit_points(index), points.heldout_points(index)
    points.check_design(fit_points, held)
    planned, kinds = [], set()
    for arc in cell.arcs:
        planned += [measure.point(cell, arc, s, c, "fit") for s, c in fit_points]
        planned += [measure.point(cell, arc, s, c, "heldout") for s, c in held]
        # half-step runs once per pin and output edge, at two table corners and every held-out point
        if (arc.pin, arc.out_edge) not in kinds:
            kinds.add((arc.pin, arc.out_edge))
            corners = [(index.slews_ps[-1], index.loads_fF[0]), (index.slews_ps[0], index.loads_fF[-1])]
            planned += [measure.point(cell, arc, s, c, "halfstep", 0.5) for s, c in corners + held]
    # pin capacitance: a rising and a falling ramp in each sensitising state
    planned += [measure.point(cell, arc, index.slews_ps[0], index.loads_fF[0], "cap") for arc in cell.arcs]
    return planned


# Stage runs: each staged arc, edge and state once more at the smallest slew and load, in a copy of
# the cell whose inner node is a port, with STAGE_LOADS times the node's own gate capacitance
# (estimated at the library's cin_estimate_fF_per_um) added on it: 0 anchors stage 1's delay, and
# the two others give its slope, so M_f1 and q1.
STAGE_LOADS = (0.0, 1.0, 2.0)


def plan_stages(cell: CellKit) -> tuple[str | None, list]:
    """(the node the stage deck brings out, its points); (None, []) for a cell with no staged arc."""
    staged = [arc for arc in cell.arcs if cell.stage_nodes[arc.key] is not None]
    nodes = sorted({cell.stage_nodes[arc.key] for arc in staged})
    if len(nodes) > 1:
        raise RunError(f"{cell.name}: arcs are driven through {len(nodes)} inner nodes ({', '.join(nodes)}); "
                       "one stage deck per cell in this release")
    if not staged:
        return None, []
    index = cell.index
    planned = []
    for arc in staged:
        own = cell.kit.lib.cin_estimate_fF_per_um * cell.stage(arc.key)[3]
        planned += [measure.point(cell, arc, index.slews_ps[0], index.loads_fF[0], "stage",
                                  inner_load_fF=float(f"{times * own:.4g}")) for times in STAGE_LOADS]
    return nodes[0], planned


def plan_probes(cell: CellKit, rows) -> tuple[dict, dict]:
    """The probe pass of a cell from its first pass's rows: ({arc key: [Probe, ...]} chosen on the
    fit the flow makes later, {arc key: [(slew ps, load fF), ...]} to run)."""
    spec = kits.acceptance()["arcs"]
    pct, ps = spec["heldout_error_pct"], spec["heldout_error_ps"]
    fitted = points.fit_arcs(rows, cell.short, pct, ps)
    chosen = points.choose_probes(cell.index, fitted, rows, pct, ps, cell.short)
    checks = points.check_points(cell.kit.lib.name, cell.kit.variant, cell.kit.corner.name, cell.short, cell.arcs)
    return chosen, points.probe_plan(cell.index, cell.arcs, chosen, checks)


def simulate(kit: CornerKit, short: str) -> Path:
    """Run every point of a cell at the corner, then its probes; write measure.csv, caps.csv and
    plan.json."""
    cell = cell_kit(kit, short)
    where = run_dir(kit, short)
    where.mkdir(parents=True, exist_ok=True)
    clear(where / f for f in RUN_FILES)
    planned = plan_points(cell)
    label = f"{kit.lib.name} {kit.variant} {kit.corner.name} {short}"
    say(f"simulate {label}: {len(planned)} transients, slews {cell.index.slews_ps[0]:g} to "
        f"{cell.index.slews_ps[-1]:g} ps, loads {cell.index.loads_fF[0]:g} to {cell.index.loads_fF[-1]:g} fF")
    results, caps = measure.run_deck(cell, planned, where, progress=progress(f"simulate {label}", len(planned)))
    node, staged = plan_stages(cell)
    if staged:
        say(f"simulate {label}: {len(staged)} stage transients, {node} brought out")
        found, _ = measure.run_deck(cell, staged, where, name="stage", stage=node,
                                    progress=progress(f"stage {label}", len(staged)))
        results += found

    # choose and run the probes
    chosen, probes = plan_probes(cell, results)
    probed = [measure.point(cell, arc, s, c, "probe") for arc in cell.arcs for s, c in probes[arc.key]]
    say(f"simulate {label}: {len(probed)} probe transients")
    found, _ = measure.run_deck(cell, probed, where, name="probe", progress=progress(f"probe {label}", len(probed)))

    measure.write_csv(where / "measure.csv", results + found)
    measure.write_csv(where / "caps.csv", caps)
    plan = dict(cell=short, out=cell.out, index=asdict(cell.index), load_top_fF=cell.load_top_fF,
                drive_ratio=cell.drive_ratio, cin_estimate_fF=cell.cin_estimate_fF,
                deck=str((where / "cell.sp").relative_to(ROOT)), transients=len(planned) + len(staged) + len(probed),
                stage_transients=len(staged),
                deck_temp=deck_temperature(where / "cell.sp"),
                probe_deck=str((where / "probe.sp").relative_to(ROOT)),
                probes={key: [list(p) for p in found_points] for key, found_points in probes.items()},
                probe_choice={key: [dict(cell=list(p.cell), score=p.score, form=p.form) for p in chosen[key]]
                              for key in chosen})
    (where / "plan.json").write_text(json.dumps(plan, indent=1))
    return where


def deck_temperature(deck: Path) -> float:
    m = re.search(r"^\.temp\s+(\S+)", deck.read_text(), re.M)
    if not m:
        raise RunError(f"{deck}: no .temp line")
    return float(m.group(1))


def read_plan(kit: CornerKit, cell: CellKit) -> dict:
    """The run's plan, held to the index the code would simulate now."""
    path = run_dir(kit, cell.short) / "plan.json"
    try:
        plan = json.loads(path.read_text())
    except FileNotFoundError:
        raise RunError(f"{path}: no plan; simulate {cell.short} first") from None
    except json.JSONDecodeError as e:
        raise RunError(f"{path}: {e}") from None
    if plan.get("index") != json.loads(json.dumps(asdict(cell.index))):
        raise RunError(f"{path}: the run's index is not the one {cell.short} is characterised on now; "
                        "simulate it again")
    return plan
