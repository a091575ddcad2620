"""Netlists and the widths of logical effort."""
from pathlib import Path

import pytest

from dolem import kits
from dolem.netlist import (NetlistError, conducting_width, drain_width, inverter_gamma,
                           logical_effort, node_values, pin_width, rails, read_subckt, spice_number)

CASES = Path(__file__).parent / "cases"
SKY = kits.library("sky130_fd_sc_hd")
SG = kits.library("sg13g2_stdcell")
# sky130_fd_sc_hd widths (um) as the kit netlist gives them: every n device 0.65, every p device
# 1.00 in inv_1, inv_8, nand3_1 and a21oi_2
GAMMA = 1.00 / 0.65


def sky(short):
    return read_subckt(SKY.spice(), SKY.cell(short))


def sg(short):
    return read_subckt(SG.spice(), SG.cell(short))


def test_spice_numbers():
    assert spice_number("650000u") == pytest.approx(0.65)
    assert spice_number("1e+06u") == pytest.approx(1.0)
    assert spice_number("740.00n") == pytest.approx(740e-9)
    assert spice_number("2meg") == 2e6 and spice_number("3m") == 3e-3
    with pytest.raises(ValueError):
        spice_number("wide")


def test_sky130_units_and_gamma():
    inv = sky("inv_1")
    assert [(d.kind, d.w_um, d.l_um) for d in inv.devices] == [
        ("n", pytest.approx(0.65), pytest.approx(0.15)), ("p", pytest.approx(1.0), pytest.approx(0.15))]
    assert inverter_gamma(inv) == pytest.approx(GAMMA)
    assert rails(inv) == ("VPWR", "VGND", ("VNB", "VPB"))


def test_sg13g2_units_and_rails():
    inv = sg("inv_1")
    assert [(d.kind, d.w_um, d.l_um) for d in inv.devices] == [
        ("n", pytest.approx(0.74), pytest.approx(0.13)), ("p", pytest.approx(1.12), pytest.approx(0.13))]
    assert rails(inv) == ("VDD", "VSS", ())
    g = inverter_gamma(inv)
    assert logical_effort(inv, "Y", "rise", "A", {}, g) == pytest.approx(1.0)
    assert logical_effort(inv, "Y", "fall", "A", {}, g) == pytest.approx(1.0)
    # buf_8 XN1: w=5.92u with ng=8 is the total width (the PSP subcircuit divides by ng)
    assert sg("buf_8").devices[1].w_um == pytest.approx(5.92)


def test_continuation_and_multiplier():
    sub = read_subckt(CASES / "netlist_cont.spice", "cont_inv")
    assert sub.ports == ("Y", "A", "VDD", "VSS")
    assert [d.w_um for d in sub.devices] == [pytest.approx(1.48), pytest.approx(1.12)]


def test_a21oi_2_hand_values():
    sub = sky("a21oi_2")
    # A1 with A2=1, B1=0. W_pin = 2 n (0.65) + 2 p (1.00) = 3.30.
    # fall: two n stacks A1-A2 in parallel, each 0.65/2: W_eq,n = 0.65, W_ref = 0.65 + 1.00 = 1.65
    # rise: B1 p pair (2.00) in series with A1 p pair (2.00): W_eq,p = 1.00, W_ref = 1.00 * 1.65
    st = {"A2": 1, "B1": 0}
    assert pin_width(sub, "A1") == pytest.approx(3.3)
    assert conducting_width(sub, "Y", "fall", "A1", st) == pytest.approx(0.65)
    assert conducting_width(sub, "Y", "rise", "A1", st) == pytest.approx(1.0)
    assert logical_effort(sub, "Y", "rise", "A1", st, GAMMA) == pytest.approx(2.0)
    assert logical_effort(sub, "Y", "fall", "A1", st, GAMMA) == pytest.approx(2.0)
    # B1 with A1=1, A2=0: fall through the two B1 n devices (1.30): g = 3.30 / (1.30 * 2.538) = 1.0
    # rise: B1 pair (2.00) in series with the A2 pair (2.00): g = 3.30 / (1.00 * 1.65) = 2.0
    st = {"A1": 1, "A2": 0}
    assert logical_effort(sub, "Y", "rise", "B1", st, GAMMA) == pytest.approx(2.0)
    assert logical_effort(sub, "Y", "fall", "B1", st, GAMMA) == pytest.approx(1.0)
    # B1 with A1=A2=0: rise through B1 (2.00) in series with A1 and A2 pairs (4.00): W_eq,p = 4/3
    st = {"A1": 0, "A2": 0}
    assert conducting_width(sub, "Y", "rise", "B1", st) == pytest.approx(4 / 3)
    assert logical_effort(sub, "Y", "rise", "B1", st, GAMMA) == pytest.approx(1.5)
    # devices touching Y: B1 p pair 2.00, B1 n pair 1.30, A1 n pair 1.30
    assert drain_width(sub, "Y") == pytest.approx(4.6)


