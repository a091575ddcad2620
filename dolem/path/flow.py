"""Path sets: timing every path at a corner, the path gate and the path report."""
from __future__ import annotations

import argparse
import json
import sys
import tomllib
from dataclasses import asdict
from pathlib import Path

from .. import kits, pending
from ..cell import corner_kit
from ..flow import commit, library_cells
from ..runs import BUILD, progress, say
from . import calc, deck
from .read import PathError, read_path

PATHS = kits.ROOT / "paths"
EDGES = ("rise", "fall")
ABSENT_KEY = "dolem:absent:{library}:{path}/{corner}"


class FlowError(Exception):
    pass


def path_bound(spec: dict | None = None) -> tuple[float, list]:
    """The specification's path bound (%) and loads (fF)."""
    spec = spec or kits.acceptance()
    try:
        return float(spec["paths"]["error_pct"]), [float(c) for c in spec["paths"]["loads_fF"]]
    except (KeyError, TypeError, ValueError) as e:
        raise FlowError(f"{kits.SPEC}: [paths] lacks error_pct or loads_fF ({e})") from None


def read_set(library: str, folder: Path | None = None) -> dict:
    """The library's path set: its input transition and its paths, each with its Verilog file."""
    folder = Path(folder or PATHS / library)
    source = folder / "paths.toml"
    try:
        data = tomllib.loads(source.read_text())
    except FileNotFoundError:
        raise FlowError(f"{source}: no path set") from None
    except tomllib.TOMLDecodeError as e:
        raise FlowError(f"{source}: {e}") from None
    try:
        slew = float(data["slew_ps"])
        paths = [dict(name=str(p["name"]), verilog=folder / str(p["verilog"]), input=p.get("input"),
                      kind=str(p["kind"])) for p in data["path"]]
    except (KeyError, TypeError, ValueError) as e:
        raise FlowError(f"{source}: every set needs slew_ps and [[path]] entries with name, verilog and kind "
                        f"({e})") from None
    names = [p["name"] for p in paths]
    if not paths or len(set(names)) != len(names) or not slew > 0:
        raise FlowError(f"{source}: paths {names} must be given once each, with a positive slew_ps")
    return dict(slew_ps=slew, paths=paths, source=source)


# one corner

def time_corner(library: str, corner: str, out: Path, folder: Path | None = None) -> dict:
    """Every path of the set at every load and edge of the specification: the calculator, then one
    ngspice process for every path, load and edge; writes and returns the corner's results."""
    kit = corner_kit(library, "plain", corner)
    bound, loads = path_bound()
    path_set = read_set(library, folder)
    models = calc.corner_models(library, corner)
    held = {kit.lib.short(name) for name in library_cells(kit, sorted(models.cards) + sorted(models.absent))}
    if held != set(models.cards):
        raise FlowError(f"{corner}: the merged library holds {sorted(held)}, the corner's passed cells are "
                        f"{sorted(models.cards)}")
    results, jobs = [], []
    for entry in path_set["paths"]:
        path = read_path(entry["verilog"], library, entry["input"])
        record = dict(name=entry["name"], kind=entry["kind"], verilog=str(entry["verilog"].relative_to(kits.ROOT)),
                      cells=[s.cell for s in path.stages], absent={}, jobs=[])
        try:
            calc.check_present(path, models)
        except calc.AbsentCell as e:
            record["absent"] = e.cells
            say(f"paths: {library} {corner} {entry['name']}: not timed, {e}")
            results.append(record)
            continue
        for load in loads:
            for edge in EDGES:
                timing = calc.time_path(path, models, edge, path_set["slew_ps"], load, entry["name"])
                jobs.append(deck.Job(entry["name"], path, timing))
                record["jobs"].append(dict(in_edge=edge, load_fF=load, calc=timing_record(timing)))
        results.append(record)

    # one ngspice process for the corner, in the results' folder
    say(f"paths: {library} {corner}: {len(jobs)} transients in one ngspice process")
    measured = deck.run_corner(kit, jobs, out.parent, progress=progress(f"paths {corner}", len(jobs)))
    by_job = {(m.name, m.in_edge, m.load_fF): m for m in measured}
    for record in results:
        for job in record["jobs"]:
            m = by_job.get((record["name"], job["in_edge"], job["load_fF"]))
            if m is None:
                raise FlowError(f"{corner} {record['name']}: no ngspice result for the {job['in_edge']} edge "
                                f"at {job['load_fF']:g} fF")
            job["ngspice"] = measured_record(m)
            job.update(compare_job(job["calc"], job["ngspice"]))
    corner_result = dict(library=library, corner=corner, slew_ps=path_set["slew_ps"], bound_pct=bound,
                         loads_fF=loads, paths=results)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(corner_result, indent=1) + "\n")
    return corner_result


