"""Path netlists through Yosys."""
from dataclasses import replace
from pathlib import Path

import pytest

from dolem.path.read import HIGH, LOW, Instance, Pin, PathError, _net_names, justify, read_path

CASES = Path(__file__).parent / "cases"
SKY, SG = "sky130_fd_sc_hd", "sg13g2_stdcell"


def read(name, library=SKY, input_port=None):
    path = read_path(CASES / name, library, input_port)
    print(f"{name} ({library}): {path.input} to {path.output} through "
          + ", ".join(f"{s.instance} ({s.cell} {s.pin})" for s in path.stages))
    return path


def test_sky130_path():
    path = read("path_sky130.v", input_port="A")
    assert (path.module, path.input, path.output, path.free_inputs) == ("path_sky130", "A", "Y", ("EN", "SEL"))
    assert [(s.instance, s.cell, s.pin, s.out, s.in_net, s.out_net) for s in path.stages] == [
        ("u1", "inv_1", "A", "Y", "A", "n1"),
        ("u2", "nand3_1", "A", "Y", "n1", "n2"),
        ("u3", "mux2i_1", "A0", "Y", "n2", "n3"),
        ("u4", "a21oi_2", "A1", "Y", "n3", "n4"),
        ("u5", "inv_8", "A", "Y", "n4", "Y"),  # the port's name, not n7
    ]

    # side states: 1'b1 and conb_1 HI on nand3_1, a free port and logic on mux2i_1, propagated constants on a21oi_2
    assert [s.side for s in path.stages] == [{}, {"B": 1, "C": 1}, {"A1": None, "S": None}, {"A2": 1, "B1": 0}, {}]
    assert path.instances["u2"].inputs == {"A": "n1", "B": HIGH, "C": "hi"}

    # off-path loads
    assert path.stages[0].off_path == (Pin("load1", "inv_1", "A"),)
    assert path.stages[3].off_path == (Pin("load2", "nand3_1", "A"),)
    assert [s.off_path for s in path.stages if s.instance in ("u2", "u3", "u5")] == [(), (), ()]

    # constants: the tie cell, an inverter on LO and load2's controlling LO
    assert path.instances["tie"] == Instance("tie", "conb_1", {}, {"HI": "hi", "LO": "lo"})
    assert path.constants == {LOW: 0, HIGH: 1, "hi": 1, "lo": 0, "n6": 1, "n5": 1}
    assert path.instances["load1"].outputs == {}
    print(f"constants {path.constants}")


def test_sg13g2_path():
    path = read("path_sg13g2.v", SG, "A")
    assert (path.input, path.output, path.free_inputs) == ("A", "Y", ("B", "C"))
    assert [(s.instance, s.cell, s.pin, s.out, s.out_net) for s in path.stages] == [
        ("u1", "inv_1", "A", "Y", "n1"),
        ("u2", "nor3_1", "A", "Y", "n2"),
        ("u3", "xnor2_1", "A", "Y", "n3"),
        ("u4", "a21oi_1", "A1", "Y", "n4"),
        ("u5", "buf_8", "A", "X", "Y"),
    ]
    assert [s.side for s in path.stages] == [{}, {"B": 0, "C": 0}, {"B": 1}, {"A2": None, "B1": None}, {}]
    assert path.stages[1].off_path == (Pin("load1", "inv_1", "A"), Pin("load2", "mux2_1", "A0"))
    assert path.constants == {LOW: 0, HIGH: 1, "hi": 1, "lo": 0}
    assert path.instances["th"].cell == "tiehi" and path.instances["tl"].outputs == {"L_LO": "lo"}
    print(f"constants {path.constants}")


def test_input_port_choice():
    with pytest.raises(PathError, match="input ports A, EN, SEL all reach output port Y"):
        read("path_sky130.v")
    path = read("path_sky130.v", input_port="SEL")
    assert [(s.instance, s.pin) for s in path.stages] == [("s1", "A"), ("u3", "S"), ("u4", "A1"), ("u5", "A")]
    assert path.stages[1].side == {"A0": None, "A1": None} and path.free_inputs == ("A", "EN")
    path = read("path_sky130.v", input_port="EN")
    assert [(s.instance, s.pin) for s in path.stages] == [("u3", "A1"), ("u4", "A1"), ("u5", "A")]


def test_net_names():
    # one bit under a port, a plain and a hidden name; a bus declared [3:4]
    module = {"ports": {"Y": {"direction": "output", "bits": [5]}},
              "netnames": {"$auto$7": {"hide_name": 1, "bits": [5, 6]},
                           "n3": {"hide_name": 0, "bits": [5]},
                           "Y": {"hide_name": 0, "bits": [5]},
                           "$auto$8": {"hide_name": 1, "bits": [7]},
                           "m": {"hide_name": 0, "bits": [8, 9], "offset": 3, "upto": 1}}}
    names = _net_names(module)
    print(f"net names {names}")
    assert names == {5: "Y", 6: "$auto$7[1]", 7: "$auto$8", 8: "m[4]", 9: "m[3]"}
    del module["netnames"]["Y"]
    assert _net_names(module)[5] == "n3"


