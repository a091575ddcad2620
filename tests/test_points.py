"""Arcs, index, fit, held-out and probe points of a cell."""
import dataclasses
import json
from pathlib import Path

import pytest

from dolem import kits, measure, mle, points
from dolem.cell import cell_kit, corner_kit
from dolem.logic import read_logic
from dolem.netlist import read_subckt
from dolem.measure import Arc, Result
from dolem.points import PointsError, check_design, fit_points, heldout_points, load_top_fF

RUNS = Path(__file__).parent / "cases" / "runs"

IX = points.index(10.0, 1500.0, 300.0)
TT = corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80")
S, C = IX.slews_ps, IX.loads_fF


def test_index():
    assert len(S) == len(C) == points.N_INDEX == 40
    assert (S[0], S[-1], C[0], C[-1]) == (10.0, 1500.0, 0.5, 300.0)


def test_fit_design():
    fit = fit_points(IX)
    assert len(fit) >= 11 and len(set(fit)) == len(fit)
    ns, nc = points.levels(fit)
    assert ns >= 5 and nc >= 5
    assert all(s in S and c in C for s, c in fit)
    assert {(S[0], C[0]), (S[0], C[-1]), (S[-1], C[0]), (S[-1], C[-1])} <= set(fit)


def test_heldout_points():
    fit, held = fit_points(IX), heldout_points(IX)
    assert len(held) == 5
    for s, c in held:
        i = max(k for k in range(len(S) - 1) if S[k] < s)
        j = max(k for k in range(len(C) - 1) if C[k] < c)
        assert s == pytest.approx((S[i] + S[i + 1]) / 2, rel=1e-12)
        assert c == pytest.approx((C[j] + C[j + 1]) / 2, rel=1e-12)
        assert s not in {f for f, _ in fit} and c not in {f for _, f in fit}
    # one in the last interval of both axes: (1319.150 + 1500) / 2 ps, (254.617 + 300) / 2 fF
    assert held[-1] == pytest.approx((1409.575, 277.3085), rel=1e-9)
    check_design(fit, held)


def design(ns, nc, n):
    """n distinct points on the first ns slew and nc load index values, every level used."""
    cells = sorted(((i, j) for i in range(ns) for j in range(nc)), key=lambda ij: ((ij[1] - ij[0]) % nc, ij))
    pts = [(S[i], C[j]) for i, j in cells[:n]]
    assert len(set(pts)) == n and points.levels(pts) == (ns, nc)
    return pts


def test_check_design_limits():
    held = [(0.5 * (S[i] + S[i + 1]), 0.5 * (C[i] + C[i + 1])) for i in (6, 8, 10, 12, 14)]
    check_design(design(5, 5, 11), held)  # at each limit: passes
    for ns, nc, n, says in ((5, 5, 10, "10 points on 5 slew and 5 load"),
                            (4, 5, 11, "11 points on 4 slew and 5 load"),
                            (5, 4, 11, "11 points on 5 slew and 4 load"),
                            (3, 5, 15, "15 points on 3 slew and 5 load")):  # a planted 3-level design
        with pytest.raises(PointsError, match=says):
            check_design(design(ns, nc, n), held)


def test_heldout_on_a_fit_level():
    fit, held = fit_points(IX), heldout_points(IX)
    for moved in ((fit[3][0], held[2][1]), (held[2][0], fit[3][1])):
        with pytest.raises(PointsError, match="lies on a fit level"):
            check_design(fit, held[:2] + [moved] + held[3:])
    with pytest.raises(PointsError, match="4 held-out points, not 5"):
        check_design(fit, held[:4])


def test_load_top():
    assert load_top_fF(1.0, 0.5) == 300.0  # floor: 60 and 150 below it
    assert load_top_fF(10.0, 1.2) == 600.0  # 60 * 10 over 300 * 1.2 = 360
    assert load_top_fF(6.0, 2.5) == 750.0  # 300 * 2.5 over 60 * 6 = 360


def test_drive_ratio():
    ref = {"rise": 1.0, "fall": 0.5}
    assert points.drive_ratio({"rise": 3.0, "fall": 1.0}, ref) == 3.0
    assert points.drive_ratio({"rise": 1.0, "fall": 2.0}, ref) == 4.0


