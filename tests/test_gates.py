"""Accuracy gates and measurement checks."""
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from dolem import card as cards
from dolem import gates, mle, points
from dolem.gates import GateError
from dolem.measure import Result


def test_ratio():
    # 5 % of 100 ps is 5 ps (over the 2 ps floor); above and below the truth
    assert gates.ratio([104.9, 95.1, 105.1, 94.9], 100.0, 5.0, 2.0) == pytest.approx([0.98, 0.98, 1.02, 1.02])
    # 5 % of 20 ps is 1 ps: the 2 ps floor rules
    assert gates.ratio([21.9, 18.1, 22.1, 17.9], 20.0, 5.0, 2.0) == pytest.approx([0.95, 0.95, 1.05, 1.05])
    # a negative delay: 5 % of |truth|
    assert gates.ratio(-104.9, -100.0, 5.0, 2.0) == pytest.approx(0.98)


def test_alpha():
    # sum(W C) / sum(W^2) = (1.1 + 3.8 + 9.6) / 14 over the entries with no isolated device; the
    # isolated entry is left out
    caps = {("x", "A", ""): (1.0, 0.0, 1.1), ("x", "B", "A=0"): (2.0, 0.0, 1.9), ("y", "A", "B=1"): (3.0, 0.0, 3.2),
            ("y", "B", "A=1"): (3.0, 1.0, 0.5)}
    assert gates.alpha(caps) == pytest.approx(14.5 / 14)
    for bad in ({}, {("x", "A", ""): (0.0, 0.0, 1.0)}, {("x", "A", ""): (1.0, 0.0, float("nan"))},
                {("x", "A", ""): (1.0, 0.0, -1.0)}, {("x", "A", ""): (1.0, -0.1, 1.0)},
                {("x", "A", ""): (1.0, 0.0, 1.0), ("x", "B", ""): (1.0, 1.1, 1.0)}):
        with pytest.raises(GateError):
            gates.alpha(bad)
    with pytest.raises(GateError, match="every pin capacitance entry has an isolated device"):
        gates.alpha({("x", "B", "A=1"): (3.0, 1.0, 2.5)})


def test_alpha_iso_by_hand_one_entry():
    """xnor2_1 B at sky130 tt in round figures: W = 3.3 um, W_iso = 1.0 um, C = 3.27 fF, alpha =
    1.23 fF/um: alpha_iso = (3.27 - 1.23 x 2.3) / 1.0 = 0.441 fF/um, and the model meets C exactly."""
    caps = {("inv_1", "A", ""): (1.65, 0.0, 1.23 * 1.65), ("xnor2_1", "B", "A=1"): (3.3, 1.0, 3.27)}
    a = gates.alpha(caps)
    assert a == pytest.approx(1.23)
    got = gates.alpha_iso(caps, a)
    assert got == pytest.approx(0.441)
    assert gates.modelled_capacitance(3.3, 1.0, a, got) == pytest.approx(3.27)


@pytest.mark.parametrize("order", [1, -1])
def test_alpha_iso_by_hand_two_entries(order):
    """alpha = 1.2 fF/um held. B (A=0): W 3.3, W_iso 0.65, C 3.45, residual 3.45 - 1.2 x 2.65 = 0.27;
    B (A=1): W 3.3, W_iso 1.0, C 3.27, residual 3.27 - 1.2 x 2.3 = 0.51. alpha_iso = (0.65 x 0.27 +
    1.0 x 0.51) / (0.65^2 + 1.0^2) = 0.6855 / 1.4225 = 0.48190 fF/um, in either order."""
    entries = [(("xnor2_1", "B", "A=0"), (3.3, 0.65, 3.45)), (("xnor2_1", "B", "A=1"), (3.3, 1.0, 3.27))][::order]
    caps = dict(entries)
    assert gates.alpha_iso(caps, 1.2) == pytest.approx(0.6855 / 1.4225)


