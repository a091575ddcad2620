"""Form study: design, worst pick, sweep files, two-stage candidates."""
import dataclasses
from types import SimpleNamespace

import pytest

from dolem import measure, mle, points, study
from dolem.study import StudyError

# a cell record's two fields that the grid reads: the kit cell's slew span and the load top
CELL = SimpleNamespace(kit_cell=SimpleNamespace(slew_min_ps=10.0, slew_max_ps=1500.0), load_top_fF=300.0)
LEVELS16 = [0, 2, 4, 6, 8, 9, 11, 13, 15]
# The first study's design on a 16 x 16 index (its forms.design(range(16), range(16)), printed
# and compared with study.design(16) when this module was written).
FIRST_STUDY_DESIGN = [(0, 0), (0, 4), (0, 8), (0, 15), (2, 0), (2, 8), (2, 11), (4, 13), (4, 15), (6, 2),
                      (6, 6), (6, 9), (8, 6), (8, 13), (9, 2), (9, 4), (9, 9), (11, 11), (11, 13), (11, 15),
                      (13, 0), (13, 2), (13, 11), (15, 0), (15, 4), (15, 8), (15, 9), (15, 15)]


def test_design_on_16():
    d = study.design(16)
    assert len(d) == len(set(d)) == 28
    assert sorted({i for i, _ in d}) == LEVELS16 and sorted({j for _, j in d}) == LEVELS16
    assert {(0, 0), (0, 15), (15, 0), (15, 15)} <= set(d)
    assert d == FIRST_STUDY_DESIGN


def test_design_is_the_projects_on_its_own_index():
    index = points.index(10.0, 1500.0, 300.0)
    mapped = [(index.slews_ps[i], index.loads_fF[j]) for i, j in study.design(points.N_INDEX)]
    assert mapped == points.fit_points(index)


def test_design_needs_the_levels():
    study.design(9)
    with pytest.raises(StudyError, match="8-point grid"):
        study.design(8)


def test_worst_picks_largest_magnitude_in_both_orders():
    s, c = [10.0, 20.0], [1.0, 2.0]
    assert study.worst([0.3, -0.9], s, c) == (-0.9, 20.0, 2.0)
    assert study.worst([-0.9, 0.3], s, c) == (-0.9, 10.0, 1.0)
    assert study.worst([0.7, -0.6], s, c) == (0.7, 10.0, 1.0)
    assert study.worst([-0.6, 0.7], s, c) == (0.7, 20.0, 2.0)


def test_worst_refuses_empty_or_not_finite():
    with pytest.raises(StudyError):
        study.worst([], [], [])
    with pytest.raises(StudyError):
        study.worst([0.1, float("nan")], [1, 2], [1, 2])


def _ev(d_other, d_mid, t_other, t_mid):
    return dict(delay=dict(raised=None, other=(d_other, 1, 1), mid=(d_mid, 1, 1)),
                transition=dict(raised=None, other=(t_other, 1, 1), mid=(t_mid, 1, 1)))


def test_arc_worst_both_orders_and_raised():
    assert study.arc_worst(_ev(0.2, -0.5, 0.4, 0.1)) == 0.5
    assert study.arc_worst(_ev(0.1, 0.4, -0.5, 0.2)) == 0.5
    ev = _ev(0.2, 0.1, 0.9, 0.9)
    ev["transition"] = dict(raised="no start converged")
    assert study.arc_worst(ev) == 0.2
    ev["delay"] = dict(raised="rank")
    assert study.arc_worst(ev) is None


def test_summary_counts_just_past_each_limit():
    n, largest, margin, bound = study.summary([0.79, 0.8, 0.81, 1.0, 1.01, None])
    assert (n, largest, margin, bound) == (6, 1.01, 3, 1)
    assert study.summary([1.01, 0.79]) == study.summary([0.79, 1.01]) == (2, 1.01, 1, 1)
    assert study.summary([None]) == (1, None, 0, 0)


def _rows(delay=lambda s, c: 10 + 2 * c + 0.4 * s, trans=lambda s, c: 5 + 3 * c + 0.2 * s):
    slews, loads = study.grid(CELL)
    rows = []
    for s, c in study.grid_points(slews, loads):
        rows.append(measure.Result("A-Y-fall-none", "A", "Y", "fall", "rise", "", "sweep", s, c,
                                   float(delay(s, c)), float(trans(s, c)), 0.0, 1.0, 100.0))
    return rows


