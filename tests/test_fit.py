"""Fitting the forms."""
import dataclasses
from pathlib import Path

import numpy as np
import pytest

from dolem import fit, measure, mle, points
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
    # the first starting shape (0.0, 0.4, 0.02, 0.0, 0.0, 3.0), perturbed, with a sharper knee
    shape = dict(zip(mle.SLEW.params, (0.2, 0.5, 0.03, 0.3, 0.05, 4.5)))
    t = mle.physical_transition(8.0, 2.0, shape, S, C)
    S0, S1, got, worst = fit.fit_transition(S, C, t, 5.0, 2.0)
    assert (S0, S1) == pytest.approx((8.0, 2.0), rel=1e-6)
    assert [got[k] for k in mle.SLEW.params] == pytest.approx(list(shape.values()), rel=1e-5, abs=1e-6)
    assert worst < 1e-6


def test_fit_transition_holds_a_given_knee():
    """With the knee power given, n is no parameter: a form made at n = 3 comes back with n = 3
    exactly, and one made at n = 6 does not fit it."""
    shape = dict(zip(mle.SLEW.params, (0.2, 0.5, 0.03, 0.3, 0.05, 3.0)))
    t = mle.physical_transition(8.0, 2.0, shape, S, C)
    S0, S1, got, worst = fit.fit_transition(S, C, t, 5.0, 2.0, knee=3.0)
    assert got["n"] == 3.0 and list(got) == list(mle.SLEW.params)
    assert (S0, S1) == pytest.approx((8.0, 2.0), rel=1e-6) and worst < 1e-6
    sharp = mle.physical_transition(8.0, 2.0, dict(shape, n=6.0), S, C)
    *_, got, worst = fit.fit_transition(S, C, sharp, 5.0, 2.0, knee=3.0)
    assert got["n"] == 3.0 and worst > 1e-3


def test_knee_power_sharpens_the_corner():
    """At the knee x = x0, F = 2^(m/n) (m2 = 0): a larger n keeps T nearer T0 there, and far below
    the knee F - 1 falls as (x/x0)^n."""
    shape = dict(zip(mle.SLEW.params, (0.0, 0.5, 0.0, 0.0, 0.0, 3.0)))
    S1, c = 2.0, 1.0
    knee = S1 * (c + 1.0)  # slew at x = x0 = 1 with cx = 1 fF
    for n in (3.0, 6.0):
        assert mle.slew_factor(dict(shape, n=n), knee, c, S1) == pytest.approx(2 ** (0.5 / n), rel=1e-12)
        low = mle.slew_factor(dict(shape, n=n), knee / 10, c, S1) - 1
        assert low == pytest.approx(0.5 * 10 ** -n / n, rel=1e-3)


def test_nan_in_measured_values_fails():
    y = mle.physical_transition(8.0, 2.0, dict(zip(mle.SLEW.params, (0.2, 0.5, 0.03, 0.3, 0.05, 3.0))), S, C)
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


# one optimum whatever the last bits

MEASUREMENTS = Path(__file__).resolve().parents[1] / "measurements"
ARCS = (
    # transition fit with a limit outside the form (m -> 0, follow -> inf, cx -> 0) that some starts run to
    ("sky130_fd_sc_hd/plain/ff_n40C_1v95/xnor2_1", "B-Y-rise-A1"),
    # a well-conditioned arc
    ("sky130_fd_sc_hd/plain/tt_025C_1v80/inv_1", "A-Y-fall-none"),
    # a knee sharper than n = 3, where the input ramp ends inside the output's window
    ("sky130_fd_sc_hd/extracted/tt_025C_1v80/o211ai_1", "A2-Y-rise-A10B11C11"),
)


def refit(rows, order, move):
    s = np.array([r.slew_ps for r in rows])[order]
    c = np.array([r.load_fF for r in rows])[order]
    d = np.array([r.delay_ps for r in rows])[order] * (1 + move)
    t = np.array([r.transition_ps for r in rows])[order] * (1 + move)
    D0, K, ramp, _ = fit.fit_delay(s, c, d, 5.0, 2.0)
    S0, S1, slew, _ = fit.fit_transition(s, c, t, 5.0, 2.0)
    return dict(D0=D0, K=K, S0=S0, S1=S1, **{f"r.{k}": v for k, v in ramp.items()},
                **{f"s_r.{k}": v for k, v in slew.items()}), (D0, K, ramp, S0, S1, slew)


def tables(fitted, rows):
    """Delay and transition over a 40 x 40 grid spanning the arc's fit points (what Liberty prints)."""
    D0, K, ramp, S0, S1, slew = fitted
    s = np.geomspace(min(r.slew_ps for r in rows), max(r.slew_ps for r in rows), 40)[:, None]
    c = np.geomspace(min(r.load_fF for r in rows), max(r.load_fF for r in rows), 40)[None, :]
    return np.concatenate([mle.physical_delay(D0, K, ramp, s, c).ravel(),
                           mle.physical_transition(S0, S1, slew, s, c).ravel()])


