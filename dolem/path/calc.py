"""Path delay calculator on the corner's model cards."""
from __future__ import annotations

from dataclasses import dataclass


@dataclass(frozen=True)
class StageTiming:
    instance: str
    cell: str
    kind: str  # cell (one stage), inner (stage 1 of a two-stage arc), output (its output stage)
    arc: str  # the card's arc key
    pin: str
    side: dict  # side pin -> 0 | 1, the state the stage is timed in
    node: str  # where the stage's output is: the out net, or the cell's inner node (subcircuit name)
    in_edge: str
    out_edge: str
    g: float
    C_in_fF: float
    C_on_fF: float
    C_off_fF: float
    b: float
    h: float
    M_f: float
    theta: float  # tau units, at the stage's own t_in and h
    t_in_ps: float
    t_out_ps: float
    delay_ps: float
    slew_inside: bool  # the cell's input slew inside its card's characterised span
    load_inside: bool  # the cell's load inside it


@dataclass(frozen=True)
class PathTiming:
    name: str
    library: str
    corner: str
    in_edge: str
    out_edge: str
    slew_ps: float
    load_fF: float
    tau_ps: float
    stages: tuple  # StageTimings, input to output
    G: float
    B: float
    M: float
    H: float
    F: float
    f: float
    N: int
    theta_M: float  # tau units
    D_min: float  # N F^(1/N) + theta_M, tau units
    D: float  # sum (g h + theta) M_f, tau units
    delay_ps: float
    transition_ps: float