@pytest.mark.parametrize("pairs", [
    [("rise", 1.0), ("rise", 3.0), ("fall", 2.0), ("fall", 0.5)],
    [("rise", 3.0), ("rise", 1.0), ("fall", 0.5), ("fall", 2.0)],
])
def test_widest_per_edge_both_orders(pairs):
    """The load top follows the widest conducting network of each edge, whatever the arc order."""
    assert points.widest_per_edge(pairs) == {"rise": 3.0, "fall": 2.0}


def test_widest_per_edge_needs_a_width():
    with pytest.raises(PointsError, match="no conducting width"):
        points.widest_per_edge([])


def test_arcs_a21oi():
    lib = kits.library("sky130_fd_sc_hd")
    found = points.arcs(read_logic(lib, lib.cell("a21oi_2"), read_subckt(lib.spice(), lib.cell("a21oi_2"))), "Y")
    a1 = [a for a in found if a.pin == "A1"]
    b1 = [a for a in found if a.pin == "B1"]
    assert [(a.in_edge, a.out_edge, a.state) for a in a1] == [
        ("rise", "fall", (("A2", 1), ("B1", 0))), ("fall", "rise", (("A2", 1), ("B1", 0)))]
    assert len(b1) == 6
    assert {a.state for a in b1} == {(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))}
    assert all(a.out_edge == {"rise": "fall", "fall": "rise"}[a.in_edge] for a in b1)
    assert sorted(a.in_edge for a in b1) == ["fall"] * 3 + ["rise"] * 3
    assert len({a.key for a in found}) == len(found) == 10


@pytest.mark.parametrize("cell, top, drive", [("inv_1", 300.0, 1.0), ("nand3_1", 300.0, 1.0),
                                              ("a21oi_2", 600.0, 2.0), ("inv_8", 2400.0, 8.0)])
def test_load_top_follows_drive(cell, top, drive):
    """A strong output is tabled to 300 fF times its drive over inv_1's (the widest conducting
    network per edge: a21oi_2 B1 fall 1.3 um against 0.65 um)."""
    record = cell_kit(TT, cell)
    assert (record.load_top_fF, record.drive_ratio) == pytest.approx((top, drive))
    assert record.index.loads_fF[-1] == pytest.approx(top)


@pytest.mark.parametrize("library, corner, cell, low, high", [
    ("sky130_fd_sc_hd", "tt_025C_1v80", "inv_1", 10.0, 1500.0),
    ("sky130_fd_sc_hd", "ff_n40C_1v95", "nand3_1", 10.0, 1500.0),
    ("sky130_fd_sc_hd", "ss_100C_1v60", "inv_1", 10.0, 5000.0),
    ("sky130_fd_sc_hd", "ss_125C_1v60", "a21oi_2", 10.0, 5000.0),
    ("sg13g2_stdcell", "typ_1p20V_25C", "inv_1", 18.6, 2507.4),
    ("sg13g2_stdcell", "slow_1p08V_125C", "a21oi_1", 18.6, 2507.4),
])
def test_slew_index_is_the_kit_cells_own(library, corner, cell, low, high):
    """Each kit's figures as its Liberty files give them: the cell's cell_rise, cell_fall and
    transition tables run from `low` to `high` (index_1 in ns there)."""
    record = cell_kit(corner_kit(library, "plain", corner), cell)
    assert (record.kit_cell.slew_min_ps, record.kit_cell.slew_max_ps) == pytest.approx((low, high))
    assert (record.index.slews_ps[0], record.index.slews_ps[-1]) == (low, high)


# probe choice

def test_rounded_to_three_digits():
    assert points.rounded(1.2345) == 1.23 and points.rounded(0.0098765) == 0.00988
    assert points.rounded(123.45) == 123.0 and points.rounded(0.0) == 0.0


def test_step_is_one_fit_level():
    # 39 intervals over 8 level steps: 4.875, taken as 5; the study's 16-point grid: 1.875, taken as 2
    assert points.step(40) == 5 and points.step(16) == 2


