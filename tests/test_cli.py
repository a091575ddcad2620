"""The gates' cross-check of library, pending list and configuration."""
import pytest

from dolem import kits
from dolem.cli import cell_problems

LIB = kits.library("sky130_fd_sc_hd")
CORNER = "tt_025C_1v80"
KEY = "sky130hd:liberty:sky130_fd_sc_hd__xnor2_1/tt_025C_1v80/present"
MISS = "input capacitance B +0.607 fF"


def full(*cells):
    return {LIB.cell(c) for c in cells}


def problems(results, in_library, rows, listed=None):
    cells = list(results)
    return cell_problems(LIB, "sky130hd", CORNER, cells, results, in_library, rows,
                         full(*cells) if listed is None else listed)


GOOD = dict(inv_1=dict(passed=True, miss=""), xnor2_1=dict(passed=False, miss=MISS))


def test_pass_in_library_and_miss_listed():
    assert problems(GOOD, full("inv_1"), {KEY: f"left out: {MISS}"}) == []


@pytest.mark.parametrize("in_library, rows, says", [
    (set(), {KEY: MISS}, "inv_1: passed but is not in the merged library"),
    (full("inv_1", "xnor2_1"), {KEY: MISS}, "xnor2_1: missed a gate but is in the merged library"),
    (full("inv_1"), {}, "xnor2_1 missed a gate at tt_025C_1v80 and has no row"),
    (full("inv_1"), {KEY: "left out"}, "the reason must give the measured error"),
    (full("inv_1"), {KEY: MISS, "sky130hd:liberty:sky130_fd_sc_hd__inv_1/tt_025C_1v80/present": "x"},
     "the cell passed; remove the row"),
])
def test_each_disagreement_fails(in_library, rows, says):
    found = problems(GOOD, in_library, rows)
    assert len(found) == 1 and says in found[0]


@pytest.mark.parametrize("listed", [full("inv_1"), full("inv_1", "xnor2_1", "inv_8"), set()])
def test_configuration_lists_every_cell_of_the_corner(listed):
    found = problems(GOOD, full("inv_1"), {KEY: MISS}, listed)
    assert len(found) == 1 and "are not the corner's cells" in found[0]


CORNER_KEY = "sky130hd:liberty:tt_025C_1v80/present"


@pytest.mark.parametrize("rows, says", [
    ({CORNER_KEY: f"left out: median 19.8 %; xnor2_1: {MISS}"}, None),
    ({CORNER_KEY: "left out: median 19.8 %"}, f"the reason must give 'xnor2_1: {MISS}'"),
    ({CORNER_KEY: f"left out: median 19.8 %; xnor2_1: {MISS}", KEY: MISS}, "name the cell in"),
])
def test_corner_left_out_names_its_missed_cells(rows, says):
    """At a corner left out of sign-off, the corner's row carries each missed cell's error and no
    cell row stands."""
    found = cell_problems(LIB, "sky130hd", CORNER, list(GOOD), GOOD, full("inv_1"), rows, full(*GOOD), judged=False)
    assert (found == []) if says is None else (len(found) == 1 and says in found[0])


def test_cell_not_fitted_fails():
    found = cell_problems(LIB, "sky130hd", CORNER, ["inv_1", "inv_8"], {"inv_1": GOOD["inv_1"]}, full("inv_1"),
                          {}, full("inv_1", "inv_8"))
    assert found == ["inv_8: not fitted"]


def corner_kit_at(temp):
    from types import SimpleNamespace
    corner = SimpleNamespace(name="tt_025C_1v80", process="tt", vdd=1.8, temp=temp)
    return SimpleNamespace(lib=LIB, corner=corner, variant="plain")


@pytest.mark.parametrize("temp, flagged", [(-40.0, False), (-40.01, True), (125.0, False), (125.01, True),
                                           (27.0, False)])
def test_extrapolation_on_the_command_line_and_in_the_report(capsys, temp, flagged):
    from dolem.cli import announce
    from dolem.report import corner_lines

    announce(corner_kit_at(temp))
    said = capsys.readouterr().out
    assert ("extrapolation" in said) is flagged
    lines = corner_lines(corner_kit_at(temp))
    assert any("extrapolation" in line for line in lines) is flagged
    if flagged:
        assert f"at {temp:g} C lies outside -40 C to 125 C" in said
