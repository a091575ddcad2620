"""Timing groups per sense of non_unate pins."""
import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from dolem import flow, gates, mle, points
from dolem.cell import corner_kit
from dolem.liberty import Arc, LibertyError, read_cell, read_tables, write_library
from dolem.measure import Arc as LogicArc
from dolem.measure import Result

RUNS = Path(__file__).parent / "cases" / "runs"
INDEX = dict(slews_ps=[10.0, 50.0, 200.0, 1000.0], loads_fF=[0.5, 5.0, 50.0])
HELD = [(30.0, 2.0), (100.0, 20.0), (500.0, 2.0), (500.0, 20.0), (700.0, 40.0)]
OPPOSITE = {"rise": "fall", "fall": "rise"}


def arc(pin, out_edge, in_edge, state, D0, a, S0, S1, sense="non_unate"):
    """tau = g = M_f = C_in = 1: delay = D0 + c + a*s, transition = S0 + S1*c (ps, fF)."""
    return dict(key=f"{pin}-Y-{out_edge}-{state}", pin=pin, out="Y", out_edge=out_edge, in_edge=in_edge,
                state=state, sense=sense, g=1.0, M_f=1.0, C_in_fF=1.0, p=D0 / 2, q=D0 / 2,
                r=dict(a0=a, b=0.0, ln_k=0.0, m=0.5, ln_cp=0.0, d1=0.0), s_1=S1, s_0=S0,
                s_r=dict(ln_x0=0.0, m=0.0, m2=0.0, ln_cx=0.0, follow=0.0, n=3.0))


def xnor_arcs(pin, side):
    """Y = !(A ^ B): the pin's output follows it with the side input at 1 (positive_unate) and
    opposes it at 0 (negative_unate). Made-up figures: the negative state's delay is the larger
    at fast inputs and the smaller at slow ones, on both edges, so a single group's maximum
    equals neither state across the index."""
    return [arc(pin, "rise", "rise", f"{side}1", 20.0, 0.30, 30.0, 2.0),
            arc(pin, "fall", "fall", f"{side}1", 15.0, 0.25, 25.0, 1.0),
            arc(pin, "rise", "fall", f"{side}0", 60.0, 0.02, 50.0, 3.0),
            arc(pin, "fall", "rise", f"{side}0", 45.0, 0.05, 20.0, 1.5)]


def xnor_card():
    return dict(cell="xnor2_1", cell_name="sky130_fd_sc_hd__xnor2_1", out="Y", function="(A&B) | (!A&!B)",
                inputs=["A", "B"], area_um2=8.7584, tau_ps=1.0, index=INDEX, table_index=INDEX,
                max_capacitance_fF=50.0, arcs=xnor_arcs("A", "B") + xnor_arcs("B", "A"))


def written(card, tmp_path):
    """The cell as flow.cell_view writes it at tt_025C_1v80 and read_cell reads it back."""
    kit = corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80")
    path = write_library(tmp_path / f"{card['cell']}.lib", flow.header_view(kit),
                         [flow.cell_view(kit, card, flow.corner_tables(card))])
    return path, read_cell(path, card["cell_name"])


def grid():
    return np.array(INDEX["slews_ps"])[:, None], np.array(INDEX["loads_fF"])[None, :]


