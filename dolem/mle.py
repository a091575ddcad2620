"""The Modified Logical Effort model of one arc, output edge and side state.

Stage delay (architecture section 2), in ps:

    D = tau * M_f * (g*h + p + q + r(t_in, h)),   h = C_L / C_in,  theta = r + q + p

Output transition, in ps:

    t_out = tau * (s_1*g*h + s_0 + s_r(t_in, h))

g comes from the netlist's widths (dolem.netlist), p from the reference
inverter's p_inv and the widths; M_f, q, r, s_1, s_0 and s_r are fitted.
`delay` and `transition` read g and M_f from the model card, so a fault in a
card shows in every delay that is evaluated from it.

The forms of r and s_r are written in terms of the step line and a shape:

    D(t_in, C)  = D0 + K*C + DELAY.ramp(shape, t_in, C, K)      (r = ramp / (tau*M_f))
    t_out(t_in, C) = (S0 + S1*C) * SLEW.factor(shape, t_in, C, S1)   (s_r = (factor-1)*T0 / tau)

with K = tau*M_f*g/C_in, D0 = tau*M_f*(p+q), S1 = tau*s_1*g/C_in and
S0 = tau*s_0. Both ramp terms vanish at t_in = 0. The shapes are chosen on
2-D ngspice sweeps (see FORMS_CHOSEN_BY below).
"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

FORMS_CHOSEN_BY = "placeholder: first 12 x 12 sweeps of inv_1, nand3_1, a21oi_2, inv_8 at tt_025C_1v80"


@dataclass(frozen=True)
class Shape:
    """A ramp form: parameter names, the function, and a fixed ordered list of starting values."""

    name: str
    params: tuple[str, ...]
    starts: tuple[tuple[float, ...], ...]


# Delay ramp term: s * phi(x), x = s / (K * (C + cp)),
# phi = a_inf + (a0 - a_inf) * (1 + (x/k)^2)^(-m/2): a0*s for fast inputs (x << k), the
# switching-threshold term a_inf*s plus a lag growing as s^(1-m) for slow inputs.
DELAY = Shape(
    "phi",
    ("a0", "a_inf", "ln_k", "m", "ln_cp"),
    tuple((a0, ai, lk, m, lc) for a0 in (0.4,) for ai in (-0.1, 0.1) for lk in (-1.0, 1.0)
          for m in (0.4, 0.7) for lc in (0.0, 1.0)),
)

# Transition factor: psi = exp(m*u + m2*u^2), u = ln(1 + (x/x0)^4)/4 (about ln(x/x0) past
# the knee, 0 before it), x = s / (S1 * (C + cx)).
SLEW = Shape(
    "psi",
    ("ln_x0", "m", "m2", "ln_cx"),
    tuple((lx, m, 0.02, lc) for lx in (0.0, 1.0) for m in (0.4, 0.6) for lc in (0.0, 1.0)),
)


def ramp_delay(shape: dict, s, c, K):
    """The delay's ramp term in ps (zero at s = 0)."""
    s = np.asarray(s, float)
    c = np.asarray(c, float)
    x = s / (K * (c + np.exp(shape["ln_cp"])))
    a0, ai = shape["a0"], shape["a_inf"]
    phi = ai + (a0 - ai) * (1.0 + (x / np.exp(shape["ln_k"])) ** 2) ** (-shape["m"] / 2.0)
    return s * phi


def slew_factor(shape: dict, s, c, S1):
    """t_out / T0 (one at s = 0)."""
    s = np.asarray(s, float)
    c = np.asarray(c, float)
    x = s / (S1 * (c + np.exp(shape["ln_cx"])))
    u = np.log1p((x / np.exp(shape["ln_x0"])) ** 4) / 4.0
    return np.exp(shape["m"] * u + shape["m2"] * u * u)


def physical_delay(D0, K, shape, s, c):
    return D0 + K * np.asarray(c, float) + ramp_delay(shape, s, c, K)


def physical_transition(S0, S1, shape, s, c):
    return (S0 + S1 * np.asarray(c, float)) * slew_factor(shape, s, c, S1)


# --- evaluation from a model card's arc entry ---------------------------------

def delay(arc: dict, tau: float, s, c):
    """Delay in ps at input slew s (ps) and load c (fF), read through g and M_f of the card."""
    g, mf, cin = arc["g"], arc["M_f"], arc["C_in_fF"]
    K = tau * mf * g / cin
    D0 = tau * mf * (arc["p"] + arc["q"])
    return physical_delay(D0, K, arc["r"], s, c)


def transition(arc: dict, tau: float, s, c):
    """Output transition in ps, read through g of the card."""
    g, cin = arc["g"], arc["C_in_fF"]
    S1 = tau * arc["s_1"] * g / cin
    S0 = tau * arc["s_0"]
    return physical_transition(S0, S1, arc["s_r"], s, c)


def r_term(arc: dict, tau: float, s, c):
    """r(t_in, h) in units of tau, at slew s (ps) and load c (fF)."""
    g, mf, cin = arc["g"], arc["M_f"], arc["C_in_fF"]
    K = tau * mf * g / cin
    return ramp_delay(arc["r"], s, c, K) / (tau * mf)
