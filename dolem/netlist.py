"""Cell netlists and the widths of logical effort."""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
          "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
# model name -> (kind, um per SPICE unit of w and l). sky130's models set `.option scale=1e-6`,
# so its w=650000u is 0.65 um; sg13g2's widths are in metres, w the total over ng fingers.
MODELS = [
    (re.compile(r"sky130_fd_pr__(special_)?nfet_\w+"), "n", 1.0),
    (re.compile(r"sky130_fd_pr__(special_)?pfet_\w+"), "p", 1.0),
    (re.compile(r"sg13_lv_nmos"), "n", 1e6),
    (re.compile(r"sg13_lv_pmos"), "p", 1e6),
]
SUPPLIES = ("VPWR", "VDD")
GROUNDS = ("VGND", "VSS")
BODIES = ("VPB", "VNB")


class NetlistError(Exception):
    """A subcircuit that is missing or garbled, or a width figure that has no answer."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # 'n' or 'p'
    d: str
    g: str
    s: str
    b: str
    w_um: float  # total width, m and fingers included
    l_um: float
    model: str


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    fF: float


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple
    devices: tuple
    source: str = ""  # file it was read from
    capacitors: tuple = ()  # an extraction's wiring capacitance


def _capacitor(path, num, line) -> Capacitor:
    fields = line.split()
    if len(fields) != 4:
        raise NetlistError(f"{path}:{num}: not a two-terminal capacitor: {line}")
    try:
        value = spice_number(fields[3]) * 1e15
    except ValueError as e:
        raise NetlistError(f"{path}:{num}: {e}") from None
    if value < 0:
        raise NetlistError(f"{path}:{num}: negative capacitance: {line}")
    return Capacitor(fields[0], fields[1], fields[2], value)


def spice_number(text: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*",
                     text.lower())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(m.group(1)) * SUFFIX.get(m.group(2), 1.0)


def _lines(path: Path):
    """(line number, text) with `+` continuations joined, comments dropped."""
    out = []
    for num, raw in enumerate(path.read_text().splitlines(), 1):
        line = raw.rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise NetlistError(f"{path}:{num}: continuation line with nothing to continue")
            out[-1] = (out[-1][0], out[-1][1] + " " + line[1:])
        else:
            out.append((num, line))
    return out


def _device(path, num, line) -> Device:
    fields = line.split()
    nodes = [f for f in fields[1:] if "=" not in f]
    params = dict(f.lower().split("=", 1) for f in fields[1:] if "=" in f)
    if len(nodes) != 5 or "w" not in params or "l" not in params:
        raise NetlistError(f"{path}:{num}: not a 4-terminal device with w and l: {line}")
    d, g, s, b, model = nodes
    for pattern, kind, scale in MODELS:
        if pattern.fullmatch(model):
            break
    else:
        raise NetlistError(f"{path}:{num}: unknown model kind {model!r}")
    try:
        w = spice_number(params["w"]) * scale * spice_number(params.get("m", "1"))
        l = spice_number(params["l"]) * scale
    except ValueError as e:
        raise NetlistError(f"{path}:{num}: {e}") from None
    if w <= 0 or l <= 0:
        raise NetlistError(f"{path}:{num}: width and length must be positive: {line}")
    return Device(fields[0], kind, d, g, s, b, w, l, model)


def read_subckt(path, name: str) -> Subckt:
    """The subcircuit `name` of a SPICE file, every device line parsed."""
    path = Path(path)
    try:
        lines = _lines(path)
    except OSError as e:
        raise NetlistError(f"{path}: can't read: {e.strerror}") from None
    ports, devices, capacitors, start = None, [], [], None
    for num, line in lines:
        word = line.split()[0].lower()
        if ports is None:
            if word == ".subckt" and line.split()[1:2] == [name]:
                ports, start = tuple(line.split()[2:]), num
            continue
        if word == ".ends":
            break
        if word.startswith("c"):
            capacitors.append(_capacitor(path, num, line))
            continue
        if not word.startswith(("x", "m")):
            raise NetlistError(f"{path}:{num}: unparsed line in {name}: {line}")
        devices.append(_device(path, num, line))
    else:
        if ports is None:
            raise NetlistError(f"{path}: no subcircuit {name}")
        raise NetlistError(f"{path}:{start}: {name} has no .ends")
    if not devices:
        raise NetlistError(f"{path}:{start}: {name} has no devices")
    return Subckt(name, ports, tuple(devices), str(path), tuple(capacitors))


def rails(sub: Subckt) -> tuple[str, str, tuple]:
    """(supply, ground, body ports) among the subcircuit's ports."""
    supply = [p for p in sub.ports if p in SUPPLIES]
    ground = [p for p in sub.ports if p in GROUNDS]
    if len(supply) != 1 or len(ground) != 1:
        raise NetlistError(f"{sub.source}: {sub.name}: ports {sub.ports} lack one supply "
                           f"({'/'.join(SUPPLIES)}) and one ground ({'/'.join(GROUNDS)})")
    return supply[0], ground[0], tuple(p for p in sub.ports if p in BODIES)


