"""Table index and bilinear interpolation."""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

import numpy as np


class TableError(ValueError):
    """A table, index or point that can't be interpolated."""


def geometric_index(lo: float, hi: float, n: int) -> np.ndarray:
    """n points from lo to hi with a constant ratio; both ends are exact."""
    if not (np.isfinite(lo) and np.isfinite(hi)) or lo <= 0 or hi <= lo:
        raise TableError(f"geometric index needs 0 < lo < hi, got lo={lo}, hi={hi}")
    if int(n) != n or n < 2:
        raise TableError(f"geometric index needs an integer n >= 2, got {n}")
    n = int(n)
    x = lo * (hi / lo) ** (np.arange(n) / (n - 1))
    x[0], x[-1] = lo, hi
    return x


def _axis(index, name: str) -> np.ndarray:
    a = np.asarray(index, dtype=float)
    if a.ndim != 1 or a.size < 2:
        raise TableError(f"{name} must be a list of at least 2 values, got shape {a.shape}")
    if not np.all(np.isfinite(a)):
        raise TableError(f"{name} holds a value that is not finite: {a.tolist()}")
    if not np.all(np.diff(a) > 0):
        raise TableError(f"{name} is not strictly increasing: {a.tolist()}")
    return a


def check(index_1, index_2, values) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The table as float arrays; TableError if an index is not strictly
    increasing, the shape does not match or a value is not finite."""
    i1 = _axis(index_1, "index_1")
    i2 = _axis(index_2, "index_2")
    try:
        v = np.asarray(values, dtype=float)
    except ValueError as e:  # ragged rows
        raise TableError(f"values are not a rectangular table: {e}") from None
    if v.shape != (i1.size, i2.size):
        raise TableError(f"values have shape {v.shape}, index_1 x index_2 is {(i1.size, i2.size)}")
    if not np.all(np.isfinite(v)):
        raise TableError("values hold an entry that is not finite")
    return i1, i2, v


def _bracket(axis: np.ndarray, x: float) -> tuple[int, float]:
    """Lower index of the interval used for x and x's fraction along it
    (below 0 or above 1 outside the axis: first or last interval)."""
    i = int(np.searchsorted(axis, x, side="right")) - 1
    i = min(max(i, 0), axis.size - 2)
    return i, (x - axis[i]) / (axis[i + 1] - axis[i])


def _point(x, name: str) -> float:
    try:
        x = float(x)
    except (TypeError, ValueError):
        raise TableError(f"{name} is not a number: {x!r}") from None
    if not np.isfinite(x):
        raise TableError(f"{name} is not finite: {x}")
    return x


def interpolate(index_1, index_2, values, x1: float, x2: float) -> float:
    """Bilinear value of the table at (x1, x2), values[i][j] at (index_1[i], index_2[j]);
    outside an axis, linear extrapolation from its first or last interval, as OpenSTA reads
    a table_lookup table (tests/test_liberty.py compares the two)."""
    i1, i2, v = check(index_1, index_2, values)
    x1, x2 = _point(x1, "x1"), _point(x2, "x2")
    a, t = _bracket(i1, x1)
    b, u = _bracket(i2, x2)
    return float((1 - t) * (1 - u) * v[a, b] + t * (1 - u) * v[a + 1, b]
                 + (1 - t) * u * v[a, b + 1] + t * u * v[a + 1, b + 1])


@dataclass(frozen=True)
class DensityError:
    """Worst cell midpoint of an index: error in % of the model and in ps,
    the point (slew, load) and the error over its allowance (<= 1 passes)."""
    pct: float
    ps: float
    where: tuple[float, float]
    ratio: float

    @property
    def ok(self) -> bool:
        return self.ratio <= 1.0


def index_density_error(f: Callable, index_1, index_2, pct: float = 1.0, ps: float = 0.4,
                        unit_ps: float = 1000.0) -> DensityError:
    """Interpolation of f's grid values against f at every cell's geometric midpoint.

    f(slew, load) takes arrays in the library's units and returns values in
    the library's time unit, `unit_ps` ps each (1000 for ns). The worst point
    is the one with the largest |error| / max(pct/100*|f|, ps)."""
    i1, i2 = _axis(index_1, "index_1"), _axis(index_2, "index_2")
    if pct < 0 or ps < 0 or (pct == 0 and ps == 0):
        raise TableError(f"bound needs pct >= 0 and ps >= 0, not both 0: pct={pct}, ps={ps}")
    s, c = np.meshgrid(i1, i2, indexing="ij")
    grid = np.asarray(f(s, c), dtype=float) * unit_ps
    m1 = np.sqrt(i1[:-1] * i1[1:])
    m2 = np.sqrt(i2[:-1] * i2[1:])
    ms, mc = np.meshgrid(m1, m2, indexing="ij")
    true = np.asarray(f(ms, mc), dtype=float) * unit_ps
    if grid.shape != s.shape or true.shape != ms.shape:
        raise TableError("f(slew, load) must return one value per point")
    if not (np.all(np.isfinite(grid)) and np.all(np.isfinite(true))):
        raise TableError("f(slew, load) returned a value that is not finite")
    # bilinear at a cell midpoint: fractions along each axis of the geometric midpoint
    t = ((m1 - i1[:-1]) / (i1[1:] - i1[:-1]))[:, None]
    u = ((m2 - i2[:-1]) / (i2[1:] - i2[:-1]))[None, :]
    interp = ((1 - t) * (1 - u) * grid[:-1, :-1] + t * (1 - u) * grid[1:, :-1]
              + (1 - t) * u * grid[:-1, 1:] + t * u * grid[1:, 1:])
    err = np.abs(interp - true)
    allow = np.maximum(pct / 100.0 * np.abs(true), ps)
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(allow > 0, err / allow, np.where(err > 0, np.inf, 0.0))
    k = np.unravel_index(int(np.argmax(ratio)), ratio.shape)
    pct_k = float(100.0 * err[k] / abs(true[k])) if true[k] != 0 else float("inf")
    return DensityError(pct=pct_k, ps=float(err[k]), where=(float(ms[k]), float(mc[k])),
                        ratio=float(ratio[k]))
