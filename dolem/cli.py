"""DOLEM command line."""
from __future__ import annotations

import argparse
import json
import sys
import tomllib

from . import flow, gates, kits, liberty, pending, runs
from .cell import corner_kit
from .liberty import extrapolation_note

PENDING = pending.PENDING


def cell_problems(lib, config: str, corner: str, cells: list[str], results: dict, in_library: set, rows: dict,
                  listed: set, judged: bool = True) -> list[str]:
    """Every cell of the corner either passed every gate and is in the merged library, or
    missed, is out of it and stands in the pending list by name with its measured error; the
    sign-off configuration lists every cell of the corner, so that sign-off judges the missing
    ones missing. At a corner left out of sign-off the corner's row names each missed cell with
    its error, since signoff judges no cell there and a cell's own row would hold nothing open."""
    problems = []
    for cell in cells:
        result = results.get(cell)
        if result is None:
            problems.append(f"{cell}: not fitted")
            continue
        name = lib.cell(cell)
        key = pending.cell_key(config, name, corner)
        if result["passed"]:
            if name not in in_library:
                problems.append(f"{cell}: passed but is not in the merged library")
            if key in rows:
                problems.append(f"{key}: the cell passed; remove the row")
        else:
            if name in in_library:
                problems.append(f"{cell}: missed a gate but is in the merged library")
            if judged:
                problems += pending.check_cell_row(rows, config, name, corner, result["miss"])
                continue
            corner_key = pending.corner_key(config, corner)
            if key in rows:
                problems.append(f"{key}: {corner} is left out of sign-off; name the cell in {corner_key}")
            if f"{cell}: {result['miss']}" not in rows.get(corner_key, ""):
                problems.append(f"{corner_key}: the reason must give '{cell}: {result['miss']}'")
    wanted = {lib.cell(c) for c in cells}
    if listed != wanted:
        problems.append(f"signoff/{config}.toml [library] cells {sorted(listed)} are not the corner's cells "
                        f"{sorted(wanted)}")
    return problems


def gates_report(kit, cells, pending_path=PENDING) -> list[str]:
    """cell_problems on the built corner, with a line per cell."""
    summary = json.loads(flow.summary_path(kit).read_text())
    in_library = flow.library_cells(kit, cells)
    config = tomllib.loads((kits.ROOT / "signoff" / f"{kit.config}.toml").read_text())
    listed = set(config.get("library", {}).get("cells", []))
    for cell in cells:
        result = summary["cells"].get(cell)
        if result is None:
            continue
        worst = result["worst_heldout"]
        flow.say(f"gates: {cell}: {'pass' if result['passed'] else 'MISS ' + result['miss']}; worst held-out "
                 f"{worst['arc']} {worst['worst_ratio']:.2f} of the bound (delay {worst['delay_pct']:.2f} %, "
                 f"{worst['delay_ps']:.2f} ps; transition {worst['transition_pct']:.2f} %, "
                 f"{worst['transition_ps']:.2f} ps); worst probe {result['worst_probe']['arc']} "
                 f"{result['worst_probe']['worst_ratio']:.2f} of the bound")
    cap = summary["capacitance"]
    iso = summary.get("alpha_iso_fF_per_um")
    flow.say(f"gates: input capacitance: alpha {summary['alpha_fF_per_um']:.4f} fF/um, alpha_iso "
             f"{'not fitted' if iso is None else f'{iso:.4f} fF/um'}, worst pin "
             f"{cap['worst']['cell']} {gates.pin_label(cap['worst'])} {cap['worst']['error_fF']:+.3f} fF "
             f"(bound {cap['bound_fF']} fF)")
    rows = dict(pending.read(pending_path))
    judged = kits.judged_corners(kit.lib, kit.variant)[kit.corner.name]
    return (pending.check_corner_row(rows, kit.config, kit.corner.name, judged)
            + cell_problems(kit.lib, kit.config, kit.corner.name, cells, summary["cells"], in_library, rows, listed,
                            judged))


def announce(kit) -> None:
    """Flag a corner outside the specification's temperature range on the command line."""
    note = extrapolation_note(kit.corner.name, kit.corner.temp)
    if note:
        flow.say(note)


def time_one_path(args) -> int:
    """`dolem path`: the stage table and path figures per input edge."""
    from .path import calc, read

    flow.say(f"path: reading {args.verilog} against {args.library}'s cells (Yosys)")
    path = read.read_path(args.verilog, args.library, args.input)
    flow.say(f"path: {path.module}, {path.input} to {path.output}, {len(path.stages)} cells; "
             f"reading the model cards of {args.corner}")
    models = calc.corner_models(args.library, args.corner, models=args.models)
    for edge in ("rise", "fall") if args.edge == "both" else (args.edge,):
        timing = calc.time_path(path, models, edge, args.slew, args.load)
        print("\n".join(calc.stage_table(timing)), flush=True)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="dolem", description="DOLEM: characterise, fit, gate and merge")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("simulate", "fit", "merge", "gates"):
        p = commands.add_parser(name)
        p.add_argument("library")
        p.add_argument("variant")
        p.add_argument("corner")
        p.add_argument("cells", nargs="+")
    p = commands.add_parser("pending")
    p.add_argument("path")
    p = commands.add_parser("path", help="time a Yosys-mapped path on a corner's model cards")
    p.add_argument("library")
    p.add_argument("corner")
    p.add_argument("verilog")
    p.add_argument("--load", type=float, required=True, help="output load, fF")
    p.add_argument("--slew", type=float, required=True, help="input transition, ps")
    p.add_argument("--edge", choices=("rise", "fall", "both"), default="both", help="input edge")
    p.add_argument("--input", help="the path's input port, where several reach the output")
    p.add_argument("--models", help="the folder of model cards (default build/models, where make writes them)")
    args = parser.parse_args(argv)
    try:
        if args.command == "path":
            return time_one_path(args)
        if args.command == "pending":
            problems = pending.check(pending.read(args.path))
        else:
            kit = corner_kit(args.library, args.variant, args.corner)
            announce(kit)
            problems = []
            if args.command == "simulate":
                for cell in args.cells:
                    flow.say(f"simulated {kit.lib.name} {kit.variant} {kit.corner.name} {cell}: "
                             f"{runs.simulate(kit, cell)}")
            elif args.command == "fit":
                s = flow.fit_corner(kit, args.cells)
                flow.say(f"{kit.corner.name}: tau {s['tau_ps']:.3f} ps, alpha {s['alpha_fF_per_um']:.4f} fF/um, "
                         f"p_inv {s['p_inv']:.3f}")
            elif args.command == "merge":
                out = flow.merge(kit, args.cells)
                if out is None:
                    flow.say(f"{kit.corner.name} is left out of sign-off "
                             f"({pending.corner_key(kit.config, kit.corner.name)}): no merged library written")
                else:
                    flow.say(f"wrote {out}")
            else:
                problems = gates_report(kit, args.cells)
        for line in problems:
            flow.say(f"{args.command}: {line}")
        return 1 if problems else 0
    except Exception as e:  # every failure names its file; the exit code carries it to make
        print(f"dolem: {args.command} failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