def test_xnor2_1_a_writes_one_group_per_sense(tmp_path):
    """The written xnor2_1 A and B each have exactly one positive_unate and one negative_unate
    group; each table is its own state's model (one state per sense and output edge), within
    the written 1 fs, and the two senses' tables differ both ways across the index."""
    card = xnor_card()
    path, cell = written(card, tmp_path)
    print(f"wrote {path.name}: {[(a.related_pin, a.timing_sense) for a in cell.pins[-1].arcs]}")
    s, c = grid()
    for pin in ("A", "B"):
        groups = [a for a in cell.pins[-1].arcs if a.related_pin == pin]
        assert sorted(a.timing_sense for a in groups) == ["negative_unate", "positive_unate"]
        for group in groups:
            for kind, evaluate in (("cell_rise", mle.delay), ("rise_transition", mle.transition),
                                   ("cell_fall", mle.delay), ("fall_transition", mle.transition)):
                edge = kind.split("_")[1] if kind.startswith("cell_") else kind.split("_")[0]
                (own,) = [a for a in card["arcs"] if a["pin"] == pin and a["out_edge"] == edge
                          and mle.group_sense(a["out_edge"], a["in_edge"]) == group.timing_sense]
                error = np.abs(np.array(getattr(group, kind).values) * 1000.0 - evaluate(own, 1.0, s, c))
                assert error.max() <= 0.0005 + 1e-9, (pin, group.timing_sense, kind, error.max())
        tables = {a.timing_sense: np.array(a.cell_rise.values) for a in groups}
        assert (tables["positive_unate"] > tables["negative_unate"]).any()
        assert (tables["negative_unate"] > tables["positive_unate"]).any()


# Two positive_unate states of A's rising output, crossing at s = 50 ps (B1C0: 10 + c + 0.2 s,
# B0C1: 15 + c + 0.1 s), and one negative_unate state of it
SAME_SENSE = [arc("A", "rise", "rise", "B1C0", 10.0, 0.2, 20.0, 1.0),
              arc("A", "rise", "rise", "B0C1", 15.0, 0.1, 20.0, 2.0),
              arc("A", "rise", "fall", "B1C1", 80.0, 0.0, 40.0, 1.0)]


@pytest.mark.parametrize("order", [(0, 1, 2), (1, 0, 2), (2, 1, 0)])
def test_two_states_of_one_sense_take_the_larger_in_both_orders(order):
    """The positive_unate table is the larger of its two states wherever they differ, the same
    table in every order of the card's arcs; the negative_unate table is its own state alone."""
    card = dict(cell="x", tau_ps=1.0, table_index=INDEX, arcs=[SAME_SENSE[i] for i in order])
    tables = flow.corner_tables(card)
    print(f"order {order}: tables {sorted(tables)}")
    assert sorted(tables) == [("A", sense, kind) for sense in ("negative_unate", "positive_unate")
                              for kind in ("cell_rise", "rise_transition")]
    s, c = grid()
    first, second, other = (mle.delay(a, 1.0, s, c) for a in SAME_SENSE)
    positive = tables[("A", "positive_unate", "cell_rise")]
    assert np.array_equal(positive, np.maximum(first, second))
    assert positive[0, 0] == pytest.approx(16.5) and positive[-1, 0] == pytest.approx(210.5)  # 10 ps: B0C1; 1 ns: B1C0
    assert np.array_equal(tables[("A", "negative_unate", "cell_rise")], other)
    assert np.array_equal(tables[("A", "positive_unate", "rise_transition")],
                          mle.transition(SAME_SENSE[1], 1.0, s, c))


def test_unate_pins_keep_one_group(tmp_path):
    """a21oi_2 (the committed run copy's card): every pin has exactly one negative_unate group,
    its tables the maximum over all its states."""
    card = json.loads((RUNS / "card_a21oi_2.json").read_text())
    path, cell = written(card, tmp_path)
    tables = flow.corner_tables(card)
    for pin in card["inputs"]:
        groups = [a for a in cell.pins[-1].arcs if a.related_pin == pin]
        print(f"{pin}: {[a.timing_sense for a in groups]}, {sum(1 for a in card['arcs'] if a['pin'] == pin)} arcs")
        assert [a.timing_sense for a in groups] == ["negative_unate"]
        error = np.abs(np.array(groups[0].cell_fall.values) * 1000.0 - tables[(pin, "negative_unate", "cell_fall")])
        assert error.max() <= 0.0005 + 1e-9
    assert {key[1] for key in tables} == {"negative_unate"}


