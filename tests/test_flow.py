"""Model cards, reference figures, tables and pin capacitance."""
import copy
import json
from pathlib import Path

import numpy as np
import pytest

from dolem import card as cards
from dolem import flow, gates, measure, mle, spice

CARD = Path(__file__).parent / "cases" / "runs" / "card_inv_1.json"


def test_card_reads():
    card = cards.read_card(CARD)
    assert card["cell"] == "inv_1" and len(card["arcs"]) == 2


@pytest.mark.parametrize("text, says", [
    (None, "no model card"),
    ("", "not a model card"),
    ("{garbled", "not a model card"),
    ("[1, 2]", "not a model card"),
])
def test_card_missing_empty_garbled(tmp_path, text, says):
    p = tmp_path / "card.json"
    if text is not None:
        p.write_text(text)
    with pytest.raises(cards.CardError, match=says):
        cards.read_card(p)


@pytest.mark.parametrize("change, says", [
    (lambda c: c.pop("tau_ps"), "lacks tau_ps"),
    (lambda c: c["arcs"][0].pop("M_f"), "lacks M_f"),
    (lambda c: c["arcs"][0]["r"].pop("d1"), "shape parameters"),
    (lambda c: c["arcs"][0].__setitem__("g", float("nan")), "not a finite number"),
    (lambda c: c["arcs"][0].__setitem__("g", "2"), "not a finite number"),
    (lambda c: c["arcs"][0].__setitem__("M_f", -0.5), "must be positive"),
    (lambda c: c["arcs"][0].__setitem__("M_f_tol", -0.01), "M_f_tol not negative"),
    (lambda c: c["arcs"][0].pop("M_f_tol"), "lacks M_f_tol"),
    (lambda c: c.__setitem__("tau_ps", 0), "tau_ps must be"),
])
def test_card_garbled_fields(tmp_path, change, says):
    card = json.loads(CARD.read_text())
    change(card)
    p = tmp_path / "card.json"
    p.write_text(json.dumps(card))
    with pytest.raises(cards.CardError, match=says):
        cards.read_card(p)


def arcs(k_fall, k_rise):
    return [dict(out_edge="fall", K=k_fall, D0=4.0), dict(out_edge="rise", K=k_rise, D0=9.0)]


@pytest.mark.parametrize("kf, kr", [(3.0, 7.0), (7.0, 3.0)])
def test_reference_figures_both_orders(kf, kr):
    tau, mf, p_inv = flow.reference_figures(arcs(kf, kr), 2.0)
    assert tau == pytest.approx(2.0 * (kf + kr) / 2)  # 10 ps either way
    assert mf["fall"] == pytest.approx(2.0 * kf / tau) and mf["rise"] == pytest.approx(2.0 * kr / tau)
    assert mf["fall"] + mf["rise"] == pytest.approx(2.0)
    assert p_inv == pytest.approx((4.0 / (tau * mf["fall"]) + 9.0 / (tau * mf["rise"])) / 2)


def test_reference_figures_need_both_edges():
    with pytest.raises(flow.FlowError, match="one rise and one fall"):
        flow.reference_figures(arcs(3.0, 7.0)[:1], 2.0)
    with pytest.raises(flow.FlowError, match="not positive"):
        flow.reference_figures(arcs(-3.0, 7.0), 2.0)


def test_tables_are_the_pointwise_maximum_where_states_cross():
    card = cards.read_card(CARD)
    fall = next(a for a in card["arcs"] if a["out_edge"] == "fall")
    slow_at_small = copy.deepcopy(fall)  # a second state: slower at small loads, faster at large
    slow_at_small["key"] = "A-Y-fall-other"
    slow_at_small["q"] += 3.0
    slow_at_small["M_f"] *= 0.7
    card["arcs"] = [fall, slow_at_small]
    s = np.array(card["table_index"]["slews_ps"])[:, None]
    c = np.array(card["table_index"]["loads_fF"])[None, :]
    one, two = (mle.delay(a, card["tau_ps"], s, c) for a in card["arcs"])
    assert (one > two).any() and (two > one).any()  # they cross on the table
    got = flow.corner_tables(card)[("A", "negative_unate", "cell_fall")]
    assert np.array_equal(got, np.maximum(one, two))
    card["arcs"].reverse()  # the other order
    assert np.array_equal(flow.corner_tables(card)[("A", "negative_unate", "cell_fall")], np.maximum(one, two))


