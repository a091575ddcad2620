"""Fitting the forms."""
import numpy as np
import pytest

from dolem import fit, mle, points
from dolem.fit import FitError

S, C = points.as_array(points.fit_points(points.index(10.0, 1500.0, 300.0)))


def cubic_in_slew(levels):
    """a + b*s + c*s^2 + d*s^3 at 4 loads per slew level, s in ns; residual against y = 1 + s."""
    s = np.repeat(levels, 4)

    def resid(x):
        return x[0] + x[1] * s + x[2] * s ** 2 + x[3] * s ** 3 - (1.0 + s)
    return resid


X0, ABCD = [1.0, 1.0, 0.0, 0.0], ("a", "b", "c", "d")


def test_rank_check_three_levels_fails():
    with pytest.raises(FitError, match=r"planted: Jacobian rank 3 < 4 parameters \(a, b, c, d\)"):
        fit.rank_check(cubic_in_slew([0.01, 0.3, 1.5]), X0, ABCD, "planted")


def test_rank_check_five_levels_passes():
    assert fit.rank_check(cubic_in_slew([0.01, 0.05, 0.3, 0.8, 1.5]), X0, ABCD, "planted") == 4


def test_design_is_the_one_fitted():
    assert len(S) == 28 and points.levels(list(zip(S, C))) == (9, 9)


def test_three_level_design_fails():
    """A 3 x 3 grid that spans the table is refused before any fit (the forms' Jacobian can
    keep full rank on it, so the level count is the check that catches it)."""
    index = points.index(10.0, 1500.0, 300.0)
    grid = [(index.slews_ps[i], index.loads_fF[j]) for i in (0, 20, 39) for j in (0, 20, 39)]
    with pytest.raises(points.PointsError, match="3 slew and 3 load levels"):
        points.check_design(grid, points.heldout_points(index))


def test_fit_delay_recovers_its_own_form():
    # near the first starting shape (a0 0.4, b 0.25, ln k 1, m 0.5, ln cp 0, d1 1), perturbed
    shape = dict(zip(mle.DELAY.params, (0.45, 0.3, 1.2, 0.6, 0.3, 1.5)))
    d = mle.physical_delay(10.0, 3.0, shape, S, C)
    D0, K, got, worst = fit.fit_delay(S, C, d, 5.0, 2.0)
    assert (D0, K) == pytest.approx((10.0, 3.0), rel=1e-6)
    assert [got[k] for k in mle.DELAY.params] == pytest.approx(list(shape.values()), rel=1e-5, abs=1e-6)
    assert worst < 1e-6


def test_fit_transition_recovers_its_own_form():
    # the first starting shape (0.0, 0.4, 0.02, 0.0, 0.0), perturbed
    shape = dict(zip(mle.SLEW.params, (0.2, 0.5, 0.03, 0.3, 0.05)))
    t = mle.physical_transition(8.0, 2.0, shape, S, C)
    S0, S1, got, worst = fit.fit_transition(S, C, t, 5.0, 2.0)
    assert (S0, S1) == pytest.approx((8.0, 2.0), rel=1e-6)
    assert [got[k] for k in mle.SLEW.params] == pytest.approx(list(shape.values()), rel=1e-5, abs=1e-6)
    assert worst < 1e-6


def test_nan_in_measured_values_fails():
    y = mle.physical_transition(8.0, 2.0, dict(zip(mle.SLEW.params, (0.2, 0.5, 0.03, 0.3, 0.05))), S, C)
    y[3] = np.nan
    with pytest.raises(FitError, match="inv_1 A-Y-fall delay"):
        fit.fit_delay(S, C, y, 5.0, 2.0, "inv_1 A-Y-fall delay")
    with pytest.raises(FitError, match="inv_1 A-Y-fall transition"):
        fit.fit_transition(S, C, y, 5.0, 2.0, "inv_1 A-Y-fall transition")