def test_split_grid():
    rows = _rows()
    slews, loads, mid = study.split_grid(rows, "t")
    assert len(slews) == len(loads) == 16 and (slews[0], slews[-1], loads[-1]) == (10.0, 1500.0, 300.0)
    assert mid.sum() == 225 and (~mid).sum() == 256
    with pytest.raises(StudyError, match="t: 480 rows"):
        study.split_grid(rows[:100] + rows[101:], "t")
    with pytest.raises(StudyError, match="not the midpoint"):
        moved = dataclasses.replace(rows[-1], slew_ps=rows[-1].slew_ps * 1.01)
        study.split_grid([r for r in rows if r.slew_ps != rows[-1].slew_ps] +
                         [dataclasses.replace(r, slew_ps=moved.slew_ps) for r in rows
                          if r.slew_ps == rows[-1].slew_ps], "t")
    with pytest.raises(StudyError, match="31"):
        study.split_grid([r for r in rows if r.load_fF != loads[-1]], "t")


def test_evaluate_on_the_forms_own_values():
    """Data made by the forms themselves: the fit on 28 design points meets every other point."""
    dshape = dict(a0=0.4, b=0.2, ln_k=2.0, m=0.7, ln_cp=1.0, d1=2.0)
    tshape = dict(ln_x0=0.5, m=0.5, m2=0.02, ln_cx=0.3, follow=0.05, n=3.0)
    rows = _rows(lambda s, c: mle.physical_delay(8.0, 3.0, dshape, s, c),
                 lambda s, c: mle.physical_transition(4.0, 2.5, tshape, s, c))
    ev = study.evaluate(rows, 5.0, 2.0, "synthetic")
    assert ev["fit_points"] == 28
    assert ev["delay"]["raised"] is None and ev["transition"]["raised"] is None
    assert study.arc_worst(ev) < 0.01


def test_read_sweep_missing_empty_garbled(tmp_path):
    with pytest.raises(StudyError, match="nope.csv: no measurements"):
        study.read_sweep(tmp_path / "nope.csv")
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(StudyError, match="empty.csv"):
        study.read_sweep(empty)
    good = tmp_path / "good.csv"
    measure.write_csv(good, _rows()[:3])
    assert len(study.read_sweep(good)) == 3
    bad = tmp_path / "garbled.csv"
    bad.write_text(good.read_text().replace(",sweep,", ",sweep,x", 1))
    with pytest.raises(StudyError, match="garbled.csv: line 2"):
        study.read_sweep(bad)
    other = tmp_path / "fit.csv"
    measure.write_csv(other, [dataclasses.replace(r, role="fit") for r in _rows()[:3]])
    with pytest.raises(StudyError, match="fit.csv: 3 rows are not study points"):
        study.read_sweep(other)


def test_report_without_sweeps_or_with_a_garbled_one(tmp_path):
    with pytest.raises(StudyError, match="no \\*/\\*/\\*/sweep.csv"):
        study.report(tmp_path / "forms.md", tmp_path / "study")
    path = tmp_path / "study" / "sky130_fd_sc_hd" / "tt_025C_1v80" / "inv_1" / "sweep.csv"
    path.parent.mkdir(parents=True)
    path.write_text("arc,pin\nA-Y-fall-none,A\n")
    with pytest.raises(StudyError, match=f"{path}: line 2"):
        study.report(tmp_path / "forms.md", tmp_path / "study")
    assert not (tmp_path / "forms.md").exists()


def test_form_comments():
    got = study.form_comments()
    assert got["DELAY"].startswith("# Delay") and got["SLEW"].startswith("# Transition")
    with pytest.raises(StudyError, match="no comment above DELAY"):
        study.form_comments("x = 1\nDELAY = Shape(\nSLEW = Shape(\n")
    with pytest.raises(StudyError, match="not one 'SLEW = Shape\\(' line but 0"):
        study.form_comments("# d\nDELAY = Shape(\n")