@pytest.mark.parametrize("short, wdrain", [("inv_1", 1.65), ("inv_8", 8 * 1.65)])
def test_inverters_have_unit_effort(short, wdrain):
    sub = sky(short)
    for edge in ("rise", "fall"):
        assert logical_effort(sub, "Y", edge, "A", {}, GAMMA) == pytest.approx(1.0)
    assert pin_width(sub, "A") == pytest.approx(wdrain)
    assert drain_width(sub, "Y") == pytest.approx(wdrain)


def test_nand3_1_hand_values():
    # A: W_pin = 0.65 + 1.00 = 1.65. fall (B=C=1): three 0.65 n in series, W_eq,n = 0.65/3,
    # W_ref = (0.65/3)(1 + 1.00/0.65) = 1.65/3 = 0.55, g_fall = 1.65/0.55 = 3.0.
    # rise: the A p device alone (B, C p off), W_eq,p = 1.00, W_ref = 1.65, g_rise = 1.0.
    sub = sky("nand3_1")
    st = {"B": 1, "C": 1}
    assert conducting_width(sub, "Y", "fall", "A", st) == pytest.approx(0.65 / 3)
    assert logical_effort(sub, "Y", "fall", "A", st, GAMMA) == pytest.approx(3.0)
    assert logical_effort(sub, "Y", "rise", "A", st, GAMMA) == pytest.approx(1.0)
    # C, at the bottom of the stack, has the same stack: g_fall = 3.0
    assert logical_effort(sub, "Y", "fall", "C", {"A": 1, "B": 1}, GAMMA) == pytest.approx(3.0)


def test_bridge_by_node_elimination():
    # Y-a 1, Y-b 2, a-b 3, a-VSS 4, b-VSS 5 (um): node equations give Va = 16/71,
    # Vb = 19/71 and a conductance of (1 - 16/71) + 2 (1 - 19/71) = 159/71.
    sub = read_subckt(CASES / "netlist_cont.spice", "bridge")
    assert conducting_width(sub, "Y", "fall", "A", {}) == pytest.approx(159 / 71)


def test_no_conducting_path_fails():
    with pytest.raises(NetlistError, match="no conducting p path"):
        conducting_width(sky("a21oi_2"), "Y", "rise", "A1", {"A2": 1, "B1": 1})


def test_inner_stage_buffer():
    # sky130 buf_1: inner inverter on A, output inverter on X (n 0.52 um, p 0.79 um). A falling
    # leaves the inner node high, so X falls through the output n device; A rising, X rises
    # through the p device. The inverting default (A rising for X falling) finds no path.
    sub = sky("buf_1")
    assert conducting_width(sub, "X", "fall", "A", {}, "fall") == pytest.approx(0.52)
    assert conducting_width(sub, "X", "rise", "A", {}, "rise") == pytest.approx(0.79)
    with pytest.raises(NetlistError, match="no conducting n path"):
        conducting_width(sub, "X", "fall", "A", {})
    with pytest.raises(NetlistError, match="input edge"):
        conducting_width(sub, "X", "fall", "A", {}, "down")