def timing_record(t: calc.PathTiming) -> dict:
    out = asdict(t)
    out["stages"] = [asdict(s) for s in t.stages]
    return out


def measured_record(m) -> dict:
    return dict(delay_ps=m.delay_ps, transition_ps=m.transition_ps,
                stages=[dict(delay_ps=s.delay_ps, transition_ps=s.transition_ps) for s in m.stages])


def compare_job(calculated: dict, measured: dict) -> dict:
    """The path's delay error (%) against ngspice, and the stage whose delay is furthest off (ps)."""
    if len(calculated["stages"]) != len(measured["stages"]):
        raise FlowError(f"{len(calculated['stages'])} calculated stages against {len(measured['stages'])} measured")
    if not measured["delay_ps"] > 0:
        raise FlowError(f"ngspice path delay {measured['delay_ps']} ps is not positive")
    error = 100.0 * (calculated["delay_ps"] - measured["delay_ps"]) / measured["delay_ps"]
    offs = [c["delay_ps"] - m["delay_ps"] for c, m in zip(calculated["stages"], measured["stages"])]
    worst = worst_index([abs(o) for o in offs])
    return dict(error_pct=error, worst_stage=worst, worst_stage_error_ps=offs[worst])


def worst_index(values: list) -> int:
    """The index of the greatest value, the first of equals."""
    if not values:
        raise FlowError("no value to pick a worst from")
    best = 0
    for i, v in enumerate(values):
        if v > values[best]:
            best = i
    return best


# the gate

def path_errors(record: dict) -> list[tuple[float, float, dict]]:
    """(load fF, worst |error| % over the two edges, the worse job) per load of a timed path."""
    out = []
    loads = sorted({j["load_fF"] for j in record["jobs"]})
    for load in loads:
        jobs = [j for j in record["jobs"] if j["load_fF"] == load]
        if sorted(j["in_edge"] for j in jobs) != sorted(EDGES):
            raise FlowError(f"{record['name']} at {load:g} fF: edges {[j['in_edge'] for j in jobs]}, not both")
        worse = jobs[worst_index([abs(j["error_pct"]) for j in jobs])]
        out.append((load, abs(worse["error_pct"]), worse))
    return out


def worst_path(corners: list[dict]) -> tuple[str, str, float, float] | None:
    """(path, corner, load fF, |error| %) of the timed path furthest from ngspice; None where no path
    is timed. The first of equals, in the order given."""
    found = [(record["name"], result["corner"], load, error)
             for result in corners for record in result["paths"] if not record["absent"]
             for load, error, _ in path_errors(record)]
    if not found:
        return None
    return found[worst_index([f[3] for f in found])]


def gate(corners: list[dict], rows: dict) -> list[str]:
    """Problems: a timed path past the bound at a load, a corner that timed none of a path's loads,
    an untimed path with no pending row naming each absent cell and its error, a row for a timed one."""
    problems = []
    for result in corners:
        bound, library, corner = result["bound_pct"], result["library"], result["corner"]
        for record in result["paths"]:
            key = ABSENT_KEY.format(library=library, path=record["name"], corner=corner)
            if record["absent"]:
                reason = rows.get(key)
                if reason is None:
                    problems.append(f"{library} {corner} {record['name']}: not timed "
                                    f"({', '.join(sorted(record['absent']))} absent) and no row {key}")
                    continue
                for cell, miss in sorted(record["absent"].items()):
                    if f"{cell} absent at {corner}: {miss}" not in reason:
                        problems.append(f"{key}: the reason must give '{cell} absent at {corner}: {miss}'")
                continue
            if key in rows:
                problems.append(f"{key}: the path is timed at {corner}; remove the row")
            loads = sorted(j["load_fF"] for j in record["jobs"])
            if sorted(set(loads)) != sorted(result["loads_fF"]):
                problems.append(f"{library} {corner} {record['name']}: timed at {loads} fF, "
                                f"not the specification's {result['loads_fF']}")
            for load, error, job in path_errors(record):
                if error > bound:
                    problems.append(f"{library} {corner} {record['name']} at {load:g} fF: calculator "
                                    f"{job['calc']['delay_ps']:.2f} ps against ngspice "
                                    f"{job['ngspice']['delay_ps']:.2f} ps ({job['in_edge']} input), "
                                    f"{error:.2f} % past the bound of {bound:g} %")
    return problems


# the report

def _stage_label(job: dict, index: int) -> str:
    s = job["calc"]["stages"][index]
    label = f"{s['instance']} {s['cell']}"
    if s["kind"] != "cell":
        label += f" ({s['kind']})"
    return label


