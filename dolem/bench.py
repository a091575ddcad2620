"""Simulation cost benchmark."""
from __future__ import annotations

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from dataclasses import dataclass, replace
from pathlib import Path

from . import flow, kits, measure
from .kits import ROOT

RUN_ROLES = ("fit", "heldout", "halfstep", "probe", "stage")

# the release's count
SKY130_CELLS, SKY130_CORNERS, SKY130_VARIANTS = 33, 4, 2
SG13G2_CELLS, SG13G2_CORNERS = 19, 3
RELEASE_ARC_EDGES = 1640
CORES = 2
LIMIT_2_CORES_MIN = 110.0
LIMIT_CI_MIN = 60.0

CI_PATH = "/usr/local/bin:/usr/bin:/bin"
CI_CORES = "0,1"
LOAD_CONTROL = (".control", "set num_threads=1", "op", 'echo "DOLEM done"', "quit", ".endc", ".end")
INCLUDE = re.compile(r"^\.(lib|include|inc)\s+(\"[^\"]*\"|'[^']*'|\S+)", re.I)


class BenchError(Exception):
    pass


def say(message: str) -> None:
    print(f"bench: {message}", file=sys.stderr, flush=True)


def tool(name: str) -> str:
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not on PATH; the bench needs it")
    return path


# transients of a run folder

@dataclass(frozen=True)
class Counts:
    cell: str
    arc_edge_states: int
    fit: tuple[int, int]  # fewest and most per arc-edge-state
    heldout: tuple[int, int]
    halfstep: int
    caps: int
    transients: int
    corner: str = ""
    probe: tuple[int, int] = (0, 0)  # fewest and most per arc-edge-state
    stage: int = 0  # stage runs of the staged arcs

    @property
    def per_state(self) -> float:
        return self.transients / self.arc_edge_states


def run_folder(lib: str, variant: str, corner: str, cell: str) -> Path:
    return flow.BUILD / "runs" / lib / variant / corner / cell


def bench_folder(lib: str, variant: str, corner: str, cell: str) -> Path:
    return flow.BUILD / "bench" / lib / variant / corner / cell


def read_plan(folder: Path, cell: str) -> dict:
    path = folder / "plan.json"
    try:
        plan = json.loads(path.read_text())
    except FileNotFoundError:
        raise BenchError(f"{path}: no plan; build the run folder with make first") from None
    except json.JSONDecodeError as e:
        raise BenchError(f"{path}: not a plan: {e}") from None
    if not isinstance(plan, dict) or plan.get("cell") != cell:
        raise BenchError(f"{path}: not the plan of {cell}")
    planned = plan.get("transients")
    if not isinstance(planned, int) or isinstance(planned, bool) or planned <= 0:
        raise BenchError(f"{path}: transients {planned!r} is not a positive count")
    return plan


def count_run(folder: Path, cell: str) -> Counts:
    """Transients per arc-edge-state of a built run folder, held to its plan's count."""
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"{folder}: no run folder; build it with make first")
    plan = read_plan(folder, cell)
    try:
        rows = measure.read_csv(folder / "measure.csv")
        caps = measure.read_csv(folder / "caps.csv", measure.CapResult)
    except measure.MeasureError as e:
        raise BenchError(str(e)) from None

    # count each role per arc-edge-state
    stray = sorted({r.role for r in rows} - set(RUN_ROLES))
    if stray:
        raise BenchError(f"{folder / 'measure.csv'}: role {', '.join(stray)} does not belong in a cell's run")
    arcs = list(dict.fromkeys(r.arc for r in rows))
    per_arc = {role: [sum(1 for r in rows if r.arc == a and r.role == role) for a in arcs]
               for role in ("fit", "heldout", "probe")}
    for role, counts in per_arc.items():
        empty = [a for a, n in zip(arcs, counts) if n == 0]
        if empty:
            raise BenchError(f"{folder / 'measure.csv'}: arc {empty[0]} has no {role} points")

    # hold the files to the plan
    total = len(rows) + len(caps)
    if total != plan["transients"]:
        raise BenchError(f"{folder}: plan.json has {plan['transients']} transients, measure.csv and caps.csv "
                         f"hold {total}; simulate {cell} again")
    return Counts(cell=cell, arc_edge_states=len(arcs),
                  fit=(min(per_arc["fit"]), max(per_arc["fit"])),
                  heldout=(min(per_arc["heldout"]), max(per_arc["heldout"])),
                  halfstep=sum(1 for r in rows if r.role == "halfstep"), caps=len(caps), transients=total,
                  probe=(min(per_arc["probe"]), max(per_arc["probe"])),
                  stage=sum(1 for r in rows if r.role == "stage"))


