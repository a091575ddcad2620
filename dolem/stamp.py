"""Committed measurement sets and their stamps."""
from __future__ import annotations

import argparse
import csv
import hashlib
import json
import os
import re
import shlex
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from . import measure, runs
from .cell import CornerKit, cell_kit, corner_kit
from .kits import ROOT, KitError, expand

MEASUREMENTS = ROOT / "measurements"
MAKEFILE = ROOT / "Makefile"
STAMP_FILE = "stamp.json"
STAMP_FORMAT = 1
ROOT_TOKEN = "${PDK_ROOT}"
PROJECT_TOKEN = "${DOLEM_ROOT}"  # an extracted netlist lies under the project's build/
PARTS = ("deck", "subckt", "models", "spiceinit", "ngspice", "code", "rows")
HEX = re.compile(r"[0-9a-f]{64}")
SHORT = 16  # hex digits of each file's hash in the lists that name what moved

# .spiceinit commands that load a file, and those that load none
LOADERS = ("osdi", "pre_osdi", "codemodel", "pre_codemodel")
SETTINGS = ("set", "setcs", "unset", "option", "options", "echo")

LOAD_LINE = re.compile(r"^\s*\.(inc|include|lib|endl)\b(.*)$", re.I)
MAKE_WORD = re.compile(r"\$\((\w+)\s+([^()$]*)\)|(\S+)")


class StampError(Exception):
    """A committed set, stamp, run folder or kit file that is missing, garbled or has moved."""


def say(message: str) -> None:
    print(f"stamp: {message}", file=sys.stderr, flush=True)


def sha(data: str | bytes) -> str:
    return hashlib.sha256(data.encode() if isinstance(data, str) else data).hexdigest()


def combine(parts: dict) -> str:
    return sha("".join(f"{name} {parts[name]}\n" for name in PARTS))


# kit root

def kit_roots() -> list[tuple[str, str]]:
    """$PDK_ROOT as given and as resolved, and the project's root, each with the token that
    replaces it, longest first."""
    given = os.environ.get("PDK_ROOT")
    if not given:
        raise StampError("PDK_ROOT is not set; the stamp replaces the kit root by a token")
    path = Path(os.path.abspath(given))
    if path == Path(path.anchor):
        raise StampError(f"PDK_ROOT={given}: a file system root can't be told from the paths under it")
    found = {(str(path), ROOT_TOKEN), (str(path.resolve()), ROOT_TOKEN),
             (str(ROOT), PROJECT_TOKEN), (str(ROOT.resolve()), PROJECT_TOKEN)}
    return sorted(found, key=lambda pair: len(pair[0]), reverse=True)


def normalise(text: str, roots: list[tuple[str, str]]) -> str:
    """`text` with every occurrence of each root replaced by its token."""
    for root, token in roots:
        text = re.sub(re.escape(root) + r"(?=[/'\"\s]|$)", lambda _: token, text, flags=re.M)
    return text


# files read once per command

class Reader:
    """Contents hashes and load lines of the files one command reads, each file read once."""

    def __init__(self):
        self._digests: dict[Path, str] = {}
        self._loads: dict[Path, tuple] = {}

    def digest(self, path: Path) -> str:
        path = Path(path).resolve()
        if path not in self._digests:
            try:
                self._digests[path] = sha(path.read_bytes())
            except OSError as e:
                raise StampError(f"{path}: can't read: {e.strerror}") from None
        return self._digests[path]

    def loads(self, path: Path) -> tuple:
        path = Path(path).resolve()
        if path not in self._loads:
            try:
                text = path.read_bytes().decode("latin-1")
            except OSError as e:
                raise StampError(f"{path}: can't read: {e.strerror}") from None
            self._loads[path] = load_lines(text, str(path))
        return self._loads[path]