MALFORMED = [
    ("path_no_route.v", SKY, None, "no route from any input port to output port Y"),
    ("path_no_route.v", SKY, "A", "no route from input port A to output port Y"),
    ("path_no_route.v", SKY, "Q", "Q is not an input port of path_no_route"),
    ("path_split.v", SKY, None, r"split at net n1 \(u2.A, u3.A\)"),
    ("path_split_pins.v", SKY, None, r"split at net n1 \(u2.A, u2.B\)"),
    ("path_loop.v", SKY, "A", r"combinational loop through instances l1, l2 \(net m1\)"),
    ("path_unconnected.v", SKY, None, "instance u1 pin C: unconnected"),
    ("path_omitted.v", SG, None, "instance u1 pin B1: unconnected"),
    ("path_x.v", SKY, None, "instance u1 pin B: tied to 1'bx"),
    ("path_z.v", SKY, None, "instance u1 pin C: tied to 1'bz"),
    ("path_bus.v", SKY, None, r"Resizing cell port path_bus\.u3\.A from 2 bits to 1 bits"),
    ("path_undriven.v", SKY, None, "instance u1 pin B: net nd has no driver"),
    ("path_unknown.v", SKY, None, "instance u2: cell type sg13g2_inv_1 is not a sky130_fd_sc_hd cell"),
    ("path_unknown.v", SG, None, "instance u1: cell type sky130_fd_sc_hd__inv_1 is not a sg13g2_stdcell cell"),
    ("path_garbled.v", SKY, None, r"path_garbled.v: yosys: .*path_garbled.v:5: ERROR: syntax error"),
    ("path_missing.v", SKY, None, "path_missing.v: no such file"),
    ("path_blocked.v", SKY, None, "instance u2: output Y does not depend on pin A"),
    ("path_double.v", SKY, "A", r"net n1 is driven twice \(instance u1 pin Y, instance u2 pin Y\)"),
    ("path_two_outputs.v", SKY, None, r"2 output ports \['Y', 'Z'\]"),
    ("path_sky130.v", "nokit", "A", "nokit: not a library"),
]


@pytest.mark.parametrize("name, library, input_port, message", MALFORMED)
def test_malformed(name, library, input_port, message):
    with pytest.raises(PathError, match=message) as failure:
        read_path(CASES / name, library, input_port)
    print(f"{name} ({library}): {failure.value}")


def test_justify_sky130():
    path = read("path_sky130.v", input_port="A")
    found = justify(path, {"sel_n": 0})
    print(f"sel_n=0 under {found}")
    assert found == {"EN": 0, "SEL": 1}
    assert justify(path, {"sel_n": 1, "EN": 1, "n6": 1}) == {"EN": 1, "SEL": 0}
    with pytest.raises(PathError, match=r"no assignment of the free inputs \(EN, SEL\) sets sel_n=0, SEL=0"):
        justify(path, {"sel_n": 0, "SEL": 0})
    with pytest.raises(PathError, match="sets hi=0"):
        justify(path, {"hi": 0})
    with pytest.raises(PathError, match="sets n2=1"):
        justify(path, {"n2": 1})  # on the path, so no free input sets it
    with pytest.raises(PathError, match="no net n99"):
        justify(path, {"n99": 1})


def test_justify_sg13g2():
    path = read("path_sg13g2.v", SG, "A")
    found = justify(path, {"B": 1, "c_n": 0})
    print(f"B=1, c_n=0 under {found}")
    assert found == {"B": 1, "C": 1}
    with pytest.raises(PathError, match=r"sets c_n=1, C=1"):
        justify(path, {"c_n": 1, "C": 1})


def test_justify_limit():
    path = read("path_sky130.v", input_port="A")
    spare = tuple(f"X{i}" for i in range(10))

    # EN and SEL lead, so the answer is the 3073rd of 4096 assignments
    twelve = replace(path, free_inputs=path.free_inputs + spare)
    assert justify(twelve, {"sel_n": 0, "EN": 1}) == {"EN": 1, "SEL": 1, **dict.fromkeys(spare, 0)}
    thirteen = replace(path, free_inputs=twelve.free_inputs + ("X10",))
    with pytest.raises(PathError, match="13 free inputs"):
        justify(thirteen, {"sel_n": 0})
    print("12 free inputs searched, 13 refused")