def pin_width(sub: Subckt, pin: str) -> float:
    """W_pin (um): summed width of the devices gated by `pin`."""
    w = sum(dev.w_um for dev in sub.devices if dev.g == pin)
    if w == 0:
        raise NetlistError(f"{sub.source}: {sub.name}: no device is gated by {pin}")
    return w


def drain_width(sub: Subckt, out: str) -> float:
    """W_drain,out (um): summed width of the devices with drain or source on `out`."""
    w = sum(dev.w_um for dev in sub.devices if out in (dev.d, dev.s))
    if w == 0:
        raise NetlistError(f"{sub.source}: {sub.name}: no device touches {out}")
    return w


def inverter_gamma(sub: Subckt) -> float:
    """gamma = W_p / W_n of an inverter (1.00/0.65 for sky130 inv_1)."""
    wn = sum(dev.w_um for dev in sub.devices if dev.kind == "n")
    wp = sum(dev.w_um for dev in sub.devices if dev.kind == "p")
    gates = {dev.g for dev in sub.devices}
    if wn == 0 or wp == 0 or len(gates) != 1:
        raise NetlistError(f"{sub.source}: {sub.name}: not an inverter (gates {sorted(gates)})")
    return wp / wn


def node_values(sub: Subckt, inputs: dict) -> dict:
    """0/1 of every inner gate node (a gate node that is no port) with the ports in `inputs`
    (pin -> 0/1) set: switch-level, stage by stage. A node is 0 when its on n devices reach
    the ground, 1 when its on p devices reach the supply; reaching both, or neither once
    nothing more resolves, fails."""
    supply, ground, _ = rails(sub)
    for pin, value in inputs.items():
        if value not in (0, 1):
            raise NetlistError(f"{sub.name}: state {pin}={value!r} is not 0 or 1")
    known = {**inputs, supply: 1, ground: 0}
    inner = sorted({dev.g for dev in sub.devices} - set(sub.ports))
    left = list(inner)
    while left:
        still = []
        for node in left:
            on = [dev for dev in sub.devices if dev.g in known and known[dev.g] == (1 if dev.kind == "n" else 0)]
            low = _conductance([d for d in on if d.kind == "n"], node, ground) > 0
            high = _conductance([d for d in on if d.kind == "p"], node, supply) > 0
            if low and high:
                raise NetlistError(f"{sub.name}: inner node {node} is driven both ways with {inputs}")
            if low or high:
                known[node] = 1 if high else 0
            else:
                still.append(node)
        if len(still) == len(left):
            raise NetlistError(f"{sub.name}: inner node(s) {', '.join(still)} not driven with {inputs}")
        left = still
    return {node: known[node] for node in inner}


def conducting_width(sub: Subckt, out: str, edge: str, pin: str, state: dict, in_edge: str | None = None) -> float:
    """W_eq (um) of the network that pulls `out` for the output edge.

    fall: the n devices between out and ground, rise: the p devices between
    out and supply, in the state the arc ends in: `pin` at its final value
    (1 after a rising input; `in_edge` None is an inverting arc, the input
    edge opposite to the output's), the side inputs at `state` (pin -> 0/1)
    and every inner gate node at its value there (node_values). An n device
    is on at 1, a p device at 0. Where an inner node switches (an arc through
    an inner stage), the output stage's devices that it gates are those that
    conduct. Each on device is a conductance W; W_eq is the conductance
    between out and the rail, by node elimination on the network's Laplacian
    (series and parallel widths follow from it).
    """
    if edge not in ("rise", "fall"):
        raise NetlistError(f"edge {edge!r}: not rise or fall")
    if in_edge is None:
        in_edge = "fall" if edge == "rise" else "rise"
    if in_edge not in ("rise", "fall"):
        raise NetlistError(f"input edge {in_edge!r}: not rise or fall")
    if pin in state:
        raise NetlistError(f"{sub.name}: state {state} sets the switching pin {pin}")
    if not any(dev.g == pin for dev in sub.devices):
        raise NetlistError(f"{sub.source}: {sub.name}: no device is gated by {pin}")
    supply, ground, _ = rails(sub)
    for dev in sub.devices:
        if dev.g in sub.ports and dev.g not in (pin, supply, ground) and dev.g not in state:
            raise NetlistError(f"{sub.name}: {dev.name} is gated by {dev.g}, not in state {state}")
    kind, rail = ("n", ground) if edge == "fall" else ("p", supply)
    final = {**state, pin: 1 if in_edge == "rise" else 0}
    values = {**final, **node_values(sub, final), supply: 1, ground: 0}
    on = [dev for dev in sub.devices if dev.kind == kind and values[dev.g] == (1 if kind == "n" else 0)]
    width = _conductance(on, out, rail)
    if width == 0:
        raise NetlistError(f"{sub.name}: no conducting {kind} path from {out} to {rail} "
                           f"with {pin} {in_edge} and {state}")
    return width