def test_sweep_runs_the_grid_and_its_midpoints(tmp_path, monkeypatch):
    """A real ngspice sweep of sg13g2 inv_1 on a 2 x 2 grid (slews 20 and 40 ps, loads 2 and 8 fF):
    the four grid points and the midpoint (30 ps, 5 fF) of each of its two arcs, ten transients;
    a second sweep that fails leaves no sweep.csv of the first behind."""
    monkeypatch.setattr(study, "STUDY", tmp_path / "study")
    monkeypatch.setattr(study, "grid", lambda cell: ((20.0, 40.0), (2.0, 8.0)))

    # run into a folder that holds no sweep yet
    path = study.sweep("sg13g2_stdcell", "typ_1p20V_25C", "inv_1")
    assert path == tmp_path / "study" / "sg13g2_stdcell" / "typ_1p20V_25C" / "inv_1" / "sweep.csv"
    rows = study.read_sweep(path)
    expected = {(arc, s, c) for arc in ("A-Y-fall-none", "A-Y-rise-none")
                for s, c in [(20.0, 2.0), (20.0, 8.0), (40.0, 2.0), (40.0, 8.0), (30.0, 5.0)]}
    assert len(rows) == 10 and {(r.arc, r.slew_ps, r.load_fF) for r in rows} == expected

    # the larger load is the slower on each arc and slew
    delay = {(r.arc, r.slew_ps, r.load_fF): r.delay_ps for r in rows}
    for arc in ("A-Y-fall-none", "A-Y-rise-none"):
        for s in (20.0, 40.0):
            assert 0 < delay[arc, s, 2.0] < delay[arc, s, 8.0]

    # a failed sweep leaves nothing to read
    def fails(*args, **kwargs):
        raise measure.MeasureError("stand-in ngspice failure")

    monkeypatch.setattr(measure, "run_deck", fails)
    with pytest.raises(measure.MeasureError, match="stand-in ngspice failure"):
        study.sweep("sg13g2_stdcell", "typ_1p20V_25C", "inv_1")
    assert not path.exists()


def _moved_midpoint(rows, slews, factor):
    """The rows with the last slew midpoint moved by `factor`."""
    last = points.midpoint(slews, len(slews) - 2)
    return [dataclasses.replace(r, slew_ps=r.slew_ps * factor) if r.slew_ps == last else r for r in rows]


def test_split_grid_midpoint_either_side_of_the_tolerance():
    """A midpoint 2e-9 off (relative) is named as no midpoint; one 0.5e-9 off passes that check
    and still fails, as a point off the grid, because the point set is compared exactly."""
    rows = _rows()
    slews, _ = study.grid(CELL)
    with pytest.raises(StudyError, match="slew .* is not the midpoint of"):
        study.split_grid(_moved_midpoint(rows, slews, 1 + 2e-9), "t")
    with pytest.raises(StudyError, match="t: 481 rows \\(481 distinct\\) are not the 481 grid points"):
        study.split_grid(_moved_midpoint(rows, slews, 1 + 0.5e-9), "t")


def test_heldout_cells_on_the_grid():
    assert study.heldout_cells(points.N_INDEX) == list(points.HELDOUT_INTERVALS)
    # (3, 23), (13, 3), (23, 31), (31, 11), (38, 38) times 14/38
    assert study.heldout_cells(16) == [(1, 8), (5, 1), (8, 11), (11, 4), (14, 14)]


def test_probe_section_reads_every_arc():
    shares = [{"held-out": 0.5, 2: 0.6, 4: 0.95, 6: 0.95, 8: 1.0}, {"held-out": 0.3, 2: 0.9, 4: 0.79, 6: 0.8, 8: 1.0}]
    for order in (shares, shares[::-1]):
        text = "\n".join(study.probe_section([("l", "c", "x", "a", dict(probes=s)) for s in order]))
        assert "| held-out cells | 5 | 0.400 | 0 of 2 | 0 of 2 | 0.300 |" in text
        assert "| probes | 4 | 0.870 | 1 of 2 | 1 of 2 | 0.790 |" in text
        assert "| probes | 6 | 0.875 | 1 of 2 | 2 of 2 | 0.800 |" in text
    assert "no probe was scored" in "\n".join(study.probe_section([("l", "c", "x", "a", {})]))


# two-stage arcs

STAGE1 = dict(D_step=20.0, r=dict(a0=0.3, b=0.2, ln_k=4.0, m=0.7), T0=15.0,
              s_r=dict(ln_x0=0.5, m=0.5, m2=0.02, follow=0.05))
OUTPUT_DELAY = dict(a0=0.4, b=0.2, ln_k=2.0, m=0.7, ln_cp=1.0, d1=2.0)
OUTPUT_SLEW = dict(ln_x0=0.5, m=0.5, m2=0.02, ln_cx=0.3, follow=0.05, n=3.0)
STAGED_ARC = "A-X-rise-none"
K1_PS_PER_FF = 5.0


