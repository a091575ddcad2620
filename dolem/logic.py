"""Cell logic from the kit's Verilog, through Yosys."""
from __future__ import annotations

import itertools
import json
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from dolem.kits import Library


class LogicError(Exception):
    """Verilog that Yosys can't read, or a netlist that can't be evaluated."""


# Yosys

def yosys_module(verilog: Path, cell: str, defines=()) -> dict:
    """The cell's module of Yosys's JSON netlist."""
    exe = shutil.which("yosys")
    if not exe:
        raise LogicError("yosys: not found on PATH")
    with tempfile.TemporaryDirectory() as tmp:
        out = Path(tmp) / "cell.json"
        flags = " ".join(f"-D{d}" for d in defines)
        script = (f'read_verilog {flags} "{verilog}"; hierarchy -top {cell}; flatten; proc; opt; '
                  f'write_json "{out}"')
        run = subprocess.run([exe, "-q", "-p", script], capture_output=True, text=True)
        if run.returncode != 0:
            said = (run.stderr.strip() or run.stdout.strip()).splitlines()[-3:]
            raise LogicError(f"{verilog}: yosys failed on {cell}: {' / '.join(said)}")
        try:
            module = json.loads(out.read_text())["modules"][cell]
        except (OSError, ValueError, KeyError) as e:
            raise LogicError(f"{verilog}: yosys wrote no module {cell}: {e}") from None
    return module


def cut_module(verilog: Path, cell: str, udps: dict, dest: Path) -> Path:
    """Write the cell's module alone to `dest`: specify block dropped, UDP
    instances named (u0, u1, ...) so that Yosys parses them."""
    try:
        text = verilog.read_text()
    except OSError as e:
        raise LogicError(f"{verilog}: can't read: {e.strerror}") from None
    m = re.search(rf"^\s*module\s+{re.escape(cell)}\s*\(.*?^\s*endmodule\b", text, re.M | re.S)
    if not m:
        raise LogicError(f"{verilog}: no module {cell}")
    body = re.sub(r"\bspecify\b.*?\bendspecify\b", "", m.group(0), flags=re.S)
    count = itertools.count()
    for name in udps:
        body = re.sub(rf"^(\s*){re.escape(name)}\s*\(",
                      lambda mm: f"{mm.group(1)}{name} u{next(count)} (", body, flags=re.M)
    dest.write_text(body + "\n")
    return dest


# UDP tables

def read_udps(path: Path) -> dict:
    """name -> (ports, rows or None for a sequential UDP); rows are
    (input symbols, output symbol)."""
    try:
        text = path.read_text()
    except OSError as e:
        raise LogicError(f"{path}: can't read: {e.strerror}") from None
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    udps = {}
    for m in re.finditer(r"\bprimitive\s+([\w$]+)\s*\((.*?)\)\s*;(.*?)\bendprimitive\b", text, re.S):
        name, ports = m.group(1), [p.strip() for p in m.group(2).split(",")]
        table = re.search(r"\btable\b(.*?)\bendtable\b", m.group(3), re.S)
        if not table:
            raise LogicError(f"{path}: primitive {name} has no table")
        rows = []
        for row in filter(None, (r.strip() for r in table.group(1).split(";"))):
            parts = row.split(":")
            if len(parts) != 2:
                rows = None  # input : state : output, sequential
                break
            ins, outs = parts[0].split(), parts[1].split()
            if len(ins) != len(ports) - 1 or len(outs) != 1:
                raise LogicError(f"{path}: primitive {name}: can't read table row {row!r}")
            rows.append((ins, outs[0]))
        udps[name] = (ports, rows)
    if not udps:
        raise LogicError(f"{path}: no primitive")
    return udps


def udp_value(name: str, udp, ins: list[int]) -> int:
    ports, rows = udp
    if rows is None:
        raise LogicError(f"UDP {name} is sequential; only combinational cells are evaluated")
    match = {0: "0?bB", 1: "1?bB"}
    got = {out for syms, out in rows if all(s in match[v] for s, v in zip(syms, ins))}
    if len(got) != 1 or not got <= {"0", "1"}:
        raise LogicError(f"UDP {name}: inputs {ins} give {sorted(got) or 'no row'}")
    return int(got.pop())


# evaluation

def _bitwise(f):
    def op(c):
        if not len(c["A"]) == len(c["B"]) == len(c["Y"]):
            raise LogicError(f"{c['type']}: unequal port widths")
        return {"Y": [f(a, b) for a, b in zip(c["A"], c["B"])]}
    return op


def _not(c):
    if len(c["A"]) != len(c["Y"]):
        raise LogicError(f"{c['type']}: unequal port widths")
    return {"Y": [1 - a for a in c["A"]]}