def test_alpha_iso_all_isolated():
    """W_iso = W: the pin is alpha_iso W alone; 2.0 fF on 4.0 um gives 0.5 fF/um whatever alpha."""
    caps = {("x", "A", "B=0"): (4.0, 4.0, 2.0)}
    for a in (1.0, 2.0):
        assert gates.alpha_iso(caps, a) == pytest.approx(0.5)
    assert gates.modelled_capacitance(4.0, 4.0, 2.0, 0.5) == pytest.approx(2.0)


def test_alpha_iso_not_positive_fails():
    """1.2 x 2.3 = 2.76 fF on the rest of the pin: C = 2.77 fF leaves 0.01 fF on 1.0 um and passes,
    C = 2.75 fF leaves -0.01 fF and fails."""
    assert gates.alpha_iso({("x", "B", "A=1"): (3.3, 1.0, 2.77)}, 1.2) == pytest.approx(0.01)
    with pytest.raises(GateError, match="alpha_iso -0.01 fF/um is not positive"):
        gates.alpha_iso({("x", "B", "A=1"): (3.3, 1.0, 2.75)}, 1.2)


def test_no_isolated_entry_gives_no_alpha_iso():
    caps = {("inv_1", "A", ""): (1.0, 0.0, 2.1), ("nand3_1", "A", "B=1,C=1"): (1.0, 0.0, 1.9)}
    assert gates.alpha_iso(caps, 2.0) is None
    g = gates.capacitance(caps, 2.0, None, 0.5)
    assert g["alpha_iso_fF_per_um"] is None and "alpha_iso is not fitted" in g["alpha_iso_note"]
    assert g["passed"]
    # an isolated width with no alpha_iso can't be modelled
    with pytest.raises(GateError, match="no alpha_iso fitted"):
        gates.capacitance({("x", "B", "A=1"): (3.3, 1.0, 3.27)}, 2.0, None, 0.5)


def test_capacitance():
    # alpha = 2 fF/um, W = 1 um: model 2 fF
    for c, ok in ((1.51, True), (2.49, True), (1.49, False), (2.51, False)):
        g = gates.capacitance({("inv_1", "A", ""): (1.0, 0.0, c)}, 2.0, None, 0.5)
        assert g["passed"] is ok and g["pins"][0]["pass"] is ok, c
    # alpha 2, alpha_iso 0.5 fF/um, W 2 um of which 1 um isolated: model 2.5 fF, in every state
    for c, ok in ((2.01, True), (2.99, True), (1.99, False), (3.01, False)):
        g = gates.capacitance({("x", "B", "A=0"): (2.0, 0.0, 4.0), ("x", "B", "A=1"): (2.0, 1.0, c)}, 2.0, 0.5, 0.5)
        assert g["passed"] is ok, c
        one = next(p for p in g["pins"] if p["state"] == "A=1")
        assert one["C_model_fF"] == pytest.approx(2.5) and one["pass"] is ok
    for errs, worst in (((0.2, -0.3), "A=1"), ((-0.3, 0.2), "A=0")):
        caps = {("x", "B", "A=0"): (1.0, 0.0, 2.0 - errs[0]), ("x", "B", "A=1"): (1.0, 0.0, 2.0 - errs[1])}
        g = gates.capacitance(caps, 2.0, None, 0.5)
        assert g["worst"]["state"] == worst and g["worst"]["error_fF"] == pytest.approx(min(errs))


def result(arc="A-Y-rise-B0", role="fit", s=10.0, c=1.0, d=0.0, t=0.0):
    return Result(arc=arc, pin="A", out="Y", out_edge="rise", in_edge="fall", state=arc[-2:], role=role,
                  slew_ps=s, load_fF=c, delay_ps=d, transition_ps=t, v_end=1.8, tmax_ps=1.0, tstop_ps=100.0)


