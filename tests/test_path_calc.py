"""Path calculator against hand calculations."""
import json
import math
from pathlib import Path

import pytest

from dolem import mle
from dolem.path import calc
from dolem.path.read import HIGH, LOW, Instance, PathError, PathNetlist, Pin, Stage

RUN_COPIES = Path(__file__).parent / "cases" / "runs"


def card(name):
    return json.loads((RUN_COPIES / f"card_{name}.json").read_text())


SKY = {c: card(c) for c in ("inv_1", "nand3_1", "a21oi_2", "xnor2_1")}
SG13G2 = {"inv_1": card("sg13g2_inv_1")}
TAU = SKY["inv_1"]["tau_ps"]


def models(cards=SKY, absent=None, library="sky130_fd_sc_hd", corner="tt_025C_1v80"):
    tau = next(iter(cards.values()))["tau_ps"]
    return calc.CornerModels(library, "plain", corner, tau, dict(cards), dict(absent or {}))


def stage(instance, cell, pin, in_net, out_net, side=None, off=(), out="Y"):
    return Stage(instance, cell, pin, out, in_net, out_net, dict(side or {}), tuple(off))


def path(stages, constants=None, extra=(), name="hand"):
    """A PathNetlist written out by hand: the stages' instances, with tied side inputs on the
    constant nets, and `extra` instances (off-path gates)."""
    constants = dict(constants or {})
    instances = {}
    for s in stages:
        inputs = {s.pin: s.in_net}
        for pin, value in s.side.items():
            inputs[pin] = f"{s.instance}_{pin}" if value is None else (HIGH if value else LOW)
        instances[s.instance] = Instance(s.instance, s.cell, inputs, {s.out: s.out_net})
        for off in s.off_path:
            instances.setdefault(off.instance, Instance(off.instance, off.cell, {off.pin: s.out_net}, {}))
    for i in extra:
        instances[i.name] = i
    constants.update({LOW: 0, HIGH: 1})
    return PathNetlist(Path(f"{name}.v"), "sky130_fd_sc_hd", name, "A", "Y", tuple(stages), instances,
                       constants, ())


def inverter_pin(instance):
    return Pin(instance, "inv_1", "A")


# u1 -> u2, which drives u3 on the path and u4 off it, -> u3 -> Y
BRANCH = path([stage("u1", "inv_1", "A", "A", "n1"),
               stage("u2", "inv_1", "A", "n1", "n2", off=[inverter_pin("u4")]),
               stage("u3", "inv_1", "A", "n2", "Y")])


def arc(cell_card, key):
    return next(a for a in cell_card["arcs"] if a["key"] == key)


def theta_by_hand(a, t_in, load, tau=TAU):
    """p + q + (bend + ramp)/(tau M_f), the delay form written out from the card's coefficients."""
    r = a["r"]
    cp = math.exp(r["ln_cp"])
    x = t_in / (load + cp)
    spread = math.log1p((x / math.exp(r["ln_k"])) ** 2)
    phi = r["a0"] - r["b"] * (1.0 - math.exp(-r["m"] * spread / 2.0)) / r["m"]
    return a["p"] + a["q"] + (r["d1"] * load / (load + cp) + t_in * phi) / (tau * a["M_f"])


def transition_by_hand(a, t_in, load, tau=TAU):
    """T = T0 F + follow s^0.8 (1 - 1/F), written out from the card's coefficients."""
    sr = a["s_r"]
    S1 = tau * a["s_1"] * a["g"] / a["C_in_fF"]
    T0 = tau * a["s_0"] + S1 * load
    x = t_in / (S1 * (load + math.exp(sr["ln_cx"])))
    u = math.log1p((x / math.exp(sr["ln_x0"])) ** sr["n"]) / sr["n"]
    F = math.exp(sr["m"] * u + sr["m2"] * u * u)
    return T0 * F + sr["follow"] * t_in ** 0.8 * (1 - 1 / F)


