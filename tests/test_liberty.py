"""Liberty writing, reading and merging."""
import dataclasses
import re
import shutil
import subprocess

import pytest
from liberty.parser import parse_liberty

from dolem.liberty import (PRECISION_NOTE, THRESHOLDS, Arc, CellView, HeaderView, LibertyError, PgPin, Pin,
                           Table, library_group, merge, precision, read_cell, read_tables, template_name,
                           write_library)
from dolem.table import interpolate

# cell names are the kit's; every table value, capacitance and area below is made up
S = [0.01, 0.05, 0.3, 1.5]  # ns
L = [0.0005, 0.004, 0.03, 0.3]  # pF


def table(k, index_1=S, index_2=L):
    """Made-up values, 6 decimals at most, no two corners equal; one negative."""
    v = [[round(0.011 + k + 0.1 * i + 1.3 * j + 0.01 * i * j, 6) for j, _ in enumerate(index_2)]
         for i, _ in enumerate(index_1)]
    v[-1][0] = round(-0.062 - k, 6)  # slow input, small load
    return Table(list(index_1), list(index_2), v)


def header(temperature=25.0, corner="tt_025C_1v80"):
    return HeaderView(
        library_name="dolem_sky130_fd_sc_hd_plain__" + corner, corner_name=corner,
        process=1.0, voltage=1.8, temperature=temperature, time_unit="1ns", voltage_unit="1V",
        capacitive_load_unit=(1.0, "pf"),
        thresholds=dict(zip(THRESHOLDS, [50.0, 50.0, 50.0, 50.0, 20.0, 20.0, 80.0, 80.0])),
        slew_derate_from_library=1.0,
        voltage_map={"VPWR": 1.8, "VGND": 0.0, "VPB": 1.8, "VNB": 0.0}, default_max_transition=1.5,
        comment=("generator: dolem tests", "run: test_liberty"), current_unit="1mA")


PG = (PgPin("VGND", "VGND", "primary_ground", "VNB"), PgPin("VNB", "VNB", "pwell"),
      PgPin("VPB", "VPB", "nwell"), PgPin("VPWR", "VPWR", "primary_power", "VPB"))
DIGITS = precision(header())


def inp(name, c):
    """Made-up capacitances at the written 1 aF."""
    return Pin(name, "input", capacitance=c, rise_capacitance=round(c + 0.0001, 6),
               fall_capacitance=round(c - 0.0001, 6), related_power_pin="VPWR", related_ground_pin="VGND")


def arc(rp, k, sense="negative_unate", **kw):
    return Arc(rp, sense, table(k, **kw), table(k + 0.001, **kw), table(k + 0.002, **kw),
               table(k + 0.003, **kw))


INV = CellView("sky130_fd_sc_hd__inv_1", 3.5, PG, (
    inp("A", 0.0019),
    Pin("Y", "output", function="(!A)", max_capacitance=0.3, arcs=(arc("A", 0.0),),
        related_power_pin="VPWR", related_ground_pin="VGND")))

S5 = [0.01, 0.03, 0.1, 0.4, 1.5]
A21OI = CellView("sky130_fd_sc_hd__a21oi_1", 5.25, PG, (
    inp("A1", 0.0021), inp("A2", 0.0022), inp("B1", 0.0015),
    Pin("Y", "output", function="(!A1&!B1) | (!A2&!B1)", max_capacitance=0.25,
        arcs=(arc("A1", 0.01, index_1=S5), arc("A2", 0.02, index_1=S5), arc("B1", 0.03, index_1=S5)),
        related_power_pin="VPWR", related_ground_pin="VGND")))