def test_half_step():
    def one(fit, half):
        rows = [result(role="fit", d=fit[0], t=fit[1]), result(role="halfstep", d=half[0], t=half[1])]
        return gates.half_step(rows)[0]
    # 0.5 % of 100 ps = 0.5 ps
    for d, ok in ((100.49, True), (99.51, True), (100.51, False), (99.49, False)):
        assert one((100.0, 100.0), (d, 100.0))["pass"] is ok, d
    # 0.5 % of 10 ps = 0.05 ps: the 0.1 ps floor rules
    for t, ok in ((10.09, True), (9.91, True), (10.11, False), (9.89, False)):
        assert one((100.0, 10.0), (100.0, t))["pass"] is ok, t
    # the worse column is kept, in both orders
    assert one((100.0, 10.0), (100.4, 10.11))["ratio"] == pytest.approx(1.1)
    assert one((100.0, 10.0), (100.55, 10.05))["ratio"] == pytest.approx(1.1)
    with pytest.raises(GateError, match="has no fit or held-out run"):
        gates.half_step([result(role="fit", c=1.0), result(role="halfstep", c=2.0)])
    with pytest.raises(GateError, match="no half-step run"):
        gates.half_step([result(role="fit")])


def arc(key, D0, a, S0, S1):
    """tau = g = M_f = C_in = 1: delay = D0 + c + a*s, transition = S0 + S1*c (ps, fF)."""
    return dict(key=key, pin="A", out_edge="rise", in_edge="fall", sense="negative_unate", g=1.0, M_f=1.0,
                C_in_fF=1.0, p=D0 / 2, q=D0 / 2,
                r=dict(a0=a, b=0.0, ln_k=0.0, m=0.5, ln_cp=0.0, d1=0.0), s_1=S1, s_0=S0,
                s_r=dict(ln_x0=0.0, m=0.0, m2=0.0, ln_cx=0.0, follow=0.0, n=3.0))


# state B0: d = 10 + c, t = 20 + c; state B1: d = 5 + c + 0.1 s, t = 10 + 2 c.
# B0 is the slower delay below 50 ps and the slower transition below 10 fF.
INDEX = dict(slews_ps=[10, 20, 40, 60, 100, 200], loads_fF=[1, 10, 100])
CARD = dict(cell="x", tau_ps=1.0, index=INDEX, table_index=INDEX,
            arcs=[arc("A-Y-rise-B0", 10.0, 0.0, 20.0, 1.0), arc("A-Y-rise-B1", 5.0, 0.1, 10.0, 2.0)])
HELD = [(15.0, 5.0), (30.0, 50.0), (80.0, 5.0), (150.0, 5.0), (150.0, 50.0)]


def rows(off):
    """Held-out rows equal to each state's model, plus off[(state, 'd'|'t', point)] ps."""
    out = []
    for a in CARD["arcs"]:
        for s, c in HELD:
            d, t = float(mle.delay(a, 1.0, s, c)), float(mle.transition(a, 1.0, s, c))
            st = a["key"][-2:]
            out.append(result(a["key"], "heldout", s, c, d + off.get((st, "d", (s, c)), 0.0),
                              t + off.get((st, "t", (s, c)), 0.0)))
    return out


def tables():
    s, c = np.array(CARD["index"]["slews_ps"])[:, None], np.array(CARD["index"]["loads_fF"])[None, :]
    d = np.maximum(*[mle.delay(a, 1.0, s, c) for a in CARD["arcs"]])
    t = np.maximum(*[mle.transition(a, 1.0, s, c) for a in CARD["arcs"]])
    return {("A", "negative_unate", "cell_rise"): d, ("A", "negative_unate", "rise_transition"): t}


