"""Side states of mux2i_1 S against ngspice."""
from pathlib import Path

import pytest

from dolem import gates, liberty, measure
from dolem.cell import cell_kit, corner_kit

ROOT = Path(__file__).resolve().parents[1]
MUX2I_1 = ROOT / "liberty" / "sky130_fd_sc_hd" / "plain" / "tt_025C_1v80" / "mux2i_1.lib"
POINTS = ((10.0, 0.5), (1500.0, 0.5))  # (slew ps, load fF), both on the index


def test_mux2i_1_s_rise_slowest_state_flips(tmp_path):
    """S to Y rise has two side states: A0 = 1, A1 = 0 (S rising, through the inner inverter)
    and A0 = 0, A1 = 1 (S falling, direct). Fresh runs at (10 ps, 0.5 fF) and (1.5 ns, 0.5 fF):
    the inner path is slower at 10 ps (84.6 against 69.0 ps), the direct one at 1.5 ns (397
    against 111 ps). The two states are of opposite sense, so the committed sample writes S
    as a positive_unate group (the inner path) and a negative_unate one (the direct path).
    Each group's cell_rise, read at both index points, is within the held-out bound (5 % or
    2 ps) of its own state at each, and not of the other where the two differ."""
    cell = cell_kit(corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80"), "mux2i_1")
    arcs = {arc.key: arc for arc in cell.arcs if arc.pin == "S" and arc.out_edge == "rise"}
    assert sorted(arcs) == ["S-Y-rise-A00A11", "S-Y-rise-A01A10"]
    assert (arcs["S-Y-rise-A01A10"].in_edge, arcs["S-Y-rise-A00A11"].in_edge) == ("rise", "fall")
    planned = [measure.point(cell, arc, s, c, "fit") for arc in arcs.values() for s, c in POINTS]
    results, _ = measure.run_deck(cell, planned, tmp_path)
    assert all(measure.settled(r, 1.8) for r in results)
    delay = {(r.arc, r.slew_ps): r.delay_ps for r in results}
    print({k: round(v, 1) for k, v in delay.items()})
    inner, direct = "S-Y-rise-A01A10", "S-Y-rise-A00A11"
    assert delay[(inner, 10.0)] == pytest.approx(84.6, abs=1.0)
    assert delay[(direct, 10.0)] == pytest.approx(69.0, abs=1.0)
    assert delay[(inner, 1500.0)] == pytest.approx(111.0, abs=1.0)
    assert delay[(direct, 1500.0)] == pytest.approx(397.2, abs=1.0)

    for sense, own, other in (("positive_unate", inner, direct), ("negative_unate", direct, inner)):
        table = liberty.read_tables(MUX2I_1, "sky130_fd_sc_hd__mux2i_1", "Y", "S", sense)["cell_rise"]
        for slew, load in POINTS:
            i, j = table.index_1.index(slew / 1000.0), table.index_2.index(load / 1000.0)
            written = table.values[i][j] * 1000.0
            print(f"{sense} cell_rise at {slew:g} ps: {written:.1f} ps, own state {delay[(own, slew)]:.1f} ps")
            assert float(gates.ratio(written, delay[(own, slew)], 5.0, 2.0)) <= 1.0, (sense, slew, written)
            assert float(gates.ratio(written, delay[(other, slew)], 5.0, 2.0)) > 1.0, (sense, slew, written)