@pytest.mark.parametrize("library", ["sky130_fd_sc_hd", "sg13g2_stdcell"])
def test_branching_inverter_by_hand(library):
    """b = 2 and B = 2 where an inverter drives equal on-path and off-path loads; F, f and the
    minimum delay from the same numbers."""
    cards = SKY if library == "sky130_fd_sc_hd" else SG13G2
    inv = cards["inv_1"]
    tau = inv["tau_ps"]
    cin = inv["pin_capacitance_fF"]["A"][0]["model"]
    load, slew = 150.0, 50.0
    t = calc.time_path(BRANCH, models(cards, library=library, corner=inv["corner"]), "rise", slew, load)
    print(f"{library} branch: D {t.delay_ps:.3f} ps, b {t.stages[1].b:.6f}, B {t.B:.6f}, F {t.F:.4f}")

    # b and B by hand
    assert t.stages[1].b == pytest.approx(2.0, rel=1e-12), f"b {t.stages[1].b:.3f} in the calculator, 2.000 by hand"
    assert t.B == pytest.approx(2.0, rel=1e-12), f"B {t.B:.3f} in the calculator, 2.000 by hand"

    # edges: rise in, fall, rise, fall out
    edges = ["fall", "rise", "fall"]
    arcs = [arc(inv, f"A-Y-{e}-none") for e in edges]
    assert [s.out_edge for s in t.stages] == edges

    # h by hand
    h = [cin / cin, (cin + cin) / cin, load / cin]
    assert [s.b for s in t.stages] == pytest.approx([1.0, 2.0, 1.0], rel=1e-12)
    assert [s.h for s in t.stages] == pytest.approx(h, rel=1e-12)

    # transitions stage by stage, by hand
    t_in = [slew]
    for a, hh in zip(arcs, h):
        t_in.append(transition_by_hand(a, t_in[-1], hh * cin, tau))
    assert [s.t_in_ps for s in t.stages] == pytest.approx(t_in[:3], rel=1e-9)
    assert t.transition_ps == pytest.approx(t_in[3], rel=1e-9)

    # path figures by hand
    G, M, H = 1.0, math.prod(a["M_f"] for a in arcs), load / cin
    F = G * 2.0 * M * H
    f = F ** (1 / 3)
    thetas = [theta_by_hand(a, t_in[i], h[i] * cin, tau) for i, a in enumerate(arcs)]
    theta_M = sum(a["M_f"] * th for a, th in zip(arcs, thetas))
    assert t.F == pytest.approx(F, rel=1e-12), f"F {t.F:.4f} in the calculator, {F:.4f} by hand"
    assert t.f == pytest.approx(f, rel=1e-12)
    assert t.theta_M == pytest.approx(theta_M, rel=1e-9)
    assert t.D_min == pytest.approx(3 * f + theta_M, rel=1e-9)
    D = sum(a["M_f"] * (hh + th) for a, hh, th in zip(arcs, h, thetas))
    assert t.D == pytest.approx(D, rel=1e-9)
    assert t.delay_ps == pytest.approx(D * tau, rel=1e-9)

    # the product of the stage efforts is B H
    assert math.prod(s.h for s in t.stages) == pytest.approx(t.B * t.H, rel=1e-12)


def test_theta_is_p_plus_q_plus_r():
    t = calc.time_path(BRANCH, models(), "fall", 80.0, 20.0)
    for s in t.stages:
        a = arc(SKY["inv_1"], s.arc)
        load = s.C_on_fF + s.C_off_fF
        q = mle.q_term(a, TAU, load)
        r = mle.r_term(a, TAU, s.t_in_ps, load)
        assert s.theta == pytest.approx(a["p"] + q + r, rel=1e-9)


def test_non_inverting_stage_keeps_the_edge():
    """xnor2_1 B with A tied to 1 follows B; the inverters flip."""
    p = path([stage("u1", "inv_1", "A", "A", "n1"),
              stage("u2", "xnor2_1", "B", "n1", "n2", side={"A": 1}),
              stage("u3", "inv_1", "A", "n2", "Y")], constants={})
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        t = calc.time_path(p, models(), edge, 50.0, 20.0)
        cells = [(s.cell, s.kind, s.in_edge, s.out_edge) for s in t.stages]
        print(f"xnor path, input {edge}: {cells}")
        assert t.stages[0].out_edge == other
        xnor = [s for s in t.stages if s.cell == "xnor2_1"]
        assert xnor[0].in_edge == other and xnor[-1].out_edge == other
        assert t.out_edge == edge
        assert all(s.side == {"A": 1} for s in xnor)


def test_two_stage_cell_counts_twice():
    """xnor2_1 B with A = 1 is driven through its inner NAND: two rows, N = 4 for three cells."""
    p = path([stage("u1", "inv_1", "A", "A", "n1"),
              stage("u2", "xnor2_1", "B", "n1", "n2", side={"A": 1}),
              stage("u3", "inv_1", "A", "n2", "Y")])
    t = calc.time_path(p, models(), "fall", 50.0, 150.0)
    assert [s.kind for s in t.stages] == ["cell", "inner", "output", "cell"]
    assert t.N == 4
    inner, output = t.stages[1], t.stages[2]
    a = arc(SKY["xnor2_1"], inner.arc)
    assert inner.node == a["stage1"]["node"] and output.node == "n2"
    assert inner.out_edge == a["stage1"]["edge"] and output.in_edge == inner.out_edge
    # the two rows add up to the arc's delay, and the output row reads stage 1's transition
    load = output.C_on_fF + output.C_off_fF
    assert inner.delay_ps + output.delay_ps == pytest.approx(float(mle.delay(a, TAU, inner.t_in_ps, load)), rel=1e-12)
    assert output.t_in_ps == pytest.approx(inner.t_out_ps, rel=1e-12)
    assert math.prod(s.h for s in t.stages) == pytest.approx(t.B * t.H, rel=1e-12)
    assert t.G == pytest.approx(math.prod(s.g for s in t.stages), rel=1e-12)


