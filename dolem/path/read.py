"""Path netlists through Yosys."""
from __future__ import annotations

import itertools
import json
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from dolem import kits
from dolem.kits import KitError, Library
from dolem.logic import Logic, LogicError, cut_module, read_logic, read_udps, yosys_module
from dolem.netlist import NetlistError, read_subckt

LOW, HIGH = "1'b0", "1'b1"  # net names of the constants
JUSTIFY_LIMIT = 12  # most free inputs justify searches (4096 assignments)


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


# Yosys

TRISTATE = re.compile(r"Warning: Yosys has only limited support for tri-state logic")


def _yosys(script: str, source: Path, out: Path) -> dict:
    exe = shutil.which("yosys")
    if not exe:
        raise PathError("yosys: not found on PATH")
    run = subprocess.run([exe, "-q", "-p", script], capture_output=True, text=True)
    if run.returncode != 0:
        lines = (run.stderr.strip() or run.stdout.strip()).splitlines()
        said = [line for line in lines if "ERROR" in line] or lines[-3:]
        raise PathError(f"{source}: yosys: {' / '.join(said)}")

    # A warning (a port resized to its connection, say) means Yosys read something else than written.
    # Its tri-state warning on a 1'bz is left to the floating-input check, which names the pin.
    warned = [line.strip() for line in (run.stdout + run.stderr).splitlines()
              if line.strip() and not TRISTATE.search(line)]
    if warned:
        raise PathError(f"{source}: yosys: {' / '.join(warned)}")
    try:
        return json.loads(out.read_text())
    except (OSError, ValueError) as e:
        raise PathError(f"{source}: yosys wrote no JSON: {e}") from None


def _top(design: dict, source: Path) -> str:
    """The file's only module that no other module of the file instantiates."""
    modules = design["modules"]
    used = {cell["type"] for m in modules.values() for cell in m.get("cells", {}).values()}
    tops = [name for name in modules if name not in used]
    if len(tops) != 1:
        raise PathError(f"{source}: {len(tops)} top modules {tops}; a path netlist has one")
    return tops[0]


# the kit's cells

_KIT_CELLS: dict = {}
_LOGIC: dict = {}
_TIES: dict = {}


def _blackbox(lib: Library) -> Path:
    return lib.ref() / "verilog" / f"{lib.name}__blackbox.v"


def _kit_cells(lib: Library) -> frozenset:
    """Full names of the kit's cells: the modules of its blackbox file, or of its Verilog."""
    if lib.name not in _KIT_CELLS:
        source = _blackbox(lib)
        if not source.is_file():
            source = lib.verilog()
        names = re.findall(r"^\s*module\s+(\w+)", source.read_text(), re.M)
        _KIT_CELLS[lib.name] = frozenset(n for n in names if n.startswith(lib.prefix))
    return _KIT_CELLS[lib.name]


def _logic(lib: Library, full: str) -> Logic:
    key = (lib.name, full)
    if key not in _LOGIC:
        sub = read_subckt(kits.netlist_path(lib, "plain", full), full)
        _LOGIC[key] = read_logic(lib, full, sub)
    return _LOGIC[key]


def _tie(lib: Library, full: str) -> dict:
    """Output pin -> 0 | 1 of a cell without inputs, from the kit's Verilog.

    Yosys keeps Verilog's pull gates (sky130 conb_1) as `pullup` and `pulldown` cells, so those
    are read as constants here; a constant assign (sg13g2 tiehi) comes out as a constant bit."""
    key = (lib.name, full)
    if key not in _TIES:
        with tempfile.TemporaryDirectory() as tmp:
            source = lib.verilog()
            if lib.cut_module:
                udps = read_udps(source.parent / lib.primitives)
                source = cut_module(source, full, udps, Path(tmp) / "cell.v")
            module = yosys_module(source, full, lib.verilog_defines)
        pulled = {}
        for cell in module["cells"].values():
            if cell["type"] in ("pullup", "pulldown") and len(cell["connections"].get("$1", ())) == 1:
                pulled[cell["connections"]["$1"][0]] = int(cell["type"] == "pullup")
        values = {}
        for name, port in module["ports"].items():
            if port["direction"] != "output" or len(port["bits"]) != 1:
                raise LogicError(f"{full}: port {name} of a cell without inputs is not a single-bit output")
            bit = port["bits"][0]
            if bit in ("0", "1"):
                values[name] = int(bit)
            elif bit in pulled:
                values[name] = pulled[bit]
            else:
                raise LogicError(f"{full}: output {name} has no inputs and no constant value")
        _TIES[key] = values
    return _TIES[key]