# ngspice CPU time

def cpu_seconds(deck: Path, kit_env: dict | None = None) -> tuple[float, str]:
    """User plus system CPU (s) of one ngspice run of `deck` in its folder, with the kit's
    variables `kit_env` set, and its output, which is also written to <deck>.out."""
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise BenchError(f"{deck}: no such deck")
    out_path = deck.with_suffix(".out")
    env = dict(os.environ, **(kit_env or {}), OMP_NUM_THREADS="1")
    with open(out_path, "w") as out:
        try:
            proc = subprocess.Popen([tool("ngspice"), "-b", deck.name], cwd=deck.parent, stdout=out,
                                    stderr=subprocess.STDOUT, env=env)
        except OSError as e:
            raise BenchError(f"{deck}: can't run ngspice: {e}") from None

        # Reap the child with wait4 rather than through Popen, so its own resource use is read.
        _, status, usage = os.wait4(proc.pid, 0)
        proc.returncode = os.waitstatus_to_exitcode(status)
    text = out_path.read_text(errors="replace")
    if proc.returncode != 0:
        tail = "\n".join(text.splitlines()[-5:])
        raise BenchError(f"{deck}: ngspice exited {proc.returncode}\n{tail}")
    if "DOLEM done" not in (line.strip() for line in text.splitlines()):
        raise BenchError(f"{deck}: no 'DOLEM done' line; the .control block did not finish")
    cpu = usage.ru_utime + usage.ru_stime
    if cpu <= 0:
        raise BenchError(f"{deck}: ngspice reported no CPU time")
    return cpu, text


def check_includes(text: str, where: Path) -> None:
    """Every .lib and .include names an absolute path that exists, so the deck runs from any folder."""
    found = 0
    for line in text.splitlines():
        m = INCLUDE.match(line.strip())
        if not m:
            continue
        found += 1
        path = Path(m.group(2).strip("\"'"))
        if not path.is_absolute() or not path.exists():
            raise BenchError(f"{where}: {line.strip()!r} does not name an absolute path that exists")
    if not found:
        raise BenchError(f"{where}: no .lib or .include line")


def model_load_deck(text: str, where: Path) -> str:
    """The deck's lines before .control (models, netlist, temperature, options and the cell)
    with a control block that runs op and quits."""
    lines = text.splitlines()
    starts = [n for n, line in enumerate(lines) if line.strip().lower() == ".control"]
    if not starts:
        raise BenchError(f"{where}: no .control line")
    head = lines[:starts[0]]
    check_includes("\n".join(head), where)
    if not any(line.lower().startswith(".temp") for line in head):
        raise BenchError(f"{where}: no .temp line before .control")
    return "\n".join(head + list(LOAD_CONTROL)) + "\n"


