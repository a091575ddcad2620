"""Kit Liberty reader."""
from pathlib import Path

import pytest

from dolem import kits
from dolem.header import (CornerMismatch, Header, HeaderError, check_corner_temperature,
                          corner_header, read_header, read_kit_cell)
from dolem.kits import Corner

CASES = Path(__file__).parent / "cases"
OK = CASES / "header_ok.lib"
ATTRS = ["input_threshold_pct_rise", "input_threshold_pct_fall",
         "output_threshold_pct_rise", "output_threshold_pct_fall",
         "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
         "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
         "slew_derate_from_library", "time_unit", "capacitive_load_unit",
         "voltage_unit", "voltage_map", "nom_temperature", "nom_voltage", "default_max_transition"]
SKY = kits.library("sky130_fd_sc_hd")
SG = kits.library("sg13g2_stdcell")


def _without(tmp_path, attr, replace=None):
    lines = OK.read_text().splitlines()
    kept = [replace if replace and attr in l else l for l in lines if replace or attr not in l]
    path = tmp_path / f"header_{attr}.lib"
    path.write_text("\n".join(kept) + "\n")
    return path


def test_case_reads():
    h = read_header(OK)
    assert h.voltage_map == {"VPWR": 1.8, "VGND": 0.0}
    assert h.capacitive_load_unit == (1.0, "pf")
    assert h.time_scale_ps() == 1000.0 and h.cap_scale_fF() == 1000.0
    assert h.default_max_transition == 1.5 and h.max_transition_ps() == 1500.0


def test_unknown_capacitance_unit_fails():
    """Both places that turn the load unit into fF refuse a unit they don't know."""
    h = read_header(OK)
    import dataclasses
    with pytest.raises(HeaderError, match="unknown unit 'kg'"):
        dataclasses.replace(h, capacitive_load_unit=(1.0, "kg")).cap_scale_fF()
    assert dataclasses.replace(h, capacitive_load_unit=(1.0, "ff")).cap_scale_fF() == 1.0


@pytest.mark.parametrize("value", ["0", "-1.5"])
def test_max_transition_must_be_positive(tmp_path, value):
    path = _without(tmp_path, "default_max_transition", replace=f"  default_max_transition : {value};")
    with pytest.raises(HeaderError, match="default_max_transition must be positive"):
        read_header(path)


@pytest.mark.parametrize("attr", ATTRS)
def test_missing_attribute_fails(tmp_path, attr):
    path = _without(tmp_path, attr)
    with pytest.raises(HeaderError, match=attr) as e:
        read_header(path)
    assert str(path) in str(e.value)


@pytest.mark.parametrize("attr, line", [
    ("time_unit", '  time_unit : "1parsec";'),
    ("time_unit", "  time_unit : 1;"),
    ("voltage_unit", '  voltage_unit : "1A";'),
    ("capacitive_load_unit", '  capacitive_load_unit (1, "kg");'),
    ("capacitive_load_unit", '  capacitive_load_unit (1);'),
    ("input_threshold_pct_rise", '  input_threshold_pct_rise : "fifty";'),
    ("slew_derate_from_library", '  slew_derate_from_library : "one";'),
    ("default_max_transition", '  default_max_transition : "1.5ns";'),
    ("voltage_map (\"VPWR\"", '  voltage_map ("VPWR");'),
])
def test_unparsable_attribute_fails(tmp_path, attr, line):
    path = _without(tmp_path, attr, replace=line)
    with pytest.raises(HeaderError, match=attr.split()[0]) as e:
        read_header(path)
    assert str(path) in str(e.value)


def test_twice_fails(tmp_path):
    path = tmp_path / "twice.lib"
    path.write_text(OK.read_text().replace('time_unit : "1ns";', 'time_unit : "1ns"; time_unit : "1ps";'))
    with pytest.raises(HeaderError, match="time_unit: found 2 times"):
        read_header(path)


def test_missing_empty_garbled_fail(tmp_path):
    empty = tmp_path / "empty.lib"
    empty.write_text("")
    for path in (tmp_path / "absent.lib", empty, CASES / "header_garbled.lib"):
        with pytest.raises(HeaderError, match=str(path)):
            read_header(path)


def test_voltage_map_optional_only_when_asked(tmp_path):
    path = _without(tmp_path, "voltage_map")
    assert read_header(path, require_voltage_map=False).voltage_map == {}


def test_sky130_tt_header():
    h = corner_header(SKY, kits.corner(SKY, "tt_025C_1v80"))
    assert (h.input_threshold_pct_rise, h.input_threshold_pct_fall) == (50.0, 50.0)
    assert (h.output_threshold_pct_rise, h.output_threshold_pct_fall) == (50.0, 50.0)
    assert (h.slew_lower_threshold_pct_rise, h.slew_lower_threshold_pct_fall) == (20.0, 20.0)
    assert (h.slew_upper_threshold_pct_rise, h.slew_upper_threshold_pct_fall) == (80.0, 80.0)
    assert h.slew_derate_from_library == 1.0
    assert h.time_unit == "1ns" and h.capacitive_load_unit == (1.0, "pf")
    assert h.voltage_unit == "1V"
    assert h.time_scale_ps() == 1000.0 and h.cap_scale_fF() == 1000.0
    assert h.voltage_map["VPWR"] == 1.8 and h.voltage_map["VGND"] == 0.0
    assert h.nom_temperature == 25.0 and h.nom_voltage == 1.8
    assert h.default_max_transition == 1.5


