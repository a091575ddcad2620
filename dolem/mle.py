"""The Modified Logical Effort model of one arc, output edge and side state.

Stage delay (architecture section 2), in ps:

    D = tau * M_f * (g*h + p + q(h) + r(t_in, h)),   h = C_L / C_in,  theta = r + q + p

q(h) is the plan's q (the step-input zero-load intercept over tau*M_f, less
p) plus the bend of the step line at small loads, which is zero at h = 0.

Output transition, in ps:

    t_out = tau * (s_1*g*h + s_0 + s_r(t_in, h))

g comes from the netlist's widths (dolem.netlist), p from the reference
inverter's p_inv and the widths; M_f, q, r, s_1, s_0 and s_r are fitted.
`delay` and `transition` read g and M_f from the model card, so a fault in a
card shows in every delay that is evaluated from it.

The forms of r and s_r are written in terms of the step line and a shape:

    D(t_in, C)  = D0 + K*C + bend(C) + ramp(t_in, C)        (r = ramp / (tau*M_f))
    t_out(t_in, C) = (S0 + S1*C) * factor(t_in, C)          (s_r = (factor - 1)*T0 / tau)

with K = tau*M_f*g/C_in, D0 = tau*M_f*(p+q), S1 = tau*s_1*g/C_in and
S0 = tau*s_0. Both ramp terms vanish at t_in = 0. The shapes are chosen on
2-D ngspice sweeps (see FORMS_CHOSEN_BY below).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

FORMS_CHOSEN_BY = (
    "16 x 16 index plus 15 x 15 midpoint ngspice sweeps of sky130_fd_sc_hd inv_1, nand3_1, a21oi_2 "
    "(every arc, edge and side state) at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, and inv_8 at "
    "tt_025C_1v80; see reports/forms.md"
)


@dataclass(frozen=True)
class Shape:
    """A form's shape: parameter names and a fixed, ordered list of starting values."""

    name: str
    params: tuple[str, ...]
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
DELAY = Shape(
    "phi",
    ("a0", "b", "ln_k", "m", "ln_cp", "d1"),
    tuple((a0, (a0 - ai) * m, lk, m, lc, 1.0) for a0 in (0.4,) for ai in (-0.1, 0.2) for lk in (1.0, 3.0)
          for m in (0.5, 1.0) for lc in (0.0, 2.0)),
)

# Transition, 6 coefficients with S1 and the step line's cp:
#   T = T0*exp(m*u + m2*u^2),  T0 = S1*(C + cp) = S0 + S1*C,  u = ln(1 + (x/x0)^4)/4,
#   x = s/(S1*(C + cx))
# Fast input: T = T0. Slow input: log-log slope m + 2*m2*u in x, about 1/2 (lag limited by the
# output charge) drifting toward 1 where the output follows the input. Knee at x = x0; the
# slew term fades with load through x (review R1).
# Starts: ln cp in (0, 1); ln x0 in (0, 1); m in (0.4, 0.6); m2 = 0.02; ln cx = 0.
SLEW = Shape(
    "psi",
    ("ln_x0", "m", "m2", "ln_cx"),
    tuple((lx, m, 0.02, 0.0) for lx in (0.0, 1.0) for m in (0.4, 0.6)),
)
SLEW_CP_STARTS = (0.0, 1.0)  # ln cp of the step line, outer loop of the transition starts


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
    """t_out / T0 (one at s = 0)."""
    s = np.asarray(s, float)
    c = np.asarray(c, float)
    x = s / (S1 * (c + np.exp(shape["ln_cx"])))
    u = np.log1p((x / np.exp(shape["ln_x0"])) ** 4) / 4.0
    return np.exp(shape["m"] * u + shape["m2"] * u * u)


def physical_delay(D0, K, shape, s, c):
    return D0 + K * np.asarray(c, float) + bend_delay(shape, c) + ramp_delay(shape, s, c)


def physical_transition(S0, S1, shape, s, c):
    return (S0 + S1 * np.asarray(c, float)) * slew_factor(shape, s, c, S1)


# --- evaluation from a model card's arc entry ---------------------------------

def delay(arc: dict, tau: float, s, c):
    """Delay in ps at input slew s (ps) and load c (fF), read through g and M_f of the card:
    tau*M_f*(g*h + p + q(h)) + tau*M_f*r(s, h)."""
    g, mf, cin = arc["g"], arc["M_f"], arc["C_in_fF"]
    K = tau * mf * g / cin
    D0 = tau * mf * (arc["p"] + arc["q"])
    return physical_delay(D0, K, arc["r"], s, c)


def state_maximum(card: dict) -> dict:
    """{(pin, 'cell_rise'|'rise_transition'|...): f(slew ps, load fF) -> ps}: per pin and
    output edge, the pointwise maximum over the states (and input edges) that give it."""
    fns = {}
    for a in card["arcs"]:
        for kind, ev in ((f"cell_{a['out_edge']}", delay), (f"{a['out_edge']}_transition", transition)):
            fns.setdefault((a["pin"], kind), []).append((ev, a))
    tau = card["tau_ps"]
    return {k: (lambda s, c, v=v: np.max([ev(a, tau, s, c) for ev, a in v], axis=0)) for k, v in fns.items()}


def q_term(arc: dict, tau: float, c):
    """q(h) in units of tau: the zero-load q of the card plus the step line's bend."""
    return arc["q"] + bend_delay(arc["r"], c) / (tau * arc["M_f"])


def transition(arc: dict, tau: float, s, c):
    """Output transition in ps, read through g of the card."""
    g, cin = arc["g"], arc["C_in_fF"]
    S1 = tau * arc["s_1"] * g / cin
    S0 = tau * arc["s_0"]
    return physical_transition(S0, S1, arc["s_r"], s, c)


def r_term(arc: dict, tau: float, s, c):
    """r(t_in, h) in units of tau, at slew s (ps) and load c (fF); r(0, h) = 0."""
    return ramp_delay(arc["r"], s, c) / (tau * arc["M_f"])