def cells(scored, count=2, spacing=5):
    return [p.cell for p in points.rank(scored, count, spacing)]


def test_rank_unequal_scores_in_both_orders():
    scored = [(0.9, (20, 20), "delay"), (0.8, (10, 10), "transition")]
    assert cells(scored) == cells(scored[::-1]) == [(20, 20), (10, 10)]
    assert [p.form for p in points.rank(scored, 2, 5)] == ["delay", "transition"]


def test_rank_tie_goes_to_the_lower_position():
    # 0.8124 and 0.8116 both round to 0.812: the lower slew position first, then the lower load
    tie = [(0.8124, (20, 20), "delay"), (0.8116, (10, 30), "delay")]
    assert cells(tie) == cells(tie[::-1]) == [(10, 30), (20, 20)]
    same_slew = [(0.5, (10, 30), "delay"), (0.5, (10, 20), "delay")]
    assert cells(same_slew) == cells(same_slew[::-1]) == [(10, 20), (10, 30)]
    # just past the rounding: 0.8126 rounds to 0.813 and goes first from the higher position
    past = [(0.8126, (20, 20), "delay"), (0.8124, (10, 30), "delay")]
    assert cells(past) == cells(past[::-1]) == [(20, 20), (10, 30)]
    assert [p.score for p in points.rank(past, 2, 5)] == [0.813, 0.812]


def test_rank_spacing_either_side_in_both_axes():
    # 4 positions away (in slew or load, the larger) is skipped, 5 is taken
    scored = [(0.9, (10, 10), "d"), (0.8, (14, 12), "d"), (0.7, (10, 15), "d"), (0.6, (15, 10), "d"),
              (0.5, (13, 14), "d"), (0.4, (6, 19), "d")]
    assert cells(scored, 6) == [(10, 10), (10, 15), (15, 10)]
    assert cells(scored, 6, 4) == [(10, 10), (14, 12), (10, 15), (6, 19)]


def test_rank_stops_at_the_count():
    scored = [(1.0 - k / 10, (5 * k, 0), "d") for k in range(6)]
    assert cells(scored, 4) == [(0, 0), (5, 0), (10, 0), (15, 0)]
    assert cells(scored, 8) == [(5 * k, 0) for k in range(6)]


def test_nearest_fit_point_first_on_a_tie():
    # the midpoint (0.5, 0.5) of cell (0, 0) is 0.5 from both (0, 1) and (1, 0)
    assert points.nearest([(0, 0), (3, 3)], [(0, 1), (1, 0), (4, 4)]).tolist() == [0, 2]
    assert points.nearest([(0, 0), (3, 3)], [(1, 0), (0, 1), (4, 4)]).tolist() == [0, 2]
    assert points.nearest([(2, 0)], [(0, 0), (4, 0)]).tolist() == [1]  # 2.5 against 1.5


# a known arc: D = 10 + 2 C + ramp, T = (5 + 3 C) F + follow, the forms of dolem.mle
KNOWN = dict(key="A-Y-rise-B0", D0=10.0, K=2.0, r=dict(a0=0.4, b=0.3, ln_k=1.0, m=0.5, ln_cp=0.5, d1=1.0),
             S0=5.0, S1=3.0, s_r=dict(ln_x0=0.5, m=0.5, m2=0.02, ln_cx=0.0, follow=0.05, n=3.0))


def known_rows(moved=None):
    """Fit rows of KNOWN on IX's fit design, exact, but the delay at fit cell `moved` 10 % high."""
    out = []
    for (i, j), (s, c) in zip(points.fit_cells(IX), fit_points(IX)):
        d = float(mle.physical_delay(KNOWN["D0"], KNOWN["K"], KNOWN["r"], s, c))
        t = float(mle.physical_transition(KNOWN["S0"], KNOWN["S1"], KNOWN["s_r"], s, c))
        out.append(Result(arc=KNOWN["key"], pin="A", out="Y", out_edge="rise", in_edge="fall", state="B=0",
                          role="fit", slew_ps=s, load_fF=c, delay_ps=d * (1.1 if (i, j) == moved else 1.0),
                          transition_ps=t, v_end=1.8, tmax_ps=1.0, tstop_ps=100.0))
    return out


