"""Error histograms of a corner."""
from __future__ import annotations

import csv
import hashlib
import json
import math
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator

from . import flow, kits, mle, pending, runs
from .card import read_card
from .cell import corner_kit
from .kits import ROOT
from .liberty import read_library, text
from .measure import read_csv

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
REFERENCE_COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")

KIT_RANGE_PCT = 50.0
KIT_BIN_PCT = 2.0
HELDOUT_BIN_PCT = 0.25
HELDOUT_RANGE_PCT = 6.0

# The reference CSV rounds own_ps and kit_ps to 6 significant digits, which moves its median
# by about 1e-4 % from signoff's. A wider gap means the CSV and the report are from different runs.
AGREEMENT_PCT = 0.01


class HistogramError(Exception):
    """A comparison that can't be read, or that belongs to another build."""


def _relative(path: Path) -> str:
    path = Path(path)
    try:
        return str(path.resolve().relative_to(ROOT))
    except ValueError:
        return str(path)


# kit comparison

def read_reference(path) -> list[tuple[str, str, float, float]]:
    """(cell, table, own ps, kit ps) of every entry of signoff's comparison with the kit."""
    path = Path(path)
    try:
        handle = open(path, newline="")
    except FileNotFoundError:
        raise HistogramError(f"{path}: no such file") from None
    with handle:
        # check the header
        reader = csv.DictReader(handle)
        header = reader.fieldnames
        if not header:
            raise HistogramError(f"{path}: line 1: empty file")
        missing = [c for c in REFERENCE_COLUMNS if c not in header]
        if missing:
            raise HistogramError(f"{path}: line 1: no column {', '.join(missing)}")
        # read each entry, failing on the first that does not parse
        rows = []
        for row in reader:
            line = reader.line_num
            if None in row or None in row.values():
                raise HistogramError(f"{path}: line {line}: not the {len(header)} fields of the header")
            if row["table"] not in TABLES:
                raise HistogramError(f"{path}: line {line}: table {row['table']!r} is not one of "
                                     f"{', '.join(TABLES)}")
            values = []
            for column in ("own_ps", "kit_ps"):
                try:
                    value = float(row[column])
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise HistogramError(f"{path}: line {line}: {column} {row[column]!r} is not a finite number")
                values.append(value)
            own, kit = values
            if kit == 0:
                raise HistogramError(f"{path}: line {line}: kit_ps is 0, and the error is relative to it")
            rows.append((row["cell"], row["table"], own, kit))
    if not rows:
        raise HistogramError(f"{path}: no entries under the header")
    return rows


def kit_errors(rows) -> dict[str, np.ndarray]:
    """Signed error of each entry in % of |kit|, per table kind."""
    out = {}
    for kind in TABLES:
        pairs = np.array([(own, kit) for _, k, own, kit in rows if k == kind], float).reshape(-1, 2)
        out[kind] = 100 * (pairs[:, 0] - pairs[:, 1]) / np.abs(pairs[:, 1])
    return out


def kit_medians(path) -> dict:
    """Median of |own - kit| / |kit| in % per table kind and over every entry ('all'), as
    signoff computes its kit median. An even count takes the mean of the two middle values."""
    return medians_of(read_reference(path))


def medians_of(rows) -> dict:
    """kit_medians of rows already read."""
    errors = {}
    for _, kind, own, kit in rows:
        errors.setdefault(kind, []).append(abs(own - kit) / abs(kit) * 100)
    out = {kind: statistics.median(errors[kind]) for kind in TABLES if kind in errors}
    out["all"] = statistics.median([e for kind in errors for e in errors[kind]])
    return out