@pytest.mark.parametrize("lib, variant", [(SKY, "plain"), (SKY, "extracted"), (SG, "plain")])
def test_every_locked_corner(lib, variant):
    for c in kits.corners(lib, variant).values():
        h = corner_header(lib, c)
        assert (h.input_threshold_pct_rise, h.output_threshold_pct_fall) == (50.0, 50.0), c.name
        assert (h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_fall) == (20.0, 80.0)
        assert h.slew_derate_from_library == 1.0
        assert h.time_scale_ps() == 1000.0 and h.cap_scale_fF() == 1000.0
        supply = "VPWR" if lib is SKY else "VDD"
        assert abs(h.voltage_map[supply] - c.vdd) <= 1e-3


def test_ss_125C_reads_ss_100C_header():
    h = corner_header(SKY, kits.corner(SKY, "ss_125C_1v60"))
    assert h.source.endswith("sky130_fd_sc_hd__ss_100C_1v60.lib")
    assert h.nom_temperature == 100.0 and h.voltage_map["VPWR"] == 1.6


def test_sg13g2_map_from_corner():
    h = corner_header(SG, kits.corner(SG, "slow_1p08V_125C"))
    assert h.voltage_map == {"VDD": 1.08, "VSS": 0.0}
    assert h.nom_temperature == 125.0 and h.default_max_transition == 2.5074


KIT_CELLS = CASES / "kit_cells.lib"


def test_kit_cell_own_index():
    """The span over every delay and transition table: 5 ps (fall_transition) to 1.5 ns (cell_rise)."""
    cell = read_kit_cell(KIT_CELLS, "own_index")
    assert (cell.slew_min_ps, cell.slew_max_ps) == pytest.approx((5.0, 1500.0))
    assert cell.max_capacitance_fF == {"Y": pytest.approx(180.0)}


def test_kit_cell_template_index():
    cell = read_kit_cell(KIT_CELLS, "template_index")
    assert (cell.slew_min_ps, cell.slew_max_ps) == pytest.approx((20.0, 2500.0))
    assert cell.max_capacitance_fF == {}


@pytest.mark.parametrize("cell, top", [("rise_slowest", (900.0, 300.0)), ("fall_slowest", (900.0, 250.0))])
def test_kit_cell_top_transition(cell, top):
    """The largest transition at the tables' last slew and load (0.9 ns against 0.7 ns, in either
    order), with that table's last load: the template's 0.3 pF or the table's own 0.25 pF."""
    assert read_kit_cell(KIT_CELLS, cell).top_transition == {"Y": pytest.approx(top)}


@pytest.mark.parametrize("cell, says", [
    ("short_values", r"values are \(2, 2\), the index 3 x 2"),
    ("load_first_cell", "index_1 is not input_net_transition"),
    ("no_timing", "no delay or transition table"),
    ("nokit_inv_1", "0 cells named nokit_inv_1"),
])
def test_kit_cell_refused(cell, says):
    with pytest.raises(HeaderError, match=says):
        read_kit_cell(KIT_CELLS, cell)


def test_kit_cell_missing_or_garbled(tmp_path):
    with pytest.raises(HeaderError, match="absent.lib"):
        read_kit_cell(tmp_path / "absent.lib", "own_index")
    cut = tmp_path / "cut.lib"
    cut.write_text(KIT_CELLS.read_text().split("        fall_transition")[0])
    with pytest.raises(HeaderError, match="cell own_index is not closed"):
        read_kit_cell(cut, "own_index")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(KIT_CELLS.read_text().replace('index_1 ("0.01, 0.1, 1.5");', 'index_1 ("0.01, fast, 1.5");'))
    with pytest.raises(HeaderError, match="garbled.lib"):
        read_kit_cell(garbled, "own_index")


@pytest.mark.parametrize("lib, name, vdd", [
    (SKY, "tt_025C_1v80", 1.8), (SKY, "ss_125C_1v60", 1.6), (SG, "typ_1p20V_25C", 1.2)])
def test_supply_limit(lib, name, vdd):
    for dv in (+0.0009, -0.0009):
        corner_header(lib, Corner(name, "tt", vdd + dv, 25.0))
    for dv in (+0.0011, -0.0011):
        with pytest.raises(HeaderError, match="V"):
            corner_header(lib, Corner(name, "tt", vdd + dv, 25.0))


def test_temperature_equal_passes():
    check_corner_temperature(125.0, 125.0, 125.0)
    check_corner_temperature(-40.0, -40.0, -40.0)


@pytest.mark.parametrize("temps", [(100.0, 125.0, 125.0), (125.0, 100.0, 125.0), (125.0, 125.0, 100.0)])
def test_temperature_planted_100_fails(temps):
    with pytest.raises(CornerMismatch, match="100.0 C"):
        check_corner_temperature(*temps)


@pytest.mark.parametrize("temps", [(125.0, 125.0 + 2e-6, 125.0), (125.0 + 2e-6, 125.0, 125.0),
                                   (125.0, 125.0, 125.0 - 2e-6)])
def test_temperature_just_past_limit_fails(temps):
    with pytest.raises(CornerMismatch):
        check_corner_temperature(*temps)


@pytest.mark.parametrize("temps", [(125.0, 125.0 + 5e-7, 125.0), (125.0 + 5e-7, 125.0, 125.0),
                                   (125.0, 125.0, 125.0 - 5e-7)])
def test_temperature_inside_limit_passes(temps):
    check_corner_temperature(*temps)