@pytest.mark.parametrize("off, want_d, want_t", [
    # B0 slower at (15, 5): d 15 vs 11.5, t 25 vs 20; 3 ps over 2 ps
    ({("B0", "d", (15.0, 5.0)): 3.0, ("B0", "t", (15.0, 5.0)): 3.0, ("B1", "d", (15.0, 5.0)): 3.0},
     ((15.0, 5.0), 18.0, 15.0, 1.5), ((15.0, 5.0), 28.0, 25.0, 1.5)),
    # B1 slower at (150, 5): d 25 vs 15; at (150, 50): t 110 vs 70; 3 ps over 5 % of 113 ps
    ({("B1", "d", (150.0, 5.0)): 3.0, ("B1", "t", (150.0, 50.0)): 3.0, ("B0", "t", (150.0, 50.0)): 3.0},
     ((150.0, 5.0), 28.0, 25.0, 1.5), ((150.0, 50.0), 113.0, 110.0, 3.0 / 5.65)),
])
def test_tables_heldout_slowest_state(off, want_d, want_t):
    got = gates.tables_heldout(CARD, tables(), rows(off), 5.0, 2.0)
    for g, (at, truth, model, r) in zip(got, (want_d, want_t)):
        assert g["at"] == at and g["ngspice_ps"] == pytest.approx(truth)
        assert g["table_ps"] == pytest.approx(model) and g["model_ps"] == pytest.approx(model)
        assert g["table_ratio"] == pytest.approx(r) and g["model_ratio"] == pytest.approx(r)


def test_heldout_per_state():
    a = gates.heldout(CARD, rows({("B1", "d", (150.0, 5.0)): 3.0, ("B1", "t", (15.0, 5.0)): 1.0}), 5.0, 2.0)
    assert [x["worst_ratio"] for x in a] == pytest.approx([0.0, 1.5])
    assert a[1]["worst_at"] == (150.0, 5.0) and a[1]["transition_ratio"] == pytest.approx(0.5)
    a = gates.heldout(CARD, rows({("B0", "t", (30.0, 50.0)): 7.0, ("B0", "d", (15.0, 5.0)): 1.0}), 5.0, 2.0)
    assert a[0]["worst_at"] == (30.0, 50.0) and a[0]["worst_ratio"] == pytest.approx(7 / 3.85)  # 5 % of 77


def test_four_heldout_points():
    four = [r for r in rows({}) if (r.slew_ps, r.load_fF) != HELD[2]]
    with pytest.raises(GateError, match="A-Y-rise-B0: 4 held-out points, not 5"):
        gates.heldout(CARD, four, 5.0, 2.0)
    with pytest.raises(GateError, match="cell_rise: 4 held-out points, not 5"):
        gates.tables_heldout(CARD, tables(), four, 5.0, 2.0)


@pytest.mark.parametrize("f, ok", [
    # index 1, 4 on both axes; midpoint 2: s^2 interpolates to 1 + 15/3 = 6 against 4, error 2 ps
    (lambda s, c: 197.0 + s * s, True),  # 2 / 2.01
    (lambda s, c: 195.0 + s * s, False),  # 2 / 1.99
    (lambda s, c: 0.19 * s * s, True),  # 0.38 ps under the 0.4 ps floor
    (lambda s, c: 0.21 * s * s, False),  # 0.42 ps
])
def test_density(f, ok):
    (d,) = gates.density(dict(slews_ps=[1.0, 4.0], loads_fF=[1.0, 4.0]), {("A", "negative_unate", "cell_rise"): f})
    assert d["pass"] is ok and d["at"] == (2.0, 2.0)


# the wiring of judge_cell and the miss text a pending row carries

RUN_COPIES = Path(__file__).parent / "cases" / "runs"


# index cells (slew interval, load interval) of the probe rows written for the run copies below
PROBE_CELLS = ((3, 7), (20, 30))