def signoff_section(report: Path, section: str) -> dict:
    """One top-level section of signoff's report.json."""
    try:
        found = json.loads(Path(report).read_text())[section]
    except FileNotFoundError:
        raise HistogramError(f"{report}: no signoff report") from None
    except (json.JSONDecodeError, KeyError, TypeError) as e:
        raise HistogramError(f"{report}: not a signoff report with {section} ({e})") from None
    if not isinstance(found, dict):
        raise HistogramError(f"{report}: not a signoff report with {section} (not a table)")
    return found


def signoff_figure(report: Path, corner: str, variant: str) -> float:
    """signoff's kit median of a corner and variant (%), from its report.json."""
    key = f"kit_median_error_{corner}_{variant}_pct"
    value = signoff_section(report, "figures").get(key)
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise HistogramError(f"{report}: no figure {key}")
    return float(value)


def judged_library(report: Path, merged: Path) -> None:
    """Fail unless the signoff run of the report read the merged Liberty as it is now."""
    inputs = signoff_section(report, "inputs")
    key = _relative(merged)
    try:
        now = hashlib.sha256(Path(merged).read_bytes()).hexdigest()
    except FileNotFoundError:
        raise HistogramError(f"{merged}: no merged library") from None
    if key not in inputs:
        raise HistogramError(f"{report}: signoff did not read {key}; run signoff again")
    if inputs[key] != now:
        raise HistogramError(f"{report}: signoff read another {key} than the one built now; run signoff again")


def reference_bound(variant: str, limits: Path, spec: Path = kits.SPEC) -> tuple[float, str]:
    """The bound (%) on the kit median and where it was read: the locked limits, or the
    specification where the limits do not give it. The two must agree where both do."""
    # read whichever of the two files gives the bound
    found = []
    for path, table, key in ((limits, "limits", f"reference_{variant}_pct"),
                             (spec, "reference", f"{variant}_median_pct")):
        try:
            data = tomllib.loads(Path(path).read_text())
        except FileNotFoundError:
            continue
        except tomllib.TOMLDecodeError as e:
            raise HistogramError(f"{path}: {e}") from None
        value = data.get(table, {}).get(key)
        if value is None:
            continue
        if not isinstance(value, (int, float)) or not value > 0:
            raise HistogramError(f"{path}: [{table}] {key} = {value!r} is not a positive number")
        found.append((float(value), f"{_relative(path)} [{table}] {key}"))

    # fail where neither gives it or the two differ
    if not found:
        raise HistogramError(f"no reference bound for {variant} in {limits} or {spec}")
    if len({v for v, _ in found}) > 1:
        raise HistogramError(f"reference bounds differ: {' against '.join(f'{v:g} % in {w}' for v, w in found)}")
    return found[0]


# held-out points

def heldout_errors(card: dict, rows, where) -> dict[str, np.ndarray]:
    """Signed error of the card's models against ngspice at each held-out point, in % of
    |ngspice|, per table kind."""
    arcs = {a["key"]: a for a in card["arcs"]}
    tau = card["tau_ps"]
    out = {kind: [] for kind in TABLES}
    seen = set()
    for line, r in enumerate(rows, 2):
        if r.role != "heldout":
            continue
        a = arcs.get(r.arc)
        if a is None or a["out_edge"] != r.out_edge:
            raise HistogramError(f"{where}: line {line}: arc {r.arc} ({r.out_edge}) is not on the model card "
                                 f"of {card['cell']}")
        seen.add(r.arc)
        edge = a["out_edge"]
        for kind, model, truth, what in (
                (f"cell_{edge}", mle.delay(a, tau, r.slew_ps, r.load_fF), r.delay_ps, "delay"),
                (f"{edge}_transition", mle.transition(a, tau, r.slew_ps, r.load_fF), r.transition_ps, "transition")):
            if truth == 0:
                raise HistogramError(f"{where}: line {line}: ngspice {what} is 0 ps, and the error is relative to it")
            out[kind].append(100 * (float(model) - truth) / abs(truth))
    # fail on a model with no held-out point
    missing = sorted(set(arcs) - seen)
    if missing:
        raise HistogramError(f"{where}: no held-out point of {', '.join(missing)}")
    return {kind: np.array(v, float) for kind, v in out.items()}


