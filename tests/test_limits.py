"""Output limits and OpenSTA on the written inv_1."""
from pathlib import Path

import pytest

from dolem import liberty, mle
from dolem.header import read_header
from dolem.sta import limit_violations

ROOT = Path(__file__).resolve().parents[1]
INV_1 = ROOT / "liberty" / "sky130_fd_sc_hd" / "plain" / "tt_025C_1v80" / "inv_1.lib"


def arc(key, edge, S0, S1):
    """A transition with no slew term: t = S0 + S1*c ps (tau = g = C_in = 1)."""
    return dict(key=key, pin="A", out_edge=edge, in_edge="fall" if edge == "rise" else "rise", sense="negative_unate",
                g=1.0, M_f=1.0, C_in_fF=1.0, p=1.0, q=1.0,
                r=dict(a0=0.0, b=0.0, ln_k=0.0, m=0.5, ln_cp=0.0, d1=0.0), s_1=S1, s_0=S0,
                s_r=dict(ln_x0=0.0, m=0.0, m2=0.0, ln_cx=0.0, follow=0.0, n=3.0))


def card(*arcs, top=300.0):
    return dict(cell="x", tau_ps=1.0, index=dict(slews_ps=[10.0, 1500.0], loads_fF=[0.5, top]), arcs=list(arcs))


# rise 100 + 10 c reaches 1500 ps at 140 fF; fall 300 + 6 c at 200 fF: the slower edge sets the limit
RISE, FALL = arc("A-Y-rise", "rise", 100.0, 10.0), arc("A-Y-fall", "fall", 300.0, 6.0)


# fall 300 + 12 c reaches 1500 ps at 100 fF, before rise's 140 fF
STEEP_FALL = arc("A-Y-fall", "fall", 300.0, 12.0)


@pytest.mark.parametrize("arcs, want", [((RISE, FALL), 140.0), ((FALL, RISE), 140.0),
                                        ((RISE, STEEP_FALL), 100.0), ((STEEP_FALL, RISE), 100.0)])
def test_slowest_edge_sets_the_limit_in_either_order(arcs, want):
    assert mle.max_capacitance(card(*arcs), 1500.0) == pytest.approx(want, abs=1e-6)


def test_states_of_one_edge_cross():
    """Two states of the rising output cross at 50 fF (100 + 10 c against 350 + 5 c): the limit
    follows the slower one there, 100 + 10 c = 1500 at 140 fF, not 230 fF."""
    other = arc("A-Y-rise-B1", "rise", 350.0, 5.0)
    assert mle.max_capacitance(card(other, RISE), 1500.0) == pytest.approx(140.0, abs=1e-6)
    assert mle.max_capacitance(card(RISE, other), 1500.0) == pytest.approx(140.0, abs=1e-6)


@pytest.mark.parametrize("top, want", [(140.0 * 0.99, 140.0 * 0.99), (140.0 * 1.01, 140.0)])
def test_never_above_the_characterised_load(top, want):
    """Characterised just short of the crossing: the top load; just past it: the crossing."""
    assert mle.max_capacitance(card(RISE, top=top), 1500.0) == pytest.approx(want, abs=1e-6)


def test_limit_reached_at_the_smallest_load_fails():
    with pytest.raises(mle.ModelError, match="already reaches 1500 ps"):
        mle.max_capacitance(card(arc("A-Y-rise", "rise", 1500.0, 10.0)), 1500.0)
    with pytest.raises(mle.ModelError, match="limit of 0.0 ps"):
        mle.max_capacitance(card(RISE), 0.0)


def test_slew_term_read_at_the_limit_slew():
    """With a slew term the limit is read at an input slew of max_transition: the factor
    exp(m u) at x >> x0 grows the transition, so the crossing comes at a smaller load."""
    slow = arc("A-Y-rise", "rise", 100.0, 10.0)
    slow["s_r"] = dict(ln_x0=0.0, m=0.1, m2=0.0, ln_cx=0.0, follow=0.0, n=3.0)
    at_limit = mle.max_capacitance(card(slow), 1500.0)
    assert at_limit < 140.0
    assert float(mle.transition(slow, 1.0, 1500.0, at_limit)) == pytest.approx(1500.0, abs=1e-6)


# OpenSTA on the committed inv_1 sample (held to the build by signoff's rebuilt check)

def sample_limits():
    header = read_header(INV_1, require_voltage_map=True)
    pins = liberty.read_cell(INV_1, "sky130_fd_sc_hd__inv_1").pins
    out = next(p for p in pins if p.direction == "output")
    cap = next(p for p in pins if p.direction == "input")
    return header.default_max_transition, out.max_capacitance, cap.capacitance


