"""Liberty writer and reader."""
from __future__ import annotations

import hashlib
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group, WithUnit

from dolem.kits import acceptance
from dolem.table import TableError, check

THRESHOLDS = tuple(f"{kind}_pct_{edge}" for kind in (
    "input_threshold", "output_threshold", "slew_lower_threshold", "slew_upper_threshold")
    for edge in ("rise", "fall"))  # in this order in every header
TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
SENSES = ("positive_unate", "negative_unate", "non_unate")
PG_TYPES = ("primary_power", "primary_ground", "nwell", "pwell")
BIAS_OF = {"primary_power": "nwell", "primary_ground": "pwell"}  # the well type a rail's related_bias_pin names

# Times are written to 1 fs and capacitances to 1 aF, as the simulated index is rounded in dolem.points,
# and voltages to 1 mV, each in the header's own unit. Other kinds have fixed decimals.
RESOLUTION_EXPONENT = {"time": ("s", -15), "capacitance": ("f", -18), "voltage": ("v", -3)}
DECIMALS = {"area": 4, "percent": 2, "temperature": 2, "factor": 4}  # um^2, %, C, process and derate
PRECISION_NOTE = ("numbers written to 1 fs (times), 1 aF (capacitances), 1 mV (voltages), 0.01 C, "
                  "0.01 % (thresholds), 0.0001 (process, derate, load unit) and 0.0001 um2 (area)")
PREFIX_EXPONENT = {"": 0, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}


class LibertyError(Exception):
    """A Liberty file or view that can't be written, read or merged."""


@dataclass
class Table:
    index_1: list[float]  # input_net_transition, time unit (ns)
    index_2: list[float]  # total_output_net_capacitance, load unit (pF)
    values: list[list[float]]  # time unit (ns), values[i][j] at index_1[i], index_2[j]


@dataclass
class Arc:
    related_pin: str
    timing_sense: str  # positive_unate, negative_unate, non_unate
    cell_rise: Table | None = None
    rise_transition: Table | None = None
    cell_fall: Table | None = None
    fall_transition: Table | None = None
    timing_type: str = "combinational"


@dataclass
class Pin:
    name: str
    direction: str  # input, output
    capacitance: float | None = None  # pF
    rise_capacitance: float | None = None
    fall_capacitance: float | None = None
    function: str | None = None
    max_capacitance: float | None = None  # pF
    arcs: tuple[Arc, ...] = ()
    related_power_pin: str | None = None
    related_ground_pin: str | None = None


@dataclass
class PgPin:
    name: str
    voltage_name: str
    pg_type: str  # primary_power, primary_ground, nwell, pwell
    related_bias_pin: str | None = None  # a primary rail's well pin


@dataclass
class CellView:
    name: str
    area: float  # um^2
    pg_pins: tuple[PgPin, ...]
    pins: tuple[Pin, ...]
    comment: str = ""  # for reports; not written: Liberty has no cell-level comment


@dataclass
class HeaderView:
    library_name: str
    corner_name: str
    process: float
    voltage: float  # V
    temperature: float  # C
    time_unit: str  # "1ns"
    voltage_unit: str  # "1V"
    capacitive_load_unit: tuple[float, str]  # (1, "pf")
    thresholds: dict[str, float]  # the eight *_pct_* attributes, percent
    slew_derate_from_library: float
    voltage_map: dict[str, float]
    default_max_transition: float  # time unit
    comment: tuple[str, ...] = ()  # generator, run
    current_unit: str | None = None  # "1mA"


def _quoted(s: str) -> EscapedString:
    if '"' in s or "\n" in s:
        raise LibertyError(f"string {s!r} holds a quote or newline")
    return EscapedString(s)


def _num(x, what: str) -> float:
    try:
        v = float(x)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: {x!r} is not a number") from None
    if not np.isfinite(v):
        raise LibertyError(f"{what}: {v} is not finite")
    return v


@dataclass(frozen=True)
class Precision:
    """Decimals of each kind of number, in the header's units."""

    time: int
    capacitance: int
    voltage: int
    area: int = DECIMALS["area"]
    percent: int = DECIMALS["percent"]
    temperature: int = DECIMALS["temperature"]
    factor: int = DECIMALS["factor"]


