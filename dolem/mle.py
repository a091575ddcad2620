"""Modified Logical Effort model of an arc."""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

FORMS_CHOSEN_BY = (
    "16 x 16 index plus 15 x 15 midpoint ngspice sweeps of sky130_fd_sc_hd inv_1, nand3_1, a21oi_2 "
    "(every arc, edge and side state) at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, inv_8 at "
    "tt_025C_1v80, and the extracted o211ai_1 at tt_025C_1v80 for the transition's knee power; see "
    "reports/forms.md"
)


# the transition's knee power where it is not fitted: stage 1 and a staged arc's output stage
KNEE_POWER = 3.0


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Shape:
    """A form's shape: parameter names, their domain (lower, upper) and a fixed, ordered list of
    starting values inside it."""

    name: str
    params: tuple[str, ...]
    bounds: tuple[tuple[float, float], ...]
    starts: tuple[tuple[float, ...], ...]


# Delay, 8 coefficients with D0 and K:
#   D = D0 + K*C + d1*C/(C + cp) + s*phi(x),  x = s/(C + cp)
#   phi(x) = a0 - b*(1 - (1 + (x/k)^2)^(-m/2))/m          (b*ln(1 + (x/k)^2)/2 at m = 0)
# Step input (s = 0): D0 + K*C + d1*C/(C + cp): D0 the zero-load intercept, K the large-load
# slope, d1 the bend of the step line at small loads (inv_1 A rise at tt sits 2 ps under a
# straight line at 0.5 fF). Fast input (x << k): phi = a0. Slow input (x >> k):
# phi -> a_inf + (a0 - a_inf)*(k/x)^m, a_inf = a0 - b/m: the output follows the input (a_inf*s,
# the switching-threshold offset; delays go negative and keep their sign) plus a lag growing
# like sqrt(s*C) at m = 1/2. Knee at x = k. The ramp term s*phi vanishes at s = 0.
# Starts: a0 = 0.4; a_inf in (-0.1, 0.2); ln k in (1, 3); m in (0.5, 1); ln cp in (0, 2);
# b = (a0 - a_inf)*m; d1 = 1 ps.
# Domain: every fit of the committed sets that converged inside it sat well inside it (a0 0.2 to 0.52,
# ln k -3.6 to 9.5, ln cp -0.9 to 8.5). The bounds stop two runaways: m and b growing without end
# (a knee of zero width), and d1 and cp growing together, where d1*C/(C + cp) turns into a slope
# and a curvature of the step line.
DELAY = Shape(
    "phi",
    ("a0", "b", "ln_k", "m", "ln_cp", "d1"),
    ((-1.0, 2.0), (-5.0, 5.0), (-8.0, 12.0), (-1.0, 5.0), (-6.0, 10.0), (-1e4, 1e4)),
    tuple((a0, (a0 - ai) * m, lk, m, lc, 1.0) for a0 in (0.4,) for ai in (-0.1, 0.2) for lk in (1.0, 3.0)
          for m in (0.5, 1.0) for lc in (0.0, 2.0)),
)

