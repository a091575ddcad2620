"""Kits, libraries and corners on this machine.

A corner's process, voltage and temperature are the locked specification's
(signoff/<name>.limits.toml). A library's files are found under $PDK_ROOT.
Only the Liberty header of a shipped library is read (dolem.header); no table,
capacitance or area is taken from it.
"""
from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "spec" / "acceptance.toml"


class KitError(Exception):
    """A kit file, library or corner that is missing or can't be read."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str  # tt ff ss
    vdd: float  # V
    temp: float  # degrees C


@dataclass(frozen=True)
class Library:
    name: str  # sky130_fd_sc_hd
    config: str  # signoff configuration stem for the plain variant: sky130hd
    prefix: str  # cell name prefix, sky130_fd_sc_hd__
    pdk: str  # folder under $PDK_ROOT
    reference: str  # reference inverter, short name
    header_from: dict  # corner name -> shipped corner whose header is read
    limits_fF: str  # key of [input_capacitance] in spec/acceptance.toml

    def root(self) -> Path:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitError("PDK_ROOT is not set; the Makefile sets it for this machine")
        path = Path(pdk_root) / self.pdk
        if not path.is_dir():
            raise KitError(f"{path}: no such kit folder")
        return path

    def ref(self) -> Path:
        return self.root() / "libs.ref" / self.name

    def spice(self) -> Path:
        return _exists(self.ref() / "spice" / f"{self.name}.spice")

    def verilog(self) -> Path:
        return _exists(self.ref() / "verilog" / f"{self.name}.v")

    def lef(self) -> Path:
        return _exists(self.ref() / "lef" / f"{self.name}.lef")

    def shipped_liberty(self, corner: str) -> Path:
        """The shipped Liberty whose header serves `corner` (section 1 of the plan)."""
        src = self.header_from.get(corner, corner)
        if self.name == "sky130_fd_sc_hd":
            return _exists(self.ref() / "lib" / f"{self.name}__{src}.lib")
        return _exists(self.ref() / "lib" / f"{self.name}_{src}.lib")

    def has_shipped_table(self, corner: str) -> bool:
        return corner not in self.header_from

    def cell(self, short: str) -> str:
        return self.prefix + short

    def short(self, full: str) -> str:
        if not full.startswith(self.prefix):
            raise KitError(f"{full}: not a {self.name} cell")
        return full[len(self.prefix):]

    def model_lines(self, corner: Corner) -> list[str]:
        """Netlist lines that load the kit's device models for the corner's process."""
        if self.name == "sky130_fd_sc_hd":
            lib = _exists(self.root() / "libs.tech" / "combined" / "sky130.lib.spice")
            return [f'.lib "{lib}" {corner.process}']
        lib = _exists(self.root() / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib")
        section = {"tt": "mos_tt", "ff": "mos_ff", "ss": "mos_ss"}[corner.process]
        return [f'.lib "{lib}" {section}']

    def spiceinit_lines(self) -> list[str]:
        """Lines of the .spiceinit that ngspice reads from the run folder."""
        if self.name == "sky130_fd_sc_hd":
            return ["set ngbehavior=hsa", "set ng_nomodcheck"]
        osdi = self.root() / "libs.tech" / "ngspice" / "osdi"
        return [f"osdi '{_exists(osdi / n)}'" for n in ("psp103.osdi", "psp103_nqs.osdi")]


def _exists(path: Path) -> Path:
    if not path.exists():
        raise KitError(f"{path}: no such kit file")
    return path


LIBRARIES = {
    "sky130_fd_sc_hd": Library(
        name="sky130_fd_sc_hd",
        config="sky130hd",
        prefix="sky130_fd_sc_hd__",
        pdk="sky130A",
        reference="inv_1",
        header_from={"ss_125C_1v60": "ss_100C_1v60"},
        limits_fF="sky130_fd_sc_hd_fF",
    ),
    "sg13g2_stdcell": Library(
        name="sg13g2_stdcell",
        config="sg13g2",
        prefix="sg13g2_",
        pdk="ihp-sg13g2",
        reference="inv_1",
        header_from={},
        limits_fF="sg13g2_stdcell_fF",
    ),
}

VARIANTS = {"plain": "", "extracted": "_extracted"}


def library(name: str) -> Library:
    try:
        return LIBRARIES[name]
    except KeyError:
        raise KitError(f"{name}: not a library of this project ({', '.join(LIBRARIES)})") from None


def limits_path(lib: Library, variant: str = "plain") -> Path:
    if variant not in VARIANTS:
        raise KitError(f"{variant}: not a variant ({', '.join(VARIANTS)})")
    return ROOT / "signoff" / f"{lib.config}{VARIANTS[variant]}.limits.toml"


def corners(lib: Library, variant: str = "plain", path: Path | None = None) -> dict[str, Corner]:
    """The locked corners of a library and variant, by name."""
    path = path or limits_path(lib, variant)
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: locked limits missing") from None
    except tomllib.TOMLDecodeError as e:
        raise KitError(f"{path}: {e}") from None
    out = {}
    for c in data.get("corner", []):
        try:
            out[c["name"]] = Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]))
        except KeyError as e:
            raise KitError(f"{path}: corner {c.get('name', '?')} lacks {e}") from None
    if not out:
        raise KitError(f"{path}: no [[corner]]")
    return out


def corner(lib: Library, name: str, variant: str = "plain") -> Corner:
    cs = corners(lib, variant)
    if name not in cs:
        raise KitError(f"{name}: not a locked corner of {lib.name} ({', '.join(cs)})")
    return cs[name]


def acceptance(path: Path = SPEC) -> dict:
    """The specification's bounds (locked)."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: specification missing") from None