def inner_stages(sub: Subckt, pin: str, state: dict, in_edge: str) -> tuple:
    """The inner nodes that switch when `pin` has its `in_edge` with the side inputs at `state`:
    per node, (node, its edge, W_eq of the network that pulls it, the gate width it drives,
    the width of the devices on it), all um, in node order. Empty for a single-stage arc."""
    if in_edge not in ("rise", "fall"):
        raise NetlistError(f"input edge {in_edge!r}: not rise or fall")
    supply, ground, _ = rails(sub)
    start = {**state, pin: 0 if in_edge == "rise" else 1}
    final = {**state, pin: 1 - start[pin]}
    before, after = node_values(sub, start), node_values(sub, final)
    values = {**final, **after, supply: 1, ground: 0}
    stages = []
    for node in sorted(after):
        if after[node] == before[node]:
            continue
        kind, rail = ("p", supply) if after[node] == 1 else ("n", ground)
        on = [dev for dev in sub.devices if dev.kind == kind and values[dev.g] == (1 if kind == "n" else 0)]
        stages.append((node, "rise" if after[node] == 1 else "fall", _conductance(on, node, rail),
                       sum(dev.w_um for dev in sub.devices if dev.g == node), drain_width(sub, node)))
    return tuple(stages)


def isolated_devices(sub: Subckt, pin: str, state: dict) -> tuple:
    """The devices gated by `pin` that have no channel to their rail with the side inputs at
    `state` (pin -> 0/1): taken as on, no path of on devices of their own kind (n to ground, p to
    supply) reaches the rail from either terminal. Sorted by name; empty when every device has one.

    Each device is judged with the pin at the value that turns it on (1 for n, 0 for p) and every
    inner gate node at its value there (node_values). A device holds channel charge only at that
    end of the swing; at the other end it is off whether isolated or not. Both ramps of a
    capacitance run cross both values, so both kinds are judged and their lists joined."""
    if pin in state:
        raise NetlistError(f"{sub.name}: state {state} sets the pin {pin}")
    gated = [dev for dev in sub.devices if dev.g == pin]
    if not gated:
        raise NetlistError(f"{sub.source}: {sub.name}: no device is gated by {pin}")
    supply, ground, _ = rails(sub)
    for dev in sub.devices:
        if dev.g in sub.ports and dev.g not in (pin, supply, ground) and dev.g not in state:
            raise NetlistError(f"{sub.name}: {dev.name} is gated by {dev.g}, not in state {state}")
    out = []
    for kind, value, rail in (("n", 1, ground), ("p", 0, supply)):
        inputs = {**state, pin: value}
        values = {**inputs, **node_values(sub, inputs), supply: 1, ground: 0}
        on = [dev for dev in sub.devices if dev.kind == kind and values[dev.g] == (1 if kind == "n" else 0)]
        for dev in gated:
            if dev.kind == kind and not ({dev.d, dev.s} & _reach(on, rail)):
                out.append(dev)
    return tuple(sorted(out, key=lambda dev: dev.name))


def _reach(devices, node: str) -> set:
    """The nodes that a network of devices joins to `node`, `node` among them."""
    nodes = {node}
    grew = True
    while grew:
        grew = False
        for dev in devices:
            if (dev.d in nodes) != (dev.s in nodes):
                nodes |= {dev.d, dev.s}
                grew = True
    return nodes


