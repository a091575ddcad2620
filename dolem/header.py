"""Kit Liberty reader: header, slew range and limits."""
from __future__ import annotations

import dataclasses
import re
from dataclasses import dataclass, field
from pathlib import Path

from liberty.parser import parse_liberty

from dolem.kits import Corner, Library
from dolem.liberty import TABLES, THRESHOLDS, LibertyError, text

NUMBERS = THRESHOLDS + ("slew_derate_from_library", "nom_temperature", "nom_voltage", "default_max_transition")
TIME_PS = {"s": 1e12, "ms": 1e9, "us": 1e6, "ns": 1e3, "ps": 1.0, "fs": 1e-3}
CAP_FF = {"pf": 1e3, "ff": 1.0, "nf": 1e6}
VOLT_V = {"v": 1.0, "mv": 1e-3}
VDD_TOL = 1e-3  # V
TEMP_TOL = 1e-6  # C


class HeaderError(Exception):
    """A kit Liberty that is missing, garbled or lacks an attribute."""


class CornerMismatch(Exception):
    """Header, deck and locked corner disagree."""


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
    nom_temperature: float  # C
    nom_voltage: float  # V
    default_max_transition: float  # time unit
    source: str = ""

    def time_scale_ps(self) -> float:
        """ps per time unit (1000 for 1ns)."""
        value, unit = _unit(self.time_unit, TIME_PS, self.source, "time_unit")
        return value * TIME_PS[unit]

    def cap_scale_fF(self) -> float:
        """fF per capacitive load unit (1000 for pf)."""
        value, unit = self.capacitive_load_unit
        if unit.lower() not in CAP_FF:
            raise HeaderError(f"{self.source}: capacitive_load_unit: unknown unit {unit!r}")
        return value * CAP_FF[unit.lower()]

    def max_transition_ps(self) -> float:
        return self.default_max_transition * self.time_scale_ps()


