"""The pending list, signoff/pending."""
from __future__ import annotations

import re
from pathlib import Path

PENDING = Path(__file__).resolve().parent.parent / "signoff" / "pending"

# keys that would put an accuracy gate on the list
GATE_KEYS = (
    re.compile(r"^[^:\s]+:(arcs|reference)(:|$)"),  # signoff's arcs and reference checks
    re.compile(r"^dolem:gate(:|$)"),  # the project's own gates
    re.compile(r"^dolem:(heldout|capacitance|paths|sta)(:|$)"),
)
ROW = re.compile(r"^(\S+)\s+(\S.*)$")


class PendingError(Exception):
    pass


def read(path: Path) -> list[tuple[str, str]]:
    """(key, reason) per row; comments (#) and blank lines skipped; a row with no reason fails."""
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise PendingError(f"{path}: missing") from None
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        m = ROW.match(line.strip())
        if not m:
            raise PendingError(f"{path}:{n}: a row needs a key and a reason: {line!r}")
        rows.append((m.group(1), m.group(2)))
    return rows


def check(rows) -> list[str]:
    """Problems: rows naming an accuracy gate, keys listed twice."""
    problems, seen = [], set()
    for key, reason in rows:
        if any(g.match(key) for g in GATE_KEYS):
            problems.append(f"{key}: names an accuracy gate, which never waits on the list")
        if key in seen:
            problems.append(f"{key}: listed twice")
        seen.add(key)
    return problems


def cell_key(config: str, cell: str, corner: str) -> str:
    """signoff's key for a cell left out of a corner's library."""
    return f"{config}:liberty:{cell}/{corner}/present"


def corner_key(config: str, corner: str) -> str:
    """signoff's key for a corner left out of a configuration (its `lib` dropped)."""
    return f"{config}:liberty:{corner}/present"


def check_corner_row(rows: dict, config: str, corner: str, judged: bool) -> list[str]:
    """A corner whose library the configuration does not hand to signoff stands in the list,
    with its measured figure in the reason; one it does hand over does not."""
    key = corner_key(config, corner)
    if not judged and key not in rows:
        return [f"signoff/{config}.toml gives {corner} no lib, and signoff/pending has no row {key}"]
    if judged and key in rows:
        return [f"{key}: signoff/{config}.toml gives the corner its lib; remove the row"]
    if not judged and not re.search(r"\d %", rows[key]):
        return [f"{key}: the reason must give the measured median (a figure in %)"]
    return []


def check_cell_row(rows: dict, config: str, cell: str, corner: str, miss: str) -> list[str]:
    """Problems with the row of a cell left out of a corner's library: it must stand under
    signoff's key, which names the cell and the corner, and its reason must carry the
    measured miss as the gates wrote it."""
    key = cell_key(config, cell, corner)
    if key not in rows:
        return [f"{cell} missed a gate at {corner} and has no row {key}"]
    if not miss:
        return [f"{key}: the cell missed but no measured error was given"]
    if miss not in rows[key]:
        return [f"{key}: the reason must give the measured error '{miss}'"]
    return []