def _decide(logic: Logic, out: str, known: dict):
    """0 | 1 where the known inputs decide the output whatever the others are, else None."""
    open_pins = [p for p in logic.inputs if known.get(p) is None]
    seen = set()
    for bits in itertools.product((0, 1), repeat=len(open_pins)):
        seen.add(logic.value(out, {**known, **dict(zip(open_pins, bits))}))
        if len(seen) > 1:
            return None
    return seen.pop()


def _follows(logic: Logic, out: str, pin: str, side: dict) -> bool:
    """Whether out follows pin in some state of the side inputs that side leaves open."""
    open_pins = [p for p in logic.inputs if p != pin and side.get(p) is None]
    for bits in itertools.product((0, 1), repeat=len(open_pins)):
        state = {**side, **dict(zip(open_pins, bits))}
        if logic.value(out, {**state, pin: 0}) != logic.value(out, {**state, pin: 1}):
            return True
    return False


# module structure

def _order(instances: dict, source) -> list:
    """Instance names, every driver before its loads; a loop fails naming its instances and a net."""
    driver = {net: name for name, inst in instances.items() for net in inst.outputs.values()}
    state, order = {}, []
    for root in instances:
        if root in state:
            continue
        stack = [(root, iter(instances[root].inputs.values()))]
        state[root] = "open"
        while stack:
            name, nets = stack[-1]
            for net in nets:
                before = driver.get(net)
                if before is None:
                    continue
                if state.get(before) == "open":
                    names = [n for n, _ in stack]
                    loop = names[names.index(before):]
                    raise PathError(f"{source}: combinational loop through instances {', '.join(loop)} "
                                    f"(net {net})")
                if before not in state:
                    state[before] = "open"
                    stack.append((before, iter(instances[before].inputs.values())))
                    break
            else:
                state[name] = "done"
                order.append(name)
                stack.pop()
    return order


def _settle(lib: Library, instances: dict, order: list, values: dict) -> dict:
    """values extended by every cell output that the known nets decide."""
    for name in order:
        inst = instances[name]
        if not inst.inputs:
            continue
        logic = _logic(lib, lib.cell(inst.cell))
        known = {pin: values.get(net) for pin, net in inst.inputs.items()}
        for pin, net in inst.outputs.items():
            value = _decide(logic, pin, known)
            if value is not None:
                values[net] = value
    return values


def _label(name: str, net: dict, i: int) -> str:
    """The name of bit i of a port or netname: the name itself for one bit, else name[index]."""
    width = len(net["bits"])
    if width == 1:
        return name
    index = net.get("offset", 0) + (width - 1 - i if net.get("upto") else i)
    return f"{name}[{index}]"


def _net_names(module: dict) -> dict:
    """bit -> net name: a port's name first, then a name Yosys does not hide, then any."""
    ranked = {}
    for name, net in module["netnames"].items():
        for i, bit in enumerate(net["bits"]):
            if isinstance(bit, str):
                continue
            rank = (0 if name in module["ports"] else 2 if net.get("hide_name") else 1, _label(name, net, i))
            if bit not in ranked or rank < ranked[bit]:
                ranked[bit] = rank
    return {bit: label for bit, (_, label) in ranked.items()}


# reading

def read_path(verilog: Path, library: str, input_port: str | None = None) -> PathNetlist:
    verilog = Path(verilog)
    if not verilog.is_file():
        raise PathError(f"{verilog}: no such file")
    try:
        lib = kits.library(library)
        kit_cells = _kit_cells(lib)
        blackbox = _blackbox(lib)
    except (KitError, OSError) as e:
        raise PathError(f"{verilog}: {e}") from None

    with tempfile.TemporaryDirectory() as tmp:
        tmp = Path(tmp)

        # list the cell types
        first = _yosys(f'read_verilog "{verilog}"; write_json "{tmp / "types.json"}"', verilog, tmp / "types.json")
        module_name = _top(first, verilog)
        types = {}
        for name, cell in first["modules"][module_name].get("cells", {}).items():
            if cell["type"] not in kit_cells:
                raise PathError(f"{verilog}: instance {name}: cell type {cell['type']} is not a {lib.name} cell")
            types[name] = cell["type"]

        # read the netlist against the cells' interfaces
        if blackbox.is_file():
            interfaces = [blackbox]
        else:
            try:
                udps = read_udps(lib.verilog().parent / lib.primitives)
                interfaces = [cut_module(lib.verilog(), cell, udps, tmp / f"{cell}.v")
                              for cell in sorted(set(types.values()))]
            except (LogicError, KitError) as e:
                raise PathError(f"{verilog}: {e}") from None
        libs = "".join(f'read_verilog -lib "{p}"; ' for p in interfaces)
        design = _yosys(f'{libs}read_verilog "{verilog}"; hierarchy -check -top {module_name}; '
                        f'write_json "{tmp / "path.json"}"', verilog, tmp / "path.json")
    module = design["modules"][module_name]
    return _build(verilog, lib, module_name, module, design["modules"], input_port)


