"""Fitting the delay and transition forms."""
from __future__ import annotations

import warnings

import lmfit
import numpy as np

from . import mle

RANK_TOL = 1e-7  # singular values below this share of the largest count as zero
# A start has converged when a step changes the cost, or the parameters, by less than CONVERGED
# (relative), within EVALUATIONS model evaluations per parameter. Optima whose costs (squared
# residuals in units of the bound) differ by less than TIED times the larger of the lowest cost and
# one are tied, far below anything a gate reads, and the first start's is kept.
CONVERGED = 1e-12
EVALUATIONS = 1000
TIED = 1e-6


class FitError(Exception):
    pass


def allowance(y, pct: float, ps: float):
    return np.maximum(pct / 100.0 * np.abs(y), ps)


def _jacobian(fun, x, h=1e-6):
    f0 = fun(x)
    J = np.empty((f0.size, x.size))
    for i in range(x.size):
        step = h * max(1.0, abs(x[i]))
        xp = x.copy()
        xp[i] += step
        xm = x.copy()
        xm[i] -= step
        J[:, i] = (fun(xp) - fun(xm)) / (2 * step)
    return J


def rank_check(fun, x, names, what: str) -> int:
    """Raise FitError when the Jacobian of `fun` at x has lower rank than len(x).

    Columns are scaled to unit length first, so the test reads how nearly one
    parameter's effect is a combination of the others', whatever their units."""
    J = _jacobian(fun, np.asarray(x, float))
    norms = np.linalg.norm(J, axis=0)
    if np.any(norms == 0) or not np.all(np.isfinite(norms)):
        zero = [n for n, v in zip(names, norms) if not v > 0]
        raise FitError(f"{what}: the points do not move parameter(s) {', '.join(zero)}")
    sv = np.linalg.svd(J / norms, compute_uv=False)
    if not np.all(np.isfinite(sv)) or sv[0] == 0:
        raise FitError(f"{what}: Jacobian is not finite or zero")
    rank = int(np.sum(sv > RANK_TOL * sv[0]))
    if rank < len(names):
        raise FitError(f"{what}: Jacobian rank {rank} < {len(names)} parameters ({', '.join(names)}); "
                       f"the points do not identify the form")
    return rank


def points(s, c, y, what: str):
    """The three columns as float arrays; empty, unequal or non-finite input fails."""
    s, c, y = (np.asarray(a, float) for a in (s, c, y))
    if s.ndim != 1 or not (s.size == c.size == y.size) or s.size == 0:
        raise FitError(f"{what}: slews, loads and values must be equal, non-empty lists "
                       f"({s.size}, {c.size}, {y.size})")
    bad = ~(np.isfinite(s) & np.isfinite(c) & np.isfinite(y))
    if bad.any():
        i = int(np.argmax(bad))
        raise FitError(f"{what}: point {i} ({s[i]} ps, {c[i]} fF) is not finite: {y[i]}")
    if np.any(s <= 0) or np.any(c <= 0):
        raise FitError(f"{what}: slews and loads must be positive")
    return s, c, y


