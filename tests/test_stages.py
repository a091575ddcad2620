"""Staged arcs: the inner node, stage runs, stage 1's fit and the composition."""
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from dolem import card as cards
from dolem import fit, kits, measure, mle, points, runs
from dolem.cell import cell_kit, corner_kit
from dolem.measure import MeasureError, Result, read_csv, write_csv
from dolem.netlist import NetlistError, driving_node, port_copy, read_subckt

SKY = kits.library("sky130_fd_sc_hd")
SG = kits.library("sg13g2_stdcell")


def sub(lib, short):
    return read_subckt(lib.spice(), lib.cell(short))


def driven(lib, short, out, edge, pin, state, in_edge):
    return driving_node(sub(lib, short), out, edge, pin, state, in_edge)


# inner node each arc drives its output through

def test_xnor2_1_through_its_inner_nand_on_both_kits():
    # sky130: Y = !((A|B) & N), N = nand(A, B) on a_47_47#; sg13g2: the NAND's node is net1
    for lib, node in ((SKY, "a_47_47#"), (SG, "net1")):
        assert driven(lib, "xnor2_1", "Y", "rise", "B", {"A": 1}, "rise") == node
        assert driven(lib, "xnor2_1", "Y", "fall", "B", {"A": 1}, "fall") == node
        assert driven(lib, "xnor2_1", "Y", "rise", "A", {"B": 1}, "rise") == node
        # B = 0 or A = 0 holds N at 1: the pin pulls Y itself
        assert driven(lib, "xnor2_1", "Y", "fall", "B", {"A": 0}, "rise") is None
        assert driven(lib, "xnor2_1", "Y", "rise", "A", {"B": 0}, "fall") is None


def test_mux2i_1_select_direct_in_one_state_staged_in_the_other():
    # A0 = 0, A1 = 1: S rising pulls Y down through its own device; A0 = 1, A1 = 0: through the
    # inverted select on a_283_205#
    assert driven(SKY, "mux2i_1", "Y", "fall", "S", {"A0": 0, "A1": 1}, "rise") is None
    assert driven(SKY, "mux2i_1", "Y", "rise", "S", {"A0": 1, "A1": 0}, "rise") == "a_283_205#"


def test_buffers_and_mux2_1_through_their_inner_node():
    assert driven(SG, "buf_8", "X", "rise", "A", {}, "rise") == "net1"
    assert driven(SG, "buf_8", "X", "fall", "A", {}, "fall") == "net1"
    assert driven(SG, "mux2_1", "X", "rise", "S", {"A0": 0, "A1": 1}, "rise") == "net6"
    assert driven(SG, "mux2_1", "X", "fall", "A0", {"A1": 1, "S": 0}, "fall") == "net6"
    assert driven(SKY, "buf_8", "X", "rise", "A", {}, "rise") == "a_27_47#"


def test_single_stage_cells_have_none():
    assert driven(SKY, "inv_1", "Y", "fall", "A", {}, "rise") is None
    assert driven(SKY, "a21oi_2", "Y", "fall", "A1", {"A2": 1, "B1": 0}, "rise") is None


# the subcircuit copy with the inner node as a port

def test_port_copy_adds_the_node_and_keeps_the_devices(tmp_path):
    original = sub(SG, "buf_8")
    text = port_copy(original, "net1", "buf_8__stage")
    assert text.splitlines()[0] == ".subckt buf_8__stage " + " ".join(original.ports) + " net1"
    (tmp_path / "copy.sp").write_text(text)
    copied = read_subckt(tmp_path / "copy.sp", "buf_8__stage")
    assert copied.ports == original.ports + ("net1",)
    assert [dataclasses.astuple(d) for d in copied.devices] == [dataclasses.astuple(d) for d in original.devices]


def test_port_copy_refuses_a_port_or_an_unknown_node():
    original = sub(SG, "buf_8")
    with pytest.raises(NetlistError, match="not an inner node"):
        port_copy(original, "X", "copy")
    with pytest.raises(NetlistError, match="not an inner node"):
        port_copy(original, "net99", "copy")


# measure.csv with inner figures

def row(**kw):
    base = dict(arc="A-X-rise-none", pin="A", out="X", out_edge="rise", in_edge="rise", state="", role="fit",
                slew_ps=18.6, load_fF=0.5, delay_ps=44.0, transition_ps=11.1, v_end=1.2, tmax_ps=0.18,
                tstop_ps=588.0)
    base.update(kw)
    return Result(**base)


def test_inner_figures_round_trip(tmp_path):
    rows = [row(), row(inner_node="net1", inner_load_fF=0.0, inner_delay_ps=27.4, inner_transition_ps=32.8)]
    write_csv(tmp_path / "m.csv", rows)
    back = read_csv(tmp_path / "m.csv")
    assert back == rows
    assert not back[0].staged and back[1].staged


