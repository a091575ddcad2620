"""Path netlists through Yosys."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

LOW, HIGH = "1'b0", "1'b1"  # net names of the constants


class PathError(Exception):
    """A path netlist that can't be read or timed; the message names the net or instance."""


@dataclass(frozen=True)
class Pin:
    """A cell input on a net."""

    instance: str
    cell: str  # short name (inv_1)
    pin: str


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str  # short name; tie cells too
    inputs: dict  # pin -> net (LOW and HIGH for constants)
    outputs: dict  # pin -> net


@dataclass(frozen=True)
class Stage:
    """One cell on the path."""

    instance: str
    cell: str
    pin: str  # on-path input
    out: str  # output pin
    in_net: str
    out_net: str
    side: dict  # side pin -> 0 | 1 where the constants set it, None where logic or a free port drives it
    off_path: tuple  # Pins on out_net other than the next stage's


@dataclass(frozen=True)
class PathNetlist:
    source: Path
    library: str
    module: str
    input: str  # input port the path starts at
    output: str  # output port it ends at
    stages: tuple  # Stages, input to output
    instances: dict  # name -> Instance, every cell of the module
    constants: dict  # net -> 0 | 1, every net that the constants decide
    free_inputs: tuple  # the other input ports


def read_path(verilog: Path, library: str, input_port: str | None = None) -> PathNetlist:
    raise NotImplementedError


def justify(path: PathNetlist, wanted: dict) -> dict:
    """{free input port: 0 | 1} under which every net of `wanted` ({net: value}) takes its value."""
    raise NotImplementedError