def test_xnor2_1_g_by_hand():
    # sky130 xnor2_1: inner NAND(A, B) on node a_47_47#; A gates 0.65 + 1.00 in it and
    # 0.65 + 1.00 in the output stage, so W_pin = 3.3 um.
    # B = 0, A rising (Y falls, direct): n X9 (inner node stays 1) in series with X8 (A):
    #   W_eq = 0.325, W_ref = 0.325 (1 + 1/0.65) = 0.825, g = 4.
    # B = 1, A rising (Y rises through the inner stage): p X2 (inner node falls to 0), W_eq = 1.0,
    #   W_ref = 1.0 (1 + 0.65) = 1.65, g = 2 (the output stage's g_out = 1.65 / 1.65 = 1 times
    #   W_pin / W_out,in = 3.3 / 1.65).
    # B = 1, A falling (Y falls through the inner stage): X9 in series with X4 (B), g = 4.
    # B = 0, A falling (Y rises, direct): p X0 (A) in series with X1 (B), W_eq = 0.5, g = 4.
    sub = sky("xnor2_1")
    assert pin_width(sub, "A") == pytest.approx(3.3)
    assert conducting_width(sub, "Y", "fall", "A", {"B": 0}, "rise") == pytest.approx(0.325)
    assert logical_effort(sub, "Y", "fall", "A", {"B": 0}, GAMMA, "rise") == pytest.approx(4.0)
    assert conducting_width(sub, "Y", "rise", "A", {"B": 1}, "rise") == pytest.approx(1.0)
    assert logical_effort(sub, "Y", "rise", "A", {"B": 1}, GAMMA, "rise") == pytest.approx(2.0)
    assert logical_effort(sub, "Y", "fall", "A", {"B": 1}, GAMMA, "fall") == pytest.approx(4.0)
    assert logical_effort(sub, "Y", "rise", "A", {"B": 0}, GAMMA, "fall") == pytest.approx(4.0)


def test_mux2i_1_s_both_states_by_hand():
    # sky130 mux2i_1: inner inverter S -> a_283_205#. S gates 3.3 um (inner 1.65, output 1.65).
    # A0 = 0, A1 = 1, S falling: Y rises direct through p X1 (S) and X2 (A0): W_eq 0.5, g = 4.
    # A0 = 1, A1 = 0, S rising: Y rises through the inner inverter, p X4 (inner node) and X7 (A1):
    #   W_eq 0.5, g = 4. Falling Y: n pairs of 0.65 in series, W_eq 0.325, g = 4, either way.
    sub = sky("mux2i_1")
    for edge, in_edge, state, weq in (("rise", "fall", {"A0": 0, "A1": 1}, 0.5),
                                      ("rise", "rise", {"A0": 1, "A1": 0}, 0.5),
                                      ("fall", "rise", {"A0": 0, "A1": 1}, 0.325),
                                      ("fall", "fall", {"A0": 1, "A1": 0}, 0.325)):
        assert conducting_width(sub, "Y", edge, "S", state, in_edge) == pytest.approx(weq)
        assert logical_effort(sub, "Y", edge, "S", state, GAMMA, in_edge) == pytest.approx(4.0)
    # the state that holds Y: no path
    with pytest.raises(NetlistError, match="no conducting p path"):
        conducting_width(sub, "Y", "rise", "S", {"A0": 1, "A1": 1}, "rise")


def test_inner_node_values():
    sub = sky("xnor2_1")
    assert node_values(sub, {"A": 1, "B": 1}) == {"a_47_47#": 0}
    assert node_values(sub, {"A": 0, "B": 1}) == {"a_47_47#": 1}
    with pytest.raises(NetlistError, match="not driven"):
        node_values(sub, {"A": 1})
    with pytest.raises(NetlistError, match="not driven"):
        conducting_width(read_subckt(CASES / "netlist_cont.spice", "floating"), "Y", "fall", "A", {})
    fight = read_subckt(CASES / "netlist_cont.spice", "fight")
    with pytest.raises(NetlistError, match="both ways"):
        node_values(fight, {"A": 1})
    assert node_values(fight, {"A": 0}) == {"n1": 1}
    with pytest.raises(NetlistError, match="not 0 or 1"):
        node_values(sub, {"A": 1, "B": 2})