def copy_deck(source: Path, target: Path, staged: bool = False) -> list[Path]:
    """The run folder's cell.sp, probe.sp, stage.sp of a cell with staged arcs, and .spiceinit in a
    fresh bench folder."""
    decks, init = [source / "cell.sp", source / "probe.sp"], source / ".spiceinit"
    if staged:
        decks.append(source / "stage.sp")
    for path in decks + [init]:
        if not path.is_file():
            raise BenchError(f"{path}: missing; build the run folder with make first")
    for deck in decks:
        check_includes(deck.read_text(), deck)
    if target.exists():
        shutil.rmtree(target)
    target.mkdir(parents=True)
    for deck in decks:
        shutil.copyfile(deck, target / deck.name)
    shutil.copyfile(init, target / ".spiceinit")
    return [target / deck.name for deck in decks]


@dataclass(frozen=True)
class Cpu:
    cell: str
    deck_s: float
    load_s: float
    corner: str = ""


def measure_cpu(lib: str, variant: str, corner: str, counts: Counts) -> Cpu:
    """CPU (s) of the cell's deck and of its model-load deck, rerun in build/bench/."""
    cell = counts.cell
    decks = copy_deck(run_folder(lib, variant, corner, cell), bench_folder(lib, variant, corner, cell),
                      staged=counts.stage > 0)
    deck = decks[0]

    # run the cell's deck and its probe deck
    kit_env = kits.library(lib).env()
    deck_s, ends = 0.0, 0
    for one in decks:
        say(f"{cell}: ngspice {one.relative_to(ROOT)}")
        seconds, text = cpu_seconds(one, kit_env)
        deck_s += seconds
        ends += sum(1 for line in text.splitlines() if line.startswith("DOLEM end "))
    if ends != counts.transients:
        raise BenchError(f"{deck}: ngspice ended {ends} points in its {len(decks)} decks, the run folder holds "
                         f"{counts.transients}")

    # run its model-load deck
    load = deck.with_name("load.sp")
    load.write_text(model_load_deck(deck.read_text(), deck))
    load_s, _ = cpu_seconds(load, kit_env)
    say(f"{cell}: {deck_s:.2f} s CPU, model load {load_s:.2f} s")
    return Cpu(cell, deck_s, load_s, corner)


def ngspice_version() -> str:
    out = subprocess.run([tool("ngspice"), "-v"], capture_output=True, text=True).stdout
    m = re.search(r"\b(ngspice-\S+)\s*:", out)
    if not m:
        raise BenchError(f"ngspice -v printed no version line: {out[:200]!r}")
    return m.group(1)


# projection

def release_targets() -> int:
    return SKY130_CELLS * SKY130_CORNERS * SKY130_VARIANTS + SG13G2_CELLS * SG13G2_CORNERS


def by_cell_corner(deck_s: list[float], targets: int) -> float:
    """ngspice CPU (s) of `targets` cell-corners at the measured mean per cell-corner."""
    return sum(deck_s) / len(deck_s) * targets


def transient_s_per_state(deck_s: list[float], load_s: list[float], states: list[int]) -> float:
    """Measured CPU (s) per arc-edge-state with the model loads set aside."""
    spent = sum(deck_s) - sum(load_s)
    if spent <= 0:
        raise BenchError(f"model loads ({sum(load_s):.2f} s) take all of the decks' CPU ({sum(deck_s):.2f} s)")
    return spent / sum(states)


def by_arc_edge_state(deck_s: list[float], load_s: list[float], states: list[int], targets: int,
                      release_states: int) -> float:
    """ngspice CPU (s): one model load per target and the measured CPU per arc-edge-state for each
    of the release's arc-edge-states."""
    return targets * sum(load_s) / len(load_s) + release_states * transient_s_per_state(deck_s, load_s, states)


def wall_min(cpu_s: float, cores: int) -> float:
    """Wall time (min) of single-threaded runs kept packed on `cores` cores."""
    return cpu_s / cores / 60.0


# .ci/run on a clean clone

@dataclass(frozen=True)
class CiRun:
    label: str
    head: str
    builds: dict  # library.variant -> cell-corner targets
    taskset: str
    makeflags: str
    nproc: int
    wall_min: float
    exit_code: int
    log: Path