def test_round_trip_every_number(tmp_path):
    p = write_library(tmp_path / "two.lib", header(), [INV, A21OI])
    assert read_cell(p, INV.name) == INV
    assert read_cell(p, A21OI.name) == A21OI
    lib = parse_liberty(p.read_text())
    assert lib["nom_temperature"] == 25.0 and lib["nom_voltage"] == 1.8
    assert lib["delay_model"] == "table_lookup"
    oc = lib.get_group("operating_conditions")
    assert oc.args[0].value == "tt_025C_1v80" and oc["temperature"] == 25.0
    assert lib["default_operating_conditions"].value == "tt_025C_1v80"
    assert lib["default_max_transition"] == 1.5
    names = [g.args[0] for g in lib.get_groups("lu_table_template")]
    assert sorted(names) == sorted({template_name(table(0), DIGITS), template_name(table(0, index_1=S5), DIGITS)})
    assert len(names) == 2


def test_read_tables_and_negative_value(tmp_path):
    p = write_library(tmp_path / "inv.lib", header(), [INV])
    t = read_tables(p, INV.name, "Y", "A")
    assert list(t) == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    assert t["cell_fall"] == INV.pins[1].arcs[0].cell_fall
    assert t["cell_rise"].values[-1][0] == -0.062
    assert '"-0.062000, ' in p.read_text()
    with pytest.raises(LibertyError, match="0 timing groups from B"):
        read_tables(p, INV.name, "Y", "B")
    with pytest.raises(LibertyError, match="0 cells named sky130_fd_sc_hd__inv_2"):
        read_tables(p, "sky130_fd_sc_hd__inv_2", "Y", "A")


def test_half_ps_survives(tmp_path):
    a = table(0.0)
    b = dataclasses.replace(a, values=[row[:] for row in a.values])
    b.values[1][2] = a.values[1][2] + 0.0005  # 0.5 ps
    c = dataclasses.replace(INV, pins=(INV.pins[0], dataclasses.replace(
        INV.pins[1], arcs=(Arc("A", "negative_unate", a, a, b, a),))))
    p = write_library(tmp_path / "h.lib", header(), [c])
    t = read_tables(p, INV.name, "Y", "A")
    assert t["cell_fall"].values[1][2] - t["cell_rise"].values[1][2] == pytest.approx(0.0005, abs=1e-9)
    # a value with more than 6 decimals is written to 1e-6 ns (1 fs)
    d = dataclasses.replace(a, values=[[x + 1.23e-7 for x in row] for row in a.values])
    c = dataclasses.replace(c, pins=(c.pins[0], dataclasses.replace(
        c.pins[1], arcs=(Arc("A", "negative_unate", d, None, None, None),))))
    p = write_library(tmp_path / "h2.lib", header(), [c])
    got = read_tables(p, INV.name, "Y", "A")
    assert list(got) == ["cell_rise"]
    for r, w in zip(got["cell_rise"].values, d.values):
        assert r == pytest.approx(w, abs=5e-7)


def test_merge_two_files(tmp_path):
    h = header()
    a = write_library(tmp_path / "a21oi_1.lib", h, [A21OI])
    b = write_library(tmp_path / "inv_1.lib", h, [INV])
    out = merge([b, a], h, tmp_path / "merged.lib")
    lib = parse_liberty(out.read_text())
    assert [g.args[0].value for g in lib.get_groups("cell")] == [A21OI.name, INV.name]
    assert len(lib.get_groups("lu_table_template")) == 2
    assert read_cell(out, INV.name) == INV and read_cell(out, A21OI.name) == A21OI
    assert lib["comment"].value == f"generator: dolem tests; run: test_liberty; {PRECISION_NOTE}"


def test_merge_duplicate_cell_fails(tmp_path):
    h = header()
    a = write_library(tmp_path / "one.lib", h, [INV])
    b = write_library(tmp_path / "two.lib", h, [INV])
    with pytest.raises(LibertyError, match=r"two\.lib: cell sky130_fd_sc_hd__inv_1 already in .*one\.lib"):
        merge([a, b], h, tmp_path / "m.lib")


@pytest.mark.parametrize("text,says", [
    ("library (x) {\n  cell (a) {\n    area : 1;\n  }\n", "does not parse"),
    ("", "empty file"),
    ("cell (a) {\n}\n", "top group is cell"),
])
def test_merge_garbled_file_fails(tmp_path, text, says):
    h = header()
    good = write_library(tmp_path / "inv_1.lib", h, [INV])
    bad = tmp_path / "liberty_bad.lib"
    bad.write_text(text)
    with pytest.raises(LibertyError, match=f"liberty_bad.lib: {says}"):
        merge([good, bad], h, tmp_path / "m.lib")