@pytest.mark.parametrize("bad", [
    dict(inner_node="net1", inner_load_fF=0.0, inner_delay_ps=None, inner_transition_ps=32.8),
    dict(inner_node="", inner_load_fF=0.0, inner_delay_ps=27.4, inner_transition_ps=32.8),
])
def test_inner_figures_given_in_part_fail(tmp_path, bad):
    write_csv(tmp_path / "m.csv", [row(**bad)])
    with pytest.raises(MeasureError, match="line 2: inner node"):
        read_csv(tmp_path / "m.csv")


def test_garbled_inner_figure_fails(tmp_path):
    write_csv(tmp_path / "m.csv", [row(inner_node="net1", inner_load_fF=0.0, inner_delay_ps=27.4,
                                       inner_transition_ps=32.8)])
    text = (tmp_path / "m.csv").read_text().replace("27.4", "27.4ps")
    (tmp_path / "m.csv").write_text(text)
    with pytest.raises(MeasureError, match="line 2"):
        read_csv(tmp_path / "m.csv")


# decks

@pytest.fixture(scope="module")
def buf_8():
    return cell_kit(corner_kit("sg13g2_stdcell", "plain", "typ_1p20V_25C"), "buf_8")


def test_stage_runs_planned_at_the_smallest_slew_and_load(buf_8):
    node, planned = runs.plan_stages(buf_8)
    assert node == "net1" and len(planned) == 2 * len(runs.STAGE_LOADS)
    assert {(p.slew_ps, p.load_fF) for p in planned} == {(buf_8.index.slews_ps[0], buf_8.index.loads_fF[0])}
    # 2.2 fF/um estimate on the 14.88 um of the output stage's gates
    own = buf_8.kit.lib.cin_estimate_fF_per_um * 14.88
    assert sorted({p.inner_load_fF for p in planned}) == pytest.approx([0.0, own, 2 * own], rel=1e-3)
    assert runs.plan_stages(cell_kit(buf_8.kit, "inv_1")) == (None, [])


def test_stage_deck_loads_the_port(buf_8, tmp_path):
    _, planned = runs.plan_stages(buf_8)
    deck = measure.write_deck(buf_8, planned, tmp_path, "stage", stage="net1").read_text()
    copy = (tmp_path / "stage_subckt.sp").resolve()
    assert f'.include "{copy}"' in deck
    assert "Cinner inner 0 1f" in deck and f"Xdut " in deck and " inner sg13g2_buf_8__stage" in deck
    assert f"alter Cinner {planned[1].inner_load_fF:.6g}f" in deck
    assert "meas tran tmid when v(inner)=" in deck
    with pytest.raises(MeasureError, match="only there"):
        measure.write_deck(buf_8, planned, tmp_path, "cell")


def test_cell_deck_measures_the_inner_node(buf_8, tmp_path):
    arc = buf_8.arcs[0]
    p = measure.point(buf_8, arc, 18.6, 0.5, "fit")
    deck = measure.write_deck(buf_8, [p], tmp_path).read_text()
    assert "meas tran tmid when v(xdut.net1)=" in deck and "vend1 find v(xdut.net1)" in deck
    assert "Cinner" not in deck
    with pytest.raises(MeasureError, match="only there"):
        measure.write_deck(buf_8, [p], tmp_path, "stage", stage="net1")


# stage 1's fit

def stage_rows(added=(0.0, 4.0, 8.0), delays=(30.0, 40.0, 50.0), node="net1"):
    return [row(role="stage", inner_node=node, inner_load_fF=a, inner_delay_ps=d, inner_transition_ps=30.0)
            for a, d in zip(added, delays)]


def fit_rows(node="net1"):
    """A stage 1 of known shape: D1(s) = 25 + s*(0.3 - 0.1*(1 - (1 + (s/200)^2)^-0.5)/1)."""
    shape = dict(a0=0.3, b=0.1, ln_k=np.log(200.0), m=1.0)
    out = []
    for s in (18.6, 40.0, 90.0, 200.0, 450.0, 1000.0, 2500.0):
        d1 = 25.0 + float(mle.inner_ramp(shape, s))
        t1 = float(mle.inner_transition(30.0, dict(ln_x0=0.0, m=0.5, m2=0.0, follow=0.0), s))
        for c in (0.5, 10.0, 100.0):
            out.append(row(slew_ps=s, load_fF=c, delay_ps=d1 + 20 + 2 * c, transition_ps=10 + 3 * c,
                           inner_node=node, inner_load_fF=0.0, inner_delay_ps=d1, inner_transition_ps=t1))
    return out, shape