def load_lines(text: str, where: str) -> tuple[list, set]:
    """Each .include and .lib call of a SPICE text with the section it stands in (None outside
    every section), and the names of the sections the text defines."""
    calls, defined, section, control = [], set(), None, False
    for number, line in enumerate(text.splitlines(), 1):
        first = line.strip().lower()
        if first.startswith(".control"):
            control = True
        elif first.startswith(".endc"):
            control = False
        match = None if control else LOAD_LINE.match(line)
        if not match:
            continue
        keyword = match.group(1).lower()
        try:
            words = shlex.split(match.group(2))
        except ValueError as e:
            raise StampError(f"{where}:{number}: can't read {line.strip()!r}: {e}") from None
        if keyword == "endl":
            section = None
        elif keyword == "lib" and len(words) == 1:
            if section is not None:
                raise StampError(f"{where}:{number}: section {words[0]} opens inside section {section}")
            section = words[0].lower()
            defined.add(section)
        elif keyword == "lib" and len(words) == 2:
            calls.append((section, words[0], words[1].lower()))
        elif keyword in ("inc", "include") and len(words) == 1:
            calls.append((section, words[0], None))
        else:
            raise StampError(f"{where}:{number}: can't read {line.strip()!r}")
    return calls, defined


def model_files(deck: str, deck_dir: Path, netlist: Path, reader: Reader) -> list[Path]:
    """Every file the deck's .lib and .include lines load, and every file those reach through
    their own, in the order first reached.

    Follow the calls of every section, not only the one called, because ngspice reads each
    library file whole with all its includes and picks the section afterwards. The cell netlist
    is followed but not listed, since its cell's block is a part of its own and the other
    cells in it do not enter the run."""
    netlist = Path(netlist).resolve()
    listed: dict[Path, None] = {}
    visited = set()

    def follow(calls, base: Path, where: str):
        for _, name, section in calls:
            path = Path(name) if Path(name).is_absolute() else base / name
            if not path.is_file():
                raise StampError(f"{where}: loads {name}, and {path} is no such file")
            path = path.resolve()
            if section is not None and section not in reader.loads(path)[1]:
                raise StampError(f"{where}: loads section {section} of {path}, which has no such section")
            visit(path)

    def visit(path: Path):
        if path in visited:
            return
        visited.add(path)
        if path != netlist:
            listed.setdefault(path)
        follow(reader.loads(path)[0], path.parent, str(path))

    calls, _ = load_lines(deck, "deck")
    follow(calls, Path(deck_dir), "deck")
    if not listed:
        raise StampError("the deck loads no model file")
    return list(listed)


def subckt_block(netlist: Path, name: str) -> str:
    """The cell's .subckt ... .ends block as the kit netlist has it."""
    try:
        lines = Path(netlist).read_text().splitlines(keepends=True)
    except OSError as e:
        raise StampError(f"{netlist}: can't read: {e.strerror}") from None
    blocks, block = [], None
    for line in lines:
        words = line.split()
        if block is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
                block = [line]
            continue
        block.append(line)
        if words and words[0].lower() == ".ends":
            blocks.append("".join(block))
            block = None
    if block is not None:
        raise StampError(f"{netlist}: {name} has no .ends")
    if len(blocks) != 1:
        raise StampError(f"{netlist}: {len(blocks)} definitions of {name}, not one")
    return blocks[0]


def spiceinit_files(text: str, env: dict | None = None) -> list[Path]:
    """The files a .spiceinit loads (OSDI and code-model binaries), its $NAME taken from `env`
    (the run's kit variables); a name `env` lacks fails."""
    files = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        try:
            words = shlex.split(line)
        except ValueError as e:
            raise StampError(f".spiceinit line {number}: can't read {line!r}: {e}") from None
        command = words[0].lower()
        if command in SETTINGS:
            continue

        # Fail on any other command, since it may load a file the stamp would not see.
        if command not in LOADERS:
            raise StampError(f".spiceinit line {number}: can't tell what {words[0]!r} loads")
        try:
            named = expand(words[1], env or {}) if len(words) == 2 else ""
        except KitError as e:
            raise StampError(f".spiceinit line {number}: {e}") from None
        if len(words) != 2 or not Path(named).is_absolute():
            raise StampError(f".spiceinit line {number}: {line!r} names no absolute path")
        path = Path(named)
        if not path.is_file():
            raise StampError(f".spiceinit line {number}: {path}: no such file")
        files.append(path)
    return files


# ngspice and the measurement code