def test_merge_file_without_cell_or_missing_fails(tmp_path):
    h = header()
    empty = write_library(tmp_path / "nocell.lib", h, [])
    with pytest.raises(LibertyError, match="nocell.lib: no cell"):
        merge([empty], h, tmp_path / "m.lib")
    with pytest.raises(LibertyError, match="absent.lib"):
        merge([tmp_path / "absent.lib"], h, tmp_path / "m.lib")
    with pytest.raises(LibertyError, match="nothing to merge"):
        merge([], h, tmp_path / "m.lib")


def test_merge_keeps_the_corner_comment(tmp_path):
    """Per-cell files whose comments differ (a cell's own limit note) merge under the header's comment."""
    noted = dataclasses.replace(header(), comment=header().comment + ("max_capacitance below the kit's",))
    a = write_library(tmp_path / "a21oi_1.lib", noted, [A21OI])
    b = write_library(tmp_path / "inv_1.lib", header(), [INV])
    out = merge([a, b], header(), tmp_path / "merged.lib")
    assert parse_liberty(out.read_text())["comment"].value == f"generator: dolem tests; run: test_liberty; {PRECISION_NOTE}"


def test_merge_other_corner_fails(tmp_path):
    other = write_library(tmp_path / "inv_ss.lib", header(100.0, "ss_100C_1v60"), [INV])
    with pytest.raises(LibertyError, match="inv_ss.lib: header differs"):
        merge([other], header(), tmp_path / "m.lib")


@pytest.mark.parametrize("temp,flagged", [(-40.0, False), (-40.1, True), (125.0, False),
                                          (125.1, True), (25.0, False)])
def test_extrapolation_flag(tmp_path, temp, flagged):
    p = write_library(tmp_path / "x.lib", header(temp, "c"), [INV])
    comment = parse_liberty(p.read_text())["comment"].value
    assert ("extrapolation" in comment) == flagged
    assert comment.startswith("generator: dolem tests; run: test_liberty")


def test_header_without_threshold_fails():
    h = header()
    h.thresholds = {k: v for k, v in h.thresholds.items() if k != "slew_upper_threshold_pct_fall"}
    with pytest.raises(LibertyError, match="slew_upper_threshold_pct_fall"):
        library_group(h, [INV])


@pytest.mark.parametrize("change,says", [
    (lambda c: dataclasses.replace(c, pins=(dataclasses.replace(c.pins[0], capacitance=None), c.pins[1])),
     "input pin without capacitance"),
    (lambda c: dataclasses.replace(c, pins=(c.pins[0], dataclasses.replace(c.pins[1], function=None))),
     "output pin without function"),
    (lambda c: dataclasses.replace(c, pins=(c.pins[0], dataclasses.replace(
        c.pins[1], arcs=(Arc("A", "negative_unate", Table([0.1, 0.05, 1.5], L, table(0).values[:3])),)))),
     "sky130_fd_sc_hd__inv_1 Y from A cell_rise: index_1 is not strictly increasing"),
    (lambda c: dataclasses.replace(c, pins=(c.pins[0], dataclasses.replace(
        c.pins[1], arcs=(Arc("A", "negative_unate", Table(S, L, [[0.1] * 4] * 3)),)))),
     "values have shape"),
    (lambda c: dataclasses.replace(c, pins=(c.pins[0], dataclasses.replace(
        c.pins[1], arcs=(Arc("A", "unate", table(0)),)))), "timing_sense"),
    (lambda c: dataclasses.replace(c, pins=(c.pins[0], dataclasses.replace(
        c.pins[1], arcs=(Arc("A", "negative_unate"),)))), "arc has no table"),
    (lambda c: dataclasses.replace(c, pg_pins=(PgPin("VPWR", "KAPWR", "primary_power"),) + c.pg_pins[:3]),
     "not in the header's voltage_map"),
    (lambda c: dataclasses.replace(c, pins=(dataclasses.replace(c.pins[0], related_ground_pin="VSS"),
                                            c.pins[1])), "is not a pg_pin"),
])
def test_bad_cell_fails(change, says):
    with pytest.raises(LibertyError, match=says):
        library_group(header(), [change(INV)])


