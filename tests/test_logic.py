"""Cell logic from the kits' Verilog through Yosys."""
import itertools
from pathlib import Path

import pytest
import sympy
from liberty.boolean_functions import parse_boolean_function

from dolem import kits
from dolem.netlist import read_subckt
from dolem.logic import (Logic, LogicError, evaluate, read_logic, read_udps,
                         udp_value)

CASES = Path(__file__).parent / "cases"
SKY = kits.library("sky130_fd_sc_hd")
SG = kits.library("sg13g2_stdcell")


def subckt(lib, short):
    return read_subckt(lib.spice(), lib.cell(short))


def logic(lib, short):
    return read_logic(lib, lib.cell(short), subckt(lib, short))


def test_a21oi_2():
    lg = logic(SKY, "a21oi_2")
    assert lg.inputs == ("A1", "A2", "B1") and lg.outputs == ("Y",)
    assert lg.pg == ("VGND", "VNB", "VPB", "VPWR")
    assert lg.function("Y") == "(!A1&!B1) | (!A2&!B1)"
    assert [lg.sense("Y", p) for p in lg.inputs] == ["negative_unate"] * 3
    assert lg.sensitising_states("Y", "A1") == [({"A2": 1, "B1": 0}, "negative")]
    assert lg.sensitising_states("Y", "B1") == [
        ({"A1": 0, "A2": 0}, "negative"), ({"A1": 0, "A2": 1}, "negative"),
        ({"A1": 1, "A2": 0}, "negative")]


def test_inv_1_and_nand3_1():
    inv = logic(SKY, "inv_1")
    assert inv.function("Y") == "!A" and inv.sense("Y", "A") == "negative_unate"
    assert inv.sensitising_states("Y", "A") == [({}, "negative")]
    nand = logic(SKY, "nand3_1")
    assert nand.function("Y") == "!A | !B | !C"
    assert nand.sensitising_states("Y", "B") == [({"A": 1, "C": 1}, "negative")]


def test_non_unate_cells():
    mux = logic(SKY, "mux2i_1")  # through the kit's udp_mux_2to1_N table
    assert mux.function("Y") == "(!A0&!S) | (!A1&S)"
    assert mux.sense("Y", "S") == "non_unate"
    # Y = !(S ? A1 : A0): S rising takes Y from !A0 to !A1
    assert mux.sensitising_states("Y", "S") == [({"A0": 0, "A1": 1}, "negative"),
                                                ({"A0": 1, "A1": 0}, "positive")]
    xnor = logic(SKY, "xnor2_1")
    assert xnor.sense("Y", "A") == "non_unate"
    assert xnor.sensitising_states("Y", "A") == [({"B": 0}, "negative"), ({"B": 1}, "positive")]


def test_sg13g2_cells():
    lg = logic(SG, "a21oi_1")
    assert lg.inputs == ("A1", "A2", "B1") and lg.pg == ("VDD", "VSS")
    assert lg.function("Y") == "(!A1&!B1) | (!A2&!B1)"
    mux = logic(SG, "mux2_1")  # through sg13g2_udp.v's ihp_mux2 table
    assert mux.function("X") == "(A0&!S) | (A1&S)"
    assert logic(SG, "buf_8").sense("X", "A") == "positive_unate"


@pytest.mark.parametrize("lib, short", [
    (SKY, "a21oi_2"), (SKY, "inv_1"), (SKY, "nand3_1"), (SKY, "mux2i_1"), (SKY, "xnor2_1"),
    (SKY, "o211ai_1"), (SKY, "a22oi_1"), (SG, "nor3_1"), (SG, "xnor2_1"), (SG, "a221oi_1")])
def test_function_reads_back_equal(lib, short):
    lg = logic(lib, short)
    for out in lg.outputs:
        expr = parse_boolean_function(lg.function(out))
        for bits in itertools.product((0, 1), repeat=len(lg.inputs)):
            env = {sympy.Symbol(p): bool(b) for p, b in zip(lg.inputs, bits)}
            assert bool(expr.subs(env)) == bool(lg.value(out, dict(zip(lg.inputs, bits))))


def test_pg_pins():
    assert SKY.pg_pins == (("VPWR", "VPWR", "primary_power"), ("VGND", "VGND", "primary_ground"),
                           ("VPB", "VPB", "nwell"), ("VNB", "VNB", "pwell"))
    assert SG.pg_pins == (("VDD", "VDD", "primary_power"), ("VSS", "VSS", "primary_ground"))
    assert (SKY.rail("primary_power"), SKY.rail("pwell"), SG.rail("primary_ground")) == ("VPWR", "VNB", "VSS")
    with pytest.raises(kits.KitError, match="0 pg pins of type nwell"):
        SG.rail("nwell")


def test_garbled_verilog_fails():
    bad = CASES / "logic_garbled.v"
    with pytest.raises(LogicError, match=rf"{bad}: yosys failed"):
        read_logic(SKY, SKY.cell("inv_1"), subckt(SKY, "inv_1"), verilog=bad)
    with pytest.raises(LogicError, match=rf"{bad}: no module sg13g2_inv_1"):
        read_logic(SG, SG.cell("inv_1"), subckt(SG, "inv_1"), verilog=bad)


def test_cell_absent_fails():
    with pytest.raises(LogicError, match="nokit__inv_1"):
        read_logic(SKY, "nokit__inv_1", subckt(SKY, "inv_1"))
    with pytest.raises(LogicError, match="no module nokit__inv_1"):
        read_logic(SG, "nokit__inv_1", subckt(SG, "inv_1"))


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LogicError, match="yosys: not found"):
        logic(SKY, "inv_1")