def test_bad_state_fails():
    sub = sky("a21oi_2")
    with pytest.raises(NetlistError, match="not in state"):
        conducting_width(sub, "Y", "fall", "A1", {"A2": 1})
    with pytest.raises(NetlistError, match="switching pin"):
        conducting_width(sub, "Y", "fall", "A1", {"A1": 1, "A2": 1, "B1": 0})
    with pytest.raises(NetlistError, match="not 0 or 1"):
        conducting_width(sub, "Y", "fall", "A1", {"A2": 2, "B1": 0})
    with pytest.raises(NetlistError, match="not rise or fall"):
        conducting_width(sub, "Y", "up", "A1", {"A2": 1, "B1": 0})


def test_widths_of_absent_nets_fail():
    sub = sky("inv_1")
    with pytest.raises(NetlistError, match="no device is gated by B"):
        pin_width(sub, "B")
    with pytest.raises(NetlistError, match="no device touches Z"):
        drain_width(sub, "Z")
    with pytest.raises(NetlistError, match="not an inverter"):
        inverter_gamma(sky("a21oi_2"))


def test_reader_errors_name_file_and_line(tmp_path):
    bad = CASES / "netlist_garbled.spice"
    with pytest.raises(NetlistError, match=rf"{bad}:4: not a 4-terminal device"):
        read_subckt(bad, "garbled")
    with pytest.raises(NetlistError, match=rf"{bad}:8: unknown model kind 'nokit_nmos'"):
        read_subckt(bad, "badmodel")
    with pytest.raises(NetlistError, match=rf"{bad}:11: not a SPICE number"):
        read_subckt(bad, "badwidth")
    with pytest.raises(NetlistError, match=rf"{bad}: no subcircuit nokit__inv_1"):
        read_subckt(bad, "nokit__inv_1")
    cont = CASES / "netlist_cont.spice"
    with pytest.raises(NetlistError, match="noends has no .ends"):
        read_subckt(cont, "noends")
    with pytest.raises(NetlistError, match="lack one supply"):
        rails(read_subckt(cont, "noground"))
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    with pytest.raises(NetlistError, match=rf"{empty}: no subcircuit"):
        read_subckt(empty, "inv")
    with pytest.raises(NetlistError, match="can't read"):
        read_subckt(tmp_path / "absent.spice", "inv")
    with pytest.raises(NetlistError, match=f"no subcircuit {SKY.cell('nokit_1')}"):
        sky("nokit_1")


def test_inner_stages_by_hand():
    """sg13g2_mux2_1, S rising with A0 = 0, A1 = 1: the inner inverter's node Sb falls through its
    0.55 um n device into 1.0 + 0.74 um of gates (0.84 + 0.55 um on it), and net6 falls through
    the A1 and S n devices in series (0.74 um each, W_eq 0.37 um) into the output inverter's
    1.12 + 0.74 um (1.0 + 1.0 + 0.74 + 0.74 um on it). S falling takes both back up."""
    from dolem.netlist import inner_stages

    sg = kits.library("sg13g2_stdcell")
    mux = read_subckt(sg.spice(), sg.cell("mux2_1"))
    got = inner_stages(mux, "S", {"A0": 0, "A1": 1}, "rise")
    assert [(n, e) for n, e, *_ in got] == [("Sb", "fall"), ("net6", "fall")]
    assert [w for _, _, *w in got] == [pytest.approx([0.55, 1.74, 1.39]), pytest.approx([0.37, 1.86, 3.48])]
    up = inner_stages(mux, "S", {"A0": 0, "A1": 1}, "fall")
    assert [(n, e) for n, e, *_ in up] == [("Sb", "rise"), ("net6", "rise")]
    assert up[0][2] == pytest.approx(0.84)
    # a single stage has none; a bad edge fails
    inv = read_subckt(sg.spice(), sg.cell("inv_1"))
    assert inner_stages(inv, "A", {}, "rise") == ()
    with pytest.raises(NetlistError, match="input edge 'up'"):
        inner_stages(inv, "A", {}, "up")


