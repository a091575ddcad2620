"""The header of a shipped Liberty: thresholds, derate, units and voltage_map.

Only these header attributes are read from a kit's Liberty (section 1 of the
plan); no table, capacitance or area. The file is read with liberty-parser.
"""
from __future__ import annotations

import dataclasses
import re
from dataclasses import dataclass
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString, WithUnit

from dolem.kits import Corner, Library
from dolem.logic import pg_pins

THRESHOLDS = tuple(
    f"{kind}_{edge}"
    for kind in ("input_threshold_pct", "output_threshold_pct",
                 "slew_lower_threshold_pct", "slew_upper_threshold_pct")
    for edge in ("rise", "fall")
)
NUMBERS = THRESHOLDS + ("slew_derate_from_library", "nom_temperature", "nom_voltage")
TIME_PS = {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}
CAP_FF = {"pf": 1e3, "ff": 1.0, "nf": 1e6}
VOLT_V = {"v": 1.0, "mv": 1e-3}
VDD_TOL = 1e-3  # V
# whether the kit's Liberty headers carry voltage_map (sg13g2_stdcell's do not)
KIT_VOLTAGE_MAP = {"sky130_fd_sc_hd": True, "sg13g2_stdcell": False}
TEMP_TOL = 1e-6  # degrees C


class HeaderError(Exception):
    """A Liberty header that is missing, garbled or lacks an attribute."""


class CornerMismatch(Exception):
    """Header, deck and locked corner disagree (R2)."""


@dataclass(frozen=True)
class Header:
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    time_unit: str  # "1ns"
    capacitive_load_unit: tuple  # (1.0, "pf")
    voltage_unit: str  # "1V"
    voltage_map: dict  # name -> V
    nom_temperature: float  # degrees C, for the R2 test only
    nom_voltage: float  # V
    source: str = ""  # the Liberty file read

    def time_scale_ps(self) -> float:
        """ps per Liberty time unit (1000 for 1ns)."""
        value, unit = _unit(self.time_unit, TIME_PS, self.source, "time_unit")
        return value * TIME_PS[unit]

    def cap_scale_fF(self) -> float:
        """fF per capacitive load unit (1000 for pf)."""
        value, unit = self.capacitive_load_unit
        if unit.lower() not in CAP_FF:
            raise HeaderError(f"{self.source}: capacitive_load_unit: unknown unit {unit!r}")
        return value * CAP_FF[unit.lower()]


def _text(value) -> str:
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, (str, WithUnit)):
        return str(value)
    raise TypeError(f"not a string: {value!r}")


def _number(value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"not a number: {value!r}")
    return float(value)


def _unit(text: str, table: dict, path, attr) -> tuple[float, str]:
    m = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*", text)
    if not m or m.group(2).lower() not in table:
        raise HeaderError(f"{path}: {attr}: can't read {text!r}")
    return float(m.group(1)), m.group(2).lower()