def test_open_side_input_takes_the_slowest_state():
    """a21oi_2 B1 with A1 and A2 open: the slowest of its three states, whichever order the card
    lists them in."""
    p = path([stage("u1", "inv_1", "A", "A", "n1"),
              stage("u2", "a21oi_2", "B1", "n1", "Y", side={"A1": None, "A2": None})])
    for order in (1, -1):
        aoi = dict(SKY["a21oi_2"], arcs=SKY["a21oi_2"]["arcs"][::order])
        t = calc.time_path(p, models(dict(SKY, a21oi_2=aoi)), "fall", 50.0, 20.0)
        last = t.stages[-1]
        candidates = [a for a in aoi["arcs"] if a["pin"] == "B1" and a["in_edge"] == last.in_edge]
        delays = {a["key"]: float(mle.delay(a, TAU, last.t_in_ps, 20.0)) for a in candidates}
        print(f"a21oi_2 B1 states, order {order}: {delays} -> {last.arc}")
        assert len(set(delays.values())) == len(delays)
        assert last.arc == max(delays, key=delays.get)
    # one side value given leaves the states that agree with it
    fixed = path([stage("u1", "inv_1", "A", "A", "n1"),
                  stage("u2", "a21oi_2", "B1", "n1", "Y", side={"A1": 0, "A2": None})])
    t = calc.time_path(fixed, models(), "fall", 50.0, 20.0)
    assert t.stages[-1].side["A1"] == 0


def test_a_stage_with_no_sensitising_arc_fails():
    p = path([stage("u1", "a21oi_2", "B1", "A", "Y", side={"A1": 1, "A2": 1})])
    with pytest.raises(PathError, match=r"u1 \(a21oi_2\).*not sensitised"):
        calc.time_path(p, models(), "rise", 50.0, 20.0)


def test_absent_cell_names_its_miss():
    p = path([stage("u1", "inv_1", "A", "A", "n1"), stage("u2", "nand3_1", "A", "n1", "Y",
                                                          side={"B": 1, "C": 1}, off=[Pin("u9", "xnor2_1", "A")])])
    cards = {c: SKY[c] for c in ("inv_1", "nand3_1")}
    with pytest.raises(calc.AbsentCell, match="xnor2_1 absent at tt_025C_1v80: probe 1.32") as e:
        calc.time_path(p, models(cards, absent={"xnor2_1": "probe 1.32 of the bound"}), "rise", 50.0, 20.0)
    assert e.value.cells == {"xnor2_1": "probe 1.32 of the bound"}
    cards = {c: SKY[c] for c in ("inv_1", "xnor2_1")}
    with pytest.raises(calc.AbsentCell, match="nand3_1 absent at tt_025C_1v80: not characterised"):
        calc.time_path(p, models(cards), "rise", 50.0, 20.0)


def test_extrapolation_is_flagged_and_not_clipped():
    """inv_1's index runs 10 to 1500 ps and 0.5 to 300 fF; a point past each edge is flagged."""
    inv = SKY["inv_1"]
    slews, loads = inv["index"]["slews_ps"], inv["index"]["loads_fF"]
    one = path([stage("u1", "inv_1", "A", "A", "Y")])
    inside = calc.time_path(one, models(), "rise", slews[-1], loads[-1]).stages[0]
    assert inside.slew_inside and inside.load_inside
    past = calc.time_path(one, models(), "rise", slews[-1] * 1.01, loads[-1] * 1.01).stages[0]
    assert not past.slew_inside and not past.load_inside
    a = arc(inv, past.arc)
    assert past.delay_ps == pytest.approx(float(mle.delay(a, TAU, slews[-1] * 1.01, loads[-1] * 1.01)), rel=1e-12)
    below = calc.time_path(one, models(), "rise", slews[0] * 0.99, loads[0] * 0.99).stages[0]
    assert not below.slew_inside and not below.load_inside


def test_bad_arguments_fail():
    with pytest.raises(PathError, match="edge"):
        calc.time_path(BRANCH, models(), "up", 50.0, 20.0)
    with pytest.raises(PathError, match="positive"):
        calc.time_path(BRANCH, models(), "rise", 0.0, 20.0)
    with pytest.raises(PathError, match="no stage"):
        calc.time_path(path([]), models(), "rise", 50.0, 20.0)