def _number(value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TypeError(f"not a number: {value!r}")
    return float(value)


def _unit(words: str, table: dict, path, attr) -> tuple[float, str]:
    m = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*", words)
    if not m or m.group(2).lower() not in table:
        raise HeaderError(f"{path}: {attr}: can't read {words!r}")
    return float(m.group(1)), m.group(2).lower()


def _read(path: Path) -> str:
    try:
        return path.read_text()
    except OSError as e:
        raise HeaderError(f"{path}: can't read: {e.strerror}") from None


def _parse(source: str, path, what: str):
    try:
        return parse_liberty(source)
    except Exception as e:  # liberty-parser raises lark and its own errors
        raise HeaderError(f"{path}: not a readable {what}: {e}") from None


def _header_text(source: str) -> str:
    """The library group up to its first cell, closed there (the cells are never parsed)."""
    cut = re.search(r"^\s*cell\s*\(", source, re.M)
    return source[:cut.start()] + "\n}\n" if cut else source


def read_header(path, require_voltage_map: bool = True) -> Header:
    """Thresholds, derate, units, voltage_map and default_max_transition of a Liberty file.

    Every attribute must be present once and parse. With require_voltage_map=False a
    header without voltage_map gives an empty map (sg13g2's headers have none)."""
    path = Path(path)
    return _fields(_parse(_header_text(_read(path)), path, "Liberty header"), path, require_voltage_map)


def _fields(lib, path: Path, require_voltage_map: bool) -> Header:
    """The Header of a parsed library header group."""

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
    if fields["default_max_transition"] <= 0:
        raise HeaderError(f"{path}: default_max_transition must be positive")
    for attr in ("time_unit", "voltage_unit"):
        try:
            fields[attr] = text(one(attr))
        except LibertyError as e:
            raise HeaderError(f"{path}: {attr}: {e}") from None
    _unit(fields["time_unit"], TIME_PS, path, "time_unit")
    _unit(fields["voltage_unit"], VOLT_V, path, "voltage_unit")
    load = one("capacitive_load_unit")
    try:
        value, unit = load
        fields["capacitive_load_unit"] = (_number(value), text(unit).lower())
    except (TypeError, ValueError, LibertyError):
        raise HeaderError(f"{path}: capacitive_load_unit: can't read {load!r}") from None
    if fields["capacitive_load_unit"][1] not in CAP_FF:
        raise HeaderError(f"{path}: capacitive_load_unit: unknown unit {load!r}")
    voltage_map = {}
    for entry in lib.get_attributes("voltage_map"):
        try:
            name, volts = entry
            voltage_map[text(name)] = _number(volts)
        except (TypeError, ValueError, LibertyError):
            raise HeaderError(f"{path}: voltage_map: can't read {entry!r}") from None
    if not voltage_map and require_voltage_map:
        raise HeaderError(f"{path}: voltage_map: missing")
    return Header(**fields, voltage_map=voltage_map, source=str(path))


def corner_header(lib: Library, corner: Corner) -> Header:
    """The shipped header that serves `corner`, its supply held to the corner's.

    nom_voltage and the voltage_map entries of the library's pg pins must equal the
    corner's supply (power, nwell) or 0 V (ground, pwell) within 1 mV. Where the kit's
    header has no voltage_map, the map is built from the pg pins and the corner."""
    path = lib.shipped_liberty(corner.name)
    header = read_header(path, require_voltage_map=lib.header_has_voltage_map)
    want = {voltage_name: corner.vdd if pg_type in ("primary_power", "nwell") else 0.0
            for _, voltage_name, pg_type in lib.pg_pins}
    if abs(header.nom_voltage - corner.vdd) > VDD_TOL:
        raise HeaderError(
            f"{path}: nom_voltage {header.nom_voltage} V is not corner {corner.name}'s {corner.vdd} V")
    if not header.voltage_map:
        return dataclasses.replace(header, voltage_map=want)
    for name, volts in want.items():
        if name not in header.voltage_map:
            raise HeaderError(f"{path}: voltage_map: no {name}")
        if abs(header.voltage_map[name] - volts) > VDD_TOL:
            raise HeaderError(f"{path}: voltage_map {name} = {header.voltage_map[name]} V, "
                              f"corner {corner.name} needs {volts} V")
    return header


def check_corner_temperature(header_temp: float, deck_temp: float, locked_temp: float) -> None:
    """The written header's temperature, the deck's .temp and the locked corner's agree
    within 1e-6 C."""
    temps = {"Liberty header": header_temp, "deck .temp": deck_temp, "locked corner": locked_temp}
    low, high = min(temps.values()), max(temps.values())
    if high - low > TEMP_TOL:
        said = ", ".join(f"{k} {v!r} C" for k, v in temps.items())
        raise CornerMismatch(f"temperatures differ by {high - low:.3g} C: {said}")


# kit cells

def _cell_text(source: str, path, cell: str) -> str:
    """The text of one cell group, found by its name and closed by brace count."""
    found = list(re.finditer(rf'^\s*cell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', source, re.M))
    if len(found) != 1:
        raise HeaderError(f"{path}: {len(found)} cells named {cell}")
    start = found[0].start()
    depth = 0
    for i in range(found[0].end() - 1, len(source)):
        if source[i] == "{":
            depth += 1
        elif source[i] == "}":
            depth -= 1
            if depth == 0:
                return source[start:i + 1]
    raise HeaderError(f"{path}: cell {cell} is not closed")


@dataclass(frozen=True)
class KitCell:
    """What the project reads of a kit cell: the span of its delay and transition tables'
    slew index, and its outputs' max_capacitance (for reports, beside the project's)."""

    slew_min_ps: float
    slew_max_ps: float
    max_capacitance_fF: dict  # output pin -> fF
    source: str
    # output pin -> (the largest transition of its tables at their last slew and load, ps; that load, fF)
    top_transition: dict = field(default_factory=dict)


def read_kit_cell(path, cell: str) -> KitCell:
    """The slew span of a kit cell's cell_rise, cell_fall, rise_transition and
    fall_transition tables (own index_1, else its template's), and max_capacitance."""
    path = Path(path)
    source = _read(path)
    head = _parse(_header_text(source), path, "Liberty header")
    header = _fields(head, path, require_voltage_map=False)
    templates = {}
    for group in head.get_groups("lu_table_template"):
        try:
            templates[text(group.args[0])] = group
        except (IndexError, LibertyError):
            raise HeaderError(f"{path}: lu_table_template without a name") from None
    body = _parse(f"library (kit) {{\n{_cell_text(source, path, cell)}\n}}\n", path, f"cell {cell}")
    slews, limits, tops = [], {}, {}
    scale, cap_scale = header.time_scale_ps(), header.cap_scale_fF()
    for pin in body.get_groups("cell")[0].get_groups("pin"):
        name = text(pin.args[0])
        caps = pin.get_attributes("max_capacitance")
        if caps:
            limits[name] = _number(caps[0]) * cap_scale
        for timing in pin.get_groups("timing"):
            for kind in TABLES:
                for table in timing.get_groups(kind):
                    what = f"{cell} {name} {kind}"
                    slews += _slew_index(table, templates, path, what)
                    if kind.endswith("_transition"):
                        value, load = _top_value(table, templates, path, what)
                        if value * scale > tops.get(name, (-1.0, 0.0))[0]:
                            tops[name] = (value * scale, load * cap_scale)
    if not slews:
        raise HeaderError(f"{path}: cell {cell} has no delay or transition table")
    return KitCell(min(slews) * scale, max(slews) * scale, limits, str(path), tops)


def _top_value(table, templates: dict, path, what: str) -> tuple[float, float]:
    """A table's value at its last index_1 and index_2 entries, and that index_2 entry."""
    own = {}
    for axis in ("index_1", "index_2"):
        source = table if table.get_attributes(axis) else templates.get(text(table.args[0]) if table.args else "")
        try:
            own[axis] = [float(v) for v in source.get_array(axis).ravel()]
        except Exception as e:  # a missing template or a bad array
            raise HeaderError(f"{path}: {what}: {axis} does not read: {e}") from None
    try:
        values = table.get_array("values")
    except Exception as e:
        raise HeaderError(f"{path}: {what}: values do not read: {e}") from None
    if values.shape != (len(own["index_1"]), len(own["index_2"])):
        raise HeaderError(f"{path}: {what}: values are {values.shape}, the index "
                          f"{len(own['index_1'])} x {len(own['index_2'])}")
    return float(values[-1, -1]), own["index_2"][-1]


def _slew_index(table, templates: dict, path, what: str) -> list[float]:
    """index_1 of a table, from the table or its template; input_net_transition only."""
    try:
        template = templates[text(table.args[0])]
    except (IndexError, KeyError, LibertyError):
        raise HeaderError(f"{path}: {what}: no lu_table_template {table.args}") from None
    variable = template.get_attributes("variable_1")
    if len(variable) != 1 or text(variable[0]) != "input_net_transition":
        raise HeaderError(f"{path}: {what}: index_1 is not input_net_transition ({variable})")
    own = table if table.get_attributes("index_1") else template
    try:
        values = [float(v) for v in own.get_array("index_1").ravel()]
    except Exception as e:  # liberty-parser raises several kinds on a bad array
        raise HeaderError(f"{path}: {what}: index_1 does not read: {e}") from None
    if not values or min(values) <= 0:
        raise HeaderError(f"{path}: {what}: index_1 {values} is not a positive slew index")
    return values