def _t1(s):
    return mle.inner_transition(STAGE1["T0"], STAGE1["s_r"], s)


def _d1(s):
    return STAGE1["D_step"] + mle.inner_ramp(STAGE1["r"], s)


def _staged_rows(inner_spread=0.0, two_stage=True):
    """A staged arc made by the forms: stage 1 in the slew alone, the output stage at T1(s) (or, with
    two_stage False, the single-stage forms from the input to the output); the inner node's
    'measured' transition is T1(s) times (1 + inner_spread*5/(C + 5)), so that it moves with the
    load as sg13g2 buf_8's net1 does. Three stage runs at the smallest slew and load."""
    slews, loads = study.grid(CELL)

    def row(s, c, role="sweep", added=0.0):
        t1 = float(_t1(s))
        delay = _d1(s) + mle.physical_delay(8.0, 3.0, OUTPUT_DELAY, t1, c) if two_stage else \
            mle.physical_delay(30.0, 3.0, OUTPUT_DELAY, s, c)
        transition = mle.physical_transition(4.0, 2.5, OUTPUT_SLEW, t1 if two_stage else s, c)
        return measure.Result(STAGED_ARC, "A", "X", "rise", "rise", "", role, s, c,
                              float(delay), float(transition), 1.2, 1.0, 100.0,
                              inner_node="net1", inner_load_fF=added,
                              inner_delay_ps=float(_d1(s)) + K1_PS_PER_FF * added,
                              inner_transition_ps=t1 * (1 + inner_spread * 5 / (c + 5)))

    swept = [row(s, c) for s, c in study.grid_points(slews, loads)]
    staged = [row(slews[0], loads[0], "stage", added) for added in (0.0, 2.0, 4.0)]
    return swept, staged


def _worsts(swept, staged):
    ev = study.evaluate_staged(swept, staged, 5.0, 2.0, "synthetic", "made_up_buf")
    worst = {name: study.candidate_worst(ev[name]) for name in study.CANDIDATES}
    print("candidate worst:", {name: round(w, 3) for name, w in worst.items()})
    return ev, worst


def test_staged_candidates_on_two_stages_made_by_the_forms():
    """Two stages made by the forms, the inner transition exactly T1(s): the composed fit and (b)
    meet every other point, stage 1 is exact, and the single-stage forms miss."""
    ev, worst = _worsts(*_staged_rows())
    assert ev["fit_points"] == 28 and ev["stage_runs"] == [(10.0, 0.5, 0.0), (10.0, 0.5, 2.0), (10.0, 0.5, 4.0)]
    assert worst["composed"] < 0.01 and worst["measured"] < 0.01
    assert worst["single"] > 0.3
    assert ev["stage1"]["K1"] == pytest.approx(K1_PS_PER_FF)
    assert max(ev["stage1"]["fit_delay"], ev["stage1"]["fit_transition"]) < 0.01
    assert max(abs(ev["stage1"]["delay"][0]), abs(ev["stage1"]["transition"][0])) < 0.01


def test_staged_candidates_on_one_stage_made_by_the_forms():
    """Input to output made by the single-stage forms: candidate (a) meets every other point."""
    _, worst = _worsts(*_staged_rows(two_stage=False))
    assert worst["single"] < 0.01
    assert worst["composed"] > 0.1 and worst["measured"] > 0.1


def test_staged_candidates_when_the_inner_transition_moves_with_load():
    """Output made at T1(s) while the inner node's measured transition moves with the load: the
    fit at the measured transition learns the output stage at slews it is never evaluated at, and
    the sweeps choose the composed fit."""
    ev, worst = _worsts(*_staged_rows(inner_spread=1.0))
    assert worst["measured"] > 2 * worst["composed"]
    assert ev["stage1"]["transition"][0] < -0.3  # T1(s) lies under the spread measured transition
    assert study.choose({name: [w] for name, w in worst.items()})[0] == "composed"


