"""Reported figures against hand calculations."""
import csv
import json
import math
import os
from pathlib import Path

import numpy as np
import pytest

from dolem import card as cards
from dolem import fit, flow, gates, kits, measure, mle, netlist

RUN_COPIES = Path(__file__).parent / "cases" / "runs"
MEASURE = measure.read_csv(RUN_COPIES / "handcalc_inv_1_measure.csv")
os.environ.setdefault("PDK_ROOT", "/opt/pdk")
LIB = kits.library("sky130_fd_sc_hd")


def caps():
    """{(cell, pin, state): (W, W_iso, C)}: C the larger ramp of each state; none of these pins has an
    isolated device in its sensitising states, so W_iso is 0."""
    with open(RUN_COPIES / "handcalc_caps.csv") as f:
        rows = list(csv.DictReader(f))
    out = {}
    for r in rows:
        sub = netlist.read_subckt(LIB.spice(), LIB.cell(r["cell"]))
        key = (r["cell"], r["pin"], r["state"])
        out[key] = (netlist.pin_width(sub, r["pin"]), 0.0, max(out.get(key, (0, 0, 0))[2], float(r["c_fF"])))
    return out


def inv_arcs(measured=MEASURE):
    arcs = []
    for key in ("A-Y-fall-none", "A-Y-rise-none"):
        rows = [r for r in measured if r.arc == key and r.role == "fit"]
        D0, K, shape, _ = fit.fit_delay([r.slew_ps for r in rows], [r.load_fF for r in rows],
                                        [r.delay_ps for r in rows], 5.0, 2.0)
        arcs.append(dict(out_edge=rows[0].out_edge, K=K, D0=D0))
    return arcs


def measured_delay(rows, edge, slew, load):
    return next(r.delay_ps for r in rows if r.out_edge == edge and r.role == "fit"
                and r.slew_ps == slew and r.load_fF == load)


def delay(edge, slew, load):
    return measured_delay(MEASURE, edge, slew, load)


def curved_terms(r, slew, load):
    """The delay form's bend and ramp terms in ps, d1 C/(C + cp) + s phi(x), written out from the
    user guide with a card's coefficients r."""
    cp = math.exp(r["ln_cp"])
    x = slew / (load + cp)
    spread = math.log1p((x / math.exp(r["ln_k"])) ** 2)
    phi = r["a0"] - r["b"] * (1.0 - math.exp(-r["m"] * spread / 2.0)) / r["m"]
    return r["d1"] * load / (load + cp) + slew * phi


def fastest_slew(rows, edge):
    return min(r.slew_ps for r in rows if r.out_edge == edge and r.role == "fit")


def step_intercept(rows, edge, r):
    """D0 by hand: the delays at the fastest slew and the two smallest loads, less the form's bend
    and ramp terms there, on a straight line to 0 fF."""
    slew = fastest_slew(rows, edge)
    loads = sorted(x.load_fF for x in rows if x.out_edge == edge and x.role == "fit" and x.slew_ps == slew)[:2]
    step = [measured_delay(rows, edge, slew, c) - curved_terms(r, slew, c) for c in loads]
    return float(np.polyfit(loads, step, 1)[1])


def large_load_slope(rows, edge, low, high):
    """K by hand: the chord at the fastest slew between two large loads (ps/fF)."""
    slew = fastest_slew(rows, edge)
    return (measured_delay(rows, edge, slew, high) - measured_delay(rows, edge, slew, low)) / (high - low)


def test_alpha_by_hand():
    # sum(C*W)/sum(W^2) over the 10 pin and state entries: W = 3.3 (a21oi_2 A1, A2 and B1 in three
    # states), 1.65 (inv_1 A; nand3_1 A B C), 13.2 (inv_8 A); C the larger of rise and fall from
    # handcalc_caps.csv: a21oi_2 4.079 3.967 4.114 4.118 4.117; inv_1 2.056; inv_8 16.452;
    # nand3_1 2.057 2.022 2.018 (fF)
    sw2 = 5 * 3.3 ** 2 + 4 * 1.65 ** 2 + 13.2 ** 2  # 239.58 um^2
    scw = 3.3 * (4.079 + 3.967 + 4.114 + 4.118 + 4.117) + 1.65 * (2.056 + 2.057 + 2.022 + 2.018) + 13.2 * 16.452
    assert gates.alpha(caps()) == pytest.approx(scw / sw2, rel=1e-3)  # 1.2435 fF/um