# corner sources

@dataclass(frozen=True)
class Sources:
    """Where the figures of one library, variant and corner are read."""

    library: str
    variant: str
    corner: str
    temperature_C: float
    kit_ships_corner: bool
    judged: bool  # the configuration hands signoff the corner's library
    prefix: str  # full cell name = prefix + short name
    reference: Path  # signoff's comparison with the kit's tables
    report: Path  # signoff's report.json
    merged: Path  # the corner's merged Liberty
    cell_libraries: dict  # short name -> per-cell Liberty (written for the cells that passed)
    models: Path  # model card folder
    passed: dict  # short name -> passed every gate (corner summary)
    cards: dict  # short name -> model card
    measurements: dict  # short name -> measure.csv


def read_passed(summary: Path) -> dict:
    """{cell: passed} of the corner summary."""
    try:
        cells = json.loads(Path(summary).read_text())["cells"]
        return {c: bool(r["passed"]) for c, r in cells.items()}
    except FileNotFoundError:
        raise HistogramError(f"{summary}: no corner summary") from None
    except (json.JSONDecodeError, KeyError, TypeError, AttributeError) as e:
        raise HistogramError(f"{summary}: not a corner summary with cells and passed ({e})") from None


def sources(library: str, variant: str, corner: str) -> Sources:
    """The build's files of a corner, as the flow and signoff write them."""
    kit = corner_kit(library, variant, corner)
    signoff = runs.BUILD / "signoff" / kit.config
    passed = read_passed(flow.summary_path(kit))
    return Sources(
        library=library, variant=variant, corner=corner, temperature_C=kit.corner.temp,
        kit_ships_corner=kit.lib.has_shipped_table(corner), prefix=kit.lib.prefix,
        judged=kits.judged_corners(kit.lib, variant)[corner],
        reference=signoff / "models" / f"reference.{corner}.csv", report=signoff / "report.json",
        merged=flow.merged_path(kit), cell_libraries={c: flow.lib_path(kit, c) for c in passed},
        models=flow.summary_path(kit).parent, passed=passed,
        cards={c: flow.card_path(kit, c) for c in passed},
        measurements={c: runs.run_dir(kit, c) / "measure.csv" for c in passed})


def left_out_key(src: Sources) -> str:
    """signoff's key of a corner left out of a configuration."""
    return pending.corner_key(kits.config_name(kits.library(src.library), src.variant), src.corner)


def library_cells(src: Sources) -> list[str]:
    """Short names of the cells in the corner's library, held to the corner summary's verdicts: the
    merged Liberty's, or the per-cell files' at a corner left out of sign-off, which has none."""
    if src.judged:
        names = {text(g.args[0]) for g in read_library(src.merged).get_groups("cell")}
    elif src.merged.exists():
        raise HistogramError(f"{src.merged}: {src.corner} is left out of sign-off, but its merged library was written")
    else:
        names = {text(g.args[0]) for path in src.cell_libraries.values() if Path(path).exists()
                 for g in read_library(path).get_groups("cell")}

    # check the library against the summary's verdicts
    strange = sorted(n for n in names if not n.startswith(src.prefix) or n[len(src.prefix):] not in src.passed)
    if strange:
        raise HistogramError(f"{src.merged}: {', '.join(strange)} not in the corner summary")
    cells = sorted(n[len(src.prefix):] for n in names)
    passed = sorted(c for c, ok in src.passed.items() if ok)
    if cells != passed:
        raise HistogramError(f"{src.merged} holds {', '.join(cells) or 'no cell'}, but {', '.join(passed) or 'none'} "
                             "passed; "
                             "the library and the summary are from different runs")
    return cells