@pytest.mark.parametrize("folder, arc", ARCS)
def test_refit_lands_on_one_optimum(folder, arc):
    rows = [r for r in measure.read_csv(MEASUREMENTS / folder / "measure.csv") if r.arc == arc and r.role == "fit"]
    assert len(rows) == 28
    forward = np.arange(len(rows))
    first, model = refit(rows, forward, 0.0)
    print(f"{folder} {arc}: " + ", ".join(f"{k} {v:.6g}" for k, v in first.items()))
    for order, move in ((forward[::-1], 0.0), (forward, 1e-12), (forward[::-1], -1e-12)):
        again, again_model = refit(rows, order, move)
        # A shape parameter moves along its valley floor by up to 1e-6 (delay ln_k, transition follow
        # near zero), the model's values by 3e-8.
        lines = ("D0", "K", "S0", "S1")
        assert [again[k] for k in lines] == pytest.approx([first[k] for k in lines], rel=1e-7)
        assert [f"{again[k]:.4g}" for k in lines] == [f"{first[k]:.4g}" for k in lines]
        assert again == pytest.approx(first, rel=1e-5, abs=1e-8)
        assert tables(again_model, rows) == pytest.approx(tables(model, rows), rel=1e-7)


STAGED = (
    # Listed miss (dolem:miss:staged-refit): the output stage's delay line is nearly flat along D0
    # against d1 here (cp 0.05 fF, below every load), and stage 1's transition carries the
    # refit's 1e-12 moves into its slews, so D0 moves by up to 1e-4 ps and its fourth digit flips.
    pytest.param("sky130_fd_sc_hd/plain/ff_n40C_1v95/xnor2_1", "B-Y-rise-A1",
                 marks=pytest.mark.xfail(strict=True, reason="D0 moves by up to 1e-4 ps under 1e-12 moves")),
    ("sg13g2_stdcell/plain/typ_1p20V_25C/buf_8", "A-X-fall-none"),
)


def staged_refit(rows, order, move):
    """points.fit_arcs on the arc's fit points in `order` and its stage runs, every time moved by
    (1 + move): stage 1's figures, the output stage's lines, and the composed model on a grid."""
    fit_rows = [rows[i] for i in order if rows[i].role == "fit"]
    moved = [dataclasses.replace(r, delay_ps=r.delay_ps * (1 + move), transition_ps=r.transition_ps * (1 + move),
                                 inner_delay_ps=r.inner_delay_ps * (1 + move),
                                 inner_transition_ps=r.inner_transition_ps * (1 + move))
             for r in fit_rows + [r for r in rows if r.role == "stage"]]
    (arc,) = points.fit_arcs(moved, "cell", 5.0, 2.0)
    stage = arc["stage1"]
    figures = dict(D0=arc["D0"], K=arc["K"], S0=arc["S0"], S1=arc["S1"], D_step=stage["D_step"], K1=stage["K1"],
                   T0=stage["T0"])
    delay, transition = points.stage_models(arc)
    s = np.geomspace(min(r.slew_ps for r in fit_rows), max(r.slew_ps for r in fit_rows), 40)[:, None]
    c = np.geomspace(min(r.load_fF for r in fit_rows), max(r.load_fF for r in fit_rows), 40)[None, :]
    return figures, np.concatenate([delay(s, c).ravel(), transition(s, c).ravel()])


@pytest.mark.parametrize("folder, arc", STAGED)
def test_staged_refit_lands_on_one_optimum(folder, arc):
    rows = [r for r in measure.read_csv(MEASUREMENTS / folder / "measure.csv")
            if r.arc == arc and r.role in ("fit", "stage")]
    assert sum(r.role == "fit" for r in rows) == 28 and sum(r.role == "stage" for r in rows) == 3
    forward = np.arange(len(rows))
    first, model = staged_refit(rows, forward, 0.0)
    print(f"{folder} {arc}: " + ", ".join(f"{k} {v:.6g}" for k, v in first.items()))
    for order, move in ((forward[::-1], 0.0), (forward, 1e-12), (forward[::-1], -1e-12)):
        again, again_model = staged_refit(rows, order, move)
        assert again == pytest.approx(first, rel=1e-7)
        assert [f"{again[k]:.4g}" for k in first] == [f"{first[k]:.4g}" for k in first]
        assert again_model == pytest.approx(model, rel=1e-7)