def _decimals(value: float, unit: str, kind: str, what: str) -> int:
    """Decimals that resolve the kind's step in `value unit` (6 for times in 1ns)."""
    base, resolution = RESOLUTION_EXPONENT[kind]
    m = re.fullmatch(rf"([munpf]?){base}", unit.strip().lower())
    power = np.log10(value) if value > 0 else np.nan
    if not m or not np.isfinite(power) or abs(power - round(power)) > 1e-9:
        raise LibertyError(f"{what}: can't write to a fixed step in {value:g} {unit!r}")
    decimals = PREFIX_EXPONENT[m.group(1)] + round(power) - resolution
    if decimals < 0:
        raise LibertyError(f"{what}: {value:g} {unit} is smaller than the written step")
    return decimals


def _unit(words: str, what: str) -> tuple[float, str]:
    m = re.fullmatch(r"\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*([A-Za-z]+)\s*", words)
    if not m:
        raise LibertyError(f"{what}: can't read {words!r}")
    return float(m.group(1)), m.group(2)


def precision(h: HeaderView) -> Precision:
    value, unit = h.capacitive_load_unit
    return Precision(time=_decimals(*_unit(h.time_unit, "time_unit"), "time", "time_unit"),
                     capacitance=_decimals(_num(value, "capacitive_load_unit"), unit, "capacitance",
                                           "capacitive_load_unit"),
                     voltage=_decimals(*_unit(h.voltage_unit, "voltage_unit"), "voltage", "voltage_unit"))


def fixed(value, decimals: int, what: str) -> str:
    """The number at `decimals` decimals, rounded, with no negative zero."""
    written = f"{_num(value, what):.{decimals}f}"
    return f"{0.0:.{decimals}f}" if float(written) == 0.0 else written


def exact(value, decimals: int, what: str) -> str:
    """The number at `decimals` decimals, which must hold it: a kit or corner figure is written as
    read, never rounded."""
    written = fixed(value, decimals, what)
    if abs(float(written) - float(value)) > 1e-6 * 10.0 ** -decimals:
        raise LibertyError(f"{what}: {float(value)!r} needs more than {decimals} decimals")
    return written


def temperature_range() -> tuple[float, float]:
    """The specification's range, spec/acceptance.toml [temperature] (-40 C to 125 C)."""
    t = acceptance()["temperature"]
    return float(t["min_c"]), float(t["max_c"])


def extrapolated(temperature: float) -> bool:
    """True when the temperature lies outside the specification's range (ends inside)."""
    lo, hi = temperature_range()
    return not (lo <= temperature <= hi)


def extrapolation_note(corner: str, temperature: float) -> str | None:
    """The flag of a corner outside the specification's range, None inside it."""
    if not extrapolated(temperature):
        return None
    lo, hi = temperature_range()
    return f"extrapolation: corner {corner} at {temperature:g} C lies outside {lo:g} C to {hi:g} C"


def comment_lines(header: HeaderView) -> list[str]:
    lines = list(header.comment)
    note = extrapolation_note(header.corner_name, header.temperature)
    if note:
        lines.append(note)
    lines.append(PRECISION_NOTE)
    return lines


def _table_strings(t: Table, digits: Precision, what: str):
    """One string per index and per row of values. The index must hold at 1 fs and 1 aF, so that
    it stays the simulated points; the values are rounded there."""
    try:
        i1, i2, v = check(t.index_1, t.index_2, t.values)
    except TableError as e:
        raise LibertyError(f"{what}: {e}") from None

    def row(values, write, decimals, name):
        return ", ".join(write(x, decimals, f"{what} {name}") for x in values)

    return ([row(i1, exact, digits.time, "index_1")], [row(i2, exact, digits.capacitance, "index_2")],
            [row(r, fixed, digits.time, "values") for r in v])


def template_name(t: Table, digits: Precision) -> str:
    """lu_table_template name from the index sizes and a hash of the written index."""
    s1, s2, _ = _table_strings(t, digits, "template")
    h = hashlib.sha1(("|".join(s1) + "/" + "|".join(s2)).encode()).hexdigest()[:8]
    return f"dolem_{len(t.index_1)}x{len(t.index_2)}_{h}"


def _template_group(t: Table, digits: Precision) -> Group:
    s1, s2, _ = _table_strings(t, digits, "template")
    return Group("lu_table_template", [template_name(t, digits)], attributes=[
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "total_output_net_capacitance"),
        Attribute("index_1", [EscapedString(s) for s in s1]),
        Attribute("index_2", [EscapedString(s) for s in s2]),
    ])