def kit_figures(src: Sources, cells: list[str]):
    """Rows of signoff's comparison at the corner, None where the kit ships no table there or the
    corner is left out of sign-off."""
    if not src.judged:
        return None
    if not src.reference.exists():
        if not src.kit_ships_corner:
            return None
        raise HistogramError(f"{src.reference}: no such file, though the kit ships {src.corner}; "
                             "run signoff first")
    rows = read_reference(src.reference)
    say(f"{src.corner}: {len(rows)} entries of {_relative(src.reference)}")

    # check that signoff compared the library as built
    judged_library(src.report, src.merged)
    compared = sorted({cell for cell, _, _, _ in rows})
    wanted = sorted(src.prefix + c for c in cells)
    if compared != wanted:
        raise HistogramError(f"{src.reference} compares {', '.join(compared)}, but the library holds "
                             f"{', '.join(wanted)}; run signoff again")
    return rows


def heldout_figures(src: Sources, cells: list[str]) -> dict[str, np.ndarray]:
    """Held-out errors (%) of every cell in the library, per table kind."""
    out = {kind: [] for kind in TABLES}
    for cell in cells:
        card = read_card(src.cards[cell])
        errors = heldout_errors(card, read_csv(src.measurements[cell]), src.measurements[cell])
        say(f"{src.corner} {cell}: {errors['cell_rise'].size + errors['cell_fall'].size} held-out points")
        for kind in TABLES:
            out[kind] += errors[kind].tolist()
    return {kind: np.array(v, float) for kind, v in out.items()}


# figure

def say(message: str) -> None:
    print(f"dolem: histogram: {message}", file=sys.stderr, flush=True)


def _series(ax, errors: dict, kinds, bins, unit: str, notes: list[str]) -> None:
    for kind in kinds:
        values = errors[kind]
        ax.hist(np.clip(values, bins[0], bins[-1]), bins=bins, histtype="step", linewidth=1.5,
                label=f"{kind}, {unit} {len(values)}")
    ax.axvline(0.0, color="0.6", linewidth=0.8)
    ax.yaxis.set_major_locator(MaxNLocator(integer=True))

    # leave headroom so that the notes and the legend sit above the bars
    ax.set_ylim(0, ax.get_ylim()[1] * 1.45)
    ax.text(0.02, 0.97, "\n".join(notes), transform=ax.transAxes, va="top", fontsize=8,
            bbox=dict(boxstyle="round", facecolor="white", edgecolor="0.8"))
    ax.legend(loc="upper right", fontsize=8)


def _kit_panel(ax, errors, kinds, medians: dict, bound_pct: float) -> None:
    bins = np.arange(-KIT_RANGE_PCT, KIT_RANGE_PCT + KIT_BIN_PCT / 2, KIT_BIN_PCT)
    outside = sum(int(np.sum(np.abs(errors[k]) > KIT_RANGE_PCT)) for k in kinds)
    notes = [f"median |error| of {k} {medians[k]:.2f} %" for k in kinds]
    notes.append(f"bound on the median of all entries {bound_pct:g} %")
    notes.append(f"entries beyond ±{KIT_RANGE_PCT:g} % (drawn in the end bins): {outside}")
    _series(ax, errors, kinds, bins, "entries", notes)
    ax.set_xlabel("(own − kit) / |kit| (%)")
    ax.set_ylabel("table entries")


def _heldout_panel(ax, errors, kinds, bound: tuple[float, float]) -> None:
    bound_pct, floor_ps = bound
    reach = max([HELDOUT_RANGE_PCT] + [float(np.max(np.abs(errors[k]))) for k in kinds if errors[k].size])
    top = HELDOUT_BIN_PCT * math.ceil(reach / HELDOUT_BIN_PCT)
    bins = np.arange(-top, top + HELDOUT_BIN_PCT / 2, HELDOUT_BIN_PCT)
    for x in (-bound_pct, bound_pct):
        ax.axvline(x, color="0.3", linestyle="--", linewidth=0.8)
    notes = [f"dashed: held-out bound ±{bound_pct:g} %", f"(or {floor_ps:g} ps, whichever is larger)"]
    notes += [f"median |error| of {k} {np.median(np.abs(errors[k])):.2f} %" for k in kinds if errors[k].size]
    _series(ax, errors, kinds, bins, "points", notes)
    ax.set_xlabel("(model − ngspice) / |ngspice| (%)")
    ax.set_ylabel("held-out points")