# Transition, 8 coefficients with S1 and the step line's cp:
#   T = T0*F + follow*s^0.8*(1 - 1/F),  T0 = S1*(C + cp) = S0 + S1*C,
#   F = exp(m*u + m2*u^2),  u = ln(1 + (x/x0)^n)/n,  x = s/(S1*(C + cx))
# Step input: T = T0, the line of S1 and cp. At slow inputs T0*F is the lag limited by the
# output charge. Its log-log slope in x is m + 2*m2*u, so m is the slope past the knee and m2
# its drift. The knee sits at x = x0, cx sets how it moves with load, and the knee power n sets
# how sharply T leaves T0 there. follow*s^0.8 is the part that does not scale with load, where the
# output follows the input ramp. It sets the transition at small loads, and the factor 1 - 1/F
# opens it at the same knee. The exponent 0.8 is fixed; of the exponents 0.5 to 1 tried on the
# study sweeps (reports/forms.md) it came within 0.01 of the lowest worst error, and a free one
# overfitted (1.57 at ss a21oi_2 A1-Y-rise at 0.5 fF).
# n is fitted because the straight input ramp has a sharp end. While the ramp ends before the
# output's 20 % crossing, T stays at T0 whatever the slew; once the end falls inside the 20 to 80 %
# window, T climbs steeply. On the extracted o211ai_1 A2-Y-rise at tt_025C_1v80 and 0.5 fF, T is
# 119.13 ps at 10 and 19 ps and 156.87 ps at 415 ps; a fixed n = 3 rounded that corner off and read
# 148.13 ps there, 1.11 of the bound. A staged arc's output stage keeps n = KNEE_POWER: its input
# is the inner node's edge, which has no sharp end, and a fitted n there (domain 1.5 to 12) took
# sg13g2 buf_8's falling output at slow_1p08V_125C from 0.79 to 1.14 of the bound on the study
# sweep. Stage 1 keeps it too.
# Starts: ln cp in (0, 1); ln x0 in (0, 1); m in (0.4, 0.6); m2 = 0.02; ln cx = 0; follow in (0, 0.1) ps^0.2;
# n = 3.
# Domain: follow within 20 ps^0.2, about four times the value at which the output follows a 5 ns
# ramp one to one (5000^0.2 = 5.5), and cx above e^-8 fF (a thousandth of the smallest load). On some
# arcs the cost falls for ever as m, m2 -> 0 with follow*m fixed and cx -> 0, a limit outside the
# form; unbounded, the fit crawls along it and stops where the arithmetic's last bits say. The bounds
# turn that limit into one optimum on the domain's edge. n lies within 1 to 12. With a floor of 2,
# the single-stage fit of the study's synthetic two-stage arc crept toward that floor and the cx
# edge together and was still moving after its evaluations at every start; with 1 it settles at
# n = 1.98. Of the 568 transition fits of the committed sets (466 with n fitted), six staged output
# stages end on an edge: sg13g2 mux2_1 A0 and A1 falling at typ_1p20V_25C at follow = 20, and sky130
# mux2i_1 S-Y-rise-A01A10 at tt_025C_1v80 and ff_n40C_1v95, plain and extracted, at m or m2 = 3 or
# -3. The others sit inside (ln x0 -0.57 to 1.24, m -0.28 to 1.83, m2 -0.56 to 0.90, ln cx -1.26 to
# 4.31, follow -1.38 to 2.68, n 1.92 to 11.21).
SLEW = Shape(
    "psi",
    ("ln_x0", "m", "m2", "ln_cx", "follow", "n"),
    ((-10.0, 10.0), (-3.0, 3.0), (-3.0, 3.0), (-8.0, 10.0), (-20.0, 20.0), (1.0, 12.0)),
    tuple((lx, m, 0.02, 0.0, f, KNEE_POWER) for lx in (0.0, 1.0) for m in (0.4, 0.6) for f in (0.0, 0.1)),
)
SLEW_FOLLOW_EXPONENT = 0.8
SLEW_CP_STARTS = (0.0, 1.0)  # ln cp of the step line, outer loop of the transition starts
SLEW_CP_BOUNDS = (-6.0, 10.0)


# Stage 1 of a staged arc drives its inner node's own, fixed load, so its forms are the delay's and
# transition's at one load, in the input slew alone:
#   D1 = D1(0) + s*phi(s/k)                      (phi as the delay's, x = s/k in ps/ps)
#   T1 = T0*F + follow*s^0.8*(1 - 1/F),  F = exp(m*u + m2*u^2),  u = ln(1 + (s/(T0*x0))^3)/3  (n = 3)
# D1(0) comes from the stage runs, so only the ramp term phi and the transition are fitted on the
# arc's points. The domains are the single-stage forms'; the knee k is in ps and starts at e^3 and
# e^6 ps. The output stage is fitted and read at T1, the modelled transition, not at the inner
# node's measured one, which moves with the output load; the two-stage sweeps chose this over the
# measured transition and over one single-stage form across both stages (reports/forms.md,
# Two-stage arcs).
INNER_DELAY = Shape(
    "phi1",
    ("a0", "b", "ln_k", "m"),
    ((-1.0, 2.0), (-5.0, 5.0), (-8.0, 12.0), (-1.0, 5.0)),
    tuple((a0, (a0 - ai) * m, lk, m) for a0 in (0.4,) for ai in (-0.1, 0.2) for lk in (3.0, 6.0)
          for m in (0.5, 1.0)),
)
INNER_SLEW = Shape(
    "psi1",
    ("ln_x0", "m", "m2", "follow"),
    ((-10.0, 10.0), (-3.0, 3.0), (-3.0, 3.0), (-20.0, 20.0)),
    tuple((lx, m, 0.02, f) for lx in (0.0, 1.0) for m in (0.4, 0.6) for f in (0.0, 0.1)),
)