def _mux(c):
    if not len(c["A"]) == len(c["B"]) == len(c["Y"]) or len(c["S"]) != 1:
        raise LogicError(f"{c['type']}: unequal port widths")
    return {"Y": list(c["B"] if c["S"][0] else c["A"])}


CELLS = {
    "$not": _not, "$_NOT_": _not,
    "$and": _bitwise(lambda a, b: a & b), "$_AND_": _bitwise(lambda a, b: a & b),
    "$or": _bitwise(lambda a, b: a | b), "$_OR_": _bitwise(lambda a, b: a | b),
    "$xor": _bitwise(lambda a, b: a ^ b), "$_XOR_": _bitwise(lambda a, b: a ^ b),
    "$xnor": _bitwise(lambda a, b: 1 - (a ^ b)), "$_XNOR_": _bitwise(lambda a, b: 1 - (a ^ b)),
    "$_NAND_": _bitwise(lambda a, b: 1 - (a & b)), "$_NOR_": _bitwise(lambda a, b: 1 - (a | b)),
    "$mux": _mux, "$_MUX_": _mux,
}


def evaluate(module: dict, udps: dict, assignment: dict) -> dict:
    """Port name -> 0/1 for every output, with inputs set by `assignment`."""
    values = {}
    for name, port in module["ports"].items():
        if port["direction"] == "input":
            if name not in assignment or len(port["bits"]) != 1:
                raise LogicError(f"input {name}: no single-bit value in {assignment}")
            values[port["bits"][0]] = assignment[name]

    def get(bit):
        if bit in ("0", "1"):
            return int(bit)
        if isinstance(bit, str):
            raise LogicError(f"constant {bit!r} in the netlist")
        return values.get(bit)

    pending = list(module["cells"].items())
    while pending:
        left = []
        for name, cell in pending:
            kind, conns = cell["type"], cell["connections"]
            if kind in udps:
                ports = udps[kind][0]
                if sorted(conns) != sorted(f"${i + 1}" for i in range(len(ports))):
                    raise LogicError(f"UDP cell {name}: connections {sorted(conns)} not positional")
                ins = [get(conns[f"${i + 1}"][0]) for i in range(1, len(ports))]
                if None in ins:
                    left.append((name, cell))
                    continue
                values[conns["$1"][0]] = udp_value(kind, udps[kind], ins)
                continue
            if kind not in CELLS:
                raise LogicError(f"cell {name}: type {kind} is not evaluated here")
            dirs = cell["port_directions"]
            ins = {p: [get(b) for b in conns[p]] for p in conns if dirs[p] == "input"}
            if any(None in v for v in ins.values()):
                left.append((name, cell))
                continue
            ins["type"] = kind
            ins["Y"] = conns["Y"]
            for port, bits in CELLS[kind](ins).items():
                values.update(zip(conns[port], bits))
        if len(left) == len(pending):
            raise LogicError(f"cells {[n for n, _ in left]}: inputs never set (loop or undriven net)")
        pending = left
    out = {}
    for name, port in module["ports"].items():
        if port["direction"] == "output":
            bits = [get(b) for b in port["bits"]]
            if len(bits) != 1 or bits[0] is None:
                raise LogicError(f"output {name}: not driven by the logic")
            out[name] = bits[0]
    return out


# the cell's logic

@dataclass(frozen=True)
class Logic:
    cell: str
    inputs: tuple  # in port-list order
    outputs: tuple
    pg: tuple  # power and ground ports of the subcircuit
    tables: dict  # output -> tuple of 0/1; index = inputs as binary, inputs[0] the MSB

    def value(self, out: str, assignment: dict) -> int:
        index = sum(assignment[p] << (len(self.inputs) - 1 - i) for i, p in enumerate(self.inputs))
        return self.tables[out][index]

    def _table(self, out):
        if out not in self.tables:
            raise LogicError(f"{self.cell}: no output {out}")
        return self.tables[out]

    def _pairs(self, out, pin):
        """(side state, value with pin 0, value with pin 1) over the side inputs."""
        self._table(out)
        if pin not in self.inputs:
            raise LogicError(f"{self.cell}: no input {pin}")
        side = [p for p in self.inputs if p != pin]
        for bits in itertools.product((0, 1), repeat=len(side)):
            state = dict(zip(side, bits))
            yield state, self.value(out, {**state, pin: 0}), self.value(out, {**state, pin: 1})

    def sense(self, out: str, pin: str) -> str:
        kinds = {"positive" if v1 > v0 else "negative" for _, v0, v1 in self._pairs(out, pin) if v0 != v1}
        if not kinds:
            raise LogicError(f"{self.cell}: {out} does not depend on {pin}")
        return "non_unate" if len(kinds) == 2 else f"{kinds.pop()}_unate"

    def sensitising_states(self, out: str, pin: str) -> list[tuple[dict, str]]:
        """(side state, 'positive'|'negative') for every state in which out
        follows pin, by binary value of the side inputs in port order."""
        states = [(s, "positive" if v1 > v0 else "negative")
                  for s, v0, v1 in self._pairs(out, pin) if v0 != v1]
        if not states:
            raise LogicError(f"{self.cell}: {out} does not depend on {pin}")
        return states

    def function(self, out: str) -> str:
        """Liberty function: a minimal sum of products (Quine-McCluskey)."""
        table, n = self._table(out), len(self.inputs)
        ones = [i for i, v in enumerate(table) if v]
        if not ones or len(ones) == len(table):
            raise LogicError(f"{self.cell}: {out} is constant")
        terms = _cover(_primes(ones, n), ones, n)
        text = []
        for value, mask in terms:
            lits = [("" if value >> (n - 1 - i) & 1 else "!") + p
                    for i, p in enumerate(self.inputs) if not mask >> (n - 1 - i) & 1]
            text.append("&".join(lits) if len(lits) == 1 or len(terms) == 1 else f"({'&'.join(lits)})")
        return " | ".join(text)