def probe_rows(card, cells=PROBE_CELLS):
    """({arc key: [(slew, load), ...]}, probe rows at those index-cell midpoints equal to the card's
    model of each arc there): the probe pass of a run whose probes all sit on its model."""
    index = card["index"]
    at = [(points.midpoint(index["slews_ps"], i), points.midpoint(index["loads_fF"], j)) for i, j in cells]
    planned, rows = {}, []
    for a in card["arcs"]:
        planned[a["key"]] = at
        for s, c in at:
            rows.append(Result(arc=a["key"], pin=a["pin"], out=a["out"], out_edge=a["out_edge"],
                               in_edge=a["in_edge"], state=a["state"], role="probe", slew_ps=s, load_fF=c,
                               delay_ps=float(mle.delay(a, card["tau_ps"], s, c)),
                               transition_ps=float(mle.transition(a, card["tau_ps"], s, c)),
                               v_end=1.8 if a["out_edge"] == "rise" else 0.0, tmax_ps=1.0, tstop_ps=100.0))
    return planned, rows


def fixture_cell():
    """The inv_1 run copy's card, tables, rows and planned probes, its probe rows written by probe_rows."""
    from dolem import flow, measure

    card = cards.read_card(RUN_COPIES / "card_inv_1.json")
    planned, probed = probe_rows(card)
    rows = [r for r in measure.read_csv(RUN_COPIES / "handcalc_inv_1_measure.csv") if r.role != "probe"] + probed
    return card, flow.corner_tables(card), rows, planned


def test_judge_cell_fails_an_unsettled_run():
    """One fit run whose output stopped 2 % short of its rail fails the cell through judge_cell,
    whose other checks all pass on the same rows."""
    card, tables, rows, planned = fixture_cell()
    assert gates.judge_cell(card, tables, rows, 1.8, 5.0, 2.0, planned)["passed"]
    k = next(i for i, r in enumerate(rows) if r.role == "fit" and r.out_edge == "rise")
    rows[k] = dataclasses.replace(rows[k], v_end=1.8 * 0.98)
    result = gates.judge_cell(card, tables, rows, 1.8, 5.0, 2.0, planned)
    assert not result["passed"] and len(result["unsettled"]) == 1
    assert gates.miss_text(result, []) == "1 runs unsettled"


@pytest.mark.parametrize("share, ok", [(0.99, True), (1.01, False)])
def test_fit_point_just_inside_and_past_the_bound(share, ok):
    """One fit run of inv_1's rising output moved so that the card's model sits `share` of the
    bound from it (5 % of the run, the run being above 40 ps): the cell passes at 0.99, and at
    1.01 it fails with the fit points named; the held-out points are untouched."""
    from dolem import mle

    card, tables, rows, planned = fixture_cell()
    arc = next(a for a in card["arcs"] if a["out_edge"] == "rise")
    k = next(i for i, r in enumerate(rows) if r.role == "fit" and r.arc == arc["key"] and r.delay_ps > 100)
    model = float(mle.delay(arc, card["tau_ps"], rows[k].slew_ps, rows[k].load_fF))
    rows[k] = dataclasses.replace(rows[k], delay_ps=model / (1 + 0.05 * share))
    result = gates.judge_cell(card, tables, rows, 1.8, 5.0, 2.0, planned)
    assert result["worst_fit"]["arc"] == arc["key"]
    assert result["worst_fit"]["worst_ratio"] == pytest.approx(share, abs=1e-6)
    assert result["passed"] is ok and result["worst_heldout"]["worst_ratio"] < 1
    assert gates.miss_text(result, []) == ("" if ok else f"fit points {arc['key']} 1.01 of the bound")


def test_fit_points_missing_fails():
    card, tables, rows, planned = fixture_cell()
    fit = [r for r in rows if r.role == "fit"]
    with pytest.raises(gates.GateError, match=r"inv_1 A-Y-\w+-none: 27 fit points, not 28"):
        gates.judge_cell(card, tables, [r for r in rows if r is not fit[0]], 1.8, 5.0, 2.0, planned)