def test_probes_of_an_exact_fit_go_by_position():
    """No residual leaves every score 0: the probes are the first cells by position, one fit-level
    step apart."""
    chosen = points.choose_probes(IX, [KNOWN], known_rows(), 5.0, 2.0, "known")[KNOWN["key"]]
    assert [p.cell for p in chosen] == [(0, 0), (0, 5), (0, 10), (0, 15)]
    assert [p.score for p in chosen] == [0.0] * 4


def test_probes_go_next_to_the_worst_fit_residual():
    """The delay at fit cell (20, 15) 10 % high is the one residual: the first probe is a cell
    whose nearest fit point that is, scored that residual plus the prediction's error."""
    moved = (20, 15)
    assert moved in points.fit_cells(IX)
    rows = known_rows(moved)
    high = next(r for r in rows if (r.slew_ps, r.load_fF) == (S[20], C[15]))
    residual = (high.delay_ps / 1.1 * 0.1) / max(0.05 * high.delay_ps, 2.0)
    scored = points.probe_scores(KNOWN, [r for r in rows if r.role == "fit"], S, C, points.HELDOUT_INTERVALS,
                                 5.0, 2.0, "known")
    first = points.choose_probes(IX, [KNOWN], rows, 5.0, 2.0, "known")[KNOWN["key"]][0]
    fit_at = points.fit_cells(IX)
    assert fit_at[int(points.nearest([first.cell], fit_at)[0])] == moved
    assert first.form == "delay" and residual < first.score < residual + 1.0
    assert first.score == points.rounded(max(score for score, _, _ in scored))
    assert not {cell for _, cell, _ in scored} & set(points.HELDOUT_INTERVALS)
    assert len(scored) == 39 * 39 - len(points.HELDOUT_INTERVALS)


def test_probe_scores_refuse():
    rows = known_rows()
    off = [dataclasses.replace(rows[0], slew_ps=rows[0].slew_ps * 1.01)] + rows[1:]
    with pytest.raises(PointsError, match="a fit point is not on the index"):
        points.probe_scores(KNOWN, off, S, C, (), 5.0, 2.0, "known")
    with pytest.raises(PointsError, match="two fit runs at one point"):
        points.probe_scores(KNOWN, rows + rows[:1], S, C, (), 5.0, 2.0, "known")
    with pytest.raises(PointsError, match="8 fit points leave no degree of freedom for 8 parameters"):
        points.probe_scores(KNOWN, rows[:8], S, C, (), 5.0, 2.0, "known")


def test_choose_probes_needs_four(monkeypatch):
    monkeypatch.setattr(points, "probe_scores", lambda *a: [(1.0, (0, 0), "d"), (0.9, (10, 0), "d"),
                                                           (0.8, (20, 0), "d"), (0.7, (21, 1), "d")])
    with pytest.raises(PointsError, match="3 probe cells, not 4"):
        points.choose_probes(IX, [KNOWN], known_rows(), 5.0, 2.0, "known")


def review_arc():
    """The fit rows and index of sg13g2 a21oi_1 B1-Y-fall-A11A20 at slow_1p08V_125C (a copy of the
    project's own run)."""
    card = json.loads((RUNS / "card_sg13g2_a21oi_1_slow_1p08V_125C.json").read_text())
    index = points.Index(tuple(card["index"]["slews_ps"]), tuple(card["index"]["loads_fF"]))
    rows = [r for r in measure.read_csv(RUNS / "handcalc_sg13g2_a21oi_1_B1_measure.csv")
            if r.arc == "B1-Y-fall-A11A20" and r.role == "fit"]
    return index, rows