def _conductance(devices, a: str, b: str) -> float:
    """Conductance between nodes a and b of a network of conductances W."""
    nodes = _reach(devices, a)
    if b not in nodes:
        return 0.0
    index = {n: i for i, n in enumerate(sorted(nodes))}
    lap = np.zeros((len(index), len(index)))
    for dev in devices:
        if dev.d in nodes and dev.d != dev.s:
            i, j = index[dev.d], index[dev.s]
            lap[i, i] += dev.w_um
            lap[j, j] += dev.w_um
            lap[i, j] -= dev.w_um
            lap[j, i] -= dev.w_um
    # node a at 1, node b at 0, the rest floating: solve, then the current out of a
    inner = [index[n] for n in sorted(nodes) if n not in (a, b)]
    ia = index[a]
    v = np.zeros(len(index))
    v[ia] = 1.0
    if inner:
        v[inner] = np.linalg.solve(lap[np.ix_(inner, inner)], -lap[inner, ia])
    return float(lap[ia] @ v)


def reference_width(sub: Subckt, out: str, edge: str, pin: str, state: dict, gamma: float,
                    in_edge: str | None = None) -> float:
    """W_ref (um): the total input width of an inverter of ratio gamma whose pull network
    for the edge is as wide as the arc's; fall: W_eq,n (1 + gamma), rise: W_eq,p (1 + 1/gamma)."""
    width = conducting_width(sub, out, edge, pin, state, in_edge)
    return width * (1 + gamma) if edge == "fall" else width * (1 + 1 / gamma)


def logical_effort(sub: Subckt, out: str, edge: str, pin: str, state: dict, gamma: float,
                   in_edge: str | None = None) -> float:
    """g = W_pin / W_ref. Through an inner stage this is the output stage's effort referred to
    the pin, g_out W_pin / W_out,in with g_out = W_out,in / W_ref."""
    return pin_width(sub, pin) / reference_width(sub, out, edge, pin, state, gamma, in_edge)


def driving_node(sub: Subckt, out: str, edge: str, pin: str, state: dict, in_edge: str) -> str | None:
    """The inner node through which the arc drives `out`: the switching inner node (inner_stages)
    that gates a device of the conducting network that pulls `out` for the edge at the end of the
    arc. None where the pin gates a device of that network itself (a single-stage arc), as in
    sky130 mux2i_1 S, whose output is pulled through S while its inverted copy also switches."""
    stages = {node for node, *_ in inner_stages(sub, pin, state, in_edge)}
    if not stages:
        return None
    supply, ground, _ = rails(sub)
    kind, rail = ("n", ground) if edge == "fall" else ("p", supply)
    final = {**state, pin: 1 if in_edge == "rise" else 0}
    values = {**final, **node_values(sub, final), supply: 1, ground: 0}
    on = [dev for dev in sub.devices if dev.kind == kind and values[dev.g] == (1 if kind == "n" else 0)]
    path = [dev for dev in on if _on_path(on, dev, out, rail)]
    gates = {dev.g for dev in path}
    if pin in gates:
        return None
    found = sorted(gates & stages)
    if len(found) != 1:
        raise NetlistError(f"{sub.name}: {pin} {in_edge} with {state} pulls {out} through "
                           f"{len(found)} switching inner nodes ({', '.join(found) or 'none'})")
    return found[0]


def _on_path(on, dev: Device, a: str, b: str) -> bool:
    """`dev` carries current between a and b in the network `on`: its two ends lie on a path from
    a to b that does not pass through it."""
    rest = [d for d in on if d is not dev]
    for near, far in ((dev.d, dev.s), (dev.s, dev.d)):
        if near in _reach(rest, a) and b in _reach(rest, far):
            return True
    return False


def port_copy(sub: Subckt, node: str, name: str) -> str:
    """A copy of the subcircuit's text named `name`, with the inner node `node` added as its last
    port, so that a deck can load it."""
    if node in sub.ports or not any(node in (d.d, d.g, d.s) for d in sub.devices):
        raise NetlistError(f"{sub.name}: {node} is not an inner node")
    lines, inside = [], False
    for _, line in _lines(Path(sub.source)):
        fields = line.split()
        if not inside:
            if fields[0].lower() == ".subckt" and fields[1:2] == [sub.name]:
                inside = True
                lines.append(" ".join([".subckt", name, *sub.ports, node]))
            continue
        lines.append(line)
        if fields[0].lower() == ".ends":
            break
    if not inside or not lines[-1].lower().startswith(".ends"):
        raise NetlistError(f"{sub.source}: {sub.name}: can't copy the subcircuit")
    return "\n".join(lines) + "\n"