def test_tau_mf_step_by_hand():
    alpha = gates.alpha(caps())
    cin = alpha * 1.65  # inv_1 A: 0.65 + 1.00 um
    tau, mf, _ = flow.reference_figures(inv_arcs(), cin)
    # step-delay slopes by hand: the chord at the smallest slew (10 ps) from 13.294 fF to 300 fF
    k_fall = (delay("fall", 10.0, 300.0) - delay("fall", 10.0, 13.294)) / (300.0 - 13.294)  # 3.210 ps/fF
    k_rise = (delay("rise", 10.0, 300.0) - delay("rise", 10.0, 13.294)) / (300.0 - 13.294)  # 7.359 ps/fF
    tau_hand = cin * (k_fall + k_rise) / 2  # 10.84 ps
    assert tau == pytest.approx(tau_hand, rel=0.02)
    # M_f by hand: C_in * slope / (g * tau), g = 1; the edges are not swapped (fall < 1 < rise)
    assert mf["fall"] == pytest.approx(cin * k_fall / tau_hand, rel=0.02)  # 0.61
    assert mf["rise"] == pytest.approx(cin * k_rise / tau_hand, rel=0.02)  # 1.39
    # hold the fitted step line to the raw runs alone (fall 6.62 against 7.25 ps, rise 12.53
    # against 12.91 ps)
    steps = step_at_half_femtofarad()
    for e in ("fall", "rise"):
        assert_step(*steps[e])


def step_at_half_femtofarad():
    """{edge: (the fitted step delay at 0.5 fF, the hand one)} of inv_1 at tt_025C_1v80. By hand, the
    delay at 0.5 fF is taken to slew 0 along the chord of the two smallest slews there (10 and
    19.01 ps)."""
    out = {}
    for e in ("fall", "rise"):
        d10, d19 = delay(e, 10.0, 0.5), delay(e, 19.01, 0.5)
        step_hand = d10 - 10.0 * (d19 - d10) / 9.01
        rows = [r for r in MEASURE if r.out_edge == e and r.role == "fit"]
        D0, K, shape, _ = fit.fit_delay([r.slew_ps for r in rows], [r.load_fF for r in rows],
                                        [r.delay_ps for r in rows], 5.0, 2.0)
        out[e] = (float(mle.physical_delay(D0, K, shape, 0.0, 0.5)), step_hand)
    return out


def assert_step(step_fit, step_hand):
    # The chord carries the 10 to 19 ps slope down to a step, the form bends below 10 ps: fall 8.6 %
    assert step_fit == pytest.approx(step_hand, rel=0.09)


def test_step_swapped_edge_or_doubled_fails():
    """The comparison above must reject the other edge's step delay (rise 12.53 ps against the
    falling 7.25 ps by hand, and fall 6.62 against 12.91) and a step delay doubled or halved."""
    steps = step_at_half_femtofarad()
    for fitted, hand in [(steps["rise"][0], steps["fall"][1]), (steps["fall"][0], steps["rise"][1])]:
        with pytest.raises(AssertionError):
            assert_step(fitted, hand)
    for e in ("fall", "rise"):
        for factor in (2.0, 0.5):
            with pytest.raises(AssertionError):
                assert_step(factor * steps[e][0], steps[e][1])


# inv_1's runs and model card per corner, with its input width (um)
INVERTERS = {
    "sky130_fd_sc_hd tt_025C_1v80": ("handcalc_inv_1_measure.csv", "card_inv_1.json", 1.65),
    "sky130_fd_sc_hd ff_n40C_1v95": ("handcalc_inv_1_ff_n40C_1v95_measure.csv", "card_inv_1_ff_n40C_1v95.json", 1.65),
    "sky130_fd_sc_hd ss_100C_1v60": ("handcalc_inv_1_ss_100C_1v60_measure.csv", "card_inv_1_ss_100C_1v60.json", 1.65),
    "sky130_fd_sc_hd ss_125C_1v60": ("handcalc_inv_1_ss_125C_1v60_measure.csv", "card_inv_1_ss_125C_1v60.json", 1.65),
    "sg13g2_stdcell typ_1p20V_25C": ("handcalc_sg13g2_inv_1_measure.csv", "card_sg13g2_inv_1.json", 1.86),
}


