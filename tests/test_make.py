"""Make steps that write nothing."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_025C_1v80"  # each test narrows the build to this corner with CORNERS=
RUNS = f"build/runs/sky130_fd_sc_hd/plain/{CORNER}"
MODELS = f"build/models/sky130_fd_sc_hd/plain/{CORNER}"
CORNER_JSON = f"{MODELS}/corner.json"
MERGED = f"{MODELS}/merged.txt"  # the merge's note: the library it wrote, or that the corner is left out
REPORT = f"build/reports/sky130_fd_sc_hd/plain/{CORNER}.md"
SIGNOFF = "build/signoff-sky130hd.txt"
CELLS = tuple(next(line for line in (ROOT / "Makefile").read_text().splitlines()
                   if line.startswith("CELLS_sky130_fd_sc_hd := ")).split(":=")[1].split())
# stands in for Python: writes the files named in STUB_WRITES, with STUB_TEXT
STUB = """#!/bin/sh
for f in $STUB_WRITES; do mkdir -p "$(dirname "$f")"; printf '%s' "$STUB_TEXT" > "$f"; done
"""


@pytest.fixture
def project(tmp_path):
    """A copy of the Makefile and what it names, every built file older than the step under test."""
    for name in ("dolem", "decks", "spec", "signoff"):
        shutil.copytree(ROOT / name, tmp_path / name, ignore=shutil.ignore_patterns("__pycache__"))
    for name in ("Makefile", "pyproject.toml"):
        shutil.copy(ROOT / name, tmp_path / name)
    stub = tmp_path / "stub"
    stub.write_text(STUB)
    stub.chmod(0o755)
    (tmp_path / ".venv").mkdir()
    (tmp_path / ".venv" / "done").write_text("")
    stamp = [1_000_000]

    def stamp_next(path):
        stamp[0] += 100
        os.utime(tmp_path / path, (stamp[0], stamp[0]))

    def older(*paths):
        """Write each built file, each later than the last."""
        for path in paths:
            (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
            (tmp_path / path).write_text("stale\n")
            stamp_next(path)

    for source in tmp_path.rglob("*"):
        if source.is_file() and source.name != "stub":
            stamp_next(source.relative_to(tmp_path))
    older(*[f"{RUNS}/{c}/{f}" for c in CELLS for f in ("measure.csv", "caps.csv", "plan.json")])
    return tmp_path, older


def make(root, target, writes="", text="fresh\n"):
    env = dict(os.environ, STUB_WRITES=writes, STUB_TEXT=text)
    return subprocess.run(["make", "-C", str(root), f"PY={root / 'stub'}", "LIB=sky130_fd_sc_hd", f"CORNERS={CORNER}",
                           target], env=env,
                          capture_output=True, text=True)


def test_fit_that_writes_nothing_fails(project):
    root, older = project
    older(CORNER_JSON)
    os.utime(root / CORNER_JSON, (1, 1))  # stale: older than the runs
    run = make(root, CORNER_JSON)
    assert run.returncode != 0 and f"make: {CORNER_JSON} was not written" in run.stdout
    assert not (root / CORNER_JSON).exists()


@pytest.mark.parametrize("text, ok", [("fresh\n", True), ("", False)])
def test_fit_must_write_every_card(project, text, ok):
    """The step passes when it writes the summary and every card, not when a file is empty."""
    root, _ = project
    cards = " ".join(f"{root}/{MODELS}/{c}.json" for c in CELLS)
    run = make(root, CORNER_JSON, writes=f"{root}/{CORNER_JSON} {cards}", text=text)
    assert (run.returncode == 0) is ok, run.stdout + run.stderr


def test_fit_missing_one_card_fails(project):
    root, _ = project
    cards = " ".join(f"{root}/{MODELS}/{c}.json" for c in CELLS[:-1])
    run = make(root, CORNER_JSON, writes=f"{root}/{CORNER_JSON} {cards}")
    assert run.returncode != 0 and f"{MODELS}/{CELLS[-1]}.json was not written" in run.stdout


@pytest.mark.parametrize("target, before", [(MERGED, [CORNER_JSON]), (REPORT, [CORNER_JSON, MERGED, SIGNOFF])])
def test_merge_and_report_that_write_nothing_fail(project, target, before):
    root, older = project
    older(*[f"{MODELS}/{c}.json" for c in CELLS])
    older(target)  # stale
    older(*before)  # newer than the stale target: the step runs
    run = make(root, target)
    assert run.returncode != 0 and f"make: {target} was not written" in run.stdout
    assert not (root / target).exists()


def test_simulate_that_writes_nothing_fails(project):
    root, older = project
    os.utime(root / RUNS / "inv_1" / "measure.csv", (1, 1))  # older than its sources: simulate runs
    run = make(root, f"{RUNS}/inv_1/measure.csv")
    assert run.returncode != 0 and f"make: {RUNS}/inv_1/measure.csv was not written" in run.stdout
    assert not any((root / RUNS / "inv_1" / f).exists() for f in ("measure.csv", "caps.csv", "plan.json"))


@pytest.mark.parametrize("verdict, ok", [("SIGNOFF OPEN sky130hd (not signed off): 6 passed", True),
                                         ("SIGNOFF PASS sky130hd", True),
                                         ("SIGNOFF FAIL sky130hd (not signed off): 5 passed; failed: arcs", False),
                                         ("SIGNOFF PARTIAL sky130hd (not signed off)", False),
                                         ("SIGNOFF OPENED", False)])
def test_signoff_verdict(project, verdict, ok):
    """The signoff step keeps its output only when the last line is PASS or OPEN; a stub stands in
    for signoff and exits 0 whatever it prints."""
    root, older = project
    older(*[f"{MODELS}/{c}.json" for c in CELLS], CORNER_JSON, MERGED)
    bin_dir = root / "bin"
    bin_dir.mkdir()
    (bin_dir / "signoff").write_text(f"#!/bin/sh\necho 'PASS  lock'\necho '{verdict}'\n")
    (bin_dir / "signoff").chmod(0o755)
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}")
    run = subprocess.run(["make", "-C", str(root), f"PY={root / 'stub'}", "LIB=sky130_fd_sc_hd", f"CORNERS={CORNER}",
                          SIGNOFF], env=env,
                         capture_output=True, text=True)
    assert (run.returncode == 0) is ok, run.stdout + run.stderr
    assert (root / SIGNOFF).exists() is ok