FIXTURES = Path(__file__).parent / "fixtures"


def test_extracted_netlist_with_wiring_capacitance():
    """signoff extract's inv_1: the kit's devices (w in um under the models' scale) and 15
    capacitors, A's to the other nodes summing to 0.318 fF."""
    sub = read_subckt(FIXTURES / "extracted_sky130_fd_sc_hd__inv_1.spice", "sky130_fd_sc_hd__inv_1")
    plain = read_subckt(SKY.spice(), SKY.cell("inv_1"))
    assert sub.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "Y") == plain.ports
    assert sorted((d.kind, d.w_um) for d in sub.devices) == sorted((d.kind, d.w_um) for d in plain.devices)
    assert len(sub.capacitors) == 15 and plain.capacitors == ()
    on_a = sum(c.fF for c in sub.capacitors if "A" in (c.a, c.b))
    assert on_a == pytest.approx(0.04768 + 0.13301 + 0.04506 + 0.04571 + 0.0476)


@pytest.mark.parametrize("line, says", [("Cw0 A VGND", "not a two-terminal capacitor"),
                                        ("Cw0 A VGND fast", "not a SPICE number"),
                                        ("Cw0 A VGND -1e-15", "negative capacitance")])
def test_garbled_capacitor_fails(tmp_path, line, says):
    text = (FIXTURES / "extracted_sky130_fd_sc_hd__inv_1.spice").read_text().replace("Cw0 A VGND 4.768e-17", line)
    path = tmp_path / "sky130_fd_sc_hd__inv_1.spice"
    path.write_text(text)
    with pytest.raises(NetlistError, match=f"sky130_fd_sc_hd__inv_1.spice:.*{says}"):
        read_subckt(path, "sky130_fd_sc_hd__inv_1")


# isolated devices: read by hand from the kit netlists. Each device gated by the pin is judged with
# the pin at the value that turns it on, the side input at its state and the inner NAND at its
# value there; it is isolated when neither terminal has a path of on devices of its own kind to
# its rail.
# sky130_fd_sc_hd__xnor2_1 (inner node a_47_47# = NAND(A, B)). B gates X1 (p, a_377_297# to Y),
# X4 (n, VGND to a_285_47#), X5 (n, a_47_47# to a_129_47#) and X6 (p, VPWR to a_47_47#); X4 and
# X6 sit on their rails. A = 0: X5's a_129_47# reaches VGND only through X3 (gate A, off), and no
# other n device touches a_47_47#, so X5 (0.65 um) is isolated; X1 reaches VPWR through X0 (gate
# A, on). A = 1, B = 0: X1's a_377_297# has only X0 (off) and Y only X2 (gate NAND = 1, off), so
# X1 (1.00 um) is isolated; X5 reaches VGND through X3 (on).
# sg13g2_xnor2_1 (inner node net1 = NAND(A, B)). B gates XP3 (p, Y to net4), XP1 (p, net1 to VDD),
# XN0 (n, net1 to net2) and XN4 (n, net3 to VSS). A = 0: XN0's net2 reaches VSS only through XN1
# (gate A, off), so XN0 (0.64 um) is isolated; XP3 reaches VDD through XP2 (gate A, on). A = 1,
# B = 0: XP3's net4 has only XP2 (off) and Y only XP4 (gate net1 = 1, off), so XP3 (1.12 um) is
# isolated; XN0 reaches VSS through XN1.
# The extracted sky130 xnor2_1 numbers its devices afresh: X2 (n, a_129_47 to a_47_47) and
# X8 (p, Y to a_377_297) are the plain netlist's X5 and X1.
XNOR2_B_ISOLATED = {
    "sky130": {0: ["X5"], 1: ["X1"]},
    "sg13g2": {0: ["XN0"], 1: ["XP3"]},
    "extracted": {0: ["X2"], 1: ["X8"]},
}