def _primes(ones: list[int], n: int) -> list[tuple[int, int]]:
    """Prime implicants (value, don't-care mask) of the minterms."""
    level, primes = {(m, 0) for m in ones}, set()
    while level:
        merged, nxt = set(), set()
        for (v1, m1), (v2, m2) in itertools.combinations(sorted(level), 2):
            diff = v1 ^ v2
            if m1 == m2 and diff and diff & (diff - 1) == 0:
                nxt.add((v1 & ~diff, m1 | diff))
                merged |= {(v1, m1), (v2, m2)}
        primes |= level - merged
        level = nxt
    return sorted(primes)


def _covers(term, m):
    value, mask = term
    return m & ~mask == value


def _cover(primes, ones, n):
    """Fewest primes covering every minterm, then fewest literals; terms in
    port order, a 0 literal before a 1 literal before an absent one."""
    def key(term):
        value, mask = term
        return [2 if mask >> k & 1 else value >> k & 1 for k in reversed(range(n))]

    for size in range(1, len(primes) + 1):
        covers = [combo for combo in itertools.combinations(primes, size)
                  if all(any(_covers(t, m) for t in combo) for m in ones)]
        if covers:
            best = min(covers, key=lambda c: (sum(n - bin(t[1]).count("1") for t in c),
                                              sorted(map(key, c))))
            return sorted(best, key=key)
    raise LogicError("no cover of the minterms")


def read_logic(lib: Library, cell: str, sub, verilog: Path | None = None) -> Logic:
    """Inputs, outputs, pg ports and truth tables of a kit cell.

    `sub` is the cell's subcircuit, whose ports must be the Verilog ports plus pg pins.
    `verilog` replaces the kit's Verilog file (tests)."""
    verilog = Path(verilog or lib.verilog())
    udps = read_udps(lib.verilog().parent / lib.primitives)
    with tempfile.TemporaryDirectory() as tmp:
        source = cut_module(verilog, cell, udps, Path(tmp) / "cell.v") if lib.cut_module else verilog
        module = yosys_module(source, cell, lib.verilog_defines)
    ports = module["ports"]
    bad = [p for p, v in ports.items() if v["direction"] not in ("input", "output")]
    if bad:
        raise LogicError(f"{verilog}: {cell}: ports {bad} are neither input nor output")
    inputs = tuple(p for p, v in ports.items() if v["direction"] == "input")
    outputs = tuple(p for p, v in ports.items() if v["direction"] == "output")
    if not inputs or not outputs:
        raise LogicError(f"{verilog}: {cell}: needs inputs and outputs, has {list(ports)}")
    tables = {o: [] for o in outputs}
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        try:
            values = evaluate(module, udps, dict(zip(inputs, bits)))
        except LogicError as e:
            raise LogicError(f"{verilog}: {cell}: {e}") from None
        for o, v in values.items():
            tables[o].append(v)
    names = {p for p, _, _ in lib.pg_pins}
    pg = tuple(p for p in sub.ports if p in names)
    if set(sub.ports) - set(pg) != set(inputs) | set(outputs):
        raise LogicError(f"{cell}: subcircuit ports {sub.ports} are not Verilog ports "
                         f"{inputs + outputs} plus pg pins {sorted(names)}")
    # a kit whose netlists follow the Verilog's port order: a netlist that does not is not this cell's
    signals = tuple(p for p in sub.ports if p not in pg)
    if lib.port_order_as_verilog and signals != tuple(ports):
        raise LogicError(f"{cell}: subcircuit ports {signals} are not in the Verilog's order {tuple(ports)}")
    return Logic(cell, inputs, outputs, pg, {o: tuple(v) for o, v in tables.items()})