def p_inv_by_hand(rows, card, cin):
    """tau, M_f and p_inv by hand from inv_1's fit rows: K per edge the chord at the fastest slew
    from 13.294 to 300 fF, D0 per edge the hand step intercept (with the card's bend and ramp
    terms), p_inv the mean over edges of D0/(tau M_f)."""
    r = {a["out_edge"]: a["r"] for a in card["arcs"]}
    slope = {e: large_load_slope(rows, e, 13.294, 300.0) for e in ("fall", "rise")}
    tau = cin * (slope["fall"] + slope["rise"]) / 2
    effort = {e: cin * slope[e] / tau for e in slope}
    per_edge = [step_intercept(rows, e, r[e]) / (tau * effort[e]) for e in slope]
    return tau, effort, sum(per_edge) / 2


def inverter(name):
    rows_name, card_name, width = INVERTERS[name]
    rows = measure.read_csv(RUN_COPIES / rows_name)
    card = json.loads((RUN_COPIES / card_name).read_text())
    return rows, card, card["alpha_fF_per_um"] * width


def assert_p_inv(p_inv, hand):
    # The hand line takes the measured delays as exact, the fit misses them by up to 0.35 ps (1.9 %)
    assert p_inv == pytest.approx(hand, rel=0.025)


@pytest.mark.parametrize("name", list(INVERTERS))
def test_p_inv_by_hand(name):
    """p_inv as the flow takes it from inv_1's fits, against the hand figure from the same rows.
    D0 is the fitted form's step line at 0 fF, below every run (0.5 fF and 10 or 18.6 ps), so
    the hand figure takes the form's bend and ramp terms from the card. Straight lines alone, in
    slew at 0.5 fF and in load at the fastest slew, come out 18 to 34 % above the fitted p_inv
    on these runs."""
    rows, card, cin = inverter(name)
    tau, mf, p_inv = flow.reference_figures(inv_arcs(rows), cin)
    tau_hand, mf_hand, p_inv_hand = p_inv_by_hand(rows, card, cin)
    assert tau == pytest.approx(tau_hand, rel=0.02)
    for e in ("fall", "rise"):
        assert mf[e] == pytest.approx(mf_hand[e], rel=0.02)
    assert_p_inv(p_inv, p_inv_hand)


@pytest.mark.parametrize("name", list(INVERTERS))
def test_p_inv_swapped_edge_or_doubled_fails(name):
    """The p_inv comparison must reject the flow's figure from swapped edges (each edge's D0 over
    the other edge's M_f: +10 % at ss_125C_1v60, +2.8 % at typ_1p20V_25C) and a figure doubled or
    halved."""
    rows, card, cin = inverter(name)
    fall, rise = inv_arcs(rows)
    swapped = [dict(fall, D0=rise["D0"]), dict(rise, D0=fall["D0"])]
    p_inv_swapped = flow.reference_figures(swapped, cin)[2]
    p_inv = flow.reference_figures([fall, rise], cin)[2]
    p_inv_hand = p_inv_by_hand(rows, card, cin)[2]
    for wrong in (p_inv_swapped, 2.0 * p_inv, 0.5 * p_inv):
        with pytest.raises(AssertionError):
            assert_p_inv(wrong, p_inv_hand)


def test_p_of_a21oi_2_from_widths():
    # B1 falling, A1 = 1, A2 = 0: devices on Y: n 0.65 x 4 (B1 x2, A1 x2) + p 1.0 x 2 (B1) = 4.6 um;
    # W_ref = W_eq,n (1 + gamma) = 1.3 * (1 + 1/0.65) = 3.3 um, so p = p_inv * 4.6 / 3.3
    sub = netlist.read_subckt(LIB.spice(), LIB.cell("a21oi_2"))
    assert netlist.drain_width(sub, "Y") == pytest.approx(4.6)
    weq = netlist.conducting_width(sub, "Y", "fall", "B1", {"A1": 1, "A2": 0})
    assert weq * (1 + 1 / 0.65) == pytest.approx(3.3)


