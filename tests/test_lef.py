"""Cell area from the kit LEF's SIZE."""
from pathlib import Path

import pytest

from dolem import kits
from dolem.lef import LefError, cell_area

CASES = Path(__file__).parent / "cases"
BAD = CASES / "lef_garbled.lef"


def test_kit_areas():
    sky = kits.library("sky130_fd_sc_hd")
    assert cell_area(sky.lef(), sky.cell("a21oi_2")) == pytest.approx(3.22 * 2.72)
    assert cell_area(sky.lef(), sky.cell("inv_1")) == pytest.approx(1.38 * 2.72)
    sg = kits.library("sg13g2_stdcell")
    assert cell_area(sg.lef(), sg.cell("a21oi_1")) == pytest.approx(2.4 * 3.78)


def test_fixture_macro_reads():
    assert cell_area(BAD, "fine") == pytest.approx(0.46 * 2.72)


@pytest.mark.parametrize("cell, message", [
    ("garbled_size", "can't read SIZE"), ("no_size", "0 SIZE statements"),
    ("two_sizes", "2 SIZE statements"), ("nokit__inv_1", "no MACRO nokit__inv_1")])
def test_bad_macros_fail(cell, message):
    with pytest.raises(LefError, match=message) as e:
        cell_area(BAD, cell)
    assert str(BAD) in str(e.value)


def test_missing_and_empty_files_fail(tmp_path):
    empty = tmp_path / "empty.lef"
    empty.write_text("")
    with pytest.raises(LefError, match=f"{empty}: no MACRO"):
        cell_area(empty, "fine")
    with pytest.raises(LefError, match="can't read"):
        cell_area(tmp_path / "absent.lef", "fine")