def test_miss_text_names_each_figure():
    card, tables, rows, planned = fixture_cell()
    result = gates.judge_cell(card, tables, rows, 1.8, 5.0, 2.0, planned)
    assert gates.miss_text(result, []) == ""
    result["worst_heldout"] = dict(result["worst_heldout"], arc="A-Y-fall-none", worst_ratio=1.234)
    misses = [dict(pin="A", state="", error_fF=-0.612), dict(pin="B", state="A=1", error_fF=0.653)]
    assert gates.miss_text(result, misses) == ("held-out A-Y-fall-none 1.23 of the bound; "
                                               "input capacitance A -0.612 fF; input capacitance B (A=1) +0.653 fF")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_state_maximum_where_the_states_cross(order):
    """Delays cross at s = 50 ps (B0 10 + c, B1 5 + c + 0.1 s), transitions at c = 10 fF
    (B0 20 + c, B1 10 + 2 c): the maximum follows B0 before the crossing and B1 after, in
    either order of the arcs."""
    card = dict(CARD, arcs=[CARD["arcs"][i] for i in order])
    f = mle.state_maximum(card)
    delay, transition = f[("A", "negative_unate", "cell_rise")], f[("A", "negative_unate", "rise_transition")]
    assert delay(np.array([40.0, 50.0, 60.0]), 1.0) == pytest.approx([11.0, 11.0, 12.0])
    assert transition(10.0, np.array([5.0, 10.0, 20.0])) == pytest.approx([25.0, 30.0, 50.0])
    assert sorted(f) == [("A", "negative_unate", "cell_rise"), ("A", "negative_unate", "rise_transition")]


# probe points

@pytest.mark.parametrize("share, ok", [(0.99, True), (1.01, False)])
def test_probe_just_inside_and_past_the_bound(share, ok):
    """One probe run of inv_1's rising output moved so that the card's model sits `share` of the
    bound from it: 0.99 passes; 1.01 fails with the probe and the table read there named."""
    card, tables, rows, planned = fixture_cell()
    arc = next(a for a in card["arcs"] if a["out_edge"] == "rise")
    k = next(i for i, r in enumerate(rows) if r.role == "probe" and r.arc == arc["key"] and r.delay_ps > 40)
    model = rows[k].delay_ps
    rows[k] = dataclasses.replace(rows[k], delay_ps=model / (1 + 0.05 * share))
    result = gates.judge_cell(card, tables, rows, 1.8, 5.0, 2.0, planned)
    assert result["worst_probe"]["arc"] == arc["key"]
    assert result["worst_probe"]["worst_ratio"] == pytest.approx(share, abs=1e-6)
    assert result["worst_probe"]["worst_at"] == (rows[k].slew_ps, rows[k].load_fF)
    assert result["passed"] is ok and result["worst_heldout"]["worst_ratio"] < 1
    s, c = rows[k].slew_ps, rows[k].load_fF
    text = gates.miss_text(result, [])
    assert text == ("" if ok else f"probe {arc['key']} 1.01 of the bound at ({s:.4g} ps, {c:.4g} fF); "
                                  f"table A cell_rise at probe ({s:.4g} ps, {c:.4g} fF) 1.01 of the bound")


def test_probe_row_missing_or_unplanned_fails():
    card, tables, rows, planned = fixture_cell()
    probe = [r for r in rows if r.role == "probe"]
    with pytest.raises(GateError, match=r"inv_1 A-Y-\w+-none: 1 probe points, not the 2 planned \(missing"):
        gates.judge_cell(card, tables, [r for r in rows if r is not probe[0]], 1.8, 5.0, 2.0, planned)
    stray = dataclasses.replace(probe[0], load_fF=probe[0].load_fF * 1.5)
    with pytest.raises(GateError, match="3 probe points, not the 2 planned"):
        gates.judge_cell(card, tables, rows + [stray], 1.8, 5.0, 2.0, planned)
    for none in ({}, {probe[0].arc: []}, None):
        with pytest.raises(GateError, match="no probe point planned"):
            gates.heldout(card, rows, 5.0, 2.0, "probe", none)