def test_card_senses_that_disagree_fail():
    """A positive_unate arc on a negative_unate pin, and a non_unate pin with one sense only."""
    wrong = [dict(a, sense="negative_unate") for a in xnor_arcs("A", "B")]
    with pytest.raises(mle.ModelError, match="A-Y-rise-B1: a positive_unate arc of a negative_unate pin"):
        mle.state_maximum(dict(cell="x", tau_ps=1.0, arcs=wrong))
    with pytest.raises(mle.ModelError, match="A: a non_unate pin with negative_unate arcs only"):
        mle.state_maximum(dict(cell="x", tau_ps=1.0, arcs=xnor_arcs("A", "B")[2:]))
    with pytest.raises(mle.ModelError, match="not rise or fall"):
        mle.group_sense("rise", "up")


def test_cell_view_needs_the_pin_senses_tables(tmp_path):
    card = xnor_card()
    tables = {key: value for key, value in flow.corner_tables(card).items() if key[:2] != ("B", "negative_unate")}
    kit = corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80")
    with pytest.raises(flow.FlowError, match="B: a non_unate pin with tables of positive_unate"):
        flow.cell_view(kit, card, tables)


# reading

def test_garbled_or_missing_timing_sense_fails(tmp_path):
    path, _ = written(xnor_card(), tmp_path)
    text = path.read_text()
    assert text.count("timing_sense : positive_unate;") == 2
    for change, says in (("timing_sense : unate;", "timing_sense 'unate' is not one of"),
                         ("", "0 timing_sense attributes")):
        path.write_text(text.replace("timing_sense : positive_unate;", change, 1))
        print(f"reading with {says!r}")
        with pytest.raises(LibertyError, match=says):
            read_cell(path, "sky130_fd_sc_hd__xnor2_1")
        with pytest.raises(LibertyError, match=says):
            read_tables(path, "sky130_fd_sc_hd__xnor2_1", "Y", "A", "negative_unate")


def test_read_tables_of_a_non_unate_pin_needs_its_sense(tmp_path):
    card = xnor_card()
    path, cell = written(card, tmp_path)
    name = "sky130_fd_sc_hd__xnor2_1"
    with pytest.raises(LibertyError, match="2 timing groups from A .*; give the timing_sense"):
        read_tables(path, name, "Y", "A")
    for sense in ("positive_unate", "negative_unate"):
        (group,) = [a for a in cell.pins[-1].arcs if a.related_pin == "A" and a.timing_sense == sense]
        assert read_tables(path, name, "Y", "A", sense)["cell_rise"] == group.cell_rise
    with pytest.raises(LibertyError, match="0 non_unate timing groups from A"):
        read_tables(path, name, "Y", "A", "non_unate")
    with pytest.raises(LibertyError, match="timing_sense 'positive' is not one of"):
        read_tables(path, name, "Y", "A", "positive")


@pytest.mark.parametrize("senses", [("negative_unate", "negative_unate"), ("non_unate", "positive_unate"),
                                    ("positive_unate", "negative_unate", "positive_unate")])
def test_groups_of_one_related_pin_must_be_one_per_sense(tmp_path, senses):
    """Two or more groups of one related_pin are written only as one positive_unate and one
    negative_unate group."""
    _, cell = written(xnor_card(), tmp_path)
    out = cell.pins[-1]
    template = next(a for a in out.arcs if a.related_pin == "A")
    arcs = tuple(dataclasses.replace(template, timing_sense=s) for s in senses)
    bad = dataclasses.replace(cell, pins=cell.pins[:-1] + (dataclasses.replace(out, arcs=arcs),))
    kit = corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80")
    with pytest.raises(LibertyError, match=f"timing groups from A of {', '.join(senses)}; two must be"):
        write_library(tmp_path / "bad.lib", flow.header_view(kit), [bad])


def test_two_groups_of_one_sense_fail_on_reading(tmp_path):
    path, _ = written(xnor_card(), tmp_path)
    path.write_text(path.read_text().replace("timing_sense : positive_unate;", "timing_sense : negative_unate;", 1))
    with pytest.raises(LibertyError, match="timing groups from A of negative_unate, negative_unate"):
        read_cell(path, "sky130_fd_sc_hd__xnor2_1")
    with pytest.raises(LibertyError, match="2 negative_unate timing groups from A"):
        read_tables(path, "sky130_fd_sc_hd__xnor2_1", "Y", "A", "negative_unate")


# gates