def git(*args: str, cwd: Path = ROOT) -> str:
    result = subprocess.run([tool("git"), *args], cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"git {' '.join(args)} failed in {cwd}: {result.stderr.strip()}")
    return result.stdout.strip()


def clone_head() -> tuple[Path, str]:
    """A clean clone of the checkout's HEAD in a fresh folder under /tmp."""
    head = git("rev-parse", "HEAD")
    clone = Path(tempfile.mkdtemp(prefix="dolem-bench-", dir="/tmp")) / "dolem"
    git("clone", "--quiet", str(ROOT), str(clone))
    got = git("rev-parse", "HEAD", cwd=clone)
    if got != head:
        raise BenchError(f"{clone}: the clone is at {got}, the checkout at {head}")
    if not (clone / ".ci" / "run").is_file():
        raise BenchError(f"{clone}: no .ci/run at {head}")
    return clone, head


def makefile_builds(makefile: Path) -> dict[str, int]:
    """Cell-corner targets of each build (library.variant) that the Makefile's BUILDS names, from
    its CELLS_<library> and CORNERS_<library> lines."""
    text = makefile.read_text()

    def words(name: str) -> list[str]:
        m = re.search(rf"^{re.escape(name)}\s*:?=\s*(.+)$", text, re.M)
        if not m:
            raise BenchError(f"{makefile}: no {name} line")
        return m.group(1).split()

    out = {}
    for build in words("BUILDS"):
        library = build.split(".")[0]
        out[build] = len(words(f"CELLS_{library}")) * len(words(f"CORNERS_{library}"))
    return out


def nproc(prefix: list[str]) -> int:
    """What the Makefile's nproc reports under `prefix`."""
    # Clear the environment as .ci/run is, since nproc also honours OMP_NUM_THREADS.
    command = [*prefix, tool("env"), "-i", tool("nproc")]
    out = subprocess.run(command, capture_output=True, text=True)
    if out.returncode != 0 or not out.stdout.strip().isdigit():
        raise BenchError(f"{' '.join(command)} failed: {out.stderr.strip() or out.stdout!r}")
    return int(out.stdout)


def pin(pinned: bool) -> tuple[list[str], int]:
    """The command prefix of a .ci/run and the cores nproc reports under it."""
    prefix = [tool("taskset"), "-c", CI_CORES] if pinned else []
    cores = nproc(prefix)
    if pinned and cores != len(CI_CORES.split(",")):
        raise BenchError(f"nproc under taskset -c {CI_CORES} reports {cores}, not {len(CI_CORES.split(','))}")

    # A bench started under taskset passes its pinning on, which would make the all-core run a pinned one.
    if not pinned and cores != os.cpu_count():
        raise BenchError(f"nproc reports {cores} of the machine's {os.cpu_count()} cores; "
                         "run the bench unpinned for the all-core run")
    return prefix, cores


def ci_run(label: str, pinned: bool, log: Path) -> CiRun:
    """One .ci/run on its own clean clone, in an empty environment; wall time in minutes.
    Its output goes to `log` and, line by line, to stderr."""
    prefix, cores = pin(pinned)
    makeflags = f"-j{cores}" if pinned else ""
    clone, head = clone_head()
    builds = makefile_builds(clone / "Makefile")
    command = [*prefix, tool("env"), "-i", "HOME=", f"PATH={CI_PATH}", "TERM=dumb",
               *([f"MAKEFLAGS={makeflags}"] if makeflags else []), "bash", ".ci/run"]
    log.parent.mkdir(parents=True, exist_ok=True)
    say(f".ci/run {label}: {' '.join(command)} in {clone}, log {log}")

    # run it and pass its output on
    start = time.monotonic()
    with open(log, "w") as out, subprocess.Popen(command, cwd=clone, stdout=subprocess.PIPE,
                                                 stderr=subprocess.STDOUT, text=True, errors="replace") as proc:
        for line in proc.stdout:
            out.write(line)
            say(f"ci {label}: {line.rstrip()}")
    minutes = (time.monotonic() - start) / 60.0
    code = proc.returncode
    say(f".ci/run {label}: exit {code} after {minutes:.1f} min")

    # Keep a failed clone to look into; a passed one is only disk.
    if code == 0:
        shutil.rmtree(clone.parent)
    else:
        say(f".ci/run {label}: clone kept at {clone}")
    return CiRun(label, head, builds, f"-c {CI_CORES}" if pinned else "none", makeflags or "unset", cores, minutes,
                 code, log)