def probe_card_rows(off):
    """Rows of CARD's two states (gates' own case above) at its held-out points, taken as probes."""
    return [dataclasses.replace(r, role="probe") for r in rows(off)]


PLANNED = {"A-Y-rise-B0": HELD, "A-Y-rise-B1": HELD}


def test_probes_are_judged_as_held_out_points():
    off = {("B1", "d", (150.0, 5.0)): 3.0, ("B1", "t", (15.0, 5.0)): 1.0}
    held = gates.heldout(CARD, rows(off), 5.0, 2.0)
    probed = gates.heldout(CARD, probe_card_rows(off), 5.0, 2.0, "probe", PLANNED)
    assert probed == held
    read = gates.tables_heldout(CARD, tables(), probe_card_rows(off), 5.0, 2.0, "probe", PLANNED)
    assert read == gates.tables_heldout(CARD, tables(), rows(off), 5.0, 2.0)


def test_probe_table_needs_every_state():
    one_state = [r for r in probe_card_rows({}) if not (r.arc == "A-Y-rise-B1" and (r.slew_ps, r.load_fF) == HELD[1])]
    planned = dict(PLANNED, **{"A-Y-rise-B1": [p for p in HELD if p != HELD[1]]})
    with pytest.raises(GateError, match=r"cell_rise: probe points 5 of 5 planned, 1 not run in all 2 states"):
        gates.tables_heldout(CARD, tables(), one_state, 5.0, 2.0, "probe", planned)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
@pytest.mark.parametrize("worse", ["B0", "B1"])
def test_worst_probe_in_either_order(order, worse):
    """The worse of two arcs at the probes (3 ps against 2.5 ps off, 1.5 and 1.25 of the 2 ps floor at
    (15 ps, 5 fF)) is named, whichever state is the worse and whichever order the card lists them in."""
    other = "B1" if worse == "B0" else "B0"
    off = {(worse, "d", (15.0, 5.0)): 3.0, (other, "d", (15.0, 5.0)): 2.5}
    card = dict(CARD, arcs=[CARD["arcs"][i] for i in order])
    card_rows = [dataclasses.replace(r, role="probe") for r in rows(off)]
    probed = gates.heldout(card, card_rows, 5.0, 2.0, "probe", PLANNED)
    worst = max(probed, key=lambda a: a["worst_ratio"])
    assert worst["arc"] == f"A-Y-rise-{worse}" and worst["worst_ratio"] == pytest.approx(1.5)
    assert sorted(a["worst_ratio"] for a in probed) == pytest.approx([1.25, 1.5])


@pytest.mark.parametrize("shares", [(0.6, 0.8), (0.8, 0.6)])
@pytest.mark.parametrize("reverse", [False, True])
def test_judge_cell_names_the_worst_probe(shares, reverse):
    """inv_1's rise and fall probes moved to `shares` of the bound: judge_cell names the arc with
    the larger share, in either order of the card's arcs."""
    card, tables, rows, planned = fixture_cell()
    if reverse:
        card["arcs"].reverse()
    keys = sorted(a["key"] for a in card["arcs"])  # A-Y-fall-none, A-Y-rise-none
    for key, share in zip(keys, shares):
        k = next(i for i, r in enumerate(rows) if r.role == "probe" and r.arc == key and r.delay_ps > 40)
        rows[k] = dataclasses.replace(rows[k], delay_ps=rows[k].delay_ps / (1 + 0.05 * share))
    result = gates.judge_cell(card, tables, rows, 1.8, 5.0, 2.0, planned)
    want = keys[shares.index(max(shares))]
    assert result["worst_probe"]["arc"] == want and result["passed"]
    assert result["worst_probe"]["worst_ratio"] == pytest.approx(max(shares), abs=1e-6)