def test_xnor2_1_transition_lands_on_the_domain_edge():
    """The single-stage transition fit on the fit points of an arc that the project now fits as two
    stages (xnor2_1 B-Y-rise-A1 at ff_n40C_1v95, through the inner NAND), kept as a case of a limit
    outside the form. Unbounded, most starts crawl toward m -> 0, follow -> inf, cx -> 0 and stop
    where the last bits say. On the domain, the crawl ends at its edge: follow within 2e-4 of
    20 ps^0.2 and ln cx within 1e-6 of -8 (refits of the rows reversed and moved by 1e-12 land within
    1e-4 and 3e-7 of them, and S0 within 1e-8 ps), n 2.674, S0 8.9717 ps, worst 0.3025."""
    rows = [r for r in measure.read_csv(MEASUREMENTS / ARCS[0][0] / "measure.csv")
            if r.arc == ARCS[0][1] and r.role == "fit"]
    s, c, t = ([getattr(r, k) for r in rows] for k in ("slew_ps", "load_fF", "transition_ps"))
    S0, S1, slew, worst = fit.fit_transition(s, c, t, 5.0, 2.0)
    assert S0 == pytest.approx(8.9717, abs=1e-4) and S1 == pytest.approx(9.3847, abs=1e-4)
    assert slew["follow"] == pytest.approx(20.0, abs=2e-4) and slew["ln_cx"] == pytest.approx(-8.0, abs=1e-6)
    assert slew["n"] == pytest.approx(2.674, abs=1e-3)
    assert worst == pytest.approx(0.3025, abs=1e-4)


def test_every_start_inside_its_domain():
    for shape in (mle.DELAY, mle.SLEW):
        for start in shape.starts:
            assert all(lower < v < upper for v, (lower, upper) in zip(start, shape.bounds)), (shape.name, start)
    assert all(mle.SLEW_CP_BOUNDS[0] < v < mle.SLEW_CP_BOUNDS[1] for v in mle.SLEW_CP_STARTS)


def test_a_start_still_moving_is_refused():
    """1/sqrt(1 + v^2) against zero: the cost falls for ever as |v| grows, so no start converges."""
    y = np.zeros(3)
    with pytest.raises(FitError, match=r"runaway: no start converged \(2 tried, 2 still moving\)"):
        fit._least_squares(("v",), lambda v: np.ones(3) / np.sqrt(1 + v[0] ** 2), [(1.0,), (-1.0,)], y, 5.0, 2.0,
                           "runaway")


def two_optima(a):
    """Normalised residuals (v^2 - 4, a (1 + v/2)): optima near v = +2 (cost 4 a^2) and v = -2 (cost 0)."""
    def model(v):
        return 2.0 * np.array([v[0] ** 2 - 4.0, a * (1.0 + v[0] / 2.0)])  # the allowance is 2 ps at y = 0
    return model


@pytest.mark.parametrize("difference, starts, kept", [
    (0.9e-6, [(1.0,), (-1.0,)], +2.0),   # tied: the first start's
    (1.1e-6, [(1.0,), (-1.0,)], -2.0),   # just past: the lower cost
    (0.9e-6, [(-1.0,), (1.0,)], -2.0),
    (1.1e-6, [(-1.0,), (1.0,)], -2.0),
])
def test_tied_optima_keep_the_first_start(difference, starts, kept):
    a = np.sqrt(difference / 4.0)
    got, _ = fit._least_squares(("v",), two_optima(a), starts, np.zeros(2), 5.0, 2.0, "tie")
    assert got["v"] == pytest.approx(kept, abs=1e-3)


def test_unmoved_parameter_named_alone():
    # b moves nothing; a moves the points a little (column norm 0.5)
    x = np.array([1.0, 2.0])
    with pytest.raises(FitError, match=r"do not move parameter\(s\) b$"):
        fit.rank_check(lambda v: 0.5 / np.sqrt(5.0) * v[0] * x + 0.0 * v[1], [1.0, 1.0], ("a", "b"), "planted")


@pytest.mark.parametrize("ratio, passes", [(2e-7, True), (0.5e-7, False)])
def test_rank_tolerance_either_side(ratio, passes):
    """Two unit columns at an angle theta have singular values sqrt(2)cos(theta/2) and
    sqrt(2)sin(theta/2); their ratio is tan(theta/2)."""
    theta = 2 * np.arctan(ratio)
    x = np.array([1.0, 0.0])

    def resid(v):
        return v[0] * x + v[1] * np.array([np.cos(theta), np.sin(theta)])

    if passes:
        assert fit.rank_check(resid, [1.0, 1.0], ("a", "b"), "angle") == 2
    else:
        with pytest.raises(FitError, match="rank 1 < 2"):
            fit.rank_check(resid, [1.0, 1.0], ("a", "b"), "angle")