def test_probe_choice_holds_under_order_and_last_bits():
    """The review arc's probes from its fit rows, from the rows in reversed order, and from every
    measured value moved by one part in 10^12: the same four cells."""
    index, rows = review_arc()

    def choose(chosen_rows):
        fitted = points.fit_arcs(chosen_rows, "a21oi_1", 5.0, 2.0)
        return [(p.cell, p.score, p.form) for p in
                points.choose_probes(index, fitted, chosen_rows, 5.0, 2.0, "a21oi_1")["B1-Y-fall-A11A20"]]

    first = choose(rows)
    moved = [dataclasses.replace(r, delay_ps=r.delay_ps * (1 + 1e-12), transition_ps=r.transition_ps * (1 - 1e-12))
             for r in rows]
    assert choose(rows[::-1]) == first and choose(moved) == first
    assert len(first) == points.PROBES and not {c for c, _, _ in first} & set(points.HELDOUT_INTERVALS)
    assert all(max(abs(a[0] - b[0]), abs(a[1] - b[1])) >= 5 for k, (a, _, _) in enumerate(first)
               for b, _, _ in first[:k])


def test_probe_plan_runs_every_state_of_a_table():
    """Two states of A's rising output share their probes; B's own are its alone."""
    arcs = [Arc("A", "Y", "rise", "fall", (("B", 0),)), Arc("A", "Y", "rise", "fall", (("B", 1),)),
            Arc("B", "Y", "rise", "fall", (("A", 0),))]
    chosen = {arcs[0].key: [points.Probe((0, 0), 1.0, "delay")], arcs[1].key: [points.Probe((5, 5), 1.0, "delay")],
              arcs[2].key: [points.Probe((0, 0), 1.0, "delay")]}
    plan = points.probe_plan(IX, arcs, chosen)
    both = [(points.midpoint(S, 0), points.midpoint(C, 0)), (points.midpoint(S, 5), points.midpoint(C, 5))]
    assert plan[arcs[0].key] == plan[arcs[1].key] == both
    assert plan[arcs[2].key] == both[:1]


def test_check_points_join_every_state_of_their_table():
    """A check point of one state of A's rising output runs in both states; B's plan is its own."""
    arcs = [Arc("A", "Y", "rise", "fall", (("B", 0),)), Arc("A", "Y", "rise", "fall", (("B", 1),)),
            Arc("B", "Y", "rise", "fall", (("A", 0),))]
    chosen = {a.key: [points.Probe((0, 0), 1.0, "delay")] for a in arcs}
    probe = (points.midpoint(S, 0), points.midpoint(C, 0))
    plan = points.probe_plan(IX, arcs, chosen, {arcs[1].key: ((93.0, 0.5),)})
    assert plan[arcs[0].key] == plan[arcs[1].key] == sorted([probe, (93.0, 0.5)])
    assert plan[arcs[2].key] == [probe]


def test_check_points_of_the_review():
    logic_arcs = [Arc("A", "Y", "rise", "fall", (("B", 0), ("C", 0)))]
    assert logic_arcs[0].key == "A-Y-rise-B0C0"
    found = points.check_points("sg13g2_stdcell", "plain", "fast_1p32V_m40C", "nor3_1", logic_arcs)
    assert found == {"A-Y-rise-B0C0": ((93.0, 0.5),)}
    assert points.check_points("sg13g2_stdcell", "plain", "typ_1p20V_25C", "nor3_1", logic_arcs) == {}
    with pytest.raises(points.PointsError, match="check points name arcs it does not have: A-Y-rise-B0C0"):
        points.check_points("sg13g2_stdcell", "plain", "fast_1p32V_m40C", "nor3_1",
                            [Arc("A", "Y", "fall", "rise", (("B", 0), ("C", 0)))])


def test_check_point_of_an_extracted_cell():
    """o211ai_1's A2 rise at (415.068 ps, 0.5 fF) holds on the extracted netlist only."""
    arcs = [Arc("A2", "Y", "rise", "fall", (("A1", 0), ("B1", 1), ("C1", 1)))]
    assert arcs[0].key == "A2-Y-rise-A10B11C11"
    found = points.check_points("sky130_fd_sc_hd", "extracted", "tt_025C_1v80", "o211ai_1", arcs)
    assert found == {"A2-Y-rise-A10B11C11": ((415.068, 0.5),)}
    assert points.check_points("sky130_fd_sc_hd", "plain", "tt_025C_1v80", "o211ai_1", arcs) == {}
