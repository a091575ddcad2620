"""Kits, libraries and corners."""
from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass, field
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
    temp: float  # C


@dataclass(frozen=True)
class Library:
    """Everything the flow needs to know of one kit library, in one place."""

    name: str  # sky130_fd_sc_hd
    config: str  # signoff configuration stem of the plain variant
    prefix: str  # cell name prefix
    pdk: str  # folder under $PDK_ROOT
    reference: str  # reference inverter, short name
    liberty_file: str  # kit Liberty file name, {corner} replaced
    header_from: dict  # corner -> shipped corner whose Liberty serves it
    header_has_voltage_map: bool
    pg_pins: tuple  # (pin, voltage_name, pg_type), names as in the kit's voltage_map
    verilog_defines: tuple
    primitives: str  # UDP file beside the kit's Verilog
    cut_module: bool  # Yosys needs the cell's module cut out of the file
    port_order_as_verilog: bool  # the kit's subcircuits list the Verilog ports in its order, pg pins after
    model_file: str  # device models, relative to the kit root
    model_sections: dict  # process -> section of model_file
    spiceinit: tuple  # .spiceinit lines; {root} is the kit root
    spiceinit_file: str  # the kit's own .spiceinit, relative to the kit root, copied as it is ('' for none)
    capacitance_key: str  # key of [input_capacitance] in spec/acceptance.toml
    # input capacitance per um of gate width (fF/um), an estimate before the measure that sets the
    # load index's top; the card is then held to the measured figure (card.check_load_top)
    cin_estimate_fF_per_um: float
    # on-resistance times width (kohm um) per process and device kind; sizes time steps only
    on_resistance: dict = field(default_factory=dict)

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
        """The kit Liberty that serves `corner`: its own, or the one header_from names."""
        source = self.header_from.get(corner, corner)
        return _exists(self.ref() / "lib" / self.liberty_file.format(corner=source))

    def has_shipped_table(self, corner: str) -> bool:
        return corner not in self.header_from

    def cell(self, short: str) -> str:
        return self.prefix + short

    def short(self, full: str) -> str:
        if not full.startswith(self.prefix):
            raise KitError(f"{full}: not a {self.name} cell")
        return full[len(self.prefix):]

    def rail(self, pg_type: str) -> str:
        """The pg pin of a type (primary_power, primary_ground, nwell, pwell)."""
        found = [pin for pin, _, kind in self.pg_pins if kind == pg_type]
        if len(found) != 1:
            raise KitError(f"{self.name}: {len(found)} pg pins of type {pg_type}")
        return found[0]

    def cell_pg_pins(self, ports, bodies: dict) -> tuple:
        """The library's pg pins among a cell's subcircuit ports, in the library's order, as
        (pin, voltage_name, pg_type, related_bias_pin).

        `bodies` holds the body nets of the cell's devices by kind ('p', 'n'). The primary_power
        pin's related_bias_pin is the nwell pin that every p device's body sits on, the
        primary_ground pin's the pwell pin under every n device; None where the bodies sit on the
        rail itself, as in a kit without well pins."""
        ports = tuple(ports)
        if len(set(ports)) != len(ports):
            raise KitError(f"{self.name}: ports {ports} name a pin twice")
        present = [entry for entry in self.pg_pins if entry[0] in ports]
        kinds = {pin: pg_type for pin, _, pg_type in present}
        bias = {}
        for rail_type, device, well in (("primary_power", "p", "nwell"), ("primary_ground", "n", "pwell")):
            rail = self.rail(rail_type)
            if rail not in ports:
                raise KitError(f"{self.name}: ports {ports} lack the {rail_type} pin {rail}")
            nets = sorted(bodies.get(device, ()))
            if len(nets) > 1:
                raise KitError(f"{self.name}: {device} device bodies on {len(nets)} nets {nets}, not one")
            if not nets or nets[0] == rail:
                continue
            if kinds.get(nets[0]) != well:
                raise KitError(f"{self.name}: {device} device bodies on {nets[0]}, which is neither {rail} "
                               f"nor a {well} pin among the ports {ports}")
            bias[rail] = nets[0]
        return tuple((pin, voltage_name, pg_type, bias.get(pin)) for pin, voltage_name, pg_type in present)

    def model_lines(self, corner: Corner) -> list[str]:
        """Deck lines that load the device models for the corner's process."""
        if corner.process not in self.model_sections:
            raise KitError(f"{self.name}: no model section for process {corner.process}")
        path = _exists(self.root() / self.model_file)
        section = self.model_sections[corner.process]
        if section.lower() not in lib_sections(path):
            raise KitError(f"{path}: no section {section} for process {corner.process}")
        return [f'.lib "{path}" {section}']

    def spiceinit_lines(self) -> list[str]:
        """The run folder's .spiceinit: the kit's own file as it is, or the project's lines.
        Every OSDI file it loads exists once $PDK_ROOT and $PDK are set as env() sets them."""
        root = self.root()
        if self.spiceinit_file:
            path = root / self.spiceinit_file
            if not path.is_file():
                raise KitError(f"{path}: the kit's .spiceinit is missing")
            lines = path.read_text().splitlines()
        else:
            lines = [line.format(root=root) for line in self.spiceinit]
        for line in lines:
            words = line.split(None, 1)
            if words and words[0] == "osdi":
                _exists(Path(expand(words[1].strip().strip("'\""), self.env())))
        return lines

    def env(self) -> dict:
        """Environment of an ngspice run: the kit's .spiceinit names $PDK_ROOT/$PDK."""
        return {"PDK_ROOT": str(self.root().parent), "PDK": self.pdk}

    def resistance(self, process: str) -> dict:
        if process not in self.on_resistance:
            raise KitError(f"{self.name} {process}: no on-resistance figure to size the time step")
        return self.on_resistance[process]


