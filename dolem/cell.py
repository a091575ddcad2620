"""One cell's kit record."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from . import kits, points
from .header import Header, KitCell, corner_header, read_kit_cell
from .kits import Corner, Library
from .lef import cell_area
from .logic import Logic, read_logic
from .netlist import (Subckt, conducting_width, drain_width, driving_node, inner_stages, inverter_gamma, pin_width,
                      rails, read_subckt, reference_width)


class CellError(Exception):
    """A cell this release can't characterise."""


@dataclass(frozen=True)
class CornerKit:
    """What every cell of a library, variant and corner shares."""

    lib: Library
    variant: str
    corner: Corner
    header: Header
    gamma: float  # W_p / W_n of the reference inverter
    reference_widths: dict  # output edge -> the reference inverter's conducting width, um

    @property
    def config(self) -> str:
        return kits.config_name(self.lib, self.variant)


@dataclass(frozen=True)
class CellKit:
    """A cell as read from the kit: netlist, logic, arcs, widths, area and index."""

    kit: CornerKit
    short: str  # inv_1
    name: str  # sky130_fd_sc_hd__inv_1
    sub: Subckt
    netlist: Path  # the SPICE file the deck includes
    logic: Logic
    out: str
    arcs: tuple
    conducting_widths: dict  # arc key -> W_eq of its conducting network, um
    reference_widths: dict  # arc key -> W_ref, um
    inner_stages: dict  # arc key -> netlist.inner_stages of the arc (empty for one stage)
    stage_nodes: dict  # arc key -> the inner node the output is driven through (netlist.driving_node), or None
    drain_width: float  # devices on the output, um
    pin_widths: dict  # input -> summed gate width, um
    area_um2: float
    kit_cell: KitCell  # the kit's own slew span and max_capacitance
    drive_ratio: float
    cin_estimate_fF: float
    load_top_fF: float
    index: points.Index

    def stage(self, key: str):
        """(node, edge, W_eq um, gate width um, drain width um) of the inner node an arc is driven
        through (netlist.inner_stages), or None for a single-stage arc."""
        node = self.stage_nodes[key]
        return None if node is None else next(s for s in self.inner_stages[key] if s[0] == node)

    def bodies(self) -> dict:
        """Body ports tied to their rails: nwell to the supply, pwell to the ground."""
        lib = self.kit.lib
        kinds = {pin: kind for pin, _, kind in lib.pg_pins}
        tie = {"nwell": lib.rail("primary_power"), "pwell": lib.rail("primary_ground")}
        return {port: tie[kinds[port]] for port in self.sub.ports if kinds.get(port) in tie}


def corner_kit(library: str, variant: str, corner_name: str) -> CornerKit:
    lib = kits.library(library)
    kits.config_name(lib, variant)
    corner = kits.corner(lib, corner_name, variant)
    reference = read_subckt(kits.netlist_path(lib, variant, lib.cell(lib.reference)), lib.cell(lib.reference))
    gamma = inverter_gamma(reference)
    gate = reference.devices[0].g
    supply, ground, _ = rails(reference)
    outs = {node for dev in reference.devices for node in (dev.d, dev.s)} - {supply, ground}
    if len(outs) != 1:
        raise CellError(f"{reference.name}: not one output node ({sorted(outs)})")
    out = outs.pop()
    widths = {edge: conducting_width(reference, out, edge, gate, {}) for edge in ("rise", "fall")}
    return CornerKit(lib, variant, corner, corner_header(lib, corner), gamma, widths)


def cell_kit(kit: CornerKit, short: str) -> CellKit:
    lib = kit.lib
    name = lib.cell(short)
    netlist = kits.netlist_path(lib, kit.variant, name)
    sub = read_subckt(netlist, name)
    logic = read_logic(lib, name, sub)
    if len(logic.outputs) != 1:
        raise CellError(f"{name}: {len(logic.outputs)} outputs; one per cell in this release")
    out = logic.outputs[0]
    arcs = tuple(points.arcs(logic, out))
    conducting, reference, inner, nodes = {}, {}, {}, {}
    for arc in arcs:
        state = dict(arc.state)
        conducting[arc.key] = conducting_width(sub, out, arc.out_edge, arc.pin, state, arc.in_edge)
        inner[arc.key] = inner_stages(sub, arc.pin, state, arc.in_edge)
        nodes[arc.key] = driving_node(sub, out, arc.out_edge, arc.pin, state, arc.in_edge)
        reference[arc.key] = reference_width(sub, out, arc.out_edge, arc.pin, state, kit.gamma, arc.in_edge)
    pins = {pin: pin_width(sub, pin) for pin in logic.inputs}
    kit_cell = read_kit_cell(lib.shipped_liberty(kit.corner.name), name)
    widest = points.widest_per_edge((arc.out_edge, conducting[arc.key]) for arc in arcs)
    ratio = points.drive_ratio(widest, kit.reference_widths)
    cin_estimate = lib.cin_estimate_fF_per_um * max(pins.values())
    top = points.load_top_fF(cin_estimate, ratio)
    index = points.index(kit_cell.slew_min_ps, kit_cell.slew_max_ps, top)
    return CellKit(kit, short, name, sub, netlist, logic, out, arcs, conducting, reference, inner, nodes,
                   drain_width(sub, out), pins,
                   cell_area(lib.lef(), name), kit_cell, ratio, cin_estimate, top, index)