# path decks

@dataclass(frozen=True)
class PathCpu:
    library: str
    corner: str
    jobs: int
    deck_s: float
    load_s: float


def measure_path_decks(libraries: list[str]) -> list[PathCpu]:
    """CPU (s) of each corner's path deck and of its model-load deck, rerun in build/bench/paths/;
    every plain corner of each library must have one."""
    out = []
    for lib in libraries:
        kit_env = kits.library(lib).env()
        for corner in kits.corners(kits.library(lib)):
            source = flow.BUILD / "paths" / lib / "plain" / corner
            deck, init = source / "paths.sp", source / ".spiceinit"
            for path in (deck, init):
                if not path.is_file():
                    raise BenchError(f"{path}: missing; make paths writes it")
            check_includes(deck.read_text(), deck)
            target = flow.BUILD / "bench" / "paths" / lib / corner
            if target.exists():
                shutil.rmtree(target)
            target.mkdir(parents=True)
            shutil.copyfile(deck, target / deck.name)
            shutil.copyfile(init, target / ".spiceinit")
            say(f"paths {lib} {corner}: ngspice {(target / deck.name).relative_to(ROOT)}")
            deck_s, text = cpu_seconds(target / deck.name, kit_env)
            jobs = sum(1 for line in deck.read_text().splitlines() if line.startswith('echo "DOLEM begin '))
            ends = sum(1 for line in text.splitlines() if line.startswith("DOLEM end "))
            if not jobs or ends != jobs:
                raise BenchError(f"{deck}: ngspice ended {ends} of its {jobs} jobs")
            load = target / "load.sp"
            load.write_text(model_load_deck(deck.read_text(), deck))
            load_s, _ = cpu_seconds(load, kit_env)
            say(f"paths {lib} {corner}: {deck_s:.2f} s CPU, model load {load_s:.2f} s")
            out.append(PathCpu(lib, corner, jobs, deck_s, load_s))
    return out


def render_paths(paths: list[PathCpu]) -> list[str]:
    total = sum(p.deck_s for p in paths)
    out = ["", "## Path decks", "",
           "Each corner's path deck (`make paths`, one ngspice process per library and corner holding every path, "
           "load and edge of the corner) was copied to build/bench/paths/LIBRARY/CORNER/ and run there alone, "
           "with its model-load deck.", "",
           "| library | corner | transients | CPU (s) | model load (s) | CPU per transient without the model load (s) |",
           "|---|---|---|---|---|---|"]
    for p in paths:
        out.append(f"| {p.library} | {p.corner} | {p.jobs} | {p.deck_s:.2f} | {p.load_s:.2f} | "
                   f"{(p.deck_s - p.load_s) / p.jobs:.2f} |")
    out += [f"| all | | {sum(p.jobs for p in paths)} | {total:.2f} | {sum(p.load_s for p in paths):.2f} | |",
            "", f"Spread over {CORES} busy cores, the path decks add {wall_min(total, CORES):.1f} min of ngspice to "
            f"a .ci/run, which runs every one of them."]
    return out


# report

def _range(pair: tuple[int, int]) -> str:
    return f"{pair[0]}" if pair[0] == pair[1] else f"{pair[0]} to {pair[1]}"


def _yes(flag: bool) -> str:
    return "yes" if flag else "no"