def test_off_path_pin_in_its_state():
    """An off-path a21oi_2 B1 pin takes the capacitance of the state its tied inputs set, and the
    largest one where they leave it open."""
    aoi = SKY["a21oi_2"]
    entries = {e["state"]: e["model"] for e in aoi["pin_capacitance_fF"]["B1"]}
    assert calc.pin_capacitance(aoi, "B1", {"A1": 0, "A2": 1}) == entries["A1=0,A2=1"]
    assert calc.pin_capacitance(aoi, "B1", {"A1": 1}) == max(entries["A1=1,A2=0"], 0)
    assert calc.pin_capacitance(aoi, "B1", {}) == max(entries.values())
    with pytest.raises(PathError, match="no capacitance of pin Z"):
        calc.pin_capacitance(aoi, "Z", {})


def test_corner_models_reads_the_summary(tmp_path):
    folder = tmp_path / "sky130_fd_sc_hd" / "plain" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    (folder / "inv_1.json").write_text(json.dumps(SKY["inv_1"]))
    summary = dict(tau_ps=TAU, cells=dict(inv_1=dict(passed=True, miss=""), xnor2_1=dict(passed=False, miss="probe 1.32")))
    (folder / "corner.json").write_text(json.dumps(summary))
    got = calc.corner_models("sky130_fd_sc_hd", "tt_025C_1v80", models=tmp_path)
    assert set(got.cards) == {"inv_1"} and got.absent == {"xnor2_1": "probe 1.32"}
    (folder / "corner.json").write_text(json.dumps(dict(summary, tau_ps=TAU * 1.01)))
    with pytest.raises(PathError, match="tau"):
        calc.corner_models("sky130_fd_sc_hd", "tt_025C_1v80", models=tmp_path)
    (folder / "corner.json").write_text("{garbled")
    with pytest.raises(PathError, match="garbled"):
        calc.corner_models("sky130_fd_sc_hd", "tt_025C_1v80", models=tmp_path)
    with pytest.raises(PathError, match="no corner summary"):
        calc.corner_models("sky130_fd_sc_hd", "ff_n40C_1v95", models=tmp_path)


def test_dolem_path_prints_the_stage_table(tmp_path, capsys):
    """`dolem path` on a two-cell path of the kit, with the copied tt_025C_1v80 cards."""
    from dolem import cli
    folder = tmp_path / "sky130_fd_sc_hd" / "plain" / "tt_025C_1v80"
    folder.mkdir(parents=True)
    for name in ("inv_1", "nand3_1"):
        (folder / f"{name}.json").write_text(json.dumps(SKY[name]))
    (folder / "corner.json").write_text(json.dumps(dict(tau_ps=TAU, cells={
        "inv_1": dict(passed=True, miss=""), "nand3_1": dict(passed=True, miss="")})))
    verilog = tmp_path / "two.v"
    verilog.write_text("module two (A, Y);\n  input A;\n  output Y;\n  wire n1;\n"
                       "  sky130_fd_sc_hd__inv_1 u1 (.A(A), .Y(n1));\n"
                       "  sky130_fd_sc_hd__nand3_1 u2 (.A(n1), .B(1'b1), .C(1'b1), .Y(Y));\nendmodule\n")
    code = cli.main(["path", "sky130_fd_sc_hd", "tt_025C_1v80", str(verilog), "--load", "20", "--slew", "50",
                     "--edge", "fall", "--models", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert code == 0
    assert "dolem: path: two, A to Y, 2 cells" in out
    assert "two at tt_025C_1v80: input fall, 50 ps, load 20 fF" in out
    assert "u1 inv_1" in out and "u2 nand3_1" in out and "A-Y-fall-B1C1" in out
    g = arc(SKY["nand3_1"], "A-Y-fall-B1C1")["g"]
    assert f"G {g:.4g}  B 1  M" in out and "N 2" in out and "minimum delay N F^(1/N) + theta_M" in out
    # a cell the corner lacks fails with its name
    (folder / "corner.json").write_text(json.dumps(dict(tau_ps=TAU, cells={
        "inv_1": dict(passed=True, miss=""), "nand3_1": dict(passed=False, miss="probe 1.10 of the bound")})))
    assert cli.main(["path", "sky130_fd_sc_hd", "tt_025C_1v80", str(verilog), "--load", "20", "--slew", "50",
                     "--models", str(tmp_path)]) == 1
    assert "nand3_1 absent at tt_025C_1v80: probe 1.10 of the bound" in capsys.readouterr().err
