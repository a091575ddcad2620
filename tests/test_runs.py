"""Run folders: the first pass, the probe pass and the plan."""
import json

import pytest

from dolem import measure, mle, points, runs
from dolem.cell import cell_kit, corner_kit

TT = corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80")

# each arc's "ngspice" values: the forms of dolem.mle at fixed coefficients, 10 % high at one fit
# point of the rising output's delay
RAMP = dict(a0=0.4, b=0.3, ln_k=1.0, m=0.5, ln_cp=0.5, d1=1.0)
SLEW = dict(ln_x0=0.5, m=0.5, m2=0.02, ln_cx=0.0, follow=0.05, n=3.0)


def stand_in(moved):
    """A measure.run_deck that writes the deck's name with a .temp line and returns the forms'
    values at each point, every run settled."""
    calls = []

    def run_deck(cell, planned, where, name="cell", progress=None):
        (where / f"{name}.sp").write_text("* stand-in\n.temp 25\n")
        calls.append((name, len(planned)))
        arcs, caps = [], []
        for p in planned:
            a = p.arc
            end = 1.8 if a.out_edge == "rise" else 0.0
            if p.role == "cap":
                caps.append(measure.CapResult(a.pin, measure.state_text(a.state), a.in_edge, p.slew_ps, 2.0, end,
                                              a.out_edge))
                continue
            d = float(mle.physical_delay(10.0, 2.0, RAMP, p.slew_ps, p.load_fF))
            if a.out_edge == "rise" and (p.slew_ps, p.load_fF) == moved:
                d *= 1.1
            t = float(mle.physical_transition(5.0, 3.0, SLEW, p.slew_ps, p.load_fF))
            arcs.append(measure.Result(a.key, a.pin, a.out, a.out_edge, a.in_edge, measure.state_text(a.state),
                                       p.role, p.slew_ps, p.load_fF, d, t, end, p.tmax_ps, p.tstop_ps))
        return arcs, caps

    return run_deck, calls


def test_simulate_runs_the_probes_it_plans(tmp_path, monkeypatch):
    print("runs: inv_1 at tt through a stand-in for ngspice")
    monkeypatch.setattr(runs, "BUILD", tmp_path / "build")
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    cell = cell_kit(TT, "inv_1")
    moved = points.fit_points(cell.index)[14]
    run_deck, calls = stand_in(moved)
    monkeypatch.setattr(measure, "run_deck", run_deck)
    where = runs.simulate(TT, "inv_1")

    # two decks: the first pass, then 4 probes per arc (inv_1 has one state per output edge)
    first = len(runs.plan_points(cell))
    assert calls == [("cell", first), ("probe", 8)]
    plan = json.loads((where / "plan.json").read_text())
    rows = measure.read_csv(where / "measure.csv")
    assert plan["transients"] == first + 8 == len(rows) + len(measure.read_csv(where / "caps.csv", measure.CapResult))
    assert plan["probe_deck"].endswith("inv_1/probe.sp")
    for arc in cell.arcs:
        probed = [(r.slew_ps, r.load_fF) for r in rows if r.arc == arc.key and r.role == "probe"]
        assert probed == [tuple(p) for p in plan["probes"][arc.key]] and len(probed) == points.PROBES
        assert [c["cell"] for c in plan["probe_choice"][arc.key]] != []

    # the rising output's first probe sits next to the moved fit point
    rise = next(a for a in cell.arcs if a.out_edge == "rise").key
    best = plan["probe_choice"][rise][0]
    fit_at = points.fit_cells(cell.index)
    assert fit_at[int(points.nearest([tuple(best["cell"])], fit_at)[0])] == (
        cell.index.slews_ps.index(moved[0]), cell.index.loads_fF.index(moved[1]))
    assert best["form"] == "delay" and best["score"] == max(c["score"] for c in plan["probe_choice"][rise]) > 0


def test_plan_probes_needs_fit_rows():
    cell = cell_kit(TT, "inv_1")
    with pytest.raises(points.PointsError, match="has no fit points"):
        runs.plan_probes(cell, [measure.Result("A-Y-rise-none", "A", "Y", "rise", "fall", "", "heldout", 10.0, 1.0,
                                               1.0, 1.0, 1.8, 1.0, 10.0)])
