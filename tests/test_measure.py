"""Input ramp, deck, measures, settling and measure.csv."""
import dataclasses
from pathlib import Path
from types import SimpleNamespace

import pytest

from dolem import kits, measure
from dolem.measure import Arc, MeasureError, Point, Result, deck_points, ramp_ps, read_csv, settled, write_csv
from dolem.cell import cell_kit, corner_kit

CASES = Path(__file__).parent / "cases"


def header(derate=1.0, lo=(20.0, 10.0), hi=(80.0, 90.0)):
    """A header stand-in: rise and fall thresholds differ, so a swapped edge shows."""
    return SimpleNamespace(
        input_threshold_pct_rise=40.0, input_threshold_pct_fall=60.0,
        output_threshold_pct_rise=45.0, output_threshold_pct_fall=55.0,
        slew_lower_threshold_pct_rise=lo[0], slew_lower_threshold_pct_fall=lo[1],
        slew_upper_threshold_pct_rise=hi[0], slew_upper_threshold_pct_fall=hi[1],
        slew_derate_from_library=derate)


def test_ramp():
    # 100 ps between 20 % and 80 %: 100 / 0.6 = 166.67 ps from 0 to 100 %
    assert ramp_ps(100.0, header(), "rise") == pytest.approx(166.6667, abs=1e-4)
    # derate 0.5, 30/70: 100 * 0.5 / 0.4 = 125 ps
    assert ramp_ps(100.0, header(0.5, lo=(30.0, 30.0), hi=(70.0, 70.0)), "fall") == pytest.approx(125.0)
    # the edge's own thresholds: fall 10/90 gives 100 / 0.8 = 125 ps
    assert ramp_ps(100.0, header(), "fall") == pytest.approx(125.0)


RISE_IN = Arc("A", "Y", "fall", "rise", (("B", 1),))
FALL_IN = Arc("A", "Y", "rise", "fall", (("B", 0),))


def test_deck_points_rising_input():
    (d,) = deck_points([Point(RISE_IN, 60.0, 5.0, "fit", 0.5, 300.0)], ["A", "B"], header(), 2.0)
    # ramp 60 / 0.6 = 100 ps from t0 = 10 ps, 0 -> vdd; side input B at its DC level 1 -> 2 V
    assert d["waves"] == [("A", "0 0 10p 0 110p 2"), ("B", "0 2 1 2")]
    assert d["meas"] == [
        "tin when v(A)=0.8 rise=1",  # 40 % of 2 V
        "tout when v(Y)=1.1 fall=1",  # 55 %
        "tlo when v(Y)=0.2 fall=1",  # 10 %
        "thi when v(Y)=1.8 fall=1",  # 90 %
        "vend find v(Y) at=299.5p",  # tstop - tmax
    ]
    assert (d["load_fF"], d["tmax_ps"], d["tstop_ps"]) == (5.0, 0.5, 300.0)


def test_deck_points_falling_input():
    (d,) = deck_points([Point(FALL_IN, 60.0, 5.0, "fit", 0.5, 300.0)], ["A", "B"], header(), 2.0)
    # fall thresholds 10/90: 60 / 0.8 = 75 ps, vdd -> 0; B at 0 V
    assert d["waves"] == [("A", "0 2 10p 2 85p 0"), ("B", "0 0 1 0")]
    assert d["meas"][:4] == ["tin when v(A)=1.2 fall=1", "tout when v(Y)=0.9 rise=1",
                             "tlo when v(Y)=0.4 rise=1", "thi when v(Y)=1.6 rise=1"]


def test_deck_points_side_input_without_state():
    with pytest.raises(MeasureError, match="input C has no side state"):
        deck_points([Point(RISE_IN, 60.0, 5.0, "fit", 0.5, 300.0)], ["A", "B", "C"], header(), 2.0)


def meas_text(values):
    lines = []
    for pid, ms in values.items():
        lines += [f"DOLEM begin {pid}"] + [f"{k}                 =  {v:e}" for k, v in ms.items()]
        lines += [f"DOLEM end {pid}"]
    return "\n".join(lines + ["DOLEM done", ""])


