"""ngspice runs and their output."""
from pathlib import Path

import pytest

from dolem.spice import SpiceError, parse, run

# ngspice 45's own output of two inv_1 decks (tests/cases/runs/refresh.py)
RUN_COPIES = Path(__file__).parent / "cases" / "runs"
DECK = Path("/runs/inv_1/cell.sp")
FIT = "A-Y-fall-none_fit_10_0p5"
CAP = "A-Y-rise-none_cap_10_0p5"
EXPECTED = {FIT: ("tin", "tout", "tlo", "thi", "vend"), CAP: ("q", "vend")}


def good():
    return (RUN_COPIES / "spice_good.out").read_text()


def fails(text, says, expected=EXPECTED):
    with pytest.raises(SpiceError, match=says) as e:
        parse(text, DECK, expected)
    assert str(DECK) in str(e.value)


def test_two_points():
    got = parse(good(), DECK, EXPECTED)
    assert got[FIT] == {"tin": 1.833333e-11, "tout": 2.860011e-11, "tlo": 3.107276e-11,
                        "thi": 2.658554e-11, "vend": 4.642605e-09}
    # the from= and to= fields of an integ measure are not read as values
    assert got[CAP] == {"q": 3.70148e-15, "vend": 1.8}


def test_no_compatibility_mode():
    # ngspice-45 prints this when the .spiceinit sets no ngbehavior (an sg13g2_stdcell inv_1 run)
    text = good().replace("Note: Compatibility modes selected: hs a", "Note: No compatibility mode selected!")
    assert parse(text, DECK, EXPECTED)[FIT]["tin"] == 1.833333e-11


def test_failed_meas():
    fails((RUN_COPIES / "spice_meas_failed.out").read_text(), r"line 19: unparsed .*Error: measure  tout")


def test_failed_meas_without_its_error_lines():
    text = good().replace("tout                =  2.860011e-11\n", "")
    fails(text, f"point {FIT}: measure tout failed")


def test_unknown_line():
    text = good().replace("No. of Data Rows : 566", "Warning: singular matrix")
    fails(text, "line 28: unparsed ngspice output: 'Warning: singular matrix'")


def test_measure_outside_a_point():
    fails(good().replace("DOLEM done", "tin = 1e-11\nDOLEM done"), "unparsed ngspice output: 'tin = 1e-11'")


def test_point_with_no_end():
    fails(good().replace(f"DOLEM end {FIT}\n", ""), f"point {FIT} has no end")
    # the last point stops without its end line
    text = good().split(f"DOLEM end {CAP}")[0]
    fails(text, f"point {CAP} has no end")


def test_end_of_another_point():
    fails(good().replace(f"DOLEM end {FIT}", f"DOLEM end {CAP}"), f"end of {CAP} inside {FIT}")


def test_missing_point():
    text = good()
    text = text[:text.index(f"DOLEM begin {CAP}")] + "DOLEM done\n"
    fails(text, f"point {CAP} was not run")


def test_unexpected_and_repeated_point():
    fails(good(), f"unexpected point {CAP}", {FIT: EXPECTED[FIT]})
    block = good()[good().index(f"DOLEM begin {CAP}"):good().index("DOLEM done")]
    fails(good().replace("DOLEM done", block + "DOLEM done"), f"unexpected point {CAP}")


def test_duplicated_measure():
    text = good().replace("vend                =  1.800000e+00", "vend = 1.8\nvend = 1.79")
    fails(text, f"vend given twice for {CAP}")


def test_no_done():
    fails(good().replace("DOLEM done\n", ""), "the .control block did not finish")


def test_empty_output():
    fails("", "the .control block did not finish")


def fake(tmp_path, body):
    exe = tmp_path / "fake-ngspice"
    exe.write_text("#!/bin/sh\n" + body)
    exe.chmod(0o755)
    deck = tmp_path / "run" / "cell.sp"
    deck.parent.mkdir()
    deck.write_text("* deck\n.end\n")
    return str(exe), deck


def test_run_writes_output_and_spiceinit(tmp_path):
    exe, deck = fake(tmp_path, f'cat "{RUN_COPIES / "spice_good.out"}"\necho "$@" > args\n')
    text = run(deck, "set ngbehavior=hsa\n", ngspice=exe)
    assert parse(text, deck, EXPECTED)[CAP]["q"] == 3.70148e-15
    assert deck.with_suffix(".out").read_text() == text
    assert (deck.parent / ".spiceinit").read_text() == "set ngbehavior=hsa\n"
    assert (deck.parent / "args").read_text() == "-b cell.sp\n"


def test_run_nonzero_exit(tmp_path):
    exe, deck = fake(tmp_path, "echo 'Error: no such vector tin'\nexit 1\n")
    with pytest.raises(SpiceError, match=r"cell.sp: ngspice exited 1\nError: no such vector tin"):
        run(deck, "", ngspice=exe)


def test_run_missing_ngspice(tmp_path):
    _, deck = fake(tmp_path, "exit 0\n")
    with pytest.raises(SpiceError, match=r"cell.sp: can.t run .*/no-ngspice"):
        run(deck, "", ngspice=str(tmp_path / "no-ngspice"))