@pytest.mark.parametrize("text", ["", "* garbled\nR1 a\nXbad 1 2 nosuchsubckt\n.control\ntran 1p 1n\n.endc\n.end\n"])
def test_empty_or_garbled_deck_fails(tmp_path, text):
    deck = tmp_path / "cell.sp"
    deck.write_text(text)
    # ngspice either exits non-zero (run raises) or prints errors (parse raises); both name the deck
    with pytest.raises(spice.SpiceError, match="cell.sp"):
        spice.parse(spice.run(deck, ""), deck, {"p": ("tin",)})


def test_judge_cell_names_the_worst_arc_in_either_order():
    """The card and the runs of the same tt run: the worst held-out arc is the same whichever
    order the card lists its arcs in, and its ratio is the largest."""
    from dolem import gates

    from test_gates import probe_rows

    rows = [r for r in measure.read_csv(Path(__file__).parent / "cases" / "runs" / "handcalc_inv_1_measure.csv")
            if r.role != "probe"]
    card = cards.read_card(CARD)
    planned, probed = probe_rows(card)
    rows += probed
    first = gates.judge_cell(card, flow.corner_tables(card), rows, 1.8, 5.0, 2.0, planned)
    card["arcs"].reverse()
    second = gates.judge_cell(card, flow.corner_tables(card), rows, 1.8, 5.0, 2.0, planned)
    assert first["worst_heldout"]["arc"] == second["worst_heldout"]["arc"]
    ratios = [a["worst_ratio"] for a in first["heldout_arcs"]]
    assert ratios[0] != ratios[1] and first["worst_heldout"]["worst_ratio"] == max(ratios)
    assert first["passed"] and second["passed"]


# pin capacitance and the load top

def cap(pin, edge, c, v_end=None, state=""):
    out = "fall" if edge == "rise" else "rise"
    return measure.CapResult(pin, state, edge, 10.0, c, (0.0 if out == "fall" else 1.8) if v_end is None else v_end,
                             out)


WIDTHS = {("A", "B=0"): (3.3, 0.0), ("A", "B=1"): (3.3, 0.0), ("B", "A=0"): (3.3, 0.65), ("B", "A=1"): (3.3, 1.0)}


def xnor_rows(values=None):
    """A rising and a falling ramp of each pin and state, C in fF (xnor2_1 at tt, rounded)."""
    values = values or {("A", "B=0"): (3.81, 3.76), ("A", "B=1"): (3.81, 3.82), ("B", "A=0"): (3.45, 3.45),
                        ("B", "A=1"): (3.27, 3.26)}
    return [cap(pin, edge, c, state=state) for (pin, state), pair in values.items()
            for edge, c in zip(("rise", "fall"), pair)]


@pytest.mark.parametrize("order", [1, -1])
def test_pin_capacitance_per_state_keeps_the_larger_ramp(order):
    got = flow.pin_capacitances(xnor_rows()[::order], WIDTHS, 1.8, "caps.csv")
    assert got == {("A", "B=0"): (3.3, 0.0, 3.81), ("A", "B=1"): (3.3, 0.0, 3.82),
                   ("B", "A=0"): (3.3, 0.65, 3.45), ("B", "A=1"): (3.3, 1.0, 3.27)}
    # a falling ramp above the rising one is kept as well
    one = flow.pin_capacitances([cap("A", "rise", 2.0), cap("A", "fall", 2.3)], {("A", ""): (1.65, 0.0)}, 1.8, "c")
    assert one == {("A", ""): (1.65, 0.0, 2.3)}


def test_pin_capacitance_refuses():
    inv = {("A", ""): (1.65, 0.0)}
    both = [cap("A", "rise", 2.0), cap("A", "fall", 2.0)]
    with pytest.raises(flow.FlowError, match=r"caps.csv: A capacitance run \(no side state, rise\) not settled"):
        flow.pin_capacitances([cap("A", "rise", 2.0, v_end=0.05), both[1]], inv, 1.8, "caps.csv")
    with pytest.raises(flow.FlowError, match=r"no capacitance run of A fall \(no side state\)"):
        flow.pin_capacitances(both[:1], inv, 1.8, "caps.csv")
    with pytest.raises(flow.FlowError, match=r"no capacitance run of B rise \(A=1\), B fall \(A=1\)"):
        flow.pin_capacitances(xnor_rows()[:6], WIDTHS, 1.8, "caps.csv")
    with pytest.raises(flow.FlowError, match="capacitance of C with no side state, which is not an input"):
        flow.pin_capacitances(both + [cap("C", "rise", 2.0)], inv, 1.8, "caps.csv")
    with pytest.raises(flow.FlowError, match="capacitance of B with A=2, which is not an input in a sensitising"):
        flow.pin_capacitances(xnor_rows() + [cap("B", "rise", 3.0, state="A=2")], WIDTHS, 1.8, "caps.csv")
    with pytest.raises(flow.FlowError, match="two rise capacitance runs of A with no side state"):
        flow.pin_capacitances(both + [cap("A", "rise", 2.1)], inv, 1.8, "caps.csv")