def _least_squares(names, model, starts, y, pct, ps, what, bounds=None):
    """lmfit over each start in order; returns (the optimum kept, its worst normalised residual).

    Kept is the first start's optimum among those that converged, pass the rank check and lie
    within TIED of the lowest such cost."""
    scale = allowance(y, pct, ps)

    def normalised(v):
        return (model(v) - y) / scale

    results, moving = [], 0
    for start in starts:
        params = lmfit.Parameters()
        for name, value, (lower, upper) in zip(names, start, bounds or [(-np.inf, np.inf)] * len(names)):
            params.add(name, value=float(value), min=lower, max=upper)

        def resid(p):
            return normalised(np.array([p[name].value for name in names]))

        with warnings.catch_warnings():
            warnings.simplefilter("ignore", RuntimeWarning)
            try:
                res = lmfit.minimize(resid, params, method="leastsq", max_nfev=EVALUATIONS * len(names),
                                     ftol=CONVERGED, xtol=CONVERGED)
            except (ValueError, FloatingPointError):
                continue

        # Refuse a start that is still moving: where it stopped would rest on the arithmetic's last
        # bits, not on the points.
        if not res.success:
            moving += 1
            continue
        v = np.array([res.params[name].value for name in names])
        r = normalised(v)
        if not np.all(np.isfinite(r)):
            continue
        results.append((float(r @ r), v))
    if not results:
        raise FitError(f"{what}: no start converged ({len(starts)} tried, {moving} still moving)")

    # Refuse optima that the points do not identify, such as a knee past every point.
    accepted, refused = [], None
    for cost, v in results:
        try:
            rank_check(normalised, v, names, what)
        except FitError as e:
            refused = refused or e
            continue
        accepted.append((cost, v))
    if not accepted:
        raise refused

    # Keep the first start's optimum among those tied with the lowest cost.
    lowest = min(cost for cost, _ in accepted)
    v = next(v for cost, v in accepted if cost - lowest <= TIED * max(lowest, 1.0))
    return dict(zip(names, v)), float(np.max(np.abs(normalised(v))))


def _delay_model(s, c):
    """The delay form as a function of (D0, K, shape parameters in mle.DELAY order)."""
    def model(v):
        return mle.physical_delay(v[0], v[1], dict(zip(mle.DELAY.params, v[2:])), s, c)
    return model


def fit_delay(s, c, d, pct, ps, what="delay", fast=None):
    """(D0, K, shape dict, worst normalised fit residual) for points (s ps, c fF, d ps).

    D0 and K start from a line through the fastest-slew points (or the points `fast` marks); the
    shape from mle.DELAY.starts in order."""
    s, c, d = points(s, c, d, what)
    names = ("D0", "K") + mle.DELAY.params
    fast = s <= s.min() * (1 + 1e-9) if fast is None else np.asarray(fast, bool)
    if fast.sum() >= 2 and np.ptp(c[fast]) > 0:
        slope, intercept = np.polyfit(c[fast], d[fast], 1)
    else:
        slope, intercept = np.ptp(d) / np.ptp(c), float(np.min(d))
    starts = [(intercept, slope) + shape for shape in mle.DELAY.starts]
    bounds = ((-np.inf, np.inf),) * 2 + mle.DELAY.bounds
    vals, worst = _least_squares(names, _delay_model(s, c), starts, d, pct, ps, what, bounds)
    return vals["D0"], vals["K"], {k: vals[k] for k in mle.DELAY.params}, worst


def standard_errors(fun, x, names, what: str) -> dict:
    """One standard error of each parameter at the fit x of the normalised residual `fun`:
    sqrt of the diagonal of s2 (J^T J)^-1, s2 = r.r / (points - parameters)."""
    x = np.asarray(x, float)
    r = fun(x)
    dof = r.size - x.size
    if dof <= 0:
        raise FitError(f"{what}: {r.size} points leave no degree of freedom for {x.size} parameters")
    J = _jacobian(fun, x)
    try:
        cov = np.linalg.inv(J.T @ J) * float(r @ r) / dof
    except np.linalg.LinAlgError:
        raise FitError(f"{what}: singular Jacobian; no standard error") from None
    var = np.diag(cov)
    if not np.all(np.isfinite(var)) or np.any(var < 0):
        raise FitError(f"{what}: standard errors not finite")
    return dict(zip(names, np.sqrt(var)))


def slope_error(s, c, d, D0, K, shape, pct, ps, what="delay") -> float:
    """One standard error (ps/fF) of the step-delay slope K of a delay fit (fit_delay's
    D0, K and shape), from the fit's residuals in units of the bound."""
    s, c, d = points(s, c, d, what)
    names = ("D0", "K") + mle.DELAY.params
    scale = allowance(d, pct, ps)
    model = _delay_model(s, c)
    x = [D0, K] + [shape[n] for n in mle.DELAY.params]
    return float(standard_errors(lambda v: (model(v) - d) / scale, x, names, what)["K"])