SECTION = re.compile(r"^\s*\.lib\s+(\S+)\s*$", re.I)
VARIABLE = re.compile(r"\$(\w+)|\$\{(\w+)\}")


def lib_sections(path: Path) -> set[str]:
    """Names of the sections (.lib NAME ... .endl) a model library defines, lower case."""
    return {m.group(1).lower() for line in Path(path).read_text().splitlines() if (m := SECTION.match(line))}


def expand(text: str, env: dict) -> str:
    """$NAME and ${NAME} replaced from env; a name env lacks fails."""
    def one(m):
        name = m.group(1) or m.group(2)
        if name not in env:
            raise KitError(f"{text}: ${name} is not set for the run")
        return env[name]
    return VARIABLE.sub(one, text)


def _exists(path: Path) -> Path:
    if not path.exists():
        raise KitError(f"{path}: no such kit file")
    return path


# On-resistance figures: sky130's read off the first inv_1 runs at tt (10 ps, 300 fF), other
# processes scaled from them; sg13g2's off inv_1's 50 % delay into 300 fF at each corner. They set the time step and stop time only; a wrong figure shows in the
# half-step and settling checks, never in a value.
LIBRARIES = {
    "sky130_fd_sc_hd": Library(
        name="sky130_fd_sc_hd",
        config="sky130hd",
        prefix="sky130_fd_sc_hd__",
        pdk="sky130A",
        reference="inv_1",
        liberty_file="sky130_fd_sc_hd__{corner}.lib",
        header_from={"ss_125C_1v60": "ss_100C_1v60"},
        header_has_voltage_map=True,
        pg_pins=(("VPWR", "VPWR", "primary_power"), ("VGND", "VGND", "primary_ground"),
                 ("VPB", "VPB", "nwell"), ("VNB", "VNB", "pwell")),
        # the sequential models name UNIT_DELAY, and the file does not parse without it
        verilog_defines=("FUNCTIONAL", "UNIT_DELAY="),
        primitives="primitives.v",
        cut_module=False,
        port_order_as_verilog=False,
        model_file="libs.tech/combined/sky130.lib.spice",
        model_sections={"tt": "tt", "ff": "ff", "ss": "ss"},
        spiceinit=("set ngbehavior=hsa", "set ng_nomodcheck"),
        spiceinit_file="",
        capacitance_key="sky130_fd_sc_hd_fF",
        on_resistance={"tt": {"n": 2.0, "p": 7.5}, "ff": {"n": 1.4, "p": 5.0}, "ss": {"n": 3.2, "p": 12.0}},
        cin_estimate_fF_per_um=1.6,
    ),
    "sg13g2_stdcell": Library(
        name="sg13g2_stdcell",
        config="sg13g2",
        prefix="sg13g2_",
        pdk="ihp-sg13g2",
        reference="inv_1",
        liberty_file="sg13g2_stdcell_{corner}.lib",
        header_from={},
        header_has_voltage_map=False,
        pg_pins=(("VDD", "VDD", "primary_power"), ("VSS", "VSS", "primary_ground")),
        verilog_defines=(),
        primitives="sg13g2_udp.v",
        # Yosys can't parse the file's specify blocks or its unnamed UDP instances
        cut_module=True,
        port_order_as_verilog=True,
        model_file="libs.tech/ngspice/models/cornerMOSlv.lib",
        model_sections={"tt": "mos_tt", "ff": "mos_ff", "ss": "mos_ss"},
        spiceinit=(),
        spiceinit_file="libs.tech/ngspice/.spiceinit",
        capacitance_key="sg13g2_stdcell_fF",
        on_resistance={"tt": {"n": 2.4, "p": 4.6}, "ff": {"n": 1.6, "p": 2.9}, "ss": {"n": 4.0, "p": 7.1}},
        # mux2_1 S measures 1.83 fF/um at typ_1p20V_25C (5.731 fF on 3.13 um, the corner report)
        cin_estimate_fF_per_um=2.2,
    ),
}