def _table_group(kind: str, t: Table, digits: Precision, what: str) -> Group:
    s1, s2, sv = _table_strings(t, digits, what)
    return Group(kind, [template_name(t, digits)], attributes=[
        Attribute("index_1", [EscapedString(s) for s in s1]),
        Attribute("index_2", [EscapedString(s) for s in s2]),
        Attribute("values", [EscapedString(s) for s in sv]),
    ])


def _timing_group(cell: str, pin: str, arc: Arc, digits: Precision) -> Group:
    what = f"{cell} {pin} from {arc.related_pin}"
    if arc.timing_sense not in SENSES:
        raise LibertyError(f"{what}: timing_sense {arc.timing_sense!r} is not one of {SENSES}")
    if arc.timing_type != "combinational":
        raise LibertyError(f"{what}: timing_type {arc.timing_type!r}; only combinational is written")
    tables = [_table_group(k, getattr(arc, k), digits, f"{what} {k}") for k in TABLES
              if getattr(arc, k) is not None]
    if not tables:
        raise LibertyError(f"{what}: arc has no table")
    return Group("timing", [], attributes=[
        Attribute("related_pin", _quoted(arc.related_pin)),
        Attribute("timing_sense", arc.timing_sense),
        Attribute("timing_type", arc.timing_type),
    ], groups=tables)


def _pin_group(cell: str, p: Pin, digits: Precision) -> Group:
    what = f"{cell} pin {p.name}"
    attrs = [Attribute("direction", p.direction)]
    if p.direction == "input":
        if p.capacitance is None:
            raise LibertyError(f"{what}: input pin without capacitance")
        if p.function is not None or p.arcs:
            raise LibertyError(f"{what}: input pin with a function or timing arcs")
        for k in ("capacitance", "rise_capacitance", "fall_capacitance"):
            if getattr(p, k) is not None:
                attrs.append(Attribute(k, fixed(getattr(p, k), digits.capacitance, f"{what} {k}")))
    elif p.direction == "output":
        if not p.function:
            raise LibertyError(f"{what}: output pin without function")
        attrs.append(Attribute("function", _quoted(p.function)))
        if p.max_capacitance is not None:
            attrs.append(Attribute("max_capacitance", fixed(p.max_capacitance, digits.capacitance,
                                                            f"{what} max_capacitance")))
    else:
        raise LibertyError(f"{what}: direction {p.direction!r}; only input and output are written")
    for k in ("related_power_pin", "related_ground_pin"):
        if getattr(p, k) is None:
            raise LibertyError(f"{what}: no {k}")
        attrs.append(Attribute(k, _quoted(getattr(p, k))))
    check_groups(p.arcs, what)
    return Group("pin", [_quoted(p.name)], attributes=attrs,
                 groups=[_timing_group(cell, p.name, a, digits) for a in p.arcs])


def check_groups(arcs, what: str) -> None:
    """At most one timing group per related_pin, or a positive_unate and a negative_unate one
    (a non_unate pin written per sense). Without `when`, two groups of one sense, or a non_unate
    group beside another, would leave the reader to pick one."""
    senses = {}
    for a in arcs:
        senses.setdefault(a.related_pin, []).append(a.timing_sense)
    for related_pin, found in senses.items():
        if len(found) > 1 and sorted(found) != ["negative_unate", "positive_unate"]:
            raise LibertyError(f"{what}: timing groups from {related_pin} of {', '.join(found)}; two must be "
                               "one positive_unate and one negative_unate")


def _pg_pin_group(cell: str, g: PgPin, kinds: dict, voltage_map: dict) -> Group:
    what = f"{cell} pg_pin {g.name}"
    if g.pg_type not in PG_TYPES:
        raise LibertyError(f"{what}: pg_type {g.pg_type!r} is not one of {PG_TYPES}")
    if g.voltage_name not in voltage_map:
        raise LibertyError(f"{what}: voltage_name {g.voltage_name} is not in the header's voltage_map")
    attrs = [Attribute("voltage_name", _quoted(g.voltage_name)), Attribute("pg_type", g.pg_type)]
    if g.related_bias_pin is not None:
        want = BIAS_OF.get(g.pg_type)
        if want is None or kinds.get(g.related_bias_pin) != want:
            raise LibertyError(f"{what}: related_bias_pin {g.related_bias_pin} of a {g.pg_type} pin is not "
                               f"{'a ' + want if want else 'allowed'} pg_pin of the cell")
        attrs.append(Attribute("related_bias_pin", _quoted(g.related_bias_pin)))
    return Group("pg_pin", [_quoted(g.name)], attributes=attrs)


