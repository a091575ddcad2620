"""Liberty limits through OpenSTA."""
from __future__ import annotations

import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from dolem.kits import ROOT

SCRIPT = ROOT / "sta" / "limits.tcl"
MARKERS = ("limits worst", "limits violators", "limits end")

# Map section titles to check and column
SECTIONS = {"max slew": ("max_slew", "Slew"), "max capacitance": ("max_capacitance", "Cap")}
NUMBER = r"(-?\d+(?:\.\d+)?)"
ROW = re.compile(rf"(\S+)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)")


class StaError(Exception):
    """An OpenSTA run that failed or printed a report that can't be read."""


@dataclass(frozen=True)
class Violation:
    """One pin past one limit, values in ns or pF."""
    pin: str
    check: str
    limit: float
    actual: float
    slack: float


def _tcl_word(value) -> str:
    text = str(value)
    if re.search(r"[{}\\\n]", text):
        raise StaError(f"{SCRIPT}: can't pass {text!r} to Tcl")
    return "{" + text + "}"


def limit_violations(liberty, cell: str, in_pin: str, out_pin: str, load_pF: float,
                     slew_ns: float, run_dir) -> list[Violation]:
    """max_slew and max_capacitance violators of in -> u1 -> n1 -> u2 -> out,
    with `load_pF` on n1 beside u2's pin and `slew_ns` at in."""
    liberty = Path(liberty).resolve()
    run_dir = Path(run_dir).resolve()
    load_pF, slew_ns = float(load_pF), float(slew_ns)

    # Check the inputs
    exe = shutil.which("sta")
    if not exe:
        raise StaError(f"{SCRIPT}: sta not found on PATH")
    if not liberty.is_file():
        raise StaError(f"{liberty}: no such Liberty file")
    if not (math.isfinite(load_pF) and load_pF >= 0 and math.isfinite(slew_ns) and slew_ns >= 0):
        raise StaError(f"{liberty}: load {load_pF} pF and slew {slew_ns} ns must be finite, not negative")

    # Write the wrapper
    run_dir.mkdir(parents=True, exist_ok=True)
    settings = {"liberty": liberty, "cell": cell, "in_pin": in_pin, "out_pin": out_pin,
                "load": repr(load_pF), "slew": repr(slew_ns), "run_dir": run_dir}
    wrapper = run_dir / "run.tcl"
    wrapper.write_text("".join(f"set {name} {_tcl_word(value)}\n" for name, value in settings.items())
                       + f"source {_tcl_word(SCRIPT)}\n")

    # Run OpenSTA
    log = run_dir / "limits.log"
    run = subprocess.run([exe, "-no_init", "-no_splash", "-exit", wrapper.name], cwd=run_dir,
                         stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log.write_text(run.stdout)
    if run.returncode != 0:
        said = " / ".join(run.stdout.strip().splitlines()[-3:])
        raise StaError(f"{log}: sta exited with {run.returncode}: {said}")
    return read_report(log)


def read_report(log) -> list[Violation]:
    """The violators of a limits.tcl log, every line of it accounted for."""
    log = Path(log)
    try:
        lines = log.read_text().splitlines()
    except OSError as e:
        raise StaError(f"{log}: can't read: {e.strerror}") from None

    # Refuse errors and warnings
    for number, line in enumerate(lines, 1):
        if re.search(r"\b(Error|Warning)\b", line):
            raise StaError(f"{log}: line {number}: {line.strip()}")

    # Find the markers
    if [lines.count(marker) for marker in MARKERS] != [1, 1, 1]:
        raise StaError(f"{log}: not exactly one line each of {', '.join(MARKERS)}")
    worst, violators, end = (lines.index(marker) for marker in MARKERS)
    if not worst < violators < end:
        raise StaError(f"{log}: markers out of order")
    for number in [*range(0, worst), *range(end + 1, len(lines))]:
        if lines[number].strip():
            raise StaError(f"{log}: line {number + 1} outside the report: {lines[number].strip()}")

    # Require one worst pin per check
    rows = _sections(log, lines, worst + 1, violators)
    checks = [row.check for row, _ in rows]
    if sorted(checks) != sorted(check for check, _ in SECTIONS.values()):
        raise StaError(f"{log}: worst pins for {checks or 'no check'}, so a limit is missing")

    # Keep violated rows only
    rows = _sections(log, lines, violators + 1, end)
    if any(status != "VIOLATED" for _, status in rows):
        raise StaError(f"{log}: a met pin among the violators")
    return [row for row, _ in rows]


def _sections(log, lines, first, last) -> list[tuple[Violation, str]]:
    rows = []
    titles = []
    check = column = None
    stage = "title"
    count = 0
    for number in range(first, last):
        line = lines[number].strip()
        if not line and stage in ("title", "header"):
            continue
        if not line and stage == "rows" and count:
            stage = "title"
        elif stage == "title" and line in SECTIONS and line not in titles:
            titles.append(line)
            check, column = SECTIONS[line]
            stage = "header"
            count = 0
        elif stage == "header" and line.split() == ["Pin", "Limit", column, "Slack"]:
            stage = "rule"
        elif stage == "rule" and line and set(line) == {"-"}:
            stage = "rows"
        elif stage == "rows" and (m := ROW.fullmatch(line)):
            pin, status = m.group(1, 5)
            limit, actual, slack = map(float, m.group(2, 3, 4))
            wrong_sign = slack < 0 if status == "MET" else slack > 0
            if abs(limit - actual - slack) > 2e-6 or wrong_sign:
                raise StaError(f"{log}: line {number + 1}: slack {slack} does not fit {limit}, "
                               f"{actual} and {status}")
            rows.append((Violation(pin, check, limit, actual, slack), status))
            count += 1
        else:
            raise StaError(f"{log}: line {number + 1}: unexpected line: {line or '(blank)'}")
    if stage in ("header", "rule") or stage == "rows" and not count:
        raise StaError(f"{log}: section {check} ends early")
    return rows
