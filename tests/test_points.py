"""Arcs, index, fit and held-out points of a cell."""
import pytest

from dolem import kits, points
from dolem.cell import cell_kit, corner_kit
from dolem.logic import read_logic
from dolem.netlist import read_subckt
from dolem.points import PointsError, check_design, fit_points, heldout_points, load_top_fF

IX = points.index(10.0, 1500.0, 300.0)
TT = corner_kit("sky130_fd_sc_hd", "plain", "tt_025C_1v80")
S, C = IX.slews_ps, IX.loads_fF


def test_index():
    assert len(S) == len(C) == points.N_INDEX == 40
    assert (S[0], S[-1], C[0], C[-1]) == (10.0, 1500.0, 0.5, 300.0)


def test_fit_design():
    fit = fit_points(IX)
    assert len(fit) >= 11 and len(set(fit)) == len(fit)
    ns, nc = points.levels(fit)
    assert ns >= 5 and nc >= 5
    assert all(s in S and c in C for s, c in fit)
    assert {(S[0], C[0]), (S[0], C[-1]), (S[-1], C[0]), (S[-1], C[-1])} <= set(fit)


def test_heldout_points():
    fit, held = fit_points(IX), heldout_points(IX)
    assert len(held) == 5
    for s, c in held:
        i = max(k for k in range(len(S) - 1) if S[k] < s)
        j = max(k for k in range(len(C) - 1) if C[k] < c)
        assert s == pytest.approx((S[i] + S[i + 1]) / 2, rel=1e-12)
        assert c == pytest.approx((C[j] + C[j + 1]) / 2, rel=1e-12)
        assert s not in {f for f, _ in fit} and c not in {f for _, f in fit}
    # one in the last interval of both axes: (1319.150 + 1500) / 2 ps, (254.617 + 300) / 2 fF
    assert held[-1] == pytest.approx((1409.575, 277.3085), rel=1e-9)
    check_design(fit, held)


def design(ns, nc, n):
    """n distinct points on the first ns slew and nc load index values, every level used."""
    cells = sorted(((i, j) for i in range(ns) for j in range(nc)), key=lambda ij: ((ij[1] - ij[0]) % nc, ij))
    pts = [(S[i], C[j]) for i, j in cells[:n]]
    assert len(set(pts)) == n and points.levels(pts) == (ns, nc)
    return pts


def test_check_design_limits():
    held = [(0.5 * (S[i] + S[i + 1]), 0.5 * (C[i] + C[i + 1])) for i in (6, 8, 10, 12, 14)]
    check_design(design(5, 5, 11), held)  # at each limit: passes
    for ns, nc, n, says in ((5, 5, 10, "10 points on 5 slew and 5 load"),
                            (4, 5, 11, "11 points on 4 slew and 5 load"),
                            (5, 4, 11, "11 points on 5 slew and 4 load"),
                            (3, 5, 15, "15 points on 3 slew and 5 load")):  # a planted 3-level design
        with pytest.raises(PointsError, match=says):
            check_design(design(ns, nc, n), held)


def test_heldout_on_a_fit_level():
    fit, held = fit_points(IX), heldout_points(IX)
    for moved in ((fit[3][0], held[2][1]), (held[2][0], fit[3][1])):
        with pytest.raises(PointsError, match="lies on a fit level"):
            check_design(fit, held[:2] + [moved] + held[3:])
    with pytest.raises(PointsError, match="4 held-out points, not 5"):
        check_design(fit, held[:4])


def test_load_top():
    assert load_top_fF(1.0, 0.5) == 300.0  # floor: 60 and 150 below it
    assert load_top_fF(10.0, 1.2) == 600.0  # 60 * 10 over 300 * 1.2 = 360
    assert load_top_fF(6.0, 2.5) == 750.0  # 300 * 2.5 over 60 * 6 = 360


def test_drive_ratio():
    ref = {"rise": 1.0, "fall": 0.5}
    assert points.drive_ratio({"rise": 3.0, "fall": 1.0}, ref) == 3.0
    assert points.drive_ratio({"rise": 1.0, "fall": 2.0}, ref) == 4.0


@pytest.mark.parametrize("pairs", [
    [("rise", 1.0), ("rise", 3.0), ("fall", 2.0), ("fall", 0.5)],
    [("rise", 3.0), ("rise", 1.0), ("fall", 0.5), ("fall", 2.0)],
])
def test_widest_per_edge_both_orders(pairs):
    """The load top follows the widest conducting network of each edge, whatever the arc order."""
    assert points.widest_per_edge(pairs) == {"rise": 3.0, "fall": 2.0}


def test_widest_per_edge_needs_a_width():
    with pytest.raises(PointsError, match="no conducting width"):
        points.widest_per_edge([])


def test_arcs_a21oi():
    lib = kits.library("sky130_fd_sc_hd")
    found = points.arcs(read_logic(lib, lib.cell("a21oi_2"), read_subckt(lib.spice(), lib.cell("a21oi_2"))), "Y")
    a1 = [a for a in found if a.pin == "A1"]
    b1 = [a for a in found if a.pin == "B1"]
    assert [(a.in_edge, a.out_edge, a.state) for a in a1] == [
        ("rise", "fall", (("A2", 1), ("B1", 0))), ("fall", "rise", (("A2", 1), ("B1", 0)))]
    assert len(b1) == 6
    assert {a.state for a in b1} == {(("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))}
    assert all(a.out_edge == {"rise": "fall", "fall": "rise"}[a.in_edge] for a in b1)
    assert sorted(a.in_edge for a in b1) == ["fall"] * 3 + ["rise"] * 3
    assert len({a.key for a in found}) == len(found) == 10


@pytest.mark.parametrize("cell, top, drive", [("inv_1", 300.0, 1.0), ("nand3_1", 300.0, 1.0),
                                              ("a21oi_2", 600.0, 2.0), ("inv_8", 2400.0, 8.0)])
def test_load_top_follows_drive(cell, top, drive):
    """A strong output is tabled to 300 fF times its drive over inv_1's (the widest conducting
    network per edge: a21oi_2 B1 fall 1.3 um against 0.65 um)."""
    record = cell_kit(TT, cell)
    assert (record.load_top_fF, record.drive_ratio) == pytest.approx((top, drive))
    assert record.index.loads_fF[-1] == pytest.approx(top)


@pytest.mark.parametrize("library, corner, cell, low, high", [
    ("sky130_fd_sc_hd", "tt_025C_1v80", "inv_1", 10.0, 1500.0),
    ("sky130_fd_sc_hd", "ff_n40C_1v95", "nand3_1", 10.0, 1500.0),
    ("sky130_fd_sc_hd", "ss_100C_1v60", "inv_1", 10.0, 5000.0),
    ("sky130_fd_sc_hd", "ss_125C_1v60", "a21oi_2", 10.0, 5000.0),
    ("sg13g2_stdcell", "typ_1p20V_25C", "inv_1", 18.6, 2507.4),
    ("sg13g2_stdcell", "slow_1p08V_125C", "a21oi_1", 18.6, 2507.4),
])
def test_slew_index_is_the_kit_cells_own(library, corner, cell, low, high):
    """Each kit's figures as its Liberty files give them: the cell's cell_rise, cell_fall and
    transition tables run from `low` to `high` (index_1 in ns there)."""
    record = cell_kit(corner_kit(library, "plain", corner), cell)
    assert (record.kit_cell.slew_min_ps, record.kit_cell.slew_max_ps) == pytest.approx((low, high))
    assert (record.index.slews_ps[0], record.index.slews_ps[-1]) == (low, high)