def cell_group(c: CellView, header: HeaderView) -> Group:
    digits = precision(header)
    names = [g.name for g in c.pg_pins] + [p.name for p in c.pins]
    if len(set(names)) != len(names):
        raise LibertyError(f"{c.name}: a pin name appears twice: {names}")
    if not c.pins:
        raise LibertyError(f"{c.name}: cell without pins")
    kinds = {g.name: g.pg_type for g in c.pg_pins}
    groups = [_pg_pin_group(c.name, g, kinds, header.voltage_map) for g in c.pg_pins]
    for p in c.pins:
        for k in ("related_power_pin", "related_ground_pin"):
            if getattr(p, k) is not None and getattr(p, k) not in kinds:
                raise LibertyError(f"{c.name} pin {p.name}: {k} {getattr(p, k)} is not a pg_pin")
        groups.append(_pin_group(c.name, p, digits))
    area = Attribute("area", fixed(c.area, digits.area, f"{c.name} area"))
    return Group("cell", [_quoted(c.name)], attributes=[area], groups=groups)


def _header_group(h: HeaderView, templates: list[Group]) -> Group:
    missing = [k for k in THRESHOLDS if k not in h.thresholds]
    extra = [k for k in h.thresholds if k not in THRESHOLDS]
    if missing or extra:
        raise LibertyError(f"{h.library_name}: thresholds missing {missing}, unknown {extra}")
    if not h.voltage_map:
        raise LibertyError(f"{h.library_name}: empty voltage_map")
    digits = precision(h)
    attrs = []
    lines = comment_lines(h)
    if lines:
        attrs.append(Attribute("comment", _quoted("; ".join(lines))))
    attrs += [
        Attribute("delay_model", "table_lookup"),
        Attribute("time_unit", _quoted(h.time_unit)),
        Attribute("voltage_unit", _quoted(h.voltage_unit)),
    ]
    if h.current_unit is not None:
        attrs.append(Attribute("current_unit", _quoted(h.current_unit)))
    value, unit = h.capacitive_load_unit
    attrs.append(Attribute("capacitive_load_unit", [exact(value, digits.factor, "capacitive_load_unit"), unit]))
    attrs += [Attribute(k, exact(h.thresholds[k], digits.percent, k)) for k in THRESHOLDS]
    attrs.append(Attribute("slew_derate_from_library",
                           exact(h.slew_derate_from_library, digits.factor, "slew_derate_from_library")))
    if _num(h.default_max_transition, "default_max_transition") <= 0:
        raise LibertyError(f"{h.library_name}: default_max_transition must be positive")
    attrs.append(Attribute("default_max_transition",
                           exact(h.default_max_transition, digits.time, "default_max_transition")))
    process = exact(h.process, digits.factor, "process")
    voltage = exact(h.voltage, digits.voltage, "voltage")
    temperature = exact(h.temperature, digits.temperature, "temperature")
    attrs += [
        Attribute("nom_process", process),
        Attribute("nom_voltage", voltage),
        Attribute("nom_temperature", temperature),
        Attribute("default_operating_conditions", _quoted(h.corner_name)),
    ]
    for k, v in h.voltage_map.items():
        if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", k):
            raise LibertyError(f"{h.library_name}: voltage_map name {k!r} is not a plain name")
        attrs.append(Attribute("voltage_map", [k, exact(v, digits.voltage, f"voltage_map {k}")]))
    oc = Group("operating_conditions", [_quoted(h.corner_name)], attributes=[
        Attribute("process", process),
        Attribute("voltage", voltage),
        Attribute("temperature", temperature)])
    return Group("library", [_quoted(h.library_name)], attributes=attrs, groups=[oc] + templates)


def _tables_of(cells: list[CellView]):
    for c in cells:
        for p in c.pins:
            for a in p.arcs:
                for k in TABLES:
                    if getattr(a, k) is not None:
                        yield getattr(a, k)