def test_sample_carries_the_kit_limit():
    transition, max_cap, _ = sample_limits()
    assert transition == 1.5  # ns, sky130_fd_sc_hd__tt_025C_1v80's default_max_transition
    assert 0.1 < max_cap < 0.3  # pF: below the characterised 300 fF


def test_overloaded_inv_1_is_reported(tmp_path):
    """inv_1 driving inv_1 with 290 fF on the first stage: past max_capacitance, and its output
    transition past default_max_transition."""
    found = limit_violations(INV_1, "sky130_fd_sc_hd__inv_1", "A", "Y", 0.290, 0.1, tmp_path)
    assert {(v.pin, v.check) for v in found} == {("u1/Y", "max_slew"), ("u1/Y", "max_capacitance")}


@pytest.mark.parametrize("share, reported", [(1.01, {"max_slew", "max_capacitance"}), (0.99, set())])
def test_either_side_of_max_capacitance(tmp_path, share, reported):
    """At an input slew of default_max_transition, 1 % past the written max_capacitance both limits
    are broken, 1 % inside neither (the rule puts the transition limit at the same load)."""
    transition, max_cap, pin_cap = sample_limits()
    found = limit_violations(INV_1, "sky130_fd_sc_hd__inv_1", "A", "Y", share * max_cap - pin_cap, transition,
                             tmp_path)
    assert {v.check for v in found} == reported
    assert all(v.pin == "u1/Y" for v in found)


def test_max_capacitance_against_ngspice(tmp_path):
    """A second simulation at the written limit: inv_1 driven by a 1.5 ns input into its
    max_capacitance gives a slowest output transition of 1.5 ns within the held-out bound
    (5 %), and the slowest is the rising output (the weaker pull-up)."""
    from dolem import measure
    from dolem.cell import cell_kit, corner_kit

    transition, max_cap, _ = sample_limits()
    inv = cell_kit(corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80"), "inv_1")
    planned = [measure.point(inv, arc, transition * 1000.0, max_cap * 1000.0, "fit") for arc in inv.arcs]
    results, _ = measure.run_deck(inv, planned, tmp_path)
    slowest = max(results, key=lambda r: r.transition_ps)
    assert slowest.out_edge == "rise" and all(measure.settled(r, 1.8) for r in results)
    assert slowest.transition_ps == pytest.approx(1500.0, rel=0.05)


def test_sg13g2_a21oi_1_at_slow_below_the_kit(tmp_path):
    """sg13g2_a21oi_1 at slow_1p08V_125C: the written max_capacitance sits below the kit's 300 fF,
    because its slowest modelled transition at a 2.5074 ns input passes 2.5074 ns first; the library
    comment names the cell, both figures and the kit's own 3.93 ns at 2.507 ns and 300 fF."""
    import json

    from dolem import flow
    from dolem.cell import corner_kit

    card = json.loads((Path(__file__).parent / "cases" / "runs" /
                       "card_sg13g2_a21oi_1_slow_1p08V_125C.json").read_text())
    kit = corner_kit("sg13g2_stdcell", "plain", "slow_1p08V_125C")
    limit = card["max_capacitance_fF"]
    assert limit < 300.0 and kit.header.max_transition_ps() == pytest.approx(2507.4)

    # the rule by the card's own models, 1 % either side of the limit
    slowest = [f for (_, _, kind), f in mle.state_maximum(card).items() if kind.endswith("_transition")]
    at = lambda load: max(float(f(2507.4, load)) for f in slowest)
    assert at(0.99 * limit) < 2507.4 < at(1.01 * limit)

    # the written file
    result = dict(max_capacitance_fF=limit, kit_max_capacitance_fF=300.0, kit_top_transition=[3926.75, 300.0])
    notes = flow.limit_notes(kit, {"a21oi_1": result})
    path = liberty.write_library(tmp_path / "a21oi_1.lib", flow.header_view(kit, notes),
                                 [flow.cell_view(kit, card, flow.corner_tables(card))])
    text = path.read_text()
    assert f"max_capacitance : {limit / 1000:.6f};" in text  # pF, to 1 aF
    assert (f"sg13g2_a21oi_1 {limit:.1f} fF against the kit's 300 fF (the kit's own transition at 2507.4 ps "
            "and 300 fF is 3926.8 ps)") in text
    assert "because the slowest transition at an input slew of default_max_transition passes" in text