def test_choose_least_worst_in_both_orders():
    for a, b in ((0.9, 1.1), (1.1, 0.9)):
        best, table = study.choose({"composed": [0.5, a], "single": [2.0, 1.5], "measured": [0.4, b]})
        assert best == ("composed" if a < b else "measured")
        assert table["single"] == (2.0, 2, 2, 0)
    # just past the margin and the bound, on each side
    _, table = study.choose({"composed": [0.79, 0.81], "single": [1.0, 1.01], "measured": [0.8]})
    assert table["composed"][1:3] == (1, 0) and table["single"][1:3] == (2, 1) and table["measured"][1:3] == (0, 0)
    # a tie goes to the first candidate, a fit that raised is never chosen
    assert study.choose({"composed": [0.7], "single": [0.7], "measured": [0.7]})[0] == "composed"
    best, table = study.choose({"composed": [0.2, None], "single": [0.9, 0.8], "measured": [None, None]})
    assert best == "single" and table["composed"] == (0.2, 0, 0, 1) and table["measured"] == (None, 0, 0, 2)
    assert study.choose({"composed": [None], "single": [None], "measured": [None]})[0] is None


def test_arc_groups_needs_the_stage_runs():
    swept, staged = _staged_rows(inner_spread=0.0)
    nodes = {STAGED_ARC: "net1"}
    groups = study.arc_groups(swept + staged, nodes, "sg13g2_buf_8", "sweep.csv")
    assert [len(g) for g in groups[STAGED_ARC]] == [481, 3]
    with pytest.raises(StudyError, match="sg13g2_buf_8: arc A-X-rise-none is driven through net1, but the sweep "
                                         "holds 0 stage runs"):
        study.arc_groups(swept, nodes, "sg13g2_buf_8", "sweep.csv")
    with pytest.raises(StudyError, match="holds 2 stage runs"):
        study.arc_groups(swept + staged[:2], nodes, "sg13g2_buf_8", "sweep.csv")
    with pytest.raises(StudyError, match="sg13g2_buf_8: arc A-X-rise-none is driven through net2"):
        study.arc_groups(swept + staged, {STAGED_ARC: "net2"}, "sg13g2_buf_8", "sweep.csv")
    with pytest.raises(StudyError, match="is a single stage, but its sweep measures an inner node"):
        study.arc_groups(swept + staged, {STAGED_ARC: None}, "sg13g2_buf_8", "sweep.csv")
    with pytest.raises(StudyError, match="sg13g2_buf_8 has no arc A-X-rise-none"):
        study.arc_groups(swept, {}, "sg13g2_buf_8", "sweep.csv")
    with pytest.raises(StudyError, match="stage runs of A-X-rise-none, which the sweep does not hold"):
        study.arc_groups(_rows() + staged, {"A-Y-fall-none": None}, "sg13g2_buf_8", "sweep.csv")


def test_report_fails_on_a_sweep_without_its_stage_runs(tmp_path):
    """sg13g2 buf_8 drives X through net1 on both arcs; its sweep without stage runs fails, naming
    the cell, and writes no report."""
    swept, _ = _staged_rows()
    path = tmp_path / "study" / "sg13g2_stdcell" / "typ_1p20V_25C" / "buf_8" / "sweep.csv"
    path.parent.mkdir(parents=True)
    measure.write_csv(path, swept)
    with pytest.raises(StudyError, match="sg13g2_buf_8: arc A-X-rise-none is driven through net1, but the sweep "
                                         "holds 0 stage runs"):
        study.report(tmp_path / "forms.md", tmp_path / "study")
    assert not (tmp_path / "forms.md").exists()


