"""OpenSTA limits of an inverter chain."""
from pathlib import Path

import pytest

from dolem.sta import StaError, limit_violations, read_report

LIB = Path(__file__).parent / "cases" / "sta_inv.lib"
CELL = "sky130_fd_sc_hd__inv_1"
PIN_CAP = 0.002


def violations(run_dir, load, slew, liberty=LIB, cell=CELL, in_pin="A"):
    return limit_violations(liberty, cell, in_pin, "Y", load, slew, run_dir)


# Hand values from sta_inv.lib
#
# u1/Y drives set_load plus u2/A (0.002 pF). Between 0.1 and 0.3 pF at an input
# slew of 0.5 ns, rise_transition is 1.10 + 8 (C - 0.1) and fall_transition
# 0.90 + 6 (C - 0.1), so rise reaches 1.5 ns at C = 0.15 pF. At 0.01 ns they are
# 0.70 + 7 (C - 0.1) and 0.80 + 8 (C - 0.1), so fall reaches 1.5 ns at C = 0.1875 pF.
SLEW = ("u1/Y", "max_slew", 1.5)
CAP = ("u1/Y", "max_capacitance", 0.18)


@pytest.mark.parametrize("slew, total, expected", [
    (0.01, 0.18 * 1.01, [CAP + (0.1818,)]),         # fall 1.4544 ns
    (0.01, 0.18 * 0.99, []),
    (0.5, 0.15 * 1.01, [SLEW + (1.512,)]),          # rise worst, fall 1.209 ns
    (0.5, 0.15 * 0.99, []),                         # rise 1.488 ns
    (0.01, 0.19, [SLEW + (1.52,), CAP + (0.19,)]),  # fall worst, rise 1.33 ns
])
def test_limits_either_side(tmp_path, slew, total, expected):
    found = violations(tmp_path, total - PIN_CAP, slew)
    assert [(v.pin, v.check, v.limit) for v in found] == [e[:3] for e in expected]
    for v, (_, _, limit, actual) in zip(found, expected):
        assert v.actual == pytest.approx(actual, abs=1e-5)
        assert v.slack == pytest.approx(limit - actual, abs=1e-5)


# OpenSTA takes slack = limit - value in single precision and lists a pin only
# when the slack is below zero, so a value exactly at the limit is met
@pytest.mark.parametrize("slew, total", [(0.5, 0.15), (0.01, 0.18)])
def test_exactly_at_limit_is_met(tmp_path, slew, total):
    assert violations(tmp_path, total - PIN_CAP, slew) == []
    assert "   0.000000 (MET)" in (tmp_path / "limits.log").read_text()


# default_max_transition binds output pins only, so a slow port in is not flagged
def test_input_slew_alone_not_checked(tmp_path):
    assert violations(tmp_path, 0.0, 1.6) == []


def test_run_folder_written(tmp_path):
    violations(tmp_path, 0.1, 0.1)
    assert {p.name for p in tmp_path.iterdir()} == {"run.tcl", "chain.v", "limits.log"}
    assert f"{CELL} u2 (.A(n1), .Y(out));" in (tmp_path / "chain.v").read_text()


def test_missing_liberty_fails(tmp_path):
    absent = tmp_path / "absent.lib"
    with pytest.raises(StaError, match=f"{absent}: no such Liberty file"):
        violations(tmp_path, 0.1, 0.1, liberty=absent)


def test_garbled_liberty_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("".join(LIB.read_text().splitlines(keepends=True)[:45]))
    with pytest.raises(StaError, match=f"limits.log: sta exited with 1: Error: .*{garbled} line"):
        violations(tmp_path, 0.1, 0.1, liberty=garbled)


@pytest.mark.parametrize("cell, in_pin, says", [
    ("nokit__inv_1", "A", "module nokit__inv_1 not found"), (CELL, "B", "port B not found")])
def test_link_warning_fails(tmp_path, cell, in_pin, says):
    with pytest.raises(StaError, match=f"limits.log: line 1: Warning .*{says}"):
        violations(tmp_path, 0.1, 0.1, cell=cell, in_pin=in_pin)


def test_missing_sta_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="limits.tcl: sta not found on PATH"):
        violations(tmp_path, 0.1, 0.1)


@pytest.mark.parametrize("line", ["default_max_transition : 1.5;", "max_capacitance : 0.18;"])
def test_missing_limit_fails(tmp_path, line):
    bare = tmp_path / "bare.lib"
    bare.write_text(LIB.read_text().replace(line, ""))
    with pytest.raises(StaError, match="limits.log: worst pins for .*, so a limit is missing"):
        violations(tmp_path, 0.188, 0.01, liberty=bare)


def last(text, old, new):
    head, _, tail = text.rpartition(old)
    return head + new + tail


# Damaged copies of a real log with both violations
@pytest.mark.parametrize("damage, says", [
    (lambda t: t.replace("limits end\n", ""), "not exactly one line each"),
    (lambda t: "", "not exactly one line each"),
    (lambda t: t.replace("limits worst", "swap").replace("limits violators", "limits worst")
     .replace("swap", "limits violators"), "markers out of order"),
    (lambda t: t + "stray\n", "outside the report: stray"),
    (lambda t: t.replace("violators\n", "violators\nWarning: late\n"), "Warning: late"),
    (lambda t: t.replace("Slew", "Tran"), "unexpected line: Pin"),
    (lambda t: t.replace("max capacitance\n", "max slew\n"), "unexpected line: max slew"),
    (lambda t: t.replace("-0.020000", "-0.030000"), "slack -0.03 does not fit"),
    (lambda t: last(t, "1.520000   -0.020000 (VIOLATED)", "1.480000    0.020000 (MET)"),
     "a met pin among the violators"),
    (lambda t: t[:t.rindex("u1/Y")] + "\nlimits end\n", "unexpected line: \\(blank\\)"),
    (lambda t: t[:t.rindex("u1/Y")] + "limits end\n", "section max_capacitance ends early"),
])
def test_damaged_log_fails(tmp_path, damage, says):
    violations(tmp_path, 0.188, 0.01)
    log = tmp_path / "limits.log"
    assert len(read_report(log)) == 2
    log.write_text(damage(log.read_text()))
    with pytest.raises(StaError, match=f"{log}.*{says}"):
        read_report(log)
