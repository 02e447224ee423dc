"""Running ngspice decks from the command benches and reading what they write."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|transient op|"
                   r"no such vector|unable to open|undefined parameter|could not find", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice stopped, or printed an error, so its numbers are not to be used."""


def environment():
    """SIGNOFF_HEADER and SIGNOFF_NETLIST, which the sign-off tool sets for a command bench."""
    try:
        header, netlist, folder = (Path(os.environ[name]) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run this through the sign-off tool") from None
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path} does not exist")
    return header, netlist, folder


def top_level(replace=None):
    """The hand-written top level, with the nets of some instance ports renamed.

    replace maps (instance, port position counted from 1) to a new net name.
    """
    text = (ROOT / "spice" / "vitrim.spice").read_text()
    lines = text.split("\n")
    for (instance, position), net in (replace or {}).items():
        hits = [n for n, line in enumerate(lines) if line.split()[:1] == [instance]]
        if len(hits) != 1:
            raise SimulationError(f"instance {instance} is not in the top level exactly once")
        words = lines[hits[0]].split()
        if position < 1 or position >= len(words) - 1:
            raise SimulationError(f"instance {instance} has no port {position}")
        words[position] = net
        lines[hits[0]] = " ".join(words)
    return "\n".join(lines)


def run(deck, folder, name):
    """Write deck (a whole ngspice deck) as folder/name.sp, run it, and return its output."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=1800)
    output = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(output)
    found = ERROR.search(output)
    if done.returncode != 0 or found:
        reason = found.group(0) if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice run {name} failed ({reason}); see {folder / (name + '.log')}")
    return output


def read_table(path, columns):
    """Numbers written by ngspice's wrdata: one row a point, columns as asked."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationError(f"{path} holds something that is not a table of numbers: {error}") from None
    if table.shape[0] < 1 or table.shape[1] != columns:
        raise SimulationError(f"{path} has {table.shape[1]} columns where {columns} were written")
    return table
