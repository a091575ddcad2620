"""DOLEM's command line: the steps that make runs, one target each."""
from __future__ import annotations

import argparse
import sys

import json
import tomllib

from . import flow, kits, liberty, pending

PENDING = kits.ROOT / "signoff" / "pending"


def gates_report(lib_name, variant, corner_name, cells) -> list[str]:
    """Every cell of the corner either passed every gate and is in the merged library,
    or missed and stands in signoff/pending by name; prints one line per cell."""
    lib = kits.library(lib_name)
    corner = kits.corner(lib, corner_name, variant)
    summary = json.loads((flow.BUILD / "models" / lib.name / variant / corner.name / "corner.json").read_text())
    merged = liberty.read_library(flow.merged_path(lib, variant, corner))
    in_lib = {str(g.args[0]).strip('"') for g in merged.groups if g.group_name == "cell"}
    rows = dict(pending.read(PENDING))
    config = lib.config + kits.VARIANTS[variant]
    problems = []
    for cell in cells:
        r = summary["cells"].get(cell)
        if r is None:
            problems.append(f"{cell}: not fitted")
            continue
        full = lib.cell(cell)
        key = pending.cell_key(config, full, corner.name)
        w = r["worst_heldout"]
        print(f"dolem: gates: {cell}: {'pass' if r['passed'] else 'MISS'}; worst held-out {w['arc']} "
              f"{w['worst_ratio']:.2f} of the bound (delay {w['delay_pct']:.2f} %, {w['delay_ps']:.2f} ps; "
              f"transition {w['transition_pct']:.2f} %, {w['transition_ps']:.2f} ps)")
        if r["passed"] and full not in in_lib:
            problems.append(f"{cell}: passed but is not in the merged library")
        if r["passed"] and key in rows:
            problems.append(f"{key}: the cell passed; remove the row")
        if not r["passed"] and full in in_lib:
            problems.append(f"{cell}: missed a gate but is in the merged library")
        if not r["passed"] and key not in rows:
            problems.append(f"{cell}: missed a gate and has no row {key} in signoff/pending")
    cfg = tomllib.loads((kits.ROOT / "signoff" / f"{config}.toml").read_text())
    listed = set(cfg.get("library", {}).get("cells", []))
    passed = {lib.cell(c) for c in cells if summary["cells"].get(c, {}).get("passed")}
    if listed != passed:
        problems.append(f"signoff/{config}.toml [library] cells {sorted(listed)} are not the cells that "
                        f"passed {sorted(passed)}")
    cap = summary["capacitance"]
    print(f"dolem: gates: input capacitance: alpha {summary['alpha_fF_per_um']:.4f} fF/um, worst pin "
          f"{cap['worst']['cell']} {cap['worst']['pin']} {cap['worst']['error_fF']:+.3f} fF "
          f"(bound {cap['bound_fF']} fF)")
    return problems


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="dolem", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name in ("simulate", "fit", "merge", "gates"):
        p = sub.add_parser(name)
        p.add_argument("library")
        p.add_argument("variant")
        p.add_argument("corner")
        p.add_argument("cells", nargs="+")
    p = sub.add_parser("pending")
    p.add_argument("path")
    args = ap.parse_args(argv)
    try:
        if args.cmd == "simulate":
            for cell in args.cells:
                rd = flow.simulate(args.library, args.variant, args.corner, cell)
                print(f"dolem: simulated {args.library} {args.variant} {args.corner} {cell}: {rd}")
        elif args.cmd == "fit":
            s = flow.fit_corner(args.library, args.variant, args.corner, args.cells)
            print(f"dolem: {args.corner}: tau {s['tau_ps']:.3f} ps, alpha {s['alpha_fF_per_um']:.4f} fF/um, "
                  f"p_inv {s['p_inv']:.3f}")
            for cell, r in s["cells"].items():
                w = r["worst_heldout"]
                print(f"dolem: {cell}: {'pass' if r['passed'] else 'MISS'}; worst held-out {w['arc']} "
                      f"{w['worst_ratio']:.2f} of the bound at {w['worst_at']}")
        elif args.cmd == "gates":
            problems = gates_report(args.library, args.variant, args.corner, args.cells)
            for line in problems:
                print(f"dolem: gates: {line}")
            if problems:
                return 1
        elif args.cmd == "pending":
            problems = pending.check(pending.read(args.path))
            for line in problems:
                print(f"dolem: pending: {line}")
            if problems:
                return 1
        elif args.cmd == "merge":
            print(f"dolem: wrote {flow.merge(args.library, args.variant, args.corner, args.cells)}")
    except Exception as e:  # every failure names its file; the exit code carries it to make
        print(f"dolem: {args.cmd} failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
