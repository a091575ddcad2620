"""ngspice runs and their output."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEAS = re.compile(rf"^(\w+)\s+=\s+({NUMBER})(?:\s+(?:targ|trig|from|to)=\s*{NUMBER})*\s*$")
BEGIN = re.compile(r"^DOLEM begin (\S+)$")
END = re.compile(r"^DOLEM end (\S+)$")
# Lines ngspice prints on a good run, matched whole.
KNOWN = [
    re.compile(p)
    for p in (
        r"^$",
        r"^Note: Compatibility modes selected: [\w ]+$",
        r"^Note: No compatibility mode selected!$",  # a .spiceinit without ngbehavior (sg13g2)
        r"^Circuit: .*$",
        r"^option SCALE: Scale is set to \S+ for instance and model parameters$",
        rf"^Doing analysis at TEMP = {NUMBER} and TNOM = {NUMBER}$",
        r"^Using SPARSE 1\.3 as Direct Linear Solver$",
        rf"^Reference value :\s+{NUMBER}$",
        r"^No\. of Data Rows : \d+$",
        r"^Note: Simulation executed from \.control section$",
        r"^DOLEM done$",
        # the transient's own convergence aid at a hard time step (sg13g2 fast_1p32V_m40C); the
        # half-step check holds the point to a run at half the step
        r"^Note: Starting dynamic gmin stepping$",
        r"^Note: Dynamic gmin stepping completed$",
    )
]


class SpiceError(Exception):
    """An ngspice run that failed or printed something this reader does not know."""


def run(deck: Path, spiceinit: str, ngspice: str = "ngspice", progress=None, env: dict | None = None) -> str:
    """Run `deck` in its own folder with `spiceinit` as that folder's .spiceinit, and `env`
    (the kit's variables) added to the environment.

    One thread (the deck sets num_threads=1); no time limit. Returns stdout and stderr
    together, as ngspice wrote them, and writes them to <deck>.out. `progress`, if given,
    is called with each point id as ngspice ends it."""
    deck = Path(deck).resolve()
    if not deck.is_file():
        raise SpiceError(f"{deck}: no such deck")
    (deck.parent / ".spiceinit").write_text(spiceinit)
    env = dict(os.environ, **(env or {}), OMP_NUM_THREADS="1")
    lines = []
    try:
        with subprocess.Popen([ngspice, "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, env=env) as proc:
            for line in proc.stdout:
                lines.append(line)
                ended = END.match(line.strip())
                if ended and progress:
                    progress(ended.group(1))
    except (FileNotFoundError, PermissionError) as e:
        raise SpiceError(f"{deck}: can't run {ngspice}: {e}") from None
    out = "".join(lines)
    deck.with_suffix(".out").write_text(out)
    if proc.returncode != 0:
        tail = "\n".join(out.splitlines()[-5:])
        raise SpiceError(f"{deck}: ngspice exited {proc.returncode}\n{tail}")
    return out


def parse(text: str, deck: Path, expected: dict[str, tuple[str, ...]]) -> dict[str, dict[str, float]]:
    """Measures per point from ngspice output.

    `expected` maps each point id to the measure names it must give. Returns
    {point id: {measure: value in seconds or volts}}.
    """
    results: dict[str, dict[str, float]] = {}
    current = None
    done = False
    for n, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        m = BEGIN.match(line)
        if m:
            if current is not None:
                raise SpiceError(f"{deck}: line {n}: point {current} has no end")
            current = m.group(1)
            if current not in expected or current in results:
                raise SpiceError(f"{deck}: line {n}: unexpected point {current}")
            results[current] = {}
            continue
        m = END.match(line)
        if m:
            if m.group(1) != current:
                raise SpiceError(f"{deck}: line {n}: end of {m.group(1)} inside {current}")
            current = None
            continue
        m = MEAS.match(line)
        if m and current is not None:
            name, value = m.group(1).lower(), float(m.group(2))
            if name in results[current]:
                raise SpiceError(f"{deck}: line {n}: {name} given twice for {current}")
            results[current][name] = value
            continue
        if any(k.match(line) for k in KNOWN):
            done = done or line == "DOLEM done"
            continue
        raise SpiceError(f"{deck}: line {n}: unparsed ngspice output: {raw!r}")
    if current is not None:
        raise SpiceError(f"{deck}: point {current} has no end (ngspice stopped early)")
    if not done:
        raise SpiceError(f"{deck}: the .control block did not finish")
    for pid, names in expected.items():
        got = results.get(pid)
        if got is None:
            raise SpiceError(f"{deck}: point {pid} was not run")
        missing = [k for k in names if k not in got]
        if missing:
            raise SpiceError(f"{deck}: point {pid}: measure {', '.join(missing)} failed")
    return results
