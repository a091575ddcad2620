"""Bilinear interpolation and index density, worked by hand."""
import math

import numpy as np
import pytest

from dolem.table import (TableError, geometric_index, index_density_error,
                         interpolate)

I1 = [1.0, 2.0, 4.0]
I2 = [10.0, 20.0, 40.0]
# not a plane: no two cells share a slope
V = [[1.0, 2.0, 4.0],
     [3.0, 7.0, 11.0],
     [6.0, 8.0, 20.0]]


def test_geometric_index():
    x = geometric_index(0.0005, 0.3, 16)
    assert x.size == 16 and x[0] == 0.0005 and x[-1] == 0.3
    r = x[1:] / x[:-1]
    assert np.allclose(r, r[0], rtol=1e-12)
    assert geometric_index(1.0, 4.0, 3).tolist() == pytest.approx([1.0, 2.0, 4.0])
    for bad in [(0.0, 1.0, 4), (2.0, 1.0, 4), (1.0, 2.0, 1), (1.0, float("nan"), 4)]:
        with pytest.raises(TableError):
            geometric_index(*bad)


def test_on_grid_points():
    assert interpolate(I1, I2, V, 2.0, 20.0) == 7.0
    assert interpolate(I1, I2, V, 4.0, 40.0) == 20.0
    assert interpolate(I1, I2, V, 1.0, 40.0) == 4.0
    assert interpolate(I1, I2, V, 4.0, 10.0) == 6.0


def test_inside_first_cell():
    # t = u = 0.5 in cell [1,2] x [10,20]: (1 + 2 + 3 + 7) / 4
    assert interpolate(I1, I2, V, 1.5, 15.0) == pytest.approx(3.25)


def test_last_interval_both_axes():
    # cell [2,4] x [20,40], t = 0.75, u = 0.25:
    # .25*.75*7 + .75*.75*8 + .25*.25*11 + .75*.25*20 = 10.25
    assert interpolate(I1, I2, V, 3.5, 25.0) == pytest.approx(10.25)


def test_off_grid_both_axes_extrapolates():
    # above: last cell, t = u = 3: 4*7 - 6*8 - 6*11 + 9*20 = 94
    assert interpolate(I1, I2, V, 8.0, 80.0) == pytest.approx(94.0)
    # below: first cell, t = u = -0.5: 2.25*1 - 0.75*3 - 0.75*2 + 0.25*7 = 0.25
    assert interpolate(I1, I2, V, 0.5, 5.0) == pytest.approx(0.25)


def test_axes_swapped_differ():
    i = [1.0, 2.0, 4.0]
    # (1.5, 2.5): t = .5, u = .25 -> .375*2 + .375*7 + .125*4 + .125*11 = 5.25
    assert interpolate(i, i, V, 1.5, 2.5) == pytest.approx(5.25)
    # the transposed table at the same point: .375*3 + .125*6 + .375*7 + .125*8 = 5.5
    assert interpolate(i, i, np.array(V).T, 1.5, 2.5) == pytest.approx(5.5)


@pytest.mark.parametrize("i1,i2,v,x1,x2", [
    ([1.0, 4.0, 2.0], I2, V, 1.5, 15.0),              # not monotonic
    ([1.0, 1.0, 2.0], I2, V, 1.5, 15.0),              # repeated value
    (I1, [40.0, 20.0, 10.0], V, 1.5, 15.0),           # decreasing
    (I1, I2, [[1.0, 2.0], [3.0, 4.0]], 1.5, 15.0),    # shape mismatch
    (I1, I2, [[1.0, 2.0, 3.0], [1.0, 2.0], [1.0, 2.0, 3.0]], 1.5, 15.0),  # ragged
    (I1, I2, [[1.0, 2.0, float("nan")], V[1], V[2]], 1.5, 15.0),
    ([1.0, float("nan"), 4.0], I2, V, 1.5, 15.0),
    (I1, I2, V, float("nan"), 15.0),
    ([1.0], [10.0], [[1.0]], 1.0, 10.0),              # one point per axis
])
def test_garbled_tables_raise(i1, i2, v, x1, x2):
    with pytest.raises(TableError):
        interpolate(i1, i2, v, x1, x2)


def _bowl(k, a):
    """k + a*(s-1)*(s-4) ns: k at s = 1 and 4, k - 2a at the midpoint s = 2."""
    return lambda s, c: k + a * (s - 1.0) * (s - 4.0) + 0.0 * c


def test_density_percent_side_of_bound():
    i = [1.0, 4.0]
    r = index_density_error(_bowl(1.0, 0.004), i, i)
    # error 8 ps against 992 ps
    assert r.ps == pytest.approx(8.0) and r.pct == pytest.approx(800 / 992)
    assert r.where == pytest.approx((2.0, 2.0)) and r.ratio == pytest.approx(800 / 992)
    a = 10.0 / 2020.0  # 2000 a ps == 1 % of (1000 - 2000 a) ps
    assert index_density_error(_bowl(1.0, a * (1 - 1e-6)), i, i).ok
    assert not index_density_error(_bowl(1.0, a * (1 + 1e-6)), i, i).ok


def test_density_ps_floor_side_of_bound():
    i = [1.0, 4.0]
    a = 2e-4  # 2000 a ps == 0.4 ps, the floor
    assert index_density_error(_bowl(0.0, a * (1 - 1e-6)), i, i).ok
    r = index_density_error(_bowl(0.0, a * (1 + 1e-6)), i, i)
    assert not r.ok and r.ratio == pytest.approx(1.0)


def _bumps(d1, d2, axis):
    """1 ns on the grid; +d1, +d2 ns at the two midpoints along `axis`."""
    m1, m2 = math.sqrt(2.0), math.sqrt(8.0)

    def f(s, c):
        x = s if axis == 0 else c
        return 1.0 + d1 * np.isclose(x, m1) + d2 * np.isclose(x, m2)
    return f


@pytest.mark.parametrize("axis", [0, 1])
def test_density_worst_pick_both_orders(axis):
    i, j = [1.0, 2.0, 4.0], [1.0, 4.0]
    i1, i2 = (i, j) if axis == 0 else (j, i)
    a = index_density_error(_bumps(0.003, 0.002, axis), i1, i2)
    b = index_density_error(_bumps(0.002, 0.003, axis), i1, i2)
    assert a.where[axis] == pytest.approx(math.sqrt(2.0)) and a.ps == pytest.approx(3.0)
    assert b.where[axis] == pytest.approx(math.sqrt(8.0)) and b.ps == pytest.approx(3.0)


def test_density_worst_is_by_allowance_not_by_ps():
    m1, m2 = math.sqrt(2.0), math.sqrt(8.0)

    def f(s, c):
        g = np.where(s <= 2.0, 10.0, 10.0 - 4.5 * (s - 2.0))  # linear on each interval
        return g + 0.08 * np.isclose(s, m1) + 0.06 * np.isclose(s, m2) + 0.0 * c
    r = index_density_error(f, [1.0, 2.0, 4.0], [1.0, 4.0])
    # m1: 80 ps of 10080 ps (ratio 0.79); m2: 60 ps of about 6333 ps (ratio 0.95)
    assert r.where[0] == pytest.approx(m2) and r.ps == pytest.approx(60.0)


def test_density_rejects_bad_f():
    with pytest.raises(TableError):
        index_density_error(lambda s, c: s * np.nan, [1.0, 2.0], [1.0, 2.0])
    with pytest.raises(TableError):
        index_density_error(lambda s, c: np.zeros(3), [1.0, 2.0], [1.0, 2.0])