def a21oi_2_b1():
    """The card's figures of a21oi_2 B1 with A1 = 1, A2 = 0, both edges, from the fixture's fit runs,
    the netlist's widths and the tt run's tau, alpha and p_inv (card_inv_1.json)."""
    from dolem.cell import cell_kit, corner_kit

    rows = measure.read_csv(RUN_COPIES / "handcalc_a21oi_2_B1_measure.csv")
    card = json.loads((RUN_COPIES / "card_inv_1.json").read_text())
    cell = cell_kit(corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80"), "a21oi_2")
    out = {}
    for fitted in flow.fit_cell_arcs(rows, "a21oi_2", 5.0, 2.0):
        out[fitted["out_edge"]] = cards.arc_figures(
            fitted, cell.pin_widths["B1"], cell.reference_widths[fitted["key"]], cell.drain_width,
            card["tau_ps"], card["alpha_fF_per_um"], card["p_inv"])
    return out, card, rows


def a21oi_2_b1_by_hand(rows, card):
    """{edge: M_f, p, p + q and q} of a21oi_2 B1 with A1 = 1, A2 = 0 by hand, with tau, alpha and
    p_inv of the tt run (card_inv_1.json) and the bend and ramp terms of a21oi_2's own card."""
    tau, alpha, p_inv = card["tau_ps"], card["alpha_fF_per_um"], card["p_inv"]
    cin = alpha * 3.3  # 4.10 fF
    g = {"fall": 1.0, "rise": 2.0}
    w_ref = {"fall": 3.3, "rise": 1.65}
    own = json.loads((RUN_COPIES / "card_a21oi_2.json").read_text())
    r = {a["out_edge"]: a["r"] for a in own["arcs"] if a["pin"] == "B1" and a["state"] == "A1=1,A2=0"}
    out = {}
    for edge in ("fall", "rise"):
        # slope by hand: the chord at 10 ps from 18.969 fF to 600 fF (fall 1.607, rise 7.564 ps/fF)
        effort = cin * large_load_slope(rows, edge, 18.969, 600.0) / (g[edge] * tau)  # fall 0.608, rise 1.432
        p = p_inv * 4.6 / w_ref[edge]  # fall 0.770, rise 1.541
        # step intercept by hand: 10 ps at 0.5 and 3.08 fF less the form's terms (fall 5.93, rise 40.37 ps)
        theta = step_intercept(rows, edge, r[edge]) / (tau * effort)
        out[edge] = dict(M_f=effort, p=p, p_plus_q=theta, q=theta - p)
    return out


def assert_theta(figures, hand):
    # The hand line takes the measured delays as exact, the fit misses them by up to 1.05 ps (3.0 %)
    assert figures["p"] + figures["q"] == pytest.approx(hand["p_plus_q"], rel=0.035)


def assert_q(figures, hand):
    # The same residuals move q by 0.028 falling and 0.061 rising (hand q 0.130 and 1.072)
    assert figures["q"] == pytest.approx(hand["q"], abs=0.07)


def test_a21oi_2_b1_g_p_m_f_q_by_hand():
    """B1 gates 2 x 0.65 um n and 2 x 1.0 um p: W_pin = 3.3 um; on Y sit 4.6 um of devices.
    Falling Y: the two B1 n devices, W_eq,n = 1.3 um, W_ref = 1.3 (1 + 1/0.65) = 3.3 um, g = 1.
    Rising Y: B1's p (2.0 um) in series with A2's (2.0 um; A1's is off), W_eq,p = 1.0 um,
    W_ref = 1.0 (1 + 0.65) = 1.65 um, g = 2. So p = p_inv 4.6/3.3 and p_inv 4.6/1.65."""
    got, card, rows = a21oi_2_b1()
    hand = a21oi_2_b1_by_hand(rows, card)
    g = {"fall": 1.0, "rise": 2.0}
    for edge in ("fall", "rise"):
        figures = got[edge]
        assert figures["g"] == pytest.approx(g[edge], rel=1e-9)
        assert figures["C_in_fF"] == pytest.approx(card["alpha_fF_per_um"] * 3.3, rel=1e-9)
        assert figures["p"] == pytest.approx(hand[edge]["p"], rel=1e-9)
        assert figures["M_f"] == pytest.approx(hand[edge]["M_f"], rel=0.02)
        assert_theta(figures, hand[edge])
        assert_q(figures, hand[edge])


def test_a21oi_2_b1_swapped_edge_or_doubled_q_fails():
    """Each of the p + q and q comparisons must reject the other edge's figures (fitted q fall 0.158
    and rise 1.011) and a doubled q."""
    got, card, rows = a21oi_2_b1()
    hand = a21oi_2_b1_by_hand(rows, card)
    for check in (assert_theta, assert_q):
        for fitted, other in [("rise", "fall"), ("fall", "rise")]:
            with pytest.raises(AssertionError):
                check(got[fitted], hand[other])
        for edge in ("fall", "rise"):
            with pytest.raises(AssertionError):
                check(dict(got[edge], q=2.0 * got[edge]["q"]), hand[edge])


# g of every a21oi_2 arc, edge and state by hand (gamma = 1.00/0.65; W_pin = 3.3 um on each pin).
# A1 (A2 = 1, B1 = 0): fall through A1 and A2's n pairs in series, W_eq,n 0.65, W_ref 1.65; rise
# through A1's p pair then B1's, W_eq,p 1.0, W_ref 1.65: g = 2 on both edges, and A2 the same.
# B1 falls through its own n pair (W_eq,n 1.3, W_ref 3.3, g = 1); rises through B1's p pair in series
# with A1's and A2's: both on, W_eq,p 4/3, W_ref 2.2, g = 1.5; one of them on, W_eq,p 1.0, g = 2.
A21OI_2_G = {
    "A1-Y-fall-A21B10": 2.0, "A1-Y-rise-A21B10": 2.0, "A2-Y-fall-A11B10": 2.0, "A2-Y-rise-A11B10": 2.0,
    "B1-Y-fall-A10A20": 1.0, "B1-Y-rise-A10A20": 1.5, "B1-Y-fall-A10A21": 1.0, "B1-Y-rise-A10A21": 2.0,
    "B1-Y-fall-A11A20": 1.0, "B1-Y-rise-A11A20": 2.0,
}


def relabelled_card(cell, rows_name: str, inv_name: str, width_um: float):
    """The card cards.model_card writes for `cell` from one pin's fits in `rows_name`, relabelled
    for every arc (g comes from the widths alone), with the reference inverter's card `inv_name`."""
    from dataclasses import asdict

    rows = measure.read_csv(RUN_COPIES / rows_name)
    by_edge = {f["out_edge"]: f for f in flow.fit_cell_arcs(rows, cell.short, 5.0, 2.0)}
    fitted = [dict(by_edge[arc.out_edge], key=arc.key, pin=arc.pin, in_edge=arc.in_edge,
                   state=measure.state_text(arc.state)) for arc in cell.arcs]
    inv = json.loads((RUN_COPIES / inv_name).read_text())
    caps = {(cell.short, arc.pin, measure.state_text(arc.state)): (width_um, 0.0, inv["alpha_fF_per_um"] * width_um)
            for arc in cell.arcs}
    plan = dict(index=asdict(cell.index), load_top_fF=cell.load_top_fF, deck="cell.sp", deck_temp=25.0)
    return cards.model_card(cell, fitted, inv["tau_ps"], inv["alpha_fF_per_um"], inv["p_inv"], caps, plan,
                            None), inv


def test_a21oi_2_card_g_by_hand():
    """The model card as cards.model_card writes it (what the Liberty, the gates and every later
    consumer read) holds the hand g of each arc, edge and state. The card is built from the
    fixture's B1 fits, relabelled for every arc: g comes from the widths alone."""
    from dolem.cell import cell_kit, corner_kit

    cell = cell_kit(corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80"), "a21oi_2")
    card, _ = relabelled_card(cell, "handcalc_a21oi_2_B1_measure.csv", "card_inv_1.json", 3.3)
    got = {a["key"]: a["g"] for a in card["arcs"]}
    assert sorted(got) == sorted(A21OI_2_G)
    for key, hand in A21OI_2_G.items():
        assert got[key] == pytest.approx(hand, rel=1e-9), f"a21oi_2 {key}: g {got[key]:.3f} in the card, {hand} by hand"


@pytest.mark.parametrize("corner", ["ff_n40C_1v95", "ss_125C_1v60"])
def test_tau_by_hand_at_the_corner(corner):
    """tau from that corner's own inv_1 runs: C_in times the mean of the chords at 10 ps from
    13.294 fF to 300 fF, with the corner's alpha (from its card)."""
    rows = measure.read_csv(RUN_COPIES / f"handcalc_inv_1_{corner}_measure.csv")
    card = json.loads((RUN_COPIES / f"card_inv_1_{corner}.json").read_text())
    cin = card["alpha_fF_per_um"] * 1.65

    def at(edge, load):
        return next(r.delay_ps for r in rows if r.out_edge == edge and r.role == "fit" and r.slew_ps == 10.0
                    and r.load_fF == load)

    slopes = [(at(edge, 300.0) - at(edge, 13.294)) / (300.0 - 13.294) for edge in ("fall", "rise")]
    assert card["tau_ps"] == pytest.approx(cin * sum(slopes) / 2, rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss dolem:miss:tau-order: ss_125C_1v60's tau is below "
                   "ss_100C_1v60's, as the hvt pull-up speeds up with temperature at 1.6 V")
def test_tau_ordered_by_corner():
    """The order the specification expects: ff < tt < ss_100C < ss_125C. The runs put ss_125C_1v60
    below ss_100C_1v60 (the pending row gives the figures), so this case stands as a listed miss."""
    names = ["card_inv_1_ff_n40C_1v95.json", "card_inv_1.json", "card_inv_1_ss_100C_1v60.json",
             "card_inv_1_ss_125C_1v60.json"]
    taus = [json.loads((RUN_COPIES / n).read_text())["tau_ps"] for n in names]
    assert taus == sorted(taus) and len(set(taus)) == 4


# sg13g2_stdcell at typ_1p20V_25C: gamma = 1.12/0.74; every a21oi_1 pin gates 0.74 um n and 1.12 um p.
SG = kits.library("sg13g2_stdcell")
SG_GAMMA = 1.12 / 0.74


def sg13g2_cell(short):
    from dolem.cell import cell_kit, corner_kit

    return cell_kit(corner_kit("sg13g2_stdcell", "plain", "typ_1p20V_25C"), short)


# g of every sg13g2_a21oi_1 arc, edge and state by hand (W_pin = 1.86 um on each pin).
# A1 (A2 = 1, B1 = 0): fall through the A1 and A2 n devices in series, W_eq,n 0.37, W_ref
# 0.37 (1 + gamma) = 0.930; rise through A1's p then B1's, W_eq,p 0.56, W_ref 0.56 (1 + 1/gamma)
# = 0.930: g = 2 on both edges, and A2 the same. B1 falls through its own n device (W_eq,n 0.74,
# W_ref 1.86, g = 1); rises through B1's p in series with A1's and A2's: both on, W_eq,p 2.24 x 1.12
# / 3.36 = 0.747, W_ref 1.240, g = 1.5; one of them on, W_eq,p 0.56, g = 2.
A21OI_1_G = {
    "A1-Y-fall-A21B10": 2.0, "A1-Y-rise-A21B10": 2.0, "A2-Y-fall-A11B10": 2.0, "A2-Y-rise-A11B10": 2.0,
    "B1-Y-fall-A10A20": 1.0, "B1-Y-rise-A10A20": 1.5, "B1-Y-fall-A10A21": 1.0, "B1-Y-rise-A10A21": 2.0,
    "B1-Y-fall-A11A20": 1.0, "B1-Y-rise-A11A20": 2.0,
}


def test_sg13g2_a21oi_1_card_g_by_hand():
    """The card of sg13g2_a21oi_1 as cards.model_card writes it holds the hand g of each arc, edge
    and state. It is built from the fixture's B1 fits at typ, relabelled for every arc."""
    cell = sg13g2_cell("a21oi_1")
    assert cell.kit.gamma == pytest.approx(SG_GAMMA)
    card, inv = relabelled_card(cell, "handcalc_sg13g2_a21oi_1_B1_measure.csv", "card_sg13g2_inv_1.json", 1.86)
    got = {a["key"]: a["g"] for a in card["arcs"]}
    assert sorted(got) == sorted(A21OI_1_G)
    for key, hand in A21OI_1_G.items():
        assert got[key] == pytest.approx(hand, rel=1e-9), f"a21oi_1 {key}: g {got[key]:.3f} in the card, {hand} by hand"
    # p by hand: on Y sit B1's n and p, A1's n (0.74 + 1.12 + 0.74 = 2.60 um); falling B1 arcs W_ref 1.86
    b1_fall = next(a for a in card["arcs"] if a["key"] == "B1-Y-fall-A11A20")
    assert b1_fall["p"] == pytest.approx(inv["p_inv"] * 2.60 / 1.86, rel=1e-9)


def test_sg13g2_buf_8_g_from_two_stages():
    """buf_8: A gates 2.22 um n and 3.36 um p (W_pin 5.58 um) of the inner inverter, whose node
    drives the output inverter, 5.92 um n and 8.96 um p (W_out,in 14.88 um). The output stage's
    ratio is gamma, so g_out = W_out,in / W_ref = 1 on both edges, W_ref = 5.92 (1 + gamma) =
    8.96 (1 + 1/gamma) = 14.88 um, and g = g_out W_pin / W_out,in = 5.58 / 14.88 = 0.375."""
    cell = sg13g2_cell("buf_8")
    assert cell.pin_widths["A"] == pytest.approx(5.58)
    for arc in cell.arcs:
        w_ref = cell.reference_widths[arc.key]
        assert w_ref == pytest.approx(14.88, rel=1e-9)
        g = cards.arc_figures(dict(K=1.0, K_se=0.0, D0=1.0, S1=1.0, S0=1.0), cell.pin_widths["A"], w_ref,
                              cell.drain_width, 1.0, 1.0, 1.0)["g"]
        assert g == pytest.approx(1.0 * 5.58 / 14.88, rel=1e-9)  # 0.375, not 1/0.375 or 1
        # the inner stage: A rising pulls net1 down through 2.22 um, into the output's 14.88 um of gates
        (node, edge, w_eq, w_gate, w_drain), = cell.inner_stages[arc.key]
        assert (node, edge) == ("net1", "fall" if arc.in_edge == "rise" else "rise")
        assert w_eq == pytest.approx(2.22 if arc.in_edge == "rise" else 3.36)
        assert (w_gate, w_drain) == (pytest.approx(14.88), pytest.approx(5.58))


def test_sg13g2_tau_by_hand_at_typ():
    """tau at typ_1p20V_25C from inv_1's runs: C_in = alpha 1.86 um times the mean of the chords at
    the smallest slew, 18.6 ps, from 13.294 fF to 300 fF (fall 2.19, rise 2.75 ps/fF): 8.41 ps."""
    rows = measure.read_csv(RUN_COPIES / "handcalc_sg13g2_inv_1_measure.csv")
    card = json.loads((RUN_COPIES / "card_sg13g2_inv_1.json").read_text())
    cin = card["alpha_fF_per_um"] * 1.86

    def at(edge, load):
        return next(r.delay_ps for r in rows if r.out_edge == edge and r.role == "fit" and r.slew_ps == 18.6
                    and r.load_fF == load)

    slopes = {edge: (at(edge, 300.0) - at(edge, 13.294)) / (300.0 - 13.294) for edge in ("fall", "rise")}
    assert slopes["fall"] < slopes["rise"]  # the p device is the weaker: edges not swapped
    assert card["tau_ps"] == pytest.approx(cin * (slopes["fall"] + slopes["rise"]) / 2, rel=0.02)


# staged arcs: sg13g2_stdcell buf_8 at typ_1p20V_25C

BUF_CARD = json.loads((RUN_COPIES / "card_sg13g2_buf_8.json").read_text())
BUF_ROWS = measure.read_csv(RUN_COPIES / "handcalc_sg13g2_buf_8_measure.csv")
# widths read from the kit netlist: the inner inverter on A (net1) has n 2.22 um and p 3.36 um,
# 5.58 um on A; the output inverter on net1 has 14.88 um of gate. gamma of sg13g2 inv_1 is 1.12/0.74.
BUF_GAMMA = 1.12 / 0.74
BUF_W_PIN = 5.58
BUF_STAGE_1 = {"fall": 2.22 * (1 + BUF_GAMMA), "rise": 3.36 * (1 + 1 / BUF_GAMMA)}  # W_ref,1 by node edge


@pytest.mark.parametrize("key, node_edge", [("A-X-rise-none", "fall"), ("A-X-fall-none", "rise")])
def test_buf_8_stage_1_M_f_by_hand(key, node_edge):
    """M_f1: the two loaded stage runs' slope over the slope logical effort predicts, tau g1 / C_in."""
    runs_ = sorted((r for r in BUF_ROWS if r.arc == key and r.role == "stage"), key=lambda r: r.inner_load_fF)
    assert [r.inner_load_fF for r in runs_][0] == 0.0 and len(runs_) == 3
    low, high = runs_[1], runs_[2]
    slope = (high.inner_delay_ps - low.inner_delay_ps) / (high.inner_load_fF - low.inner_load_fF)
    tau, alpha = BUF_CARD["tau_ps"], BUF_CARD["alpha_fF_per_um"]
    arc = next(a for a in BUF_CARD["arcs"] if a["key"] == key)
    c_in = arc["C_in_fF"]
    assert c_in == pytest.approx(alpha * BUF_W_PIN, rel=1e-9)
    g1 = BUF_W_PIN / BUF_STAGE_1[node_edge]
    stage = arc["stage1"]
    assert stage["edge"] == node_edge and stage["g"] == pytest.approx(g1, rel=1e-9)
    assert stage["M_f"] == pytest.approx(c_in * slope / (g1 * tau), rel=1e-9)
    # the other edge's slope, or the stages swapped, is off by far more than a rounding
    other = next(a for a in BUF_CARD["arcs"] if a["key"] != key)["stage1"]
    assert abs(other["M_f"] / stage["M_f"] - 1) > 0.05
    assert abs(arc["M_f"] / stage["M_f"] - 1) > 0.05
    # h1: the output inverter's gate on net1 over the pin's capacitance
    assert stage["h"] == pytest.approx(alpha * 14.88 / c_in, rel=1e-9)


def test_staged_delay_is_stage_1_plus_stage_2_by_hand():
    """At 500 ps and 40 fF: stage 1's delay and transition written out from the user guide, the
    output stage's delay read at that transition, added, against the card's arc delay."""
    tau = BUF_CARD["tau_ps"]
    arc = next(a for a in BUF_CARD["arcs"] if a["key"] == "A-X-rise-none")
    st, slew, load = arc["stage1"], 500.0, 40.0

    # stage 1: tau M_f1 (g1 h1 + p1 + q1) + s phi(s/k), and T0 F + follow s^0.8 (1 - 1/F)
    r1 = st["r"]
    spread = math.log1p((slew / math.exp(r1["ln_k"])) ** 2)
    ramp1 = slew * (r1["a0"] - r1["b"] * (1.0 - math.exp(-r1["m"] * spread / 2.0)) / r1["m"])
    d1 = tau * st["M_f"] * (st["g"] * st["h"] + st["p"] + st["q"]) + ramp1
    T0, sr = tau * st["s_0"], st["s_r"]
    u = math.log1p((slew / (T0 * math.exp(sr["ln_x0"]))) ** 3) / 3
    F = math.exp(sr["m"] * u + sr["m2"] * u * u)
    t1 = T0 * F + sr["follow"] * slew ** 0.8 * (1 - 1 / F)

    # output stage at t1: tau M_f (g h + p + q) + bend + ramp
    d2 = tau * arc["M_f"] * (arc["g"] * load / arc["C_in_fF"] + arc["p"] + arc["q"]) + curved_terms(arc["r"], t1, load)
    assert float(mle.delay(arc, tau, slew, load)) == pytest.approx(d1 + d2, rel=1e-9)
    assert 0.1 * d2 < d1 < 10 * d2  # both stages carry weight here

    # the same point read as a single stage, at the input slew, is far from it
    single = {k: v for k, v in arc.items() if k != "stage1"}
    assert abs(float(mle.delay(single, tau, slew, load)) - (d1 + d2)) > 0.1 * (d1 + d2)