def test_template_names_stable_and_distinct():
    assert template_name(table(0), DIGITS) == template_name(table(0.5), DIGITS)  # same index, other values
    assert template_name(table(0), DIGITS).startswith("dolem_4x4_")
    assert template_name(table(0), DIGITS) != template_name(table(0, index_2=[0.0005, 0.004, 0.03, 0.31]), DIGITS)


def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def test_opensta_reads_merged_without_warnings(tmp_path):
    h = header()
    a = write_library(tmp_path / "a21oi_1.lib", h, [A21OI])
    b = write_library(tmp_path / "inv_1.lib", h, [INV])
    merge([a, b], h, tmp_path / "merged.lib")
    (tmp_path / "script.tcl").write_text(
        "read_liberty merged.lib\n"
        "report_lib_cell sky130_fd_sc_hd__a21oi_1\n")
    r = subprocess.run([_tool("sta"), "-no_init", "-no_splash", "-exit", "script.tcl"],
                       cwd=tmp_path, capture_output=True, text=True, timeout=120)
    out = r.stdout + r.stderr
    assert r.returncode == 0, out
    assert "Warning" not in out and "Error" not in out, out
    assert "B1 -> Y" in out and "function=" in out, out


def test_opensta_sees_a_fault(tmp_path):
    """The same check catches a warning: an axis name OpenSTA does not know."""
    p = write_library(tmp_path / "inv_1.lib", header(), [INV])
    p.write_text(p.read_text().replace("variable_2 : total_output_net_capacitance;",
                                       "variable_2 : total_output_net_capacitancex;"))
    (tmp_path / "script.tcl").write_text("read_liberty inv_1.lib\n")
    r = subprocess.run([_tool("sta"), "-no_init", "-no_splash", "-exit", "script.tcl"],
                       cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert "Warning" in r.stdout + r.stderr


def test_yosys_reads_merged(tmp_path):
    h = header()
    a = write_library(tmp_path / "a21oi_1.lib", h, [A21OI])
    b = write_library(tmp_path / "inv_1.lib", h, [INV])
    merge([a, b], h, tmp_path / "merged.lib")
    r = subprocess.run([_tool("yosys"), "-q", "-p", "read_liberty -lib merged.lib"],
                       cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, r.stdout + r.stderr
    assert "warning" not in (r.stdout + r.stderr).lower(), r.stdout + r.stderr


TOP_V = """module top (in, out);
  input in;
  output out;
  sky130_fd_sc_hd__inv_1 u1 (.A(in), .Y(out));
endmodule
"""


@pytest.mark.parametrize("edge,slew,load", [("rise", 0.2, 0.02), ("fall", 2.0, 0.5)])
def test_opensta_interpolates_as_table_py(tmp_path, edge, slew, load):
    """OpenSTA's delay and slew of the written inv_1 at one point inside the
    grid and one past its last interval in both axes equal dolem.table's."""
    write_library(tmp_path / "inv_1.lib", header(), [INV])
    (tmp_path / "top.v").write_text(TOP_V)
    (tmp_path / "script.tcl").write_text(
        "read_liberty inv_1.lib\nread_verilog top.v\nlink_design top\n"
        f"set_input_transition {slew} [get_ports in]\nset_load {load} [get_ports out]\n"
        f"report_checks -unconstrained -{edge}_from [get_ports in] -to [get_ports out] "
        "-digits 6 -fields {slew cap}\n")
    r = subprocess.run([_tool("sta"), "-no_init", "-no_splash", "-exit", "script.tcl"],
                       cwd=tmp_path, capture_output=True, text=True, timeout=120)
    rows = [ln.split() for ln in r.stdout.splitlines() if "u1/Y (" in ln]
    assert r.returncode == 0 and len(rows) == 1, r.stdout + r.stderr
    cap, out_slew, delay = map(float, rows[0][:3])
    a = INV.pins[1].arcs[0]
    d, t = (a.cell_fall, a.fall_transition) if edge == "rise" else (a.cell_rise, a.rise_transition)
    assert cap == pytest.approx(load)
    assert delay == pytest.approx(interpolate(d.index_1, d.index_2, d.values, slew, load), abs=1e-6)
    assert out_slew == pytest.approx(interpolate(t.index_1, t.index_2, t.values, slew, load), abs=1e-6)


# numbers at a fixed precision

def kinds_of_numbers(text):
    """{attribute: set of decimal counts} of every number the file holds."""
    found = {}
    for name, value in re.findall(r"^\s*(\w+) : (-?[0-9.]+);$", text, re.M):
        found.setdefault(name, set()).add(len(value.partition(".")[2]))
    for name, values in re.findall(r"^\s*(voltage_map|capacitive_load_unit) \((?:\w+, )?(-?[0-9.]+)", text, re.M):
        found.setdefault(name, set()).add(len(values.partition(".")[2]))
    for name, body in re.findall(r"^\s*(index_1|index_2|values) \( \\\n(.*?)\);", text, re.M | re.S):
        for value in re.findall(r"-?[0-9.]+", body):
            found.setdefault(name, set()).add(len(value.partition(".")[2]))
    return found


def test_precision_of_each_kind(tmp_path):
    print("every number of a written library at its kind's decimals (ns, pF, V, C, %, um2)")
    text = write_library(tmp_path / "two.lib", header(), [INV, A21OI]).read_text()
    want = {"area": 4, "capacitance": 6, "rise_capacitance": 6, "fall_capacitance": 6, "max_capacitance": 6,
            "index_1": 6, "index_2": 6, "values": 6, "default_max_transition": 6,
            "nom_voltage": 3, "voltage": 3, "voltage_map": 3, "nom_temperature": 2, "temperature": 2,
            "nom_process": 4, "process": 4, "slew_derate_from_library": 4, "capacitive_load_unit": 4,
            **{k: 2 for k in THRESHOLDS}}
    assert kinds_of_numbers(text) == {k: {v} for k, v in want.items()}
    assert PRECISION_NOTE in text


@pytest.mark.parametrize("time_unit, load_unit, voltage_unit, digits", [
    ("1ns", "pf", "1V", (6, 6, 3)),
    ("1ps", "ff", "1mV", (3, 3, 0)),
    ("10ns", "pf", "1V", (7, 6, 3)),
    ("1ns", "nf", "1V", (6, 9, 3)),
    ("1ns", "pF ", "1V", (6, 6, 3)),
])
def test_precision_follows_the_units(time_unit, load_unit, voltage_unit, digits):
    h = dataclasses.replace(header(), time_unit=time_unit, capacitive_load_unit=(1.0, load_unit),
                            voltage_unit=voltage_unit)
    got = precision(h)
    assert (got.time, got.capacitance, got.voltage) == digits


@pytest.mark.parametrize("change, says", [
    (dict(time_unit="2ns"), "time_unit: can't write to a fixed step in 2 'ns'"),
    (dict(time_unit="1ks"), "time_unit: can't write to a fixed step"),
    (dict(time_unit="ns"), "time_unit: can't read 'ns'"),
    (dict(time_unit="0.1fs"), "time_unit: 0.1 fs is smaller than the written step"),
    (dict(capacitive_load_unit=(0.0, "pf")), "capacitive_load_unit: can't write"),
    (dict(capacitive_load_unit=(1.0, "pfarad")), "capacitive_load_unit: can't write"),
    (dict(voltage_unit="1kV"), "voltage_unit: can't write"),
])
def test_garbled_unit_fails(change, says):
    with pytest.raises(LibertyError, match=says):
        precision(dataclasses.replace(header(), **change))


def test_value_that_needs_rounding_round_trip(tmp_path):
    """Figures with float noise or below the step are written rounded and read back so."""
    print("area, capacitance, max_capacitance and table values rounded to their step")
    cap = 0.0020297178004535154  # pF, inv_1 A at tt
    odd = table(0.0)
    odd.values[0][0] = 0.0123456789  # ns, below 1 fs
    odd.values[0][1] = -4e-7  # ns, rounds to zero
    cell = CellView("sky130_fd_sc_hd__a21oi_2", 8.758400000000002, PG, (
        Pin("A", "input", capacitance=cap, related_power_pin="VPWR", related_ground_pin="VGND"),
        Pin("Y", "output", function="(!A)", max_capacitance=0.13957751035893074,
            arcs=(Arc("A", "negative_unate", odd),), related_power_pin="VPWR", related_ground_pin="VGND")))
    path = write_library(tmp_path / "odd.lib", header(), [cell])
    text = path.read_text()
    for line in ("area : 8.7584;", "capacitance : 0.002030;", "max_capacitance : 0.139578;"):
        assert line in text
    assert '"0.012346, 0.000000, ' in text and "-0.000000" not in text
    got = read_cell(path, cell.name)
    assert got.area == 8.7584 and got.pins[0].capacitance == 0.00203
    assert got.pins[1].max_capacitance == 0.139578
    assert got.pins[1].arcs[0].cell_rise.values[0][:2] == [0.012346, 0.0]
    # written again, the numbers read back are written the same
    assert write_library(tmp_path / "again.lib", header(), [got]).read_text() == text


def test_merged_file_holds_the_same_precision(tmp_path):
    cell = dataclasses.replace(INV, area=8.758400000000002)
    a = write_library(tmp_path / "inv_1.lib", header(), [cell])
    out = merge([a], header(), tmp_path / "merged.lib")
    assert "area : 8.7584;" in out.read_text()
    assert kinds_of_numbers(out.read_text()) == kinds_of_numbers(a.read_text())


def with_index(index_1):
    t = table(0.0, index_1=index_1)
    return dataclasses.replace(INV, pins=(INV.pins[0], dataclasses.replace(
        INV.pins[1], arcs=(Arc("A", "negative_unate", t),))))


# A figure read from the kit or the locked corner, or the simulated index, is written exactly:
# one step past its decimals fails, the last one inside passes
@pytest.mark.parametrize("header_change, cell, says", [
    (dict(thresholds={**header().thresholds, "input_threshold_pct_rise": 33.333}), INV,
     "input_threshold_pct_rise: 33.333 needs more than 2 decimals"),
    (dict(thresholds={**header().thresholds, "input_threshold_pct_rise": 33.33}), INV, None),
    (dict(temperature=25.001), INV, "temperature: 25.001 needs more than 2 decimals"),
    (dict(temperature=-39.99), INV, None),
    (dict(voltage=1.8004), INV, "voltage: 1.8004 needs more than 3 decimals"),
    (dict(voltage=1.801), INV, None),
    (dict(voltage_map={**header().voltage_map, "VPB": 1.7995}), INV, "voltage_map VPB: 1.7995 needs"),
    (dict(default_max_transition=1.5000004), INV, "default_max_transition: 1.5000004 needs more than 6"),
    (dict(default_max_transition=1.500001), INV, None),
    (dict(slew_derate_from_library=0.62505), INV, "slew_derate_from_library: 0.62505 needs more than 4"),
    (dict(slew_derate_from_library=0.625), INV, None),
    ({}, with_index([0.01, 0.05, 0.3, 1.5000004]), "Y from A cell_rise index_1: 1.5000004 needs more than 6"),
    ({}, with_index([0.01, 0.05, 0.3, 1.500001]), None),
])
def test_kit_figure_and_index_written_exactly(tmp_path, header_change, cell, says):
    h = dataclasses.replace(header(), **header_change)
    if says is None:
        write_library(tmp_path / "ok.lib", h, [cell])
        return
    with pytest.raises(LibertyError, match=says):
        write_library(tmp_path / "bad.lib", h, [cell])


def test_index_stays_the_simulated_points(tmp_path):
    """The index of dolem.points (ps and fF rounded to 1 fs and 1 aF), written in ns and pF and
    read back, is the simulated points again."""
    from dolem import points

    print("index of 40 x 40 points, 10 ps to 1.5 ns and 0.5 fF to 139.578 fF, written and read back")
    index = points.index(10.0, 1500.0, 139.578)
    slews = [v / 1000.0 for v in index.slews_ps]
    loads = [v / 1000.0 for v in index.loads_fF]
    values = [[0.01 + s + 3.0 * c for c in loads] for s in slews]
    cell = dataclasses.replace(INV, pins=(INV.pins[0], dataclasses.replace(
        INV.pins[1], arcs=(Arc("A", "negative_unate", Table(slews, loads, values)),))))
    got = read_tables(write_library(tmp_path / "index.lib", header(), [cell]), INV.name, "Y", "A")["cell_rise"]
    assert [round(v * 1000.0, 9) for v in got.index_1] == list(index.slews_ps)
    assert [round(v * 1000.0, 9) for v in got.index_2] == list(index.loads_fF)


# pg pins and their bias pins

SG_PG = (PgPin("VDD", "VDD", "primary_power"), PgPin("VSS", "VSS", "primary_ground"))


def test_cell_without_well_pins(tmp_path):
    """A cell whose pg pins are its rails alone: no well pin and no related_bias_pin is written."""
    h = dataclasses.replace(header(), voltage_map={"VDD": 1.2, "VSS": 0.0})
    inv = CellView("sg13g2_inv_1", 5.443199999999999, SG_PG, (
        Pin("A", "input", capacitance=0.0028, related_power_pin="VDD", related_ground_pin="VSS"),
        Pin("Y", "output", function="(!A)", max_capacitance=0.3, arcs=(arc("A", 0.0),),
            related_power_pin="VDD", related_ground_pin="VSS")))
    path = write_library(tmp_path / "sg.lib", h, [inv])
    text = path.read_text()
    assert "related_bias_pin" not in text and "well" not in text
    assert read_cell(path, inv.name) == dataclasses.replace(inv, area=5.4432)


def test_cell_with_well_pins(tmp_path):
    path = write_library(tmp_path / "inv.lib", header(), [INV])
    got = read_cell(path, INV.name).pg_pins
    assert {g.name: g.related_bias_pin for g in got} == {"VGND": "VNB", "VNB": None, "VPB": None, "VPWR": "VPB"}
    assert {g.name: g.pg_type for g in got} == {"VGND": "primary_ground", "VNB": "pwell", "VPB": "nwell",
                                                "VPWR": "primary_power"}


def with_pg(*pg):
    return lambda c: dataclasses.replace(c, pg_pins=pg)


@pytest.mark.parametrize("change, says", [
    (with_pg(PG[0], PG[1], PG[2], PgPin("VPWR", "VPWR", "primary_power", "VNB")),
     "VPWR: related_bias_pin VNB of a primary_power pin is not a nwell pg_pin"),
    (with_pg(PgPin("VGND", "VGND", "primary_ground", "VPB"), PG[1], PG[2], PG[3]),
     "VGND: related_bias_pin VPB of a primary_ground pin is not a pwell pg_pin"),
    (with_pg(PG[0], PG[1], PgPin("VPB", "VPB", "nwell", "VPB"), PG[3]),
     "VPB: related_bias_pin VPB of a nwell pin is not allowed"),
    (with_pg(PgPin("VGND", "VGND", "primary_ground", "VNB"), PG[2], PG[3]),
     "VGND: related_bias_pin VNB of a primary_ground pin is not a pwell"),
    (with_pg(PG[0], PG[1], PgPin("VPB", "VPB", "nwel"), PG[3]), "VPB: pg_type 'nwel' is not one of"),
])
def test_bad_pg_pin_fails(change, says):
    with pytest.raises(LibertyError, match=says):
        library_group(header(), [change(INV)])


def test_flow_views_of_both_kits(tmp_path):
    """flow.cell_view of the committed run copies' inv_1 cards: sky130's with its well pins and
    related_bias_pin, sg13g2's with its rails alone; the written, rounded file keeps the card's
    index and the flow's tables within half a femtosecond."""
    import json
    from pathlib import Path

    import numpy as np

    from dolem import flow
    from dolem.cell import corner_kit

    runs = Path(__file__).parent / "cases" / "runs"
    want = {
        "card_inv_1.json": ("sky130_fd_sc_hd", {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
                                                "VPB": ("nwell", None), "VNB": ("pwell", None)}),
        "card_sg13g2_inv_1.json": ("sg13g2_stdcell", {"VDD": ("primary_power", None),
                                                      "VSS": ("primary_ground", None)}),
    }
    for name, (library, pg) in want.items():
        print(f"{name}: {library}, pg pins {sorted(pg)}")
        card = json.loads((runs / name).read_text())
        kit = corner_kit(library, "plain", card["corner"])
        tables = flow.corner_tables(card)
        path = write_library(tmp_path / f"{card['cell']}.lib", flow.header_view(kit),
                             [flow.cell_view(kit, card, tables)])
        got = read_cell(path, card["cell_name"])
        assert {g.name: (g.pg_type, g.related_bias_pin) for g in got.pg_pins} == pg
        assert got.area == round(card["area_um2"], 4)
        assert got.pins[1].max_capacitance == round(card["max_capacitance_fF"] / 1000.0, 6)
        for arc in got.pins[1].arcs:
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                written = getattr(arc, kind)
                assert [round(v * 1000.0, 9) for v in written.index_1] == card["table_index"]["slews_ps"]
                assert [round(v * 1000.0, 9) for v in written.index_2] == card["table_index"]["loads_fF"]
                error = np.abs(np.array(written.values) * 1000.0 - tables[(arc.related_pin, arc.timing_sense, kind)])
                assert error.max() <= 0.0005 + 1e-9, (name, kind, error.max())


def test_table_that_does_not_read_fails(tmp_path):
    """A table group without its values: read_tables and read_cell name the table."""
    path = write_library(tmp_path / "inv.lib", header(), [INV])
    text = path.read_text()
    start = text.index("values ( \\")
    path.write_text(text[:start] + text[text.index(");", start) + 2:])
    with pytest.raises(LibertyError, match=r"inv.lib: sky130_fd_sc_hd__inv_1 pin Y from A cell_rise: "
                                           r"table does not read"):
        read_tables(path, INV.name, "Y", "A")
    with pytest.raises(LibertyError, match="cell_rise: table does not read"):
        read_cell(path, INV.name)


def test_flow_view_of_the_extracted_netlist(tmp_path, monkeypatch):
    """The extracted variant's pg pins come from the cell's own extraction (the fixture that
    signoff extract wrote for inv_1), whose bodies sit on VPB and VNB as in the kit's netlist."""
    import json
    from pathlib import Path

    from dolem import flow, kits
    from dolem.cell import corner_kit

    here = Path(__file__).parent
    folder = tmp_path / "sky130_fd_sc_hd"
    folder.mkdir()
    fixture = (here / "fixtures" / "extracted_sky130_fd_sc_hd__inv_1.spice").read_text()
    (folder / "sky130_fd_sc_hd__inv_1.spice").write_text(fixture)
    monkeypatch.setattr(kits, "EXTRACTED", tmp_path)
    card = json.loads((here / "cases" / "runs" / "card_inv_1.json").read_text())
    kit = corner_kit("sky130_fd_sc_hd", "extracted", "tt_025C_1v80")
    view = flow.cell_view(kit, card, flow.corner_tables(card))
    assert [(g.name, g.related_bias_pin) for g in view.pg_pins] == [
        ("VPWR", "VPB"), ("VGND", "VNB"), ("VPB", None), ("VNB", None)]

    # a body moved off its well fails
    (folder / "sky130_fd_sc_hd__inv_1.spice").write_text(fixture.replace("Y A VPWR VPB", "Y A VPWR VNB"))
    with pytest.raises(kits.KitError, match="p device bodies on VNB, which is neither VPWR nor a nwell pin"):
        flow.cell_view(kit, card, flow.corner_tables(card))