def _fits(flag: bool) -> str:
    return "fits within" if flag else "does not fit within"


def render(command: str, lib: str, variant: str, corners: list[str], counts: list[Counts], cpus: list[Cpu],
           version: str, commit: str, ci: list[CiRun] | None = None, paths: list[PathCpu] | None = None) -> str:
    cells = list(dict.fromkeys(c.cell for c in counts))
    runs = f"build/runs/{lib}/{variant}/CORNER"
    out = [
        f"# Simulation cost: {lib} {variant} {', '.join(corners)}",
        "",
        f"Generated by `python -m dolem.bench {command} {lib} {variant} {','.join(corners)} {' '.join(cells)}` at "
        f"commit {commit}. Counts are read from the run folders under {runs}/. Each cell's deck and .spiceinit "
        f"were copied to build/bench/{lib}/{variant}/CORNER/ and run there with {version}, one run at a "
        "time. CPU is the run's user plus system time.",
        "",
        "## Transients per arc, edge and side state",
        "",
        "| corner | cell | arc-edge-states | fit points per arc-edge-state | held-out points per arc-edge-state | "
        "probe points per arc-edge-state | half-step runs | capacitance runs | stage runs | transients | "
        "transients per arc-edge-state |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for c in counts:
        out.append(f"| {c.corner} | {c.cell} | {c.arc_edge_states} | {_range(c.fit)} | {_range(c.heldout)} | "
                   f"{_range(c.probe)} | {c.halfstep} | {c.caps} | {c.stage} | {c.transients} | {c.per_state:.1f} |")
    states = sum(c.arc_edge_states for c in counts)
    transients = sum(c.transients for c in counts)
    out.append(f"| all | | {states} | | | | {sum(c.halfstep for c in counts)} | {sum(c.caps for c in counts)} | "
               f"{sum(c.stage for c in counts)} | {transients} | {transients / states:.1f} |")

    # ngspice CPU
    by_cell = {(c.corner, c.cell): c for c in counts}
    out += ["", "## ngspice CPU time", "",
            "The model load is the CPU of the model-load deck below. The last column sets it aside.", "",
            "| corner | cell | transients | CPU (s) | model load (s) | CPU per transient (ms) | "
            "CPU per transient without the model load (ms) |",
            "|---|---|---|---|---|---|---|"]
    for p in cpus:
        n = by_cell[(p.corner, p.cell)].transients
        out.append(f"| {p.corner} | {p.cell} | {n} | {p.deck_s:.2f} | {p.load_s:.2f} | {1000 * p.deck_s / n:.1f} | "
                   f"{1000 * (p.deck_s - p.load_s) / n:.1f} |")
    deck_total, load_total = sum(p.deck_s for p in cpus), sum(p.load_s for p in cpus)
    out.append(f"| all | | {transients} | {deck_total:.2f} | {load_total:.2f} | "
               f"{1000 * deck_total / transients:.1f} | {1000 * (deck_total - load_total) / transients:.1f} |")

    # model load
    out += ["", "## Model load", "",
            "Each cell's model-load deck is its deck's lines before `.control` (the .lib, .include, .temp and "
            ".option lines, the sources and the cell) followed by a control block that runs `op` and quits.", "",
            "| corner | decks | mean CPU (s) | lowest (s) | highest (s) |", "|---|---|---|---|---|"]
    for corner in corners:
        loads = [p.load_s for p in cpus if p.corner == corner]
        if not loads:
            raise BenchError(f"no CPU measured at {corner}")
        out.append(f"| {corner} | {len(loads)} | {sum(loads) / len(loads):.2f} | {min(loads):.2f} | "
                   f"{max(loads):.2f} |")
    if paths:
        out += render_paths(paths)
    if ci is not None:
        out += render_ci(ci) + render_projection(corners, counts, cpus) + render_sample_mode(ci, counts)
    return "\n".join(out) + "\n"


def render_ci(runs: list[CiRun]) -> list[str]:
    heads = sorted({r.head for r in runs})
    builds = sorted({", ".join(f"{b} ({n} cell-corners)" for b, n in r.builds.items()) for r in runs})
    out = ["", "## .ci/run", "",
           f"Each run is `env -i HOME= PATH={CI_PATH} TERM=dumb bash .ci/run` on its own clean clone of commit "
           f"{' and '.join(heads)} under /tmp, one after the other. The clone's Makefile builds "
           f"{' and '.join(builds)}. A clone holds only what is committed.", "",
           "| run | taskset | MAKEFLAGS | nproc | wall (min) | exit code | result |", "|---|---|---|---|---|---|---|"]
    for r in runs:
        out.append(f"| {r.label} | {r.taskset} | {r.makeflags} | {r.nproc} | {r.wall_min:.1f} | {r.exit_code} | "
                   f"{'passed' if r.exit_code == 0 else 'FAILED'} |")
    return out


def render_projection(corners: list[str], counts: list[Counts], cpus: list[Cpu]) -> list[str]:
    deck_s, load_s = [p.deck_s for p in cpus], [p.load_s for p in cpus]
    states = [c.arc_edge_states for c in counts]
    targets = release_targets()
    per_state = transient_s_per_state(deck_s, load_s, states)
    rows = [("per cell-corner", f"{sum(deck_s) / len(deck_s):.2f} s per cell-corner", f"{targets} targets",
             by_cell_corner(deck_s, targets)),
            ("per arc-edge-state", f"{sum(load_s) / len(load_s):.2f} s per model load, {per_state:.2f} s per "
             f"arc-edge-state", f"{targets} targets, {RELEASE_ARC_EDGES:,} arc-edge-states",
             by_arc_edge_state(deck_s, load_s, states, targets, RELEASE_ARC_EDGES))]
    out = ["", "## Projection to the release", "",
           f"The release has {targets} cell-corner targets ({SKY130_CELLS} sky130_fd_sc_hd cells at "
           f"{SKY130_CORNERS} corners in {SKY130_VARIANTS} variants and {SG13G2_CELLS} sg13g2_stdcell cells at "
           f"{SG13G2_CORNERS} corners) and {RELEASE_ARC_EDGES:,} arc-edges, taken here as arc-edge-states. That is "
           f"a mean of {RELEASE_ARC_EDGES / targets:.2f} arc-edge-states per target, against "
           f"{sum(states) / len(states):.2f} per cell-corner measured here.",
           "",
           f"Measured at {', '.join(corners)}, so every corner of both libraries is assumed to cost what the "
           "mean of these costs. The first projection gives every target the measured mean CPU of a cell. The second gives "
           "every target one model load and scales the rest by arc-edge-states. Wall time on 2 cores is the "
           "ngspice CPU spread over 2 busy cores. It leaves out installation, tests, the fit and signoff, so "
           "it is a lower bound.",
           "",
           f"| basis | measured | release | ngspice CPU (min) | wall on {CORES} cores (min) | "
           f"within {LIMIT_2_CORES_MIN:g} min on {CORES} cores | within {LIMIT_CI_MIN:g} min on {CORES} cores |",
           "|---|---|---|---|---|---|---|"]
    for basis, measured, release, cpu_s in rows:
        wall = wall_min(cpu_s, CORES)
        out.append(f"| {basis} | {measured} | {release} | {cpu_s / 60:.1f} | {wall:.1f} | "
                   f"{_yes(wall <= LIMIT_2_CORES_MIN)} | {_yes(wall <= LIMIT_CI_MIN)} |")
    wall = wall_min(rows[1][3], CORES)
    out += ["", f"Scaled by arc-edge-states, the release's ngspice runs alone take {wall:.1f} min on {CORES} cores. "
            f"That {_fits(wall <= LIMIT_2_CORES_MIN)} {LIMIT_2_CORES_MIN:g} minutes on {CORES} cores and "
            f"{_fits(wall <= LIMIT_CI_MIN)} the CI limit of {LIMIT_CI_MIN:g} minutes."]
    return out


def sample_mode_min(ci_2_cores_min: float, measured_targets: int, targets: int) -> float:
    """The release's .ci/run on 2 cores, the measured one scaled by cell-corner targets whole:
    installation and tests are scaled too, so it errs high."""
    if measured_targets <= 0:
        raise BenchError("no cell-corner target measured")
    return ci_2_cores_min * targets / measured_targets


def render_sample_mode(ci: list[CiRun], counts: list[Counts]) -> list[str]:
    two = [r for r in ci if r.nproc == CORES and r.exit_code == 0]
    if not two:
        return ["", f"No passing .ci/run on {CORES} cores, so the sample-mode run is not projected."]
    measured = sum(two[0].builds.values())
    wall = sample_mode_min(two[0].wall_min, measured, release_targets())
    return ["", "## Sample mode", "",
            f"`make check` simulates its fixed sample afresh and refits every other cell and corner from the "
            f"committed measurement files, so the .ci/run above is the sample-mode run for {measured} cell-corner "
            f"targets. Scaled whole to the release's {release_targets()} targets it takes {wall:.1f} min on "
            f"{CORES} cores, which {_fits(wall <= LIMIT_CI_MIN)} the CI limit of {LIMIT_CI_MIN:g} minutes. The scale "
            "takes installation, tests and the fixed sample as growing with the targets, so it errs high. The "
            "run holds the path decks of both libraries (see Path decks), and the release's topologies are not "
            "in it."]


# command line

def measure_corner(lib: str, variant: str, corner: str, cells: list[str]) -> tuple[list[Counts], list[Cpu]]:
    counts = [replace(count_run(run_folder(lib, variant, corner, c), c), corner=corner) for c in cells]
    for c in counts:
        say(f"{c.cell}: {c.arc_edge_states} arc-edge-states, {c.transients} transients")
    return counts, [measure_cpu(lib, variant, corner, c) for c in counts]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dolem.bench",
                                     description="Simulation cost of corners; the Markdown report goes to stdout")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, text in (("counts", "transients, ngspice CPU and model load"),
                       ("run", "counts, .ci/run on 2 cores and on all, and the projection to the release")):
        p = commands.add_parser(name, help=text)
        p.add_argument("library")
        p.add_argument("variant")
        p.add_argument("corners", help="comma-separated corner names")
        p.add_argument("cells", nargs="+")
        p.add_argument("--paths", help="comma-separated libraries whose path decks (make paths) are timed too")
    args = parser.parse_args(argv)
    lib, variant, cells = args.library, args.variant, args.cells
    corners = [k for k in args.corners.split(",") if k]
    try:
        commit = flow.commit()
        version = ngspice_version()

        # check the pinning before minutes of measurement
        if args.command == "run":
            for pinned in (True, False):
                pin(pinned)
        if not corners:
            raise BenchError("no corner given")
        counts, cpus = [], []
        for corner in corners:
            found = measure_corner(lib, variant, corner, cells)
            counts += found[0]
            cpus += found[1]
        paths = measure_path_decks(args.paths.split(",")) if args.paths else None
        ci = None
        if args.command == "run":
            logs = flow.BUILD / "bench"
            ci = [ci_run(f"{CORES} cores", True, logs / "ci-2-cores.log"),
                  ci_run("all cores", False, logs / "ci-all-cores.log")]
        sys.stdout.write(render(args.command, lib, variant, corners, counts, cpus, version, commit, ci, paths))
    except (BenchError, flow.FlowError, OSError) as e:
        print(f"bench: {args.command} failed: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    failed = [r for r in ci or [] if r.exit_code != 0]
    for r in failed:
        print(f"bench: .ci/run {r.label} failed with exit code {r.exit_code} (log {r.log})", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