def test_standard_error_of_a_line_by_hand():
    # y = a + b x on 6 points: se(b) = sqrt(s2 / Sxx), s2 = SSR / (n - 2)
    x = np.array([1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    y = np.array([2.1, 3.9, 6.2, 7.8, 10.1, 12.2])
    b, a = np.polyfit(x, y, 1)
    ssr = float(np.sum((a + b * x - y) ** 2))
    hand = np.sqrt(ssr / 4 / np.sum((x - x.mean()) ** 2))  # 0.0636
    got = fit.standard_errors(lambda v: v[0] + v[1] * x - y, [a, b], ("a", "b"), "line")
    assert got["b"] == pytest.approx(hand, rel=1e-4)


def test_standard_error_needs_a_degree_of_freedom():
    x = np.array([1.0, 2.0])
    with pytest.raises(FitError, match="no degree of freedom"):
        fit.standard_errors(lambda v: v[0] + v[1] * x - x, [0.0, 1.0], ("a", "b"), "line")


def test_slope_error_against_lmfit():
    """The slope's standard error of a noisy delay fit against lmfit's own, at the same fit."""
    import lmfit

    shape = dict(zip(mle.DELAY.params, (0.45, 0.3, 1.2, 0.6, 0.3, 1.5)))
    noise = np.random.default_rng(1).normal(0.0, 0.01, S.size)
    d = mle.physical_delay(10.0, 3.0, shape, S, C) * (1 + noise)
    D0, K, got, _ = fit.fit_delay(S, C, d, 5.0, 2.0)
    se = fit.slope_error(S, C, d, D0, K, got, 5.0, 2.0)
    names = ("D0", "K") + mle.DELAY.params
    params = lmfit.Parameters()
    for name, value in zip(names, [D0, K] + [got[n] for n in mle.DELAY.params]):
        params.add(name, value=value)
    scale = fit.allowance(d, 5.0, 2.0)

    def resid(p):
        v = [p[n].value for n in names]
        return (mle.physical_delay(v[0], v[1], dict(zip(mle.DELAY.params, v[2:])), S, C) - d) / scale

    res = lmfit.minimize(resid, params, method="leastsq")
    assert res.params["K"].value == pytest.approx(K, rel=1e-4)
    assert se == pytest.approx(res.params["K"].stderr, rel=0.05)
    assert 0 < se < 0.05 * K


def test_standard_error_of_an_unidentified_fit_fails():
    # a and b move the residual the same way: J^T J is singular
    x = np.array([1.0, 2.0, 3.0])
    with pytest.raises(FitError, match="singular Jacobian|not finite"):
        fit.standard_errors(lambda v: v[0] + v[1] + 0 * x - x, [0.0, 1.0], ("a", "b"), "line")


def test_lowest_cost_optimum_that_the_rank_check_accepts(monkeypatch):
    """y = v^2 x has two optima, v = +2 and v = -2. With the positive one refused by the rank check,
    the fit returns the negative one; with both refused, it raises the first refusal."""
    x = np.array([1.0, 2.0, 3.0])
    y = 4.0 * x

    def refuse(sign):
        def check(fun, v, names, what):
            if sign * v[0] > 0 or sign == 0:
                raise FitError(f"{what}: refused at {v[0]:+.3f}")
            return 1
        return check

    monkeypatch.setattr(fit, "rank_check", refuse(+1))
    got, worst = fit._least_squares(("v",), lambda v: v[0] ** 2 * x, [(1.0,), (-1.0,)], y, 5.0, 2.0, "two optima")
    assert got["v"] == pytest.approx(-2.0, rel=1e-6) and worst < 1e-6
    monkeypatch.setattr(fit, "rank_check", refuse(0))
    with pytest.raises(FitError, match=r"two optima: refused at \+2.000"):
        fit._least_squares(("v",), lambda v: v[0] ** 2 * x, [(1.0,), (-1.0,)], y, 5.0, 2.0, "two optima")