def read_header(path, require_voltage_map: bool = True) -> Header:
    """Read the header attributes of a Liberty file.

    The text is cut before the first `cell (` group and the library group's
    brace is closed there, so that liberty-parser reads the header only (the
    sky130 tt Liberty is 12.8 MB; its cells are never read). Every attribute
    of `Header` must be present and parse, else HeaderError. With
    `require_voltage_map=False` a header without voltage_map gives an empty
    map (the sg13g2 kit Liberty has none; corner_header fills it).
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as e:
        raise HeaderError(f"{path}: can't read: {e.strerror}") from None
    cut = re.search(r"^\s*cell\s*\(", text, re.M)
    if cut:
        text = text[:cut.start()] + "\n}\n"
    try:
        lib = parse_liberty(text)
    except Exception as e:  # liberty-parser raises lark and its own errors
        raise HeaderError(f"{path}: not a readable Liberty header: {e}") from None

    def one(attr):
        values = lib.get_attributes(attr)
        if len(values) != 1:
            raise HeaderError(f"{path}: {attr}: found {len(values)} times, expected once")
        return values[0]

    fields = {}
    for attr in NUMBERS:
        try:
            fields[attr] = _number(one(attr))
        except TypeError as e:
            raise HeaderError(f"{path}: {attr}: {e}") from None
    for attr in ("time_unit", "voltage_unit"):
        try:
            fields[attr] = _text(one(attr))
        except TypeError as e:
            raise HeaderError(f"{path}: {attr}: {e}") from None
    _unit(fields["time_unit"], TIME_PS, path, "time_unit")
    _unit(fields["voltage_unit"], VOLT_V, path, "voltage_unit")
    load = one("capacitive_load_unit")
    try:
        value, unit = load
        fields["capacitive_load_unit"] = (_number(value), _text(unit).lower())
    except (TypeError, ValueError):
        raise HeaderError(f"{path}: capacitive_load_unit: can't read {load!r}") from None
    if fields["capacitive_load_unit"][1] not in CAP_FF:
        raise HeaderError(f"{path}: capacitive_load_unit: unknown unit {load!r}")
    vmap = {}
    for entry in lib.get_attributes("voltage_map"):
        try:
            name, volts = entry
            vmap[_text(name)] = _number(volts)
        except (TypeError, ValueError):
            raise HeaderError(f"{path}: voltage_map: can't read {entry!r}") from None
    if not vmap and require_voltage_map:
        raise HeaderError(f"{path}: voltage_map: missing")
    return Header(**fields, voltage_map=vmap, source=str(path))


def corner_header(lib: Library, corner: Corner) -> Header:
    """The shipped header that serves `corner`, its supply held to corner.vdd.

    Reads lib.shipped_liberty(corner.name) (ss_125C_1v60 reads
    ss_100C_1v60). The header's nom_voltage and the voltage_map entries of
    the library's pg pins must equal corner.vdd (power, nwell) or 0 V
    (ground, pwell) within 1 mV. The sg13g2 kit Liberty has no voltage_map;
    for it the map is built from the pg pins and the corner's vdd, once
    nom_voltage has been held to corner.vdd.
    """
    path = lib.shipped_liberty(corner.name)
    pins = pg_pins(lib)
    if lib.name not in KIT_VOLTAGE_MAP:
        raise HeaderError(f"{lib.name}: not a library of this project")
    h = read_header(path, require_voltage_map=KIT_VOLTAGE_MAP[lib.name])
    want = {
        voltage_name: corner.vdd if pg_type in ("primary_power", "nwell") else 0.0
        for _, voltage_name, pg_type in pins
    }
    if abs(h.nom_voltage - corner.vdd) > VDD_TOL:
        raise HeaderError(
            f"{path}: nom_voltage {h.nom_voltage} V is not corner {corner.name}'s {corner.vdd} V")
    if not h.voltage_map:
        return dataclasses.replace(h, voltage_map=want)
    for name, volts in want.items():
        if name not in h.voltage_map:
            raise HeaderError(f"{path}: voltage_map: no {name}")
        if abs(h.voltage_map[name] - volts) > VDD_TOL:
            raise HeaderError(
                f"{path}: voltage_map {name} = {h.voltage_map[name]} V, "
                f"corner {corner.name} needs {volts} V")
    return h


def check_corner_temperature(header_temp: float, deck_temp: float, locked_temp: float) -> None:
    """R2: the written Liberty's header temperature, the deck's .temp and the
    locked corner temperature must be equal within 1e-6 C."""
    temps = {"Liberty header": header_temp, "deck .temp": deck_temp, "locked corner": locked_temp}
    lo, hi = min(temps.values()), max(temps.values())
    if hi - lo > TEMP_TOL:
        said = ", ".join(f"{k} {v!r} C" for k, v in temps.items())
        raise CornerMismatch(f"temperatures differ by {hi - lo:.3g} C: {said}")