def test_garbled_or_missing_caps_file_fails(tmp_path):
    good = "pin,state,in_edge,slew_ps,c_fF,v_end,out_edge\nA,,rise,10.0,2.05,0.0,fall\nA,,fall,10.0,2.05,1.8,rise\n"
    path = tmp_path / "caps.csv"
    path.write_text(good)
    rows = measure.read_csv(path, measure.CapResult)
    assert flow.pin_capacitances(rows, {("A", ""): (1.65, 0.0)}, 1.8, path) == {("A", ""): (1.65, 0.0, 2.05)}
    path.write_text(good.replace("2.05,1.8", "two,1.8"))
    with pytest.raises(measure.MeasureError):
        measure.read_csv(path, measure.CapResult)
    with pytest.raises(measure.MeasureError):
        measure.read_csv(tmp_path / "absent.csv", measure.CapResult)


def test_state_widths_of_xnor2_1():
    """Each of xnor2_1's sensitising states with its pin's width and isolated width (sky130 tt)."""
    from dolem.cell import cell_kit, corner_kit

    cell = cell_kit(corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80"), "xnor2_1")
    got = flow.state_widths(cell)
    assert got == {key: (pytest.approx(w), pytest.approx(w_iso)) for key, (w, w_iso) in WIDTHS.items()}


@pytest.mark.parametrize("cin", [{"A": 5.0, "B": 4.9}, {"A": 4.9, "B": 5.0}])
def test_load_top_holds_the_largest_pin(cin):
    """60 times the largest pin: 300 fF passes at a top of 300 fF, 5.0 fF one step past it fails,
    whichever pin is the larger."""
    cards.check_load_top("x", {k: min(v, 4.99) for k, v in cin.items()}, 300.0)
    with pytest.raises(cards.CardError, match="short of 60 times its measured input capacitance 5.01 fF"):
        cards.check_load_top("x", {k: v + 0.01 for k, v in cin.items()}, 300.0)


def test_arc_figures_are_the_formulas():
    """g = W_pin/W_ref, C_in = alpha W_pin, M_f = C_in K/(g tau) with a tolerance of two
    standard errors of K (2 x 3 x 0.1 / 20), p = p_inv W_drain/W_ref, q = D0/(tau M_f) - p,
    s_1 = S1 C_in/(g tau), s_0 = S0/tau, on round numbers."""
    got = cards.arc_figures(dict(K=2.0, K_se=0.1, D0=30.0, S1=4.0, S0=20.0), w_pin=3.0, w_ref=1.5,
                            w_drain=6.0, tau=10.0, alpha=1.0, p_inv=0.5)
    assert got == pytest.approx(dict(g=2.0, C_in_fF=3.0, M_f=0.3, M_f_tol=0.03, p=2.0, q=8.0, s_1=0.6,
                                     s_0=2.0))


def test_header_source_names_the_borrowed_header():
    from dolem.cell import corner_kit

    own = flow.header_source(corner_kit("sky130_fd_sc_hd", "plain", "ss_100C_1v60"))
    assert own.endswith("read from the kit header sky130_fd_sc_hd__ss_100C_1v60.lib")
    borrowed = flow.header_source(corner_kit("sky130_fd_sc_hd", "plain", "ss_125C_1v60"))
    assert borrowed.startswith("the kit ships no ss_125C_1v60 Liberty")
    assert "sky130_fd_sc_hd__ss_100C_1v60.lib (same library and supply)" in borrowed
    assert "temperature from the locked limits" in borrowed


@pytest.mark.parametrize("power, size", [(3, 48), (4, 64), (10, 80)])
def test_table_index_is_the_first_size_that_meets_the_density_check(power, size):
    """A table 1000 (s/10)^p ps over 10 to 1500 ps: bilinear interpolation at the geometric
    midpoint of a step of ratio r = 150^(1/(n-1)) is off by (1 + t (r^p - 1)) / r^(p/2) - 1,
    t = (sqrt(r) - 1)/(r - 1). By hand: p = 3 gives 1.24 % at 40 points and 0.85 % at 48;
    p = 4 gives 1.25 % at 56 and 0.95 % at 64; p = 10 is 4.6 % even at 80, the largest, which is
    then written and fails the gate."""
    card = dict(index=dict(slews_ps=[10.0, 1500.0], loads_fF=[0.5, 300.0]))
    models = {("A", "negative_unate", "cell_rise"): lambda s, c: 1000.0 * (s / 10.0) ** power + 0.0 * c}
    got = cards.table_index(card, models)
    assert len(got["slews_ps"]) == len(got["loads_fF"]) == size
    assert (got["slews_ps"][0], got["slews_ps"][-1], got["loads_fF"][-1]) == (10.0, 1500.0, 300.0)
    assert all(d["pass"] for d in gates.density(got, models)) is (power != 10)


def test_limit_deviations_either_side_of_the_kit():
    """A cell whose max_capacitance sits just under the kit's figure is named with both figures and
    the kit's own top transition; one at or just over it, or with no kit figure, is not."""
    from dolem.cell import corner_kit

    kit = corner_kit("sg13g2_stdcell", "plain", "slow_1p08V_125C")
    results = {
        "a21oi_1": dict(max_capacitance_fF=299.9, kit_max_capacitance_fF=300.0, kit_top_transition=[3926.75, 300.0]),
        "nor3_1": dict(max_capacitance_fF=300.0, kit_max_capacitance_fF=300.0, kit_top_transition=[5721.15, 300.0]),
        "inv_1": dict(max_capacitance_fF=300.1, kit_max_capacitance_fF=300.0, kit_top_transition=None),
        "buf_8": dict(max_capacitance_fF=100.0, kit_max_capacitance_fF=None, kit_top_transition=None),
    }
    assert flow.limit_deviations(kit, results) == [
        "sg13g2_a21oi_1 299.9 fF against the kit's 300 fF (the kit's own transition at 2507.4 ps and 300 fF "
        "is 3926.8 ps)"]
    note, = flow.limit_notes(kit, results)
    assert note.startswith("max_capacitance below the kit's own figure, because") and "sg13g2_a21oi_1" in note
    assert flow.limit_notes(kit, {"nor3_1": results["nor3_1"]}) == ()


@pytest.mark.parametrize("library, corner, cells", [
    ("sky130_fd_sc_hd", "tt_025C_1v80", ["nand3_1"]),
    ("sg13g2_stdcell", "typ_1p20V_25C", ["a21oi_1", "nor3_1"]),
])
def test_fit_corner_needs_the_reference_inverter(tmp_path, monkeypatch, library, corner, cells):
    from dolem import runs
    from dolem.cell import corner_kit

    # keep the build's files out of reach
    monkeypatch.setattr(flow, "BUILD", tmp_path)
    monkeypatch.setattr(runs, "BUILD", tmp_path)
    kit = corner_kit(library, "plain", corner)
    with pytest.raises(flow.FlowError, match="inv_1 \\(the reference inverter\\) must be characterised too"):
        flow.fit_corner(kit, cells)


def test_plan_probes_reads_the_plan():
    plan = {"probes": {"A-Y-rise-none": [[10.5, 0.6], [20.5, 1.5]]}}
    assert flow.plan_probes(plan, "inv_1") == {"A-Y-rise-none": [(10.5, 0.6), (20.5, 1.5)]}
    for bad in ({}, {"probes": {}}, {"probes": [[10.5, 0.6]]}):
        with pytest.raises(flow.FlowError, match="names no probe points"):
            flow.plan_probes(bad, "inv_1")


@pytest.mark.parametrize("judged", [True, False])
def test_merge_writes_no_library_at_a_corner_left_out(tmp_path, monkeypatch, judged):
    from dolem.cell import corner_kit

    # the corner stands judged or left out as the sign-off configuration would say
    monkeypatch.setattr(flow, "BUILD", tmp_path)
    monkeypatch.setattr(flow.kits, "judged_corners", lambda lib, variant: {"tt_025C_1v80": judged})
    kit = corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80")
    out = flow.merged_path(kit)
    out.parent.mkdir(parents=True)
    out.write_text("stale")
    lib = flow.lib_path(kit, "inv_1")
    lib.parent.mkdir(parents=True)
    lib.write_text((Path(__file__).parent / "cases" / "histogram" / "merged_inv_1.lib").read_text())
    if judged:
        with pytest.raises(flow.FlowError, match="can't read the corner summary"):
            flow.merge(kit, ["inv_1"])
        assert not out.exists()
        return
    assert flow.merge(kit, ["inv_1"]) is None and not out.exists()
    assert flow.merge_note_path(kit).read_text() == "tt_025C_1v80 is left out of sign-off: no merged library\n"
    assert flow.library_cells(kit, ["inv_1", "xnor2_1"]) == {"sky130_fd_sc_hd__inv_1"}
    out.write_text("written by mistake")
    with pytest.raises(flow.FlowError, match="left out of sign-off, but its merged library was written"):
        flow.library_cells(kit, ["inv_1"])
