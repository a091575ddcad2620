"""Cell area from the LEF."""
from __future__ import annotations

import re
from pathlib import Path


class LefError(Exception):
    """A LEF file, MACRO or SIZE that is missing or can't be read."""


def cell_area(lef_path, cell: str) -> float:
    """W * H (um^2) of MACRO `cell`, read from its SIZE statement."""
    path = Path(lef_path)
    try:
        text = path.read_text()
    except OSError as e:
        raise LefError(f"{path}: can't read: {e.strerror}") from None
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      text, re.M | re.S)
    if not macro:
        raise LefError(f"{path}: no MACRO {cell} ... END {cell}")
    sizes = re.findall(r"^\s*SIZE\b([^;\n]*);", macro.group(1), re.M)
    if len(sizes) != 1:
        raise LefError(f"{path}: MACRO {cell}: {len(sizes)} SIZE statements, expected one")
    m = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s+BY\s+(\d+(?:\.\d*)?)\s*", sizes[0])
    if not m or float(m.group(1)) <= 0 or float(m.group(2)) <= 0:
        raise LefError(f"{path}: MACRO {cell}: can't read SIZE{sizes[0]};")
    return float(m.group(1)) * float(m.group(2))