def _empty_panel(ax, message: str) -> None:
    ax.set_axis_off()
    ax.text(0.5, 0.5, message, transform=ax.transAxes, ha="center", va="center", fontsize=12,
            bbox=dict(boxstyle="round", facecolor="0.95", edgecolor="0.6"))


def plot(src: Sources, out: Path, kit_bound_pct: float, heldout_bound: tuple[float, float], commit: str) -> dict:
    """Delay and transition error histograms against the kit's tables and against ngspice at
    the held-out points, written as a PNG. Returns the counts drawn."""
    cells = library_cells(src)
    left_out = sorted(c for c, ok in src.passed.items() if not ok)

    # read both comparisons
    rows = kit_figures(src, cells)
    held = heldout_figures(src, cells)
    if not any(v.size for v in held.values()):
        raise HistogramError(f"{src.models}: no held-out point in {', '.join(cells)}")

    # draw four panels, delay left and transition right
    fig = Figure(figsize=(12, 9), layout="constrained")
    FigureCanvasAgg(fig)
    axes = fig.subplots(2, 2)
    groups = (("Delay", ("cell_rise", "cell_fall")), ("Transition", ("rise_transition", "fall_transition")))
    for col, (name, kinds) in enumerate(groups):
        ax = axes[0][col]
        ax.set_title(f"{name} against the kit's tables")
        if rows is None and not src.judged:
            _empty_panel(ax, f"left out of sign-off\n(signoff/pending {left_out_key(src)})")
        elif rows is None:
            _empty_panel(ax, f"no kit table at this corner\n(the kit ships no Liberty for {src.corner})")
        else:
            _kit_panel(ax, kit_errors(rows), kinds, medians_of(rows), kit_bound_pct)
        ax = axes[1][col]
        ax.set_title(f"{name} against ngspice at the held-out points")
        _heldout_panel(ax, held, kinds, heldout_bound)

    # name the run in the title and the note
    fig.suptitle(f"{src.library} {src.variant} {src.corner}, {src.temperature_C:g} C: errors of the fitted "
                 f"models of {len(cells)} cell{'' if len(cells) == 1 else 's'} in the library", fontsize=13)
    note = f"Made by python -m dolem.histogram at commit {commit}. "
    if rows is None and not src.judged:
        note += (f"The {src.corner} library is left out of sign-off (signoff/pending {left_out_key(src)}), so "
                 "signoff compared none of it with the kit. ")
    elif rows is None:
        note += (f"The kit ships no table at {src.corner}, so signoff (report {_relative(src.report)}) has no "
                 "comparison with it. ")
    else:
        note += f"Kit errors from {_relative(src.reference)} of the signoff run reported in {_relative(src.report)}. "
    note += f"Held-out errors from the model cards in {_relative(src.models)} and their ngspice runs. "
    note += (f"Left out of the library and of these histograms: {', '.join(left_out)}." if left_out
             else "No cell of the corner was left out of the library.")
    fig.get_layout_engine().set(rect=(0, 0.06, 1, 0.94))
    fig.text(0.01, 0.01, "\n".join(textwrap.wrap(note, 190)), fontsize=7.5, va="bottom")

    # write the file
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=110)
    return dict(cells=cells, left_out=left_out, kit_entries=None if rows is None else len(rows),
                heldout_points=sum(v.size for v in held.values()) // 2)


# medians table

def medians_table(src: Sources, bound: tuple[float, str]) -> tuple[str, list[str]]:
    """The Markdown table of the corner's kit medians beside signoff's figure, and the
    problems found (the CSV's median off signoff's by more than AGREEMENT_PCT)."""
    if not src.judged:
        return (f"The {src.corner} library is left out of sign-off (signoff/pending row "
                f"{left_out_key(src)}), so signoff compared none of it with the kit here.\n"), []
    if not src.reference.exists() and not src.kit_ships_corner:
        return (f"signoff has no kit table at {src.corner} (the kit ships no Liberty for that corner), "
                "so there is no median against the kit.\n"), []
    rows = kit_figures(src, library_cells(src))

    # count and take the medians per table kind
    medians = medians_of(rows)
    counts = {}
    for _, kind, _, _ in rows:
        counts[kind] = counts.get(kind, 0) + 1
    counts["all"] = sum(counts.values())
    figure = signoff_figure(src.report, src.corner, src.variant)

    # write the table
    bound_pct, bound_source = bound
    out = [f"Median error against the kit's tables, {src.library} {src.variant} {src.corner}, "
           f"|own − kit| / |kit| over the entries of {_relative(src.reference)}.", "",
           "| table | entries | median error against the kit (%) | bound (%) | signoff's figure (%) |",
           "|---|---|---|---|---|"]
    for kind in TABLES + ("all",):
        if kind not in medians:
            out.append(f"| {kind} | 0 | no entries | {bound_pct:g} | - |")
            continue
        shown = f"{figure:.4f}" if kind == "all" else "-"
        out.append(f"| {kind} | {counts[kind]} | {medians[kind]:.4f} | {bound_pct:g} | {shown} |")
    out += ["", f"signoff holds the median over all entries to the bound, read from {bound_source}. Its "
            f"figure is kit_median_error_{src.corner}_{src.variant}_pct of {_relative(src.report)}. The CSV "
            "rounds own_ps and kit_ps to 6 significant digits, so its median can differ from signoff's in "
            "the fourth decimal."]

    # check the CSV against signoff's own figure
    problems = []
    if abs(medians["all"] - figure) > AGREEMENT_PCT:
        problems.append(f"{src.reference}: median {medians['all']:.4f} % against signoff's {figure:.4f} % in "
                        f"{src.report}, more than {AGREEMENT_PCT} % apart; the two are from different runs")
    return "\n".join(out) + "\n", problems


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 5 and argv[0] == "plot":
            library, variant, corner, out = argv[1:]
            say(f"{library} {variant} {corner}: reading the build")
            src = sources(library, variant, corner)
            bound = reference_bound(variant, kits.limits_path(kits.library(library), variant))
            arcs = kits.acceptance()["arcs"]
            heldout = (arcs["heldout_error_pct"], arcs["heldout_error_ps"])
            drawn = plot(src, Path(out), bound[0], heldout, flow.commit())
            kit_text = ("no kit table" if drawn["kit_entries"] is None
                        else f"{drawn['kit_entries']} kit entries")
            say(f"{corner}: {kit_text}, {drawn['heldout_points']} held-out points of "
                f"{len(drawn['cells'])} cells; left out {', '.join(drawn['left_out']) or 'none'}")
            say(f"wrote {out}")
            return 0
        if len(argv) == 4 and argv[0] == "medians":
            library, variant, corner = argv[1:]
            say(f"{library} {variant} {corner}: reading signoff's comparison with the kit")
            src = sources(library, variant, corner)
            bound = reference_bound(variant, kits.limits_path(kits.library(library), variant))
            table, problems = medians_table(src, bound)
            sys.stdout.write(table)
            for p in problems:
                say(p)
            return 1 if problems else 0
    except Exception as e:  # every failure names its file
        print(f"dolem: histogram failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    print("usage: python -m dolem.histogram plot LIBRARY VARIANT CORNER OUT.png | medians LIBRARY VARIANT CORNER",
          file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main())