def library_group(header: HeaderView, cells: list[CellView]) -> Group:
    names = [c.name for c in cells]
    if len(set(names)) != len(names):
        raise LibertyError(f"{header.library_name}: a cell appears twice: {names}")
    digits = precision(header)
    templates = {}
    cell_groups = [cell_group(c, header) for c in cells]  # checks tables first
    for t in _tables_of(cells):
        templates.setdefault(template_name(t, digits), t)
    lib = _header_group(header, [_template_group(templates[k], digits) for k in sorted(templates)])
    lib.groups += cell_groups
    return lib


def write_library(path, header: HeaderView, cells: list[CellView]) -> Path:
    path = Path(path)
    source = str(library_group(header, cells)) + "\n"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(source)
    return path


def read_library(path) -> Group:
    """The library group of a file; LibertyError naming the file otherwise."""
    path = Path(path)
    try:
        source = path.read_text()
    except OSError as e:
        raise LibertyError(f"{path}: {e.strerror or e}") from None
    if not source.strip():
        raise LibertyError(f"{path}: empty file")
    try:
        lib = parse_liberty(source)
    except Exception as e:  # liberty-parser raises several kinds on bad text
        raise LibertyError(f"{path}: does not parse: {e}") from None
    if lib.group_name != "library":
        raise LibertyError(f"{path}: top group is {lib.group_name}, not library")
    return lib


def text(value) -> str:
    """A name or string attribute as text, its quotes taken off."""
    if isinstance(value, EscapedString):
        return str(value.value)
    if isinstance(value, (str, WithUnit)):
        return str(value)
    raise LibertyError(f"not a string: {value!r}")


def merge(paths, header: HeaderView, out_path) -> Path:
    """Cells of the per-cell files under `header`, sorted by name, into out_path.

    Each file's header (everything but templates, cells and the comment, which names the
    file's own limit notes) must be the one `header` writes, so a cell from another corner
    or unit can't slip in. The cells are read back and written again, so that the merged
    file holds every number at the same precision as the per-cell files."""
    def bare(group):
        return str(Group(group.group_name, group.args, [a for a in group.attributes if a.name != "comment"],
                         [g for g in group.groups if g.group_name not in ("cell", "lu_table_template")]))

    # compare parsed with parsed, because the parser reads "1.800" back as 1.8
    want = bare(parse_liberty(str(_header_group(header, []))))
    cells: dict[str, tuple[CellView, Path]] = {}
    paths = [Path(p) for p in paths]
    if not paths:
        raise LibertyError(f"{out_path}: nothing to merge")
    for path in paths:
        lib = read_library(path)
        own = lib.get_groups("cell")
        if not own:
            raise LibertyError(f"{path}: no cell")
        if bare(lib) != want:
            raise LibertyError(f"{path}: header differs from {header.library_name} at {header.corner_name}")
        for c in own:
            name = text(c.args[0])
            if name in cells:
                raise LibertyError(f"{path}: cell {name} already in {cells[name][1]}")
            cells[name] = (_cell_view(c, path), path)
    return write_library(out_path, header, [cells[k][0] for k in sorted(cells)])


def _cell(lib: Group, path, cell: str) -> Group:
    found = [g for g in lib.get_groups("cell") if text(g.args[0]) == cell]
    if len(found) != 1:
        raise LibertyError(f"{path}: {len(found)} cells named {cell}")
    return found[0]


def _one(g: Group, key: str, path, what: str, need: bool = True):
    vals = g.get_attributes(key)
    if len(vals) > 1 or (need and not vals):
        raise LibertyError(f"{path}: {what}: {len(vals)} {key} attributes")
    return vals[0] if vals else None


def _read_table(g: Group, path, what: str) -> Table:
    try:
        i1 = g.get_array("index_1")
        i2 = g.get_array("index_2")
        v = g.get_array("values")
    except Exception as e:
        raise LibertyError(f"{path}: {what}: table does not read: {e}") from None
    if i1.shape[0] != 1 or i2.shape[0] != 1:
        raise LibertyError(f"{path}: {what}: index is not one row")
    try:
        i1, i2, v = check(i1[0], i2[0], v)
    except TableError as e:
        raise LibertyError(f"{path}: {what}: {e}") from None
    return Table(i1.tolist(), i2.tolist(), v.tolist())