def test_stage_fit_recovers_a_known_stage():
    chosen, shape = fit_rows()
    anchor = 25.0 + float(mle.inner_ramp(shape, 18.6))
    runs_ = stage_rows(delays=(anchor, anchor + 10.0, anchor + 30.0))
    stage = points.fit_stage(runs_ + chosen, chosen, "cell", "A-X-rise-none", 5.0, 2.0)
    assert stage["K1"] == pytest.approx(20.0 / 4.0)
    assert stage["D_step"] == pytest.approx(25.0, abs=0.05)
    s = np.array([20.0, 300.0, 2000.0])
    assert stage["D_step"] + mle.inner_ramp(stage["r"], s) == pytest.approx(25.0 + mle.inner_ramp(shape, s),
                                                                             abs=0.05)
    assert stage["fit_worst_delay"] < 0.05


@pytest.mark.parametrize("added, delays, message", [
    ((0.0, 4.0), (30.0, 40.0), "not 0 and two others"),
    ((1e-9, 4.0, 8.0), (30.0, 40.0, 50.0), "not 0 and two others"),
    ((0.0, 4.0, 4.0), (30.0, 40.0, 50.0), "not 0 and two others"),
    ((0.0, 4.0, 8.0), (30.0, 40.0, 40.0), "falls with added load"),
    ((0.0, 4.0, 8.0), (30.0, 40.0, 39.9), "falls with added load"),
])
def test_stage_runs_just_past_each_limit_fail(added, delays, message):
    chosen, _ = fit_rows()
    with pytest.raises(points.PointsError, match=f"cell: arc A-X-rise-none: .*{message}"):
        points.fit_stage(stage_rows(added, delays) + chosen, chosen, "cell", "A-X-rise-none", 5.0, 2.0)


def test_stage_runs_just_inside_each_limit_pass():
    chosen, _ = fit_rows()
    stage = points.fit_stage(stage_rows((0.0, 4.0, 4.001), (30.0, 40.0, 40.001)) + chosen, chosen, "cell",
                             "A-X-rise-none", 5.0, 2.0)
    assert stage["K1"] == pytest.approx(1.0)


def test_inner_node_missing_at_some_fit_points_fails_with_the_cell():
    chosen, _ = fit_rows()
    chosen[3] = dataclasses.replace(chosen[3], inner_node="", inner_load_fF=None, inner_delay_ps=None,
                                    inner_transition_ps=None)
    with pytest.raises(points.PointsError, match="buf_8: arc A-X-rise-none: inner node measured at some"):
        points.fit_arcs(stage_rows() + chosen, "buf_8", 5.0, 2.0)


def test_stage_runs_of_another_node_fail():
    chosen, _ = fit_rows()
    with pytest.raises(points.PointsError, match="buf_8: arc A-X-rise-none: inner node"):
        points.fit_stage(stage_rows(node="net2") + chosen, chosen, "buf_8", "A-X-rise-none", 5.0, 2.0)


def test_anchored_stage_delay_passes_through_its_anchor():
    s = np.array([18.6, 40.0, 90.0, 200.0, 450.0, 1000.0, 2500.0])
    d = 30.0 + mle.inner_ramp(dict(a0=0.3, b=0.1, ln_k=np.log(200.0), m=1.0), s)
    shape, step, _ = fit.fit_stage_delay(s, d, 18.6, 31.0, 5.0, 2.0)
    assert step + float(mle.inner_ramp(shape, 18.6)) == pytest.approx(31.0, abs=1e-9)
    with pytest.raises(fit.FitError, match="anchor"):
        fit.fit_stage_delay(s, d, 18.6, float("nan"), 5.0, 2.0)


# the card

def test_a_stage_missing_a_figure_fails(tmp_path):
    stage = dict(node="net1", g=1.0, h=2.0, M_f=1.1, p=0.5, q=0.2, r=dict(a0=0.3, b=0.1, ln_k=5.0, m=1.0),
                 s_0=2.0, s_r=dict(ln_x0=0.0, m=0.5, m2=0.0, follow=0.0))
    cards.check_stage("card", "A-X-rise-none", stage)
    with pytest.raises(cards.CardError, match="stage1 lacks M_f"):
        cards.check_stage("card", "A-X-rise-none", {k: v for k, v in stage.items() if k != "M_f"})
    with pytest.raises(cards.CardError, match="must be positive"):
        cards.check_stage("card", "A-X-rise-none", {**stage, "M_f": 0.0})
    with pytest.raises(cards.CardError, match="not a finite number"):
        cards.check_stage("card", "A-X-rise-none", {**stage, "q": float("nan")})