INV_1 = cell_kit(corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80"), "inv_1")


def with_header(cell, head):
    return dataclasses.replace(cell, kit=dataclasses.replace(cell.kit, header=head))


@pytest.mark.parametrize("derate", [1.0, 0.5])
def test_run_deck_delay_and_transition(tmp_path, monkeypatch, derate):
    fall, rise = Arc("A", "Y", "fall", "rise", ()), Arc("A", "Y", "rise", "fall", ())
    pts = [Point(fall, 10.0, 1.0, "fit", 0.5, 300.0), Point(rise, 10.0, 1.0, "fit", 0.5, 300.0),
           Point(fall, 10.0, 0.5, "cap", 0.5, 300.0)]
    ps = 1e-12
    text = meas_text({
        pts[0].id: dict(tin=20 * ps, tout=50 * ps, thi=100 * ps, tlo=140 * ps, vend=0.001),
        pts[1].id: dict(tin=50 * ps, tout=40 * ps, tlo=100 * ps, thi=130 * ps, vend=1.799),
        pts[2].id: dict(q=-3.6e-15, vend=0.002)})
    monkeypatch.setattr(measure.spice, "run", lambda deck, init, progress=None, env=None: text)
    arcs, caps = measure.run_deck(with_header(INV_1, header(derate)), pts, tmp_path)
    # falling output: tlo - thi = 40 ps, over the derate; delay tout - tin = 30 ps
    assert arcs[0].transition_ps == pytest.approx(40.0 / derate)
    assert arcs[0].delay_ps == pytest.approx(30.0)
    # rising output: thi - tlo = 30 ps; the output crosses first: -10 ps
    assert arcs[1].transition_ps == pytest.approx(30.0 / derate)
    assert arcs[1].delay_ps == pytest.approx(-10.0)
    # 3.6 fC over 1.8 V = 2.0 fF
    assert caps[0].c_fF == pytest.approx(2.0) and caps[0].v_end == 0.002
    deck = (tmp_path / "cell.sp").read_text()  # 40 % of 1.8 V
    assert "meas tran tin when v(A)=0.72 rise=1" in deck and "meas tran q integ i(VA)" in deck
    # body ports tied to their rails
    assert "Xdut A VGND VGND VPWR VPWR Y sky130_fd_sc_hd__inv_1" in deck


def test_run_deck_two_outputs_fail(tmp_path, monkeypatch):
    """One deck serves one output: points of a second output fail before ngspice runs."""
    monkeypatch.setattr(measure.spice, "run", lambda *a, **k: pytest.fail("ngspice ran"))
    pts = [Point(Arc("A", "Y", "fall", "rise", ()), 10.0, 1.0, "fit", 0.5, 300.0),
           Point(Arc("A", "Z", "fall", "rise", ()), 10.0, 1.0, "fit", 0.5, 300.0)]
    with pytest.raises(MeasureError, match=r"one output per deck, got \['Y', 'Z'\]"):
        measure.run_deck(INV_1, pts, tmp_path)


def test_expected_transition_by_hand():
    """ln 4 R C: 7.5 kohm um over 1.5 um is 5 kohm; C = 100 fF + 1 fF/um * 2 um; ln 4 * 5 * 102 =
    707.0 ps (a factor ln 8 / ln 4 = 1.5 off shows). The input's share rules at a slow input."""
    resistance = {"n": 2.0, "p": 7.5}
    assert measure.expected_transition_ps(resistance, 1.5, 2.0, "rise", 100.0, 10.0) == pytest.approx(707.01, abs=0.01)
    # the n figure for a falling output: 2 / 1.5 * 102 * ln 4 = 188.5 ps
    assert measure.expected_transition_ps(resistance, 1.5, 2.0, "fall", 100.0, 10.0) == pytest.approx(188.54, abs=0.01)
    # 10 % of a 3 ns input is more than the step's 188.5 ps
    assert measure.expected_transition_ps(resistance, 1.5, 2.0, "fall", 100.0, 3000.0) == pytest.approx(300.0)


def test_point_time_step_and_stop():
    """tmax is 1/60 of the expected transition, halved for the half-step check; the stop is the
    ramp end plus 8 expected transitions."""
    arc = INV_1.arcs[0]
    expected = measure.expected_transition_ps(INV_1.kit.lib.resistance("tt"), INV_1.conducting_widths[arc.key],
                                              INV_1.drain_width, arc.out_edge, 300.0, 10.0)
    full, half = measure.point(INV_1, arc, 10.0, 300.0, "fit"), measure.point(INV_1, arc, 10.0, 300.0, "halfstep", 0.5)
    assert full.tmax_ps == pytest.approx(expected / 60) and half.tmax_ps == pytest.approx(expected / 120)
    assert full.tstop_ps == pytest.approx(10.0 + 10.0 / 0.6 + 8 * expected)


def result(**kw):
    base = dict(arc="A-Y-fall-none", pin="A", out="Y", out_edge="fall", in_edge="rise", state="",
                role="fit", slew_ps=10.0, load_fF=0.5, delay_ps=20.8, transition_ps=15.3, v_end=0.0,
                tmax_ps=1.09, tstop_ps=200.7)
    return Result(**{**base, **kw})


def test_settled():
    vdd = 1.8  # 1 % is 18 mV
    for edge, rail in (("rise", 1.8), ("fall", 0.0)):
        for off, ok in ((0.017, True), (-0.017, True), (0.019, False), (-0.019, False)):
            assert settled(result(out_edge=edge, v_end=rail + off), vdd) is ok, (edge, off)
    # the wrong rail: a rising output at 0 V
    assert not settled(result(out_edge="rise", v_end=0.0), vdd)
    # a capacitance run is judged by the same rule
    cap = measure.CapResult("A", "", "rise", 10.0, 2.0, 0.019, "fall")
    assert not settled(cap, vdd) and settled(dataclasses.replace(cap, v_end=0.017), vdd)


def test_csv_round_trip(tmp_path):
    rows = [result(), result(role="heldout", delay_ps=-62.0, state="B1")]
    write_csv(tmp_path / "m" / "measure.csv", rows)
    assert read_csv(tmp_path / "m" / "measure.csv") == rows


def test_csv_missing_empty_garbled(tmp_path):
    with pytest.raises(MeasureError, match="nope.csv: no measurements"):
        read_csv(tmp_path / "nope.csv")
    (tmp_path / "empty.csv").write_text("")
    with pytest.raises(MeasureError, match="empty.csv: no measurements"):
        read_csv(tmp_path / "empty.csv")
    with pytest.raises(MeasureError, match=r"measure_wrong_column.csv: line 2: columns .*slew_out_ps"):
        read_csv(CASES / "measure_wrong_column.csv")
    with pytest.raises(MeasureError, match=r"measure_not_a_number.csv: line 2: .*20.8ps"):
        read_csv(CASES / "measure_not_a_number.csv")
    short = (CASES / "measure_not_a_number.csv").read_text().replace("20.8ps,", "")
    (tmp_path / "short.csv").write_text(short)
    with pytest.raises(MeasureError, match="short.csv: line 2: columns"):
        read_csv(tmp_path / "short.csv")
    with pytest.raises(MeasureError, match="nothing to write"):
        write_csv(tmp_path / "none.csv", [])


def test_state_text_round_trip():
    from dolem.measure import parse_state, state_text

    assert state_text((("A1", 0), ("A2", 1))) == "A1=0,A2=1"
    assert parse_state("A1=0,A2=1") == {"A1": 0, "A2": 1}
    assert parse_state("") == {}


@pytest.mark.parametrize("bad", ["A1=2", "A1", "=1", "A1=0,,B"])
def test_parse_state_garbled(bad):
    from dolem.measure import MeasureError, parse_state

    with pytest.raises(MeasureError):
        parse_state(bad)


def test_stop_time_counts_inner_stages():
    """buf_8 at typ: the stop time adds 8 times the inner stage's time to the output's. By hand,
    A rising pulls net1 down through 2.22 um at 2.4 kohm um (1.081 kohm) into 2.2 fF/um x 14.88 um
    of gates plus 5.58 fF of drains: ln 4 x 1.081 x 38.32 = 57.4 ps."""
    kit = corner_kit("sg13g2_stdcell", "plain", "typ_1p20V_25C")
    buf = cell_kit(kit, "buf_8")
    arc = next(a for a in buf.arcs if a.in_edge == "rise")
    inner = measure.inner_delay_ps(kit.lib.resistance("tt"), kit.lib.cin_estimate_fF_per_um, buf.inner_stages[arc.key])
    assert inner == pytest.approx(1.3863 * (2.4 / 2.22) * (2.2 * 14.88 + 5.58), rel=1e-3)
    p = measure.point(buf, arc, 18.6, 0.5, "fit")
    output = measure.expected_transition_ps(kit.lib.resistance("tt"), buf.conducting_widths[arc.key],
                                            buf.drain_width, arc.out_edge, 0.5, 18.6)
    ramp = measure.ramp_ps(18.6, kit.header, "rise")
    assert p.tstop_ps == pytest.approx(measure.T0_PS + ramp + measure.STOP_TRANSITIONS * (output + inner))
    assert p.tmax_ps == pytest.approx(output / measure.STEPS_PER_TRANSITION)