def _read_arc(t: Group, path, what: str) -> Arc:
    related_pin = text(_one(t, "related_pin", path, what))
    what = f"{what} from {related_pin}"
    tables = {}
    for k in TABLES:
        gs = t.get_groups(k)
        if len(gs) > 1:
            raise LibertyError(f"{path}: {what}: {len(gs)} {k} tables")
        tables[k] = _read_table(gs[0], path, f"{what} {k}") if gs else None
    sense = text(_one(t, "timing_sense", path, what))
    if sense not in SENSES:
        raise LibertyError(f"{path}: {what}: timing_sense {sense!r} is not one of {', '.join(SENSES)}")
    return Arc(related_pin, sense, **tables, timing_type=text(_one(t, "timing_type", path, what)))


def _opt_num(g, key, path, what):
    v = _one(g, key, path, what, need=False)
    return None if v is None else _num(v, f"{path}: {what} {key}")


def _opt_text(g, key, path, what):
    v = _one(g, key, path, what, need=False)
    return None if v is None else text(v)


def read_cell(path, cell: str) -> CellView:
    """The cell as written: area, pg_pins, pins with their arcs and tables."""
    return _cell_view(_cell(read_library(path), path, cell), path)


def _cell_view(c: Group, path) -> CellView:
    cell = text(c.args[0])
    pg = tuple(PgPin(text(g.args[0]), text(_one(g, "voltage_name", path, cell)),
                     text(_one(g, "pg_type", path, cell)), _opt_text(g, "related_bias_pin", path, cell))
               for g in c.get_groups("pg_pin"))
    pins = []
    for g in c.get_groups("pin"):
        name = text(g.args[0])
        what = f"{cell} pin {name}"
        arcs = tuple(_read_arc(t, path, what) for t in g.get_groups("timing"))
        try:
            check_groups(arcs, what)
        except LibertyError as e:
            raise LibertyError(f"{path}: {e}") from None
        pins.append(Pin(
            name=name, direction=text(_one(g, "direction", path, what)),
            capacitance=_opt_num(g, "capacitance", path, what),
            rise_capacitance=_opt_num(g, "rise_capacitance", path, what),
            fall_capacitance=_opt_num(g, "fall_capacitance", path, what),
            function=_opt_text(g, "function", path, what),
            max_capacitance=_opt_num(g, "max_capacitance", path, what),
            arcs=arcs,
            related_power_pin=_opt_text(g, "related_power_pin", path, what),
            related_ground_pin=_opt_text(g, "related_ground_pin", path, what)))
    return CellView(cell, _num(_one(c, "area", path, cell), f"{path}: {cell} area"), pg, tuple(pins))


def read_tables(path, cell: str, pin: str, related_pin: str, sense: str | None = None) -> dict[str, Table]:
    """The tables of one timing group by Liberty name (cell_rise, rise_transition, ...). A pin with
    more than one group from related_pin (a non_unate pin written per sense) needs the group's
    timing_sense."""
    if sense is not None and sense not in SENSES:
        raise LibertyError(f"timing_sense {sense!r} is not one of {', '.join(SENSES)}")
    c = _cell(read_library(path), path, cell)
    pins = [g for g in c.get_groups("pin") if text(g.args[0]) == pin]
    if len(pins) != 1:
        raise LibertyError(f"{path}: {cell}: {len(pins)} pins named {pin}")
    what = f"{cell} pin {pin}"
    arcs = [_read_arc(t, path, what) for t in pins[0].get_groups("timing")
            if text(_one(t, "related_pin", path, what)) == related_pin]
    if not arcs:
        raise LibertyError(f"{path}: {what}: 0 timing groups from {related_pin}")
    if sense is None and len(arcs) > 1:
        raise LibertyError(f"{path}: {what}: {len(arcs)} timing groups from {related_pin} "
                           f"({', '.join(a.timing_sense for a in arcs)}); give the timing_sense")
    if sense is not None:
        arcs = [a for a in arcs if a.timing_sense == sense]
        if len(arcs) != 1:
            raise LibertyError(f"{path}: {what}: {len(arcs)} {sense} timing groups from {related_pin}")
    return {k: getattr(arcs[0], k) for k in TABLES if getattr(arcs[0], k) is not None}