def render(corners: list[dict], library: str) -> str:
    bound = corners[0]["bound_pct"]
    out = [f"# Paths of {library}", "",
           f"Generated by `python -m dolem.path.flow report {library}` (run by `make paths`; `make reports` "
           f"copies it here) at commit {commit()}. Each path of `paths/{library}/` is timed by the calculator "
           f"on the corner's model cards and run at transistor level (decks/path.sp.j2, one ngspice process per "
           f"corner) on the kit's plain netlists, with a straight input ramp of {corners[0]['slew_ps']:g} ps.",
           "",
           "The extracted variant is not timed. It holds only the specification's cells, so most paths would "
           "need cells it does not have (design review, finding R22).",
           "",
           f"A path's error is the worst of its two input edges at each load, and the bound is {bound:g} %. "
           "Delays are from the input port's crossing to the output port's, and transitions are those of the "
           "output, both at the library's thresholds. The worst stage is the one whose delay is furthest from "
           "its own ngspice delay, measured at its own output.", "",
           "| path | corner | load (fF) | input | calculator delay (ps) | ngspice delay (ps) | error (%) | "
           "calculator transition (ps) | ngspice transition (ps) | worst stage | its error (ps) | "
           "extrapolated stages |",
           "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    summary = []
    for result in corners:
        for record in result["paths"]:
            if record["absent"]:
                continue
            for job in record["jobs"]:
                outside = [_stage_label(job, i) for i, s in enumerate(job["calc"]["stages"])
                           if not (s["slew_inside"] and s["load_inside"])]
                out.append(f"| {record['name']} | {result['corner']} | {job['load_fF']:g} | {job['in_edge']} | "
                           f"{job['calc']['delay_ps']:.2f} | {job['ngspice']['delay_ps']:.2f} | "
                           f"{job['error_pct']:+.2f} | {job['calc']['transition_ps']:.2f} | "
                           f"{job['ngspice']['transition_ps']:.2f} | {_stage_label(job, job['worst_stage'])} | "
                           f"{job['worst_stage_error_ps']:+.2f} | {', '.join(outside) or 'none'} |")
            errors = path_errors(record)
            worst = errors[worst_index([e[1] for e in errors])]
            summary.append(f"| {record['name']} | {result['corner']} | {worst[1]:.2f} | {worst[0]:g} | "
                           f"{'pass' if worst[1] <= bound else 'MISS'} |")
    out += ["", "## Worst error per path and corner", "",
            "| path | corner | worst error (%) | at load (fF) | verdict |", "|---|---|---|---|---|", *summary]
    untimed = [(result["corner"], record) for result in corners for record in result["paths"] if record["absent"]]
    out += ["", "## Paths not timed", ""]
    if untimed:
        out += ["A path is not timed at a corner whose library lacks one of its cells. Each stands in the "
                "pending list with the cell's own measured error.", "",
                "| path | corner | absent cell | its miss |", "|---|---|---|---|"]
        for corner, record in untimed:
            for cell, miss in sorted(record["absent"].items()):
                out.append(f"| {record['name']} | {corner} | {cell} | {miss} |")
    else:
        out.append("Every path is timed at every corner.")
    out += ["", "## Paths", "", "| path | kind | Verilog | cells on the path |", "|---|---|---|---|"]
    for record in corners[0]["paths"]:
        out.append(f"| {record['name']} | {record['kind']} | {record['verilog']} | {', '.join(record['cells'])} |")
    return "\n".join(out) + "\n"


def corner_file(library: str, corner: str) -> Path:
    return BUILD / "paths" / library / "plain" / corner / "results.json"


def read_corner(path: Path) -> dict:
    return calc.read_json(path, "no path results; make paths writes them")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dolem.path.flow")
    commands = parser.add_subparsers(dest="command", required=True)
    p = commands.add_parser("corner")
    p.add_argument("library")
    p.add_argument("corner")
    for name in ("report", "gate"):
        p = commands.add_parser(name)
        p.add_argument("library")
        p.add_argument("corners", nargs="+")
    args = parser.parse_args(argv)
    try:
        if args.command == "corner":
            time_corner(args.library, args.corner, corner_file(args.library, args.corner))
            say(f"paths: wrote {corner_file(args.library, args.corner)}")
            return 0
        corners = [read_corner(corner_file(args.library, c)) for c in args.corners]
        if args.command == "report":
            sys.stdout.write(render(corners, args.library))
            return 0
        problems = gate(corners, dict(pending.read(pending.PENDING)))
        worst = worst_path(corners)
        if worst is None:
            problems.append(f"{args.library}: no path is timed at {', '.join(args.corners)}")
        else:
            say(f"paths: {args.library}: worst path {worst[0]} at {worst[1]}, {worst[2]:g} fF: {worst[3]:.2f} % "
                f"(bound {corners[0]['bound_pct']:g} %)")
        for line in problems:
            say(f"paths: {line}")
        say(f"paths: {args.library}: {'MISS' if problems else 'every timed path within the bound'}")
        return 1 if problems else 0
    except Exception as e:  # every failure names its file, path or corner
        print(f"dolem: paths {args.command} failed: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
