"""The pending list."""
import pytest

from dolem import pending


def rows_of(tmp_path, text):
    p = tmp_path / "pending"
    p.write_text(text)
    return pending.read(p)


def test_rows_and_comments(tmp_path):
    rows = rows_of(tmp_path, "# a comment\n\nsky130hd:liberty:ff_n40C_1v95/present not characterised yet\n")
    assert rows == [("sky130hd:liberty:ff_n40C_1v95/present", "not characterised yet")]
    assert pending.check(rows) == []


@pytest.mark.parametrize("key", ["sky130hd:arcs", "sky130hd:arcs:x", "sky130hd:reference", "dolem:gate:heldout",
                                 "dolem:heldout:a21oi_2", "dolem:capacitance", "dolem:paths:tree", "dolem:sta"])
def test_gate_rows_fail(key):
    assert pending.check([(key, "a reason")])


@pytest.mark.parametrize("key", ["sky130hd:liberty:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/present",
                                 "dolem:build:paths", "sky130hd:faults"])
def test_other_rows_pass(key):
    assert pending.check([(key, "a reason")]) == []


def test_twice_fails():
    assert pending.check([("dolem:build:sta", "x"), ("dolem:build:sta", "y")])


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="key and a reason"):
        rows_of(tmp_path, "dolem:build:sta\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="missing"):
        pending.read(tmp_path / "nope")


def test_cell_key():
    assert pending.cell_key("sky130hd", "sky130_fd_sc_hd__nand3_1", "tt_025C_1v80") == \
        "sky130hd:liberty:sky130_fd_sc_hd__nand3_1/tt_025C_1v80/present"


def test_project_list_is_clean():
    from dolem.kits import ROOT

    assert pending.check(pending.read(ROOT / "signoff" / "pending")) == []


KEY = "sky130hd:liberty:sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/present"
MISS = "held-out B1-Y-rise-A11A20 1.23 of the bound"


def test_missed_cell_row_with_its_error():
    rows = {KEY: f"left out: {MISS} (make gates)"}
    assert pending.check_cell_row(rows, "sky130hd", "sky130_fd_sc_hd__a21oi_2", "tt_025C_1v80", MISS) == []


@pytest.mark.parametrize("reason", ["left out: misses the held-out gate", "left out: held-out 1.22 of the bound",
                                    "held-out B1-Y-rise-A11A20 1.2 of the bound"])
def test_missed_cell_row_without_its_error_fails(reason):
    problems = pending.check_cell_row({KEY: reason}, "sky130hd", "sky130_fd_sc_hd__a21oi_2", "tt_025C_1v80", MISS)
    assert problems == [f"{KEY}: the reason must give the measured error '{MISS}'"]


def test_missed_cell_without_row_or_error_fails():
    assert pending.check_cell_row({}, "sky130hd", "sky130_fd_sc_hd__a21oi_2", "tt_025C_1v80", MISS) == [
        f"sky130_fd_sc_hd__a21oi_2 missed a gate at tt_025C_1v80 and has no row {KEY}"]
    # another corner's row does not serve
    other = {KEY.replace("tt_025C_1v80", "ff_n40C_1v95"): MISS}
    assert pending.check_cell_row(other, "sky130hd", "sky130_fd_sc_hd__a21oi_2", "tt_025C_1v80", MISS)
    assert pending.check_cell_row({KEY: "x"}, "sky130hd", "sky130_fd_sc_hd__a21oi_2", "tt_025C_1v80", "") == [
        f"{KEY}: the cell missed but no measured error was given"]


@pytest.mark.parametrize("judged, rows, says", [
    (True, {}, None),
    (False, {"sky130hd_extracted:liberty:ff_n40C_1v95/present": "left out: median 19.843 % (at most 10)"}, None),
    (False, {}, "gives ff_n40C_1v95 no lib, and signoff/pending has no row"),
    (True, {"sky130hd_extracted:liberty:ff_n40C_1v95/present": "left out: median 19.843 %"}, "remove the row"),
    (False, {"sky130hd_extracted:liberty:ff_n40C_1v95/present": "left out: the median missed"},
     "must give the measured median"),
])
def test_corner_row(judged, rows, says):
    from dolem.pending import check_corner_row

    problems = check_corner_row(rows, "sky130hd_extracted", "ff_n40C_1v95", judged)
    assert (problems == []) if says is None else (len(problems) == 1 and says in problems[0])


def test_judged_corners(tmp_path):
    """A locked corner with a lib in the configuration is judged; one without, or missing from it,
    is not; a missing or garbled configuration fails."""
    from dolem import kits

    sky = kits.library("sky130_fd_sc_hd")
    path = tmp_path / "c.toml"
    path.write_text('[[corner]]\nname = "tt_025C_1v80"\nlib = ["x.lib"]\n[[corner]]\nname = "ff_n40C_1v95"\n')
    assert kits.judged_corners(sky, "plain", path) == {"tt_025C_1v80": True, "ff_n40C_1v95": False,
                                                       "ss_100C_1v60": False, "ss_125C_1v60": False}
    assert all(kits.judged_corners(sky, "plain").values())
    with pytest.raises(kits.KitError, match="no sign-off configuration"):
        kits.judged_corners(sky, "plain", tmp_path / "absent.toml")
    path.write_text("[[corner]\n")
    with pytest.raises(kits.KitError, match="c.toml"):
        kits.judged_corners(sky, "plain", path)