def _fade(L, m):
    """(1 - exp(-m*L/2))/m, which is L/2 at m = 0."""
    m = float(m)
    if abs(m) < 1e-9:
        return L / 2.0
    return -np.expm1(-m * L / 2.0) / m


def ramp_delay(shape: dict, s, c):
    """The delay's ramp term s*phi(x) in ps (zero at s = 0)."""
    s = np.asarray(s, float)
    c = np.asarray(c, float)
    x = s / (c + np.exp(shape["ln_cp"]))
    L = np.log1p((x / np.exp(shape["ln_k"])) ** 2)
    return s * (shape["a0"] - shape["b"] * _fade(L, shape["m"]))


def bend_delay(shape: dict, c):
    """The step line's bend d1*C/(C + cp) in ps (zero at C = 0)."""
    c = np.asarray(c, float)
    return shape["d1"] * c / (c + np.exp(shape["ln_cp"]))


def slew_factor(shape: dict, s, c, S1):
    """F, the lag factor of the transition (one at s = 0)."""
    s = np.asarray(s, float)
    c = np.asarray(c, float)
    x = s / (S1 * (c + np.exp(shape["ln_cx"])))
    n = shape["n"]
    u = np.log1p((x / np.exp(shape["ln_x0"])) ** n) / n
    return np.exp(shape["m"] * u + shape["m2"] * u * u)


def inner_ramp(shape: dict, s):
    """Stage 1's ramp term s*phi(s/k) in ps (zero at s = 0)."""
    s = np.asarray(s, float)
    L = np.log1p((s / np.exp(shape["ln_k"])) ** 2)
    return s * (shape["a0"] - shape["b"] * _fade(L, shape["m"]))


def inner_transition(T0, shape: dict, s):
    """Stage 1's transition in ps at input slew s (ps); T0 its step transition."""
    s = np.asarray(s, float)
    n = KNEE_POWER
    u = np.log1p((s / (T0 * np.exp(shape["ln_x0"]))) ** n) / n
    F = np.exp(shape["m"] * u + shape["m2"] * u * u)
    return T0 * F + shape["follow"] * s ** SLEW_FOLLOW_EXPONENT * (1.0 - 1.0 / F)


def physical_delay(D0, K, shape, s, c):
    return D0 + K * np.asarray(c, float) + bend_delay(shape, c) + ramp_delay(shape, s, c)


def physical_transition(S0, S1, shape, s, c):
    s = np.asarray(s, float)
    F = slew_factor(shape, s, c, S1)
    follow = shape["follow"] * s ** SLEW_FOLLOW_EXPONENT * (1.0 - 1.0 / F)
    return (S0 + S1 * np.asarray(c, float)) * F + follow


# evaluation from a model card

def stage_delay(stage: dict, tau: float, s):
    """Stage 1's delay in ps at input slew s (ps): tau*M_f1*(g1*h1 + p1 + q1) + tau*M_f1*r1(s)."""
    return tau * stage["M_f"] * (stage["g"] * stage["h"] + stage["p"] + stage["q"]) + inner_ramp(stage["r"], s)


def stage_transition(stage: dict, tau: float, s):
    """Stage 1's transition (its inner node's) in ps at input slew s (ps)."""
    return inner_transition(tau * stage["s_0"], stage["s_r"], s)


def delay(arc: dict, tau: float, s, c):
    """Delay in ps at input slew s (ps) and load c (fF), read through g and M_f of the card:
    tau*M_f*(g*h + p + q(h)) + tau*M_f*r(s, h). A staged arc is the sum of its stage 1 at s and
    its output stage at stage 1's transition."""
    g, mf, cin = arc["g"], arc["M_f"], arc["C_in_fF"]
    K = tau * mf * g / cin
    D0 = tau * mf * (arc["p"] + arc["q"])
    stage = arc.get("stage1")
    if stage is None:
        return physical_delay(D0, K, arc["r"], s, c)
    return stage_delay(stage, tau, s) + physical_delay(D0, K, arc["r"], stage_transition(stage, tau, s), c)