def _build(verilog: Path, lib: Library, module_name: str, module: dict, modules: dict,
           input_port: str | None) -> PathNetlist:
    names = _net_names(module)

    def net_of(bit):
        if bit == "0":
            return LOW
        if bit == "1":
            return HIGH
        return names.get(bit, f"${bit}")

    # take the ports
    inputs, output = {}, []
    for name, port in module["ports"].items():
        if port["direction"] not in ("input", "output"):
            raise PathError(f"{verilog}: port {name} is {port['direction']}; a path has inputs and one output")
        for i, bit in enumerate(port["bits"]):
            label = _label(name, port, i)
            if port["direction"] == "input":
                inputs[label] = bit
            else:
                output.append((label, bit))
    if len(output) != 1:
        raise PathError(f"{verilog}: module {module_name} has {len(output)} output ports "
                        f"{[n for n, _ in output]}; a path has exactly one")
    out_port, out_bit = output[0]
    if isinstance(out_bit, str):
        raise PathError(f"{verilog}: output port {out_port} is tied to {net_of(out_bit)}")

    # collect the instances and what drives each net
    instances, drivers = {}, {}
    for bit in inputs.values():
        drivers.setdefault(bit, []).append(f"input port {names[bit]}")
    for name, cell in module.get("cells", {}).items():
        full = cell["type"]
        interface = modules.get(full, {}).get("ports", {})
        ins, outs = {}, {}
        for pin, port in interface.items():
            bits = cell["connections"].get(pin, [])
            if len(port["bits"]) != 1 or len(bits) > 1:
                raise PathError(f"{verilog}: instance {name} pin {pin}: {len(bits)} bits on a "
                                f"{len(port['bits'])}-bit pin of {full}")
            if port["direction"] == "input":
                if not bits:
                    raise PathError(f"{verilog}: instance {name} pin {pin}: unconnected")
                if bits[0] in ("x", "z"):
                    raise PathError(f"{verilog}: instance {name} pin {pin}: tied to 1'b{bits[0]}")
                ins[pin] = net_of(bits[0])
            elif port["direction"] == "output":
                if not bits:
                    continue
                if isinstance(bits[0], str):
                    raise PathError(f"{verilog}: instance {name} pin {pin}: output tied to {net_of(bits[0])}")
                outs[pin] = net_of(bits[0])
                drivers.setdefault(bits[0], []).append(f"instance {name} pin {pin}")
            else:
                raise PathError(f"{verilog}: instance {name}: pin {pin} of {full} is {port['direction']}")
        instances[name] = Instance(name, lib.short(full), ins, outs)

    # check that every net has one driver
    for bit, who in drivers.items():
        if len(who) > 1:
            raise PathError(f"{verilog}: net {net_of(bit)} is driven twice ({', '.join(who)})")
    driven = {net_of(bit) for bit in drivers} | {LOW, HIGH}
    for inst in instances.values():
        for pin, net in inst.inputs.items():
            if net not in driven:
                raise PathError(f"{verilog}: instance {inst.name} pin {pin}: net {net} has no driver")
    out_net = net_of(out_bit)
    if out_bit in inputs.values():
        raise PathError(f"{verilog}: output port {out_port} is the input port's net {out_net}; no cell drives it")
    if out_bit not in drivers:
        raise PathError(f"{verilog}: output port {out_port}: net {out_net} has no driver")

    # order the cells, failing on a loop
    order = _order(instances, verilog)

    # read the cells' logic and settle the constants
    values = {LOW: 0, HIGH: 1}
    for name in order:
        inst = instances[name]
        full = lib.cell(inst.cell)
        try:
            if not inst.inputs:
                ties = _tie(lib, full)
                values.update({net: ties[pin] for pin, net in inst.outputs.items()})
                continue
            logic = _logic(lib, full)
        except (LogicError, NetlistError, KitError) as e:
            raise PathError(f"{verilog}: instance {name} ({inst.cell}): {e}") from None
        if set(logic.inputs) != set(inst.inputs) or not set(inst.outputs) <= set(logic.outputs):
            raise PathError(f"{verilog}: instance {name}: pins {sorted(inst.inputs)} are not "
                            f"{inst.cell}'s inputs {list(logic.inputs)}")
    constants = _settle(lib, instances, order, values)

    # count the routes to the output
    loads = {}
    for name in instances:
        for pin, net in instances[name].inputs.items():
            loads.setdefault(net, []).append((name, pin))
    routes = {out_net: 1}

    def count(net):
        if net not in routes:
            routes[net] = sum(routes.get(after, 0) for name, _ in loads.get(net, ())
                              for after in instances[name].outputs.values())
        return routes[net]

    # Counts go from the output back, so that every load's count is in place before its driver's.
    for name in reversed(order):
        for net in instances[name].outputs.values():
            count(net)
    reaching = [port for port, bit in inputs.items() if count(net_of(bit)) > 0]
    if input_port is None:
        if not reaching:
            raise PathError(f"{verilog}: no route from any input port to output port {out_port}")
        if len(reaching) > 1:
            raise PathError(f"{verilog}: input ports {', '.join(reaching)} all reach output port {out_port}; "
                            f"name the path's input")
        input_port = reaching[0]
    elif input_port not in inputs:
        raise PathError(f"{verilog}: {input_port} is not an input port of {module_name} ({', '.join(inputs)})")
    elif input_port not in reaching:
        raise PathError(f"{verilog}: no route from input port {input_port} to output port {out_port}")

    # walk the stages
    stages, net = [], net_of(inputs[input_port])
    while net != out_net:
        steps = [(name, pin, out, after) for name, pin in loads.get(net, ())
                 for out, after in instances[name].outputs.items() if count(after) > 0]
        if len(steps) > 1:
            via = ", ".join(f"{name}.{pin}" for name, pin, _, _ in steps)
            raise PathError(f"{verilog}: routes to output port {out_port} split at net {net} ({via})")
        name, pin, out, after = steps[0]
        inst = instances[name]
        side = {p: constants.get(n) for p, n in inst.inputs.items() if p != pin}
        if not _follows(_logic(lib, lib.cell(inst.cell)), out, pin, side):
            raise PathError(f"{verilog}: instance {name}: output {out} does not depend on pin {pin} "
                            f"with the side inputs the constants set {side}")
        stages.append([name, inst.cell, pin, out, net, after, side])
        net = after
    stage_list = []
    for i, (name, cell, pin, out, in_net, after, side) in enumerate(stages):
        following = (stages[i + 1][0], stages[i + 1][2]) if i + 1 < len(stages) else None
        off = tuple(Pin(n, instances[n].cell, p) for n, p in loads.get(after, ()) if (n, p) != following)
        stage_list.append(Stage(name, cell, pin, out, in_net, after, side, off))

    return PathNetlist(verilog, lib.name, module_name, input_port, out_port, tuple(stage_list), instances,
                       constants, tuple(p for p in inputs if p != input_port))