def xnor2_1(kit):
    if kit == "extracted":
        return read_subckt(FIXTURES / "extracted_sky130_fd_sc_hd__xnor2_1.spice", "sky130_fd_sc_hd__xnor2_1")
    return sky("xnor2_1") if kit == "sky130" else sg("xnor2_1")


@pytest.mark.parametrize("kit", list(XNOR2_B_ISOLATED))
def test_xnor2_1_b_isolated_devices_by_hand(kit):
    from dolem.netlist import isolated_devices

    sub = xnor2_1(kit)
    for a, names in XNOR2_B_ISOLATED[kit].items():
        got = [dev.name for dev in isolated_devices(sub, "B", {"A": a})]
        print(f"{kit} xnor2_1 B with A = {a}: isolated {got}")
        assert got == names
    # A's four devices each sit on a rail
    for b in (0, 1):
        assert isolated_devices(sub, "A", {"B": b}) == ()


def test_xnor2_1_b_isolated_widths():
    from dolem.netlist import isolated_devices

    widths = {kit: {a: sum(d.w_um for d in isolated_devices(xnor2_1(kit), "B", {"A": a})) for a in (0, 1)}
              for kit in XNOR2_B_ISOLATED}
    assert widths["sky130"] == widths["extracted"] == {0: pytest.approx(0.65), 1: pytest.approx(1.0)}
    assert widths["sg13g2"] == {0: pytest.approx(0.64), 1: pytest.approx(1.12)}


def test_pins_with_no_isolated_device():
    """inv_1 A and nand3_1 A (B = C = 1): every device has its channel to a rail. a21oi_2 A1 in its
    one sensitising state (A2 = 1, B1 = 0): X10 reaches VGND through X0 and X11 through X9 (gate
    A2); X1 and X6 sit on VPWR."""
    from dolem.netlist import isolated_devices

    assert isolated_devices(sky("inv_1"), "A", {}) == ()
    assert isolated_devices(sg("inv_1"), "A", {}) == ()
    assert isolated_devices(sky("nand3_1"), "A", {"B": 1, "C": 1}) == ()
    assert isolated_devices(sky("a21oi_2"), "A1", {"A2": 1, "B1": 0}) == ()


def test_a21oi_2_a1_isolated_where_a2_is_off():
    """Not a sensitising state, but the rule's other side: with A2 = 0 and B1 = 0, X10's a_114_47#
    reaches VGND only through X0 and X11's a_285_47# only through X9 (both gated by A2, off), and Y
    only through the B1 devices (off), so both A1 n devices are isolated. With B1 = 1, Y reaches
    VGND through X5 and X8 and neither is."""
    from dolem.netlist import isolated_devices

    sub = sky("a21oi_2")
    assert [d.name for d in isolated_devices(sub, "A1", {"A2": 0, "B1": 0})] == ["X10", "X11"]
    assert isolated_devices(sub, "A1", {"A2": 0, "B1": 1}) == ()


def test_isolated_devices_bad_state_fails():
    from dolem.netlist import isolated_devices

    sub = sky("a21oi_2")
    with pytest.raises(NetlistError, match="not in state"):
        isolated_devices(sub, "A1", {"A2": 1})
    with pytest.raises(NetlistError, match="sets the pin A1"):
        isolated_devices(sub, "A1", {"A1": 1, "A2": 1, "B1": 0})
    with pytest.raises(NetlistError, match="not 0 or 1"):
        isolated_devices(sub, "A1", {"A2": 2, "B1": 0})
    with pytest.raises(NetlistError, match="no device is gated by C1"):
        isolated_devices(sub, "C1", {"A1": 1, "A2": 1, "B1": 0})