def ngspice_version(ngspice: str = "ngspice") -> str:
    """The full output of `ngspice -v`, then the sha256 of the binary, of the spinit script it
    reads at start-up and of each code model that script loads. The version line alone does not
    pin a build (this one prints a 1970 build date)."""
    try:
        done = subprocess.run([ngspice, "-v"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise StampError(f"can't run {ngspice} -v: {e}") from None
    text = done.stdout + done.stderr
    if done.returncode != 0 or not text.strip():
        raise StampError(f"{ngspice} -v exited {done.returncode} with {text.strip()[:200]!r}")

    # hash the binary and what it loads at start-up
    found = shutil.which(ngspice)
    if not found:
        raise StampError(f"{ngspice}: not on PATH")
    binary = Path(found).resolve()
    spinit = binary.parent.parent / "share" / "ngspice" / "scripts" / "spinit"
    if not spinit.is_file():
        raise StampError(f"{spinit}: no spinit beside {binary}")
    lines = [f"binary {sha(binary.read_bytes())}", f"spinit {sha(spinit.read_bytes())}"]
    for name in re.findall(r"^\s*codemodel\s+(\S+)", spinit.read_text(), re.M):
        model = Path(name)
        if not model.is_file():
            raise StampError(f"{spinit}: code model {model}: no such file")
        lines.append(f"codemodel {model.name} {sha(model.read_bytes())}")
    return text + "".join(line + "\n" for line in lines)


def sim_sources(makefile: Path = MAKEFILE, root: Path = ROOT) -> dict[str, Path]:
    """The Makefile's SIM_SOURCES, the files a simulation depends on, by name."""
    try:
        text = Path(makefile).read_text()
    except OSError as e:
        raise StampError(f"{makefile}: can't read: {e.strerror}") from None
    text = text.replace("\\\n", " ")
    values = re.findall(r"^SIM_SOURCES\s*:?=(.*)$", text, re.M)
    if len(values) != 1:
        raise StampError(f"{makefile}: {len(values)} SIM_SOURCES assignments, not one")

    # Expand the two functions the list uses and fail on anything else.
    names = []
    value = values[0]
    for match in MAKE_WORD.finditer(value):
        function, arguments, plain = match.groups()
        if plain is not None:
            if "$" in plain or "(" in plain or ")" in plain:
                raise StampError(f"{makefile}: SIM_SOURCES: can't expand {plain!r}")
            names.append(plain)
        elif function == "addprefix" and "," in arguments:
            prefix, words = arguments.split(",", 1)
            names += [prefix + word for word in words.split()]
        elif function == "wildcard":
            for pattern in arguments.split():
                found = sorted(str(path.relative_to(root)) for path in Path(root).glob(pattern))
                if not found:
                    raise StampError(f"{makefile}: SIM_SOURCES: $(wildcard {pattern}) matches nothing")
                names += found
        else:
            raise StampError(f"{makefile}: SIM_SOURCES: can't expand $({function} {arguments})")
    if not names:
        raise StampError(f"{makefile}: SIM_SOURCES is empty")
    files = {}
    for name in names:
        path = Path(root) / name
        if not path.is_file():
            raise StampError(f"{makefile}: SIM_SOURCES names {name}, which does not exist")
        files[name] = path
    return files


# stamp

@dataclass(frozen=True)
class Inputs:
    """What decides one committed set."""

    deck: str  # as written, with the kit's paths
    deck_dir: Path  # where the deck's relative paths start
    netlist: Path
    subckt: str
    spiceinit: str
    env: dict  # the run's kit variables ($PDK_ROOT, $PDK)
    ngspice: str
    code: dict  # name -> path
    rows: Path  # folder of measure.csv, caps.csv and plan.json


def take(inputs: Inputs, reader: Reader | None = None) -> dict:
    """Each part's sha256, the files behind it, and the combined hash."""
    reader = reader or Reader()
    roots = kit_roots()
    files = {}

    # hash the kit's files by content and name them by path
    models = model_files(inputs.deck, inputs.deck_dir, inputs.netlist, reader)
    files["models"] = {normalise(str(path), roots): reader.digest(path) for path in models}
    files["spiceinit"] = {".spiceinit": sha(normalise(inputs.spiceinit, roots))}
    files["spiceinit"].update((normalise(str(path), roots), reader.digest(path))
                              for path in spiceinit_files(inputs.spiceinit, inputs.env))
    files["code"] = {name: reader.digest(path) for name, path in inputs.code.items()}
    files["rows"] = {}
    for name in runs.RUN_FILES:
        path = Path(inputs.rows) / name
        if not path.is_file():
            raise StampError(f"{path}: missing")
        files["rows"][name] = sha(path.read_bytes())

    parts = {
        "deck": sha(normalise(inputs.deck, roots)),
        "subckt": sha(subckt_block(inputs.netlist, inputs.subckt)),
        "models": sha("".join(digest + "\n" for digest in files["models"].values())),
        "spiceinit": sha("".join(digest + "\n" for digest in files["spiceinit"].values())),
        "ngspice": sha(inputs.ngspice),
        "code": sha("".join(f"{name} {digest}\n" for name, digest in files["code"].items())),
        "rows": sha("".join(f"{name} {digest}\n" for name, digest in files["rows"].items())),
    }
    # Keep only a prefix of each file's hash in the lists, since they serve to name what moved
    # and the full lists of the kit's files would double the size of the committed sets.
    files = {part: {name: digest[:SHORT] for name, digest in named.items()} for part, named in files.items()}
    return dict(combined=combine(parts), parts=parts, files=files)


def read_stamp(path: Path, identity: dict) -> dict:
    """A committed stamp, held to its set's identity and to its own combined hash."""
    try:
        stamp = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StampError(f"{path}: no stamp; freeze the set first") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise StampError(f"{path}: garbled stamp: {e}") from None
    if not isinstance(stamp, dict) or stamp.get("format") != STAMP_FORMAT:
        raise StampError(f"{path}: garbled stamp: not a format {STAMP_FORMAT} stamp")
    for key, value in identity.items():
        if stamp.get(key) != value:
            raise StampError(f"{path}: the stamp is of {key} {stamp.get(key)!r}, not {value!r}")
    parts = stamp.get("parts")
    if not isinstance(parts, dict) or sorted(parts) != sorted(PARTS) \
            or not all(isinstance(digest, str) and HEX.fullmatch(digest) for digest in parts.values()):
        raise StampError(f"{path}: garbled stamp: parts are not {', '.join(PARTS)} with a sha256 each")
    if stamp.get("combined") != combine(parts):
        raise StampError(f"{path}: garbled stamp: the combined hash is not that of its parts")
    files = stamp.get("files")
    if not isinstance(files, dict) or not all(
            isinstance(named, dict) and all(isinstance(digest, str) and len(digest) == SHORT
                                            for digest in named.values())
            for named in files.values()):
        raise StampError(f"{path}: garbled stamp: its file lists can't be read")
    return stamp


def differences(committed: dict, now: dict) -> list[str]:
    """One line per part that moved, naming the files in it that moved where it has a list."""
    out = []
    for part in PARTS:
        if committed["parts"][part] == now["parts"][part]:
            continue
        before, after = committed["files"].get(part, {}), now["files"].get(part, {})
        moved = [name for name in after if before.get(name) != after[name]]
        moved += [f"{name} (gone)" for name in before if name not in after]
        line = f"the {part} part differs from the committed stamp"
        if moved:
            more = f" and {len(moved) - 4} more" if len(moved) > 4 else ""
            line += f" ({', '.join(moved[:4])}{more})"
        out.append(line)
    return out


# commands

@dataclass
class Shared:
    """What every cell of one command shares."""

    kit: CornerKit
    ngspice: str
    code: dict
    reader: Reader


def committed_dir(kit: CornerKit, cell: str) -> Path:
    return MEASUREMENTS / kit.lib.name / kit.variant / kit.corner.name / cell


def identity(kit: CornerKit, cell: str) -> dict:
    return dict(library=kit.lib.name, variant=kit.variant, corner=kit.corner.name, cell=cell)


def check_rows(folder: Path) -> None:
    """measure.csv, caps.csv and plan.json are there and can be read."""
    measure.read_csv(folder / "measure.csv", measure.Result)
    measure.read_csv(folder / "caps.csv", measure.CapResult)
    read_json(folder / "plan.json")


def read_json(path: Path) -> dict:
    try:
        data = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise StampError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as e:
        raise StampError(f"{path}: garbled: {e}") from None
    if not isinstance(data, dict):
        raise StampError(f"{path}: garbled: not a JSON object")
    return data


def current(shared: Shared, short: str, rows: Path, folder: Path) -> Inputs:
    """The inputs of a cell as the code, kit and ngspice give them now, its deck written into `folder`."""
    kit = shared.kit
    cell = cell_kit(kit, short)
    deck = measure.write_deck(cell, runs.plan_points(cell), Path(folder))
    return Inputs(deck=deck.read_text(), deck_dir=deck.parent, netlist=cell.netlist, subckt=cell.sub.name,
                  spiceinit=measure.spiceinit(kit), env=kit.lib.env(), ngspice=shared.ngspice, code=shared.code, rows=rows)


def write_stamp(path: Path, kit: CornerKit, cell: str, stamp: dict) -> None:
    text = json.dumps(dict(format=STAMP_FORMAT, **identity(kit, cell), **stamp), indent=1) + "\n"
    partial = path.with_name(path.name + ".tmp")
    partial.write_text(text)
    partial.replace(path)


def freeze(shared: Shared, short: str) -> list[str]:
    """Copy a built run folder's rows to measurements/ with their stamp."""
    kit = shared.kit
    built = runs.run_dir(kit, short)
    deck_path = built / "cell.sp"
    for path in [built / name for name in runs.RUN_FILES] + [deck_path]:
        if not path.is_file():
            raise StampError(f"{path}: missing; simulate {short} first")
    check_rows(built)
    roots = kit_roots()
    target = committed_dir(kit, short)
    with tempfile.TemporaryDirectory(prefix="dolem-stamp-") as folder:
        inputs = current(shared, short, built, Path(folder))

        # refuse a run folder whose deck the code would no longer write
        if normalise(inputs.deck, roots) != normalise(deck_path.read_text(), roots):
            raise StampError(f"{deck_path}: not the deck the code writes now; the build is stale, "
                             f"simulate {short} again")

        # copy the rows, then stamp the copies
        target.mkdir(parents=True, exist_ok=True)
        runs.clear(target / name for name in (*runs.RUN_FILES, STAMP_FILE))
        for name in runs.RUN_FILES:
            shutil.copyfile(built / name, target / name)
        stamp = take(replace(inputs, rows=target), shared.reader)
    write_stamp(target / STAMP_FILE, kit, short, stamp)
    say(f"froze {kit.corner.name} {short}: {target}, stamp {stamp['combined'][:12]}")
    return []


def thaw(shared: Shared, short: str) -> list[str]:
    """Hold a committed set to its stamp and, if it holds, write its run folder from it."""
    kit = shared.kit
    source = committed_dir(kit, short)
    where = runs.run_dir(kit, short)
    runs.clear(where / name for name in (*runs.RUN_FILES, *runs.DECK_FILES))
    committed = read_stamp(source / STAMP_FILE, identity(kit, short))
    check_rows(source)
    with tempfile.TemporaryDirectory(prefix="dolem-stamp-") as folder:
        inputs = current(shared, short, source, Path(folder))
        moved = differences(committed, take(inputs, shared.reader))
        if moved:
            return moved

        # write the run folder as a simulation leaves it, measure.csv last
        where.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(Path(folder) / "cell.sp", where / "cell.sp")
        (where / ".spiceinit").write_text(inputs.spiceinit)
        for name in ("caps.csv", "plan.json", "measure.csv"):
            shutil.copyfile(source / name, where / name)
    say(f"thawed {kit.corner.name} {short}: stamp {committed['combined'][:12]} holds")
    return []


def compare(shared: Shared, short: str) -> list[str]:
    """Hold a freshly simulated run folder to the committed set: stamp, deck, rows and plan."""
    kit = shared.kit
    source = committed_dir(kit, short)
    built = runs.run_dir(kit, short)
    committed = read_stamp(source / STAMP_FILE, identity(kit, short))
    check_rows(source)
    check_rows(built)

    # refuse a thawed folder, which holds the committed rows and no ngspice output
    if not (built / "cell.out").is_file():
        raise StampError(f"{built}: no cell.out; the folder was thawed, not simulated")

    with tempfile.TemporaryDirectory(prefix="dolem-stamp-") as folder:
        problems = differences(committed, take(current(shared, short, source, Path(folder)), shared.reader))
    try:
        deck = normalise((built / "cell.sp").read_text(), kit_roots())
    except OSError as e:
        raise StampError(f"{built / 'cell.sp'}: can't read: {e.strerror}") from None
    if sha(deck) != committed["parts"]["deck"]:
        problems.append(f"{built / 'cell.sp'}: not the committed deck with the kit root replaced; "
                        f"simulate {short} again")
    for name in ("measure.csv", "caps.csv"):
        found = first_difference(source / name, built / name)
        if found:
            problems.append(f"{name}: {found}")
    found = plan_difference(read_json(source / "plan.json"), read_json(built / "plan.json"))
    if found:
        problems.append(f"plan.json: {found}")
    if not problems:
        say(f"compared {kit.corner.name} {short}: rows and plan equal to the committed set")
    return problems


ROW_KEYS = ("arc", "pin", "state", "in_edge", "role", "slew_ps", "load_fF")


def first_difference(committed: Path, simulated: Path) -> str | None:
    """The first row whose printed fields differ, or None."""
    tables = []
    for path in (committed, simulated):
        with open(path, newline="") as f:
            tables.append(list(csv.reader(f)))
    (columns, *before), (columns_now, *after) = tables
    if columns != columns_now:
        return f"columns {columns} committed, {columns_now} simulated"
    for line, (old, new) in enumerate(zip(before, after), 2):
        if old != new:
            key = " ".join(value for column, value in zip(columns, old) if column in ROW_KEYS and value)
            fields = "; ".join(f"{column} {a} committed, {b} simulated"
                               for column, a, b in zip(columns, old, new) if a != b)
            return f"first differing row, line {line} ({key}): {fields}"
    if len(before) != len(after):
        return f"{len(before)} rows committed, {len(after)} simulated"
    return None


def plan_difference(committed: dict, simulated: dict) -> str | None:
    """The first key whose value differs, or None."""
    for key in list(committed) + [key for key in simulated if key not in committed]:
        if committed.get(key) != simulated.get(key):
            return f"{key}: {brief(committed.get(key))} committed, {brief(simulated.get(key))} simulated"
    return None


def brief(value) -> str:
    text = json.dumps(value)
    return text if len(text) <= 80 else text[:77] + "..."


COMMANDS = {"freeze": freeze, "thaw": thaw, "compare": compare}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dolem.stamp",
                                     description="Freeze, thaw and compare committed measurement sets")
    parser.add_argument("command", choices=sorted(COMMANDS))
    parser.add_argument("library")
    parser.add_argument("variant")
    parser.add_argument("corner")
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    label = f"{args.library} {args.variant} {args.corner}"
    say(f"{args.command} {label}: {' '.join(args.cells)}")
    try:
        shared = Shared(corner_kit(args.library, args.variant, args.corner), ngspice_version(),
                        sim_sources(), Reader())
    except Exception as e:  # a kit, Makefile or ngspice that can't be read stops every cell
        say(f"{args.command} {label} failed: {type(e).__name__}: {e}")
        return 1

    # try every cell and report every problem
    failed = []
    for cell in args.cells:
        say(f"{args.command} {args.corner} {cell}")
        try:
            problems = COMMANDS[args.command](shared, cell)
        except Exception as e:  # every failure names its file or part
            problems = [f"{type(e).__name__}: {e}"]
        for problem in problems:
            say(f"FAIL {args.command} {label} {cell}: {problem}")
        if problems:
            failed.append(cell)
    if failed:
        say(f"{args.command} {label}: {len(failed)} of {len(args.cells)} cells failed: {' '.join(failed)}")
        return 1
    say(f"{args.command} {label}: all {len(args.cells)} cells passed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