def fit_transition(s, c, t, pct, ps, what="transition", knee=None):
    """(S0, S1, shape dict, worst normalised fit residual) for points (s ps, c fF, t ps).

    The step line is fitted as S1*(C + cp) (cp > 0 through ln cp) and returned
    as S0 = S1*cp and S1. The knee power n is fitted, or held at `knee` when given."""
    s, c, t = points(s, c, t, what)
    fitted = tuple(p for p in mle.SLEW.params if knee is None or p != "n")
    names = ("S1", "ln_cp") + fitted
    s1 = np.ptp(t) / np.ptp(c) if np.ptp(c) > 0 else float(np.max(t))
    held = {} if knee is None else {"n": float(knee)}
    starts = [(s1, lcp) + tuple(v for p, v in zip(mle.SLEW.params, st) if p in fitted)
              for lcp in mle.SLEW_CP_STARTS for st in mle.SLEW.starts]
    bounds = ((-np.inf, np.inf), mle.SLEW_CP_BOUNDS) + tuple(b for p, b in zip(mle.SLEW.params, mle.SLEW.bounds)
                                                             if p in fitted)

    def model(v):
        shape = dict(zip(fitted, v[2:]), **held)
        return mle.physical_transition(v[0] * np.exp(v[1]), v[0], shape, s, c)

    vals, worst = _least_squares(names, model, starts, t, pct, ps, what, bounds)
    S1 = vals["S1"]
    shape = dict({k: vals[k] for k in fitted}, **held)
    return S1 * np.exp(vals["ln_cp"]), S1, {k: shape[k] for k in mle.SLEW.params}, worst


def fit_stage_delay(s, d, s_anchor: float, d_anchor: float, pct, ps, what="stage 1 delay"):
    """(the ramp shape in mle.INNER_DELAY order, D1(0) ps, worst normalised fit residual) of stage 1's
    delay, the line through the anchor (s_anchor ps, d_anchor ps) of the stage runs:
    D1(s) = d_anchor + r1(s) - r1(s_anchor)."""
    s, _, d = points(s, np.ones_like(np.asarray(s, float)), d, what)
    if not (np.isfinite(s_anchor) and np.isfinite(d_anchor) and s_anchor > 0):
        raise FitError(f"{what}: anchor ({s_anchor} ps, {d_anchor} ps) is not a point")
    names = mle.INNER_DELAY.params

    def model(v):
        shape = dict(zip(names, v))
        return d_anchor + mle.inner_ramp(shape, s) - mle.inner_ramp(shape, s_anchor)

    vals, worst = _least_squares(names, model, mle.INNER_DELAY.starts, d, pct, ps, what, mle.INNER_DELAY.bounds)
    return vals, d_anchor - float(mle.inner_ramp(vals, s_anchor)), worst


def fit_stage_transition(s, t, pct, ps, what="stage 1 transition"):
    """(T0 ps, the shape in mle.INNER_SLEW order, worst normalised fit residual) of stage 1's
    transition at input slews s (ps)."""
    s, _, t = points(s, np.ones_like(np.asarray(s, float)), t, what)
    names = ("ln_T0",) + mle.INNER_SLEW.params
    first = float(np.min(t[s <= s.min() * (1 + 1e-9)]))
    if not first > 0:
        raise FitError(f"{what}: transition {first} ps at the fastest slew")
    starts = [(np.log(first),) + st for st in mle.INNER_SLEW.starts]

    def model(v):
        return mle.inner_transition(np.exp(v[0]), dict(zip(mle.INNER_SLEW.params, v[1:])), s)

    bounds = ((np.log(first) - 5.0, np.log(first) + 5.0),) + mle.INNER_SLEW.bounds
    vals, worst = _least_squares(names, model, starts, t, pct, ps, what, bounds)
    return float(np.exp(vals["ln_T0"])), {k: vals[k] for k in mle.INNER_SLEW.params}, worst