VARIANTS = {"plain": "", "extracted": "_extracted"}
EXTRACTED = ROOT / "build" / "extracted"  # signoff extract writes the extracted netlists here


def netlist_path(lib: Library, variant: str, cell: str) -> Path:
    """The SPICE file whose subcircuit `cell` (full name) is characterised: the kit's netlist for
    the plain variant, the cell's own Magic extraction (C only) for the extracted one."""
    config_name(lib, variant)
    if not limits_path(lib, variant).is_file():
        raise KitError(f"{lib.name} has no locked limits for the {variant} variant ({limits_path(lib, variant)})")
    if variant == "plain":
        return lib.spice()
    path = EXTRACTED / lib.name / f"{cell}.spice"
    if not path.is_file():
        raise KitError(f"{cell}: no extracted netlist {path}; make writes it with signoff extract")
    return path


def library(name: str) -> Library:
    if name not in LIBRARIES:
        raise KitError(f"{name}: not a library of this project ({', '.join(LIBRARIES)})")
    return LIBRARIES[name]


def config_name(lib: Library, variant: str) -> str:
    """signoff configuration stem of a library and variant (sky130hd, sky130hd_extracted)."""
    if variant not in VARIANTS:
        raise KitError(f"{variant}: not a variant ({', '.join(VARIANTS)})")
    return lib.config + VARIANTS[variant]


def limits_path(lib: Library, variant: str = "plain") -> Path:
    return ROOT / "signoff" / f"{config_name(lib, variant)}.limits.toml"


def judged_corners(lib: Library, variant: str = "plain", path: Path | None = None) -> dict[str, bool]:
    """Per locked corner, whether the project's sign-off configuration hands signoff its library
    (a [[corner]] with `lib`). A corner without one is left out of sign-off and stands in
    signoff/pending as NAME:liberty:CORNER/present."""
    path = path or ROOT / "signoff" / f"{config_name(lib, variant)}.toml"
    try:
        data = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: no sign-off configuration") from None
    except tomllib.TOMLDecodeError as e:
        raise KitError(f"{path}: {e}") from None
    given = {c.get("name"): bool(c.get("lib")) for c in data.get("corner", [])}
    return {name: given.get(name, False) for name in corners(lib, variant)}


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
    found = corners(lib, variant)
    if name not in found:
        raise KitError(f"{name}: not a locked corner of {lib.name} ({', '.join(found)})")
    return found[name]


def acceptance(path: Path = SPEC) -> dict:
    """The specification's bounds (locked)."""
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise KitError(f"{path}: specification missing") from None
    except tomllib.TOMLDecodeError as e:
        raise KitError(f"{path}: {e}") from None