def test_sweep_restricted_to_a_pin(tmp_path, monkeypatch):
    """A real ngspice sweep of sky130 xnor2_1 pin B on a 2 x 2 grid (slews 10 and 40 ps, loads 0.5
    and 8 fF) and its midpoint: the four arcs of B only, ten transients on the two driven through
    the inner NAND with their inner node measured, and three stage runs each at (10 ps, 0.5 fF)."""
    monkeypatch.setattr(study, "STUDY", tmp_path / "study")
    monkeypatch.setattr(study, "grid", lambda cell: ((10.0, 40.0), (0.5, 8.0)))
    path = study.sweep("sky130_fd_sc_hd", "tt_025C_1v80", "xnor2_1", ["B"])
    rows = study.read_sweep(path)
    swept = [r for r in rows if r.role == "sweep"]
    staged = [r for r in rows if r.role == "stage"]
    assert {r.pin for r in rows} == {"B"}
    assert sorted({r.arc for r in swept}) == ["B-Y-fall-A0", "B-Y-fall-A1", "B-Y-rise-A0", "B-Y-rise-A1"]
    assert len(swept) == 20 and len(staged) == 6
    assert {r.arc for r in swept if r.staged} == {r.arc for r in staged} == {"B-Y-fall-A1", "B-Y-rise-A1"}
    assert {r.inner_node for r in rows if r.staged} == {"a_47_47#"}
    assert {(r.slew_ps, r.load_fF) for r in staged} == {(10.0, 0.5)}

    # the stage run with nothing added is the sweep's own point; added load slows the inner node
    for key in ("B-Y-fall-A1", "B-Y-rise-A1"):
        runs_by_load = sorted((r for r in staged if r.arc == key), key=lambda r: r.inner_load_fF)
        own = next(r for r in swept if r.arc == key and (r.slew_ps, r.load_fF) == (10.0, 0.5))
        assert runs_by_load[0].inner_load_fF == 0 and runs_by_load[0].inner_delay_ps == pytest.approx(own.inner_delay_ps)
        assert runs_by_load[0].inner_delay_ps < runs_by_load[1].inner_delay_ps < runs_by_load[2].inner_delay_ps
    groups = study.arc_groups(rows, {k: ("a_47_47#" if k.endswith("A1") else None) for k in
                                     ("B-Y-fall-A0", "B-Y-fall-A1", "B-Y-rise-A0", "B-Y-rise-A1")}, "xnor2_1", path)
    assert [len(groups[k][1]) for k in sorted(groups)] == [0, 3, 0, 3]

    # a pin the cell does not have
    with pytest.raises(StudyError, match="sky130_fd_sc_hd__xnor2_1: pins C are not inputs of the cell"):
        study.sweep("sky130_fd_sc_hd", "tt_025C_1v80", "xnor2_1", ["C"])


def _staged_ev(composed, single, measured, stage_fit):
    def candidate(value):
        if value is None:
            return dict(raised="no start converged")
        return dict(raised=None, delay=dict(raised=None, other=(value, 10, 1), mid=(0.1, 15, 2), fit_max=0.1),
                    transition=dict(raised=None, other=(-0.1, 10, 1), mid=(0.1, 15, 2), fit_max=0.1))

    return dict(fit_points=28, stage_runs=[(10.0, 0.5, 0.0), (10.0, 0.5, 2.0), (10.0, 0.5, 4.0)],
                composed=candidate(composed), single=candidate(single), measured=candidate(measured),
                stage1=dict(node="net1", K1=5.0, fit_delay=stage_fit, fit_transition=0.2, delay=(0.3, 10, 1),
                            transition=(-0.4, 10, 1)))


def test_staged_section_least_and_worst_in_both_orders():
    arcs = [("lib", "slow", "buf", "A-X-rise-none", _staged_ev(0.5, 1.5, 0.7, 0.9)),
            ("lib", "slow", "buf", "A-X-fall-none", _staged_ev(1.2, 0.6, None, 1.1))]
    for order in (arcs, arcs[::-1]):
        text = "\n".join(study.staged_section(order, 5.0, 2.0))
        assert "| lib | slow | buf | A-X-rise-none | 0.50 | 1.50 | 0.70 | composed |" in text
        assert "| lib | slow | buf | A-X-fall-none | 1.20 | 0.60 | raised | single |" in text
        assert "| lib | slow | buf | 1.20 | 1.50 | raised |" in text
        assert "| composed | 1.20 | 1 | 1 | 0 |" in text and "| measured | 0.70 | 0 | 0 | 1 |" in text
        assert "The sweeps choose **composed**" in text and "still misses the bound on 1 of the 2" in text
        assert "Worst stage-1 fit residual: 1.10 of the bound (lib slow buf A-X-fall-none)." in text
    assert study.staged_section([], 5.0, 2.0)[-1] == "No sweep holds an arc driven through an inner node."


def test_build_names_carry_the_variant():
    assert study.build_name("sky130_fd_sc_hd", "plain") == "sky130_fd_sc_hd"
    assert study.build_name("sky130_fd_sc_hd", "extracted") == "sky130_fd_sc_hd.extracted"
    assert study.split_build("sky130_fd_sc_hd.extracted") == ("sky130_fd_sc_hd", "extracted")
    assert study.split_build("sg13g2_stdcell") == ("sg13g2_stdcell", "plain")
    assert study.sweep_path("sky130_fd_sc_hd", "tt_025C_1v80", "o211ai_1", "extracted") == \
        study.STUDY / "sky130_fd_sc_hd.extracted" / "tt_025C_1v80" / "o211ai_1" / "sweep.csv"