# justification

def justify(path: PathNetlist, wanted: dict) -> dict:
    """{free input port: 0 | 1} under which every net of `wanted` ({net: value}) takes its value,
    the first in binary order with free_inputs[0] the most significant bit."""
    try:
        lib = kits.library(path.library)
    except KitError as e:
        raise PathError(f"{path.source}: {e}") from None
    nets = {path.input, *path.free_inputs, *path.constants}
    for inst in path.instances.values():
        nets |= set(inst.inputs.values()) | set(inst.outputs.values())
    unknown = sorted(n for n in wanted if n not in nets)
    if unknown:
        raise PathError(f"{path.source}: no net {', '.join(unknown)} in module {path.module}")
    bad = sorted(n for n, v in wanted.items() if v not in (0, 1))
    if bad:
        raise PathError(f"{path.source}: nets {', '.join(bad)} are wanted at values other than 0 or 1")
    if len(path.free_inputs) > JUSTIFY_LIMIT:
        raise PathError(f"{path.source}: {len(path.free_inputs)} free inputs; justify tries every assignment "
                        f"of at most {JUSTIFY_LIMIT}")

    # try every assignment in binary order
    order = _order(path.instances, path.source)
    for bits in itertools.product((0, 1), repeat=len(path.free_inputs)):
        assignment = dict(zip(path.free_inputs, bits))
        values = _settle(lib, path.instances, order, {**path.constants, **assignment})
        if all(values.get(net) == value for net, value in wanted.items()):
            return assignment
    told = ", ".join(f"{n}={v}" for n, v in wanted.items())
    raise PathError(f"{path.source}: no assignment of the free inputs ({', '.join(path.free_inputs)}) "
                    f"sets {told}")