def result_rows(card):
    """Held-out rows equal to each state's own model."""
    rows = []
    for a in card["arcs"]:
        for s, c in HELD:
            rows.append(Result(arc=a["key"], pin=a["pin"], out="Y", out_edge=a["out_edge"], in_edge=a["in_edge"],
                               state=a["state"], role="heldout", slew_ps=s, load_fF=c,
                               delay_ps=float(mle.delay(a, 1.0, s, c)),
                               transition_ps=float(mle.transition(a, 1.0, s, c)), v_end=1.8, tmax_ps=1.0,
                               tstop_ps=100.0))
    return rows


def test_tables_are_judged_against_their_own_states():
    """Each of the 16 tables of the xnor2_1 card is read against the slowest state of its own
    sense: with ngspice rows equal to every state's model, every ratio is 0. Against the slowest of
    both senses, A's positive_unate cell_rise (31 ps at 30 ps and 2 fF) would sit 31.6 ps under
    the negative_unate state's 62.6 ps."""
    card = xnor_card()
    got = gates.tables_heldout(card, flow.corner_tables(card), result_rows(card), 5.0, 2.0)
    assert len(got) == 16
    assert {(t["pin"], t["sense"]) for t in got} == {(p, s) for p in "AB" for s in ("positive_unate", "negative_unate")}
    assert max(max(t["table_ratio"], t["model_ratio"]) for t in got) == pytest.approx(0.0, abs=1e-3)


def test_miss_text_names_the_sense_of_a_split_pin():
    unate = dict(pin="C", sense="negative_unate", table="cell_rise", table_ratio=1.2, model_ratio=0.5, at=(1.0, 2.0))
    split = [dict(unate, pin="A", sense=sense, table_ratio=ratio)
             for sense, ratio in (("positive_unate", 1.5), ("negative_unate", 0.2))]
    result = dict(worst_heldout=dict(arc="x", worst_ratio=0.5), worst_fit=dict(arc="x", worst_ratio=0.5),
                  worst_probe=dict(arc="x", worst_ratio=0.5), heldout_tables=split + [unate], probe_tables=[],
                  unsettled=[], half_step=[], density=[])
    assert gates.miss_text(result, []) == ("table A positive_unate cell_rise 1.50 of the bound; "
                                           "table C cell_rise 1.20 of the bound")


# probes

def test_probe_plan_keeps_the_senses_apart():
    """A's rising output in two states of opposite sense: each table's states share their
    probes, and the other sense's probes are not run."""
    index = points.index(10.0, 1500.0, 300.0)
    arcs = [LogicArc("A", "Y", "rise", "rise", (("B", 1),)), LogicArc("A", "Y", "rise", "fall", (("B", 0),)),
            LogicArc("A", "Y", "rise", "rise", (("B", 1), ("C", 0)))]
    chosen = {arcs[0].key: [points.Probe((0, 0), 1.0, "delay")], arcs[1].key: [points.Probe((5, 5), 1.0, "delay")],
              arcs[2].key: [points.Probe((9, 9), 1.0, "delay")]}
    plan = points.probe_plan(index, arcs, chosen)
    at = {k: (points.midpoint(index.slews_ps, k), points.midpoint(index.loads_fF, k)) for k in (0, 5, 9)}
    assert plan[arcs[0].key] == plan[arcs[2].key] == [at[0], at[9]]
    assert plan[arcs[1].key] == [at[5]]


def test_opensta_reads_both_groups(tmp_path):
    """OpenSTA reads the written xnor2_1 without a warning and lists both arcs of each pin."""
    import shutil
    import subprocess

    path, _ = written(xnor_card(), tmp_path)
    (tmp_path / "script.tcl").write_text(f"read_liberty {path.name}\nreport_lib_cell sky130_fd_sc_hd__xnor2_1\n")
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    r = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "script.tcl"], cwd=tmp_path, capture_output=True,
                       text=True, timeout=120)
    out = r.stdout + r.stderr
    print(out)
    assert r.returncode == 0 and "Warning" not in out and "Error" not in out, out
    assert out.count("A -> Y") == 2 and out.count("B -> Y") == 2, out