def _one_cell(kind, conns, dirs):
    return {"ports": {"A": {"direction": "input", "bits": [2]},
                      "Y": {"direction": "output", "bits": [3]}},
            "cells": {"c": {"type": kind, "connections": conns, "port_directions": dirs}}}


def test_evaluate_cells():
    inv = _one_cell("$not", {"A": [2], "Y": [3]}, {"A": "input", "Y": "output"})
    assert evaluate(inv, {}, {"A": 0}) == {"Y": 1}
    with pytest.raises(LogicError, match=r"type \$add is not evaluated"):
        evaluate(_one_cell("$add", {"A": [2], "B": [2], "Y": [3]},
                           {"A": "input", "B": "input", "Y": "output"}), {}, {"A": 0})
    with pytest.raises(LogicError, match="constant 'x'"):
        evaluate(_one_cell("$not", {"A": ["x"], "Y": [3]}, {"A": "input", "Y": "output"}), {}, {"A": 0})
    loop = _one_cell("$not", {"A": [3], "Y": [3]}, {"A": "input", "Y": "output"})
    with pytest.raises(LogicError, match="never set"):
        evaluate(loop, {}, {"A": 0})


def test_udp_tables():
    udps = read_udps(SKY.verilog().parent / "primitives.v")
    mux = udps["sky130_fd_sc_hd__udp_mux_2to1"]
    assert mux[0] == ["X", "A0", "A1", "S"]
    assert [udp_value("mux", mux, [a0, a1, s]) for a0, a1, s in
            itertools.product((0, 1), repeat=3)] == [0, 0, 0, 1, 1, 0, 1, 1]
    with pytest.raises(LogicError, match="sequential"):
        udp_value("dff", udps["sky130_fd_sc_hd__udp_dff$P"], [0, 0])
    with pytest.raises(LogicError, match="no row"):
        udp_value("odd", (["Y", "A"], [(["1"], "1")]), [0])
    with pytest.raises(LogicError, match="no primitive"):
        read_udps(CASES / "logic_garbled.v")


def test_logic_questions_fail_clearly():
    lg = Logic("t", ("A", "B"), ("Y",), (), {"Y": (0, 0, 1, 1)})  # Y = A
    assert lg.function("Y") == "A"
    with pytest.raises(LogicError, match="does not depend on B"):
        lg.sense("Y", "B")
    with pytest.raises(LogicError, match="does not depend on B"):
        lg.sensitising_states("Y", "B")
    with pytest.raises(LogicError, match="no input C"):
        lg.sense("Y", "C")
    with pytest.raises(LogicError, match="no output Z"):
        lg.function("Z")
    with pytest.raises(LogicError, match="constant"):
        Logic("t", ("A",), ("Y",), (), {"Y": (1, 1)}).function("Y")


def test_unknown_cell_type_in_yosys_json_fails():
    path = CASES / "logic_adder.v"
    with pytest.raises(LogicError, match=rf"{path}: sky130_fd_sc_hd__a21oi_2: cell .* is not evaluated"):
        read_logic(SKY, SKY.cell("a21oi_2"), subckt(SKY, "a21oi_2"), verilog=path)


@pytest.mark.parametrize("case", ["logic_no_output.v", "logic_no_input.v"])
def test_module_without_inputs_or_outputs_fails(case):
    path = CASES / case
    with pytest.raises(LogicError, match=rf"{path}: sky130_fd_sc_hd__inv_1: needs inputs and outputs"):
        read_logic(SKY, SKY.cell("inv_1"), subckt(SKY, "inv_1"), verilog=path)


def test_port_order_against_verilog():
    """sg13g2's netlists list the Verilog's ports in its order; one that does not fails. sky130's
    list them in an order of their own (a21oi_2: A1 A2 B1 VGND VNB VPB VPWR Y), which is read."""
    swapped = read_subckt(CASES / "netlist_sg13g2_a21oi_1_swapped.spice", SG.cell("a21oi_1"))
    with pytest.raises(LogicError, match=r"\('Y', 'A2', 'A1', 'B1'\) are not in the Verilog's order "
                                         r"\('Y', 'A1', 'A2', 'B1'\)"):
        read_logic(SG, SG.cell("a21oi_1"), swapped)
    assert logic(SG, "a21oi_1").inputs == ("A1", "A2", "B1")
    sky = subckt(SKY, "a21oi_2")
    assert sky.ports == ("A1", "A2", "B1", "VGND", "VNB", "VPB", "VPWR", "Y")
    assert read_logic(SKY, SKY.cell("a21oi_2"), sky).inputs == ("A1", "A2", "B1")


def test_udp_row_of_the_wrong_length_fails(tmp_path):
    """A row short of one input would be kept and cut further by zip, so mux(1, 0, 1) would read
    both 1 and 0; it fails instead, as does a row with two outputs."""
    short = CASES / "logic_udp_short_row.v"
    with pytest.raises(LogicError, match="primitive dolem_udp_mux: can't read table row '1   \\?      :  1'"):
        read_udps(short)

    # the same table whole, then with two outputs on a row
    path = tmp_path / "udp.v"
    full = short.read_text().replace("1   ?      :  1", "1   ?   0  :  1")
    path.write_text(full)
    mux = read_udps(path)["dolem_udp_mux"]
    assert [udp_value("mux", mux, [a0, a1, s]) for a0, a1, s in
            itertools.product((0, 1), repeat=3)] == [0, 0, 0, 1, 1, 0, 1, 1]
    path.write_text(full.replace("0   0   ?  :  0   ;", "0   0   ?  :  0 1 ;"))
    with pytest.raises(LogicError, match="can't read table row '0   0   \\?  :  0 1'"):
        read_udps(path)