GROUP_SENSES = ("positive_unate", "negative_unate")


def group_sense(out_edge: str, in_edge: str) -> str:
    """The timing_sense of the Liberty group an arc belongs to: positive_unate where the output
    moves with the input, negative_unate where it moves against it."""
    edges = ("rise", "fall")
    if out_edge not in edges or in_edge not in edges:
        raise ModelError(f"edges {out_edge!r} and {in_edge!r} are not rise or fall")
    return "positive_unate" if out_edge == in_edge else "negative_unate"


def state_maximum(card: dict) -> dict:
    """{(pin, timing_sense, 'cell_rise'|'rise_transition'|...): f(slew ps, load fF) -> ps}: per pin,
    group sense and output edge, the pointwise maximum over the states (and input edges) that
    give it. A non_unate pin has a positive_unate and a negative_unate group, a unate pin one
    group of its own sense."""
    givers, senses = {}, {}
    for a in card["arcs"]:
        sense = group_sense(a["out_edge"], a["in_edge"])
        if a["sense"] not in (sense, "non_unate"):
            raise ModelError(f"{card['cell']} {a['key']}: a {sense} arc of a {a['sense']} pin")
        senses.setdefault(a["pin"], (a["sense"], set()))[1].add(sense)
        for kind, evaluate in ((f"cell_{a['out_edge']}", delay), (f"{a['out_edge']}_transition", transition)):
            givers.setdefault((a["pin"], sense, kind), []).append((evaluate, a))

    # a non_unate pin needs states of both senses
    for pin, (declared, found) in senses.items():
        if declared == "non_unate" and len(found) != 2:
            raise ModelError(f"{card['cell']} {pin}: a non_unate pin with {', '.join(sorted(found))} arcs only")
    tau = card["tau_ps"]
    return {key: (lambda s, c, arcs=arcs: np.max([evaluate(a, tau, s, c) for evaluate, a in arcs], axis=0))
            for key, arcs in givers.items()}


def q_term(arc: dict, tau: float, c):
    """q(h) in units of tau: the zero-load q of the card plus the step line's bend."""
    return arc["q"] + bend_delay(arc["r"], c) / (tau * arc["M_f"])


def transition(arc: dict, tau: float, s, c):
    """Output transition in ps, read through g of the card; a staged arc's output stage at stage
    1's transition."""
    g, cin = arc["g"], arc["C_in_fF"]
    S1 = tau * arc["s_1"] * g / cin
    S0 = tau * arc["s_0"]
    stage = arc.get("stage1")
    if stage is not None:
        s = stage_transition(stage, tau, s)
    return physical_transition(S0, S1, arc["s_r"], s, c)


def r_term(arc: dict, tau: float, s, c):
    """r(t_in, h) in units of tau, at slew s (ps) and load c (fF); r(0, h) = 0. For a staged arc, the
    output stage's, at stage 1's transition."""
    if arc.get("stage1") is not None:
        s = stage_transition(arc["stage1"], tau, s)
    return ramp_delay(arc["r"], s, c) / (tau * arc["M_f"])


def max_capacitance(card: dict, max_transition_ps: float, steps: int = 400) -> float:
    """The load (fF) at which the slowest modelled transition of the cell (every pin, state
    and edge), at an input slew of max_transition_ps, first reaches max_transition_ps; the
    index's top load where it never does."""
    transitions = [f for (_, _, kind), f in state_maximum(card).items() if kind.endswith("_transition")]
    loads = card["index"]["loads_fF"]
    if not transitions or not max_transition_ps > 0:
        raise ModelError(f"{card['cell']}: no transition model, or a limit of {max_transition_ps} ps")
    grid = np.geomspace(loads[0], loads[-1], steps)
    slowest = np.max([f(max_transition_ps, grid) for f in transitions], axis=0)
    reached = np.nonzero(slowest >= max_transition_ps)[0]
    if reached.size == 0:
        return float(loads[-1])
    first = int(reached[0])
    if first == 0:
        raise ModelError(f"{card['cell']}: transition {slowest[0]:.4g} ps at {loads[0]:g} fF already reaches "
                         f"{max_transition_ps:g} ps")

    def excess(load):
        return max(float(f(max_transition_ps, load)) for f in transitions) - max_transition_ps

    return float(brentq(excess, grid[first - 1], grid[first], xtol=1e-9))
