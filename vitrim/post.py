"""Figures that a deck's own output leads to: the worst of several, and the check of its .op.

Run by the sign-off tool after a deck, in the project's root, with SIGNOFF_DIR set:
    python3 -m vitrim.post worst NAME A B ...   prints NAME = the largest |value| of A, B, ...
    python3 -m vitrim.post op                   fails if an operating point fell back to transient
Both read run.log in SIGNOFF_DIR.
"""

import math
import os
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FALLBACK = re.compile(r"transient op|source stepping failed", re.I)


class PostError(ValueError):
    """The deck's output can't give the asked figure."""


def values(text):
    """Every 'name = number' line, by name; a name printed twice keeps its last value."""
    found = {}
    for line in text.split("\n"):
        match = NUMBER.match(line)
        if match:
            try:
                found[match[1].lower()] = float(match[2])
            except ValueError:
                continue
    return found


def worst(text, names):
    """The largest magnitude among the named figures, each of which must be printed and finite."""
    found = values(text)
    picked = []
    for name in names:
        if name.lower() not in found:
            raise PostError(f"{name} was not printed")
        value = found[name.lower()]
        if not math.isfinite(value):
            raise PostError(f"{name} is {value}")
        picked.append(abs(value))
    if not picked:
        raise PostError("no figure to pick from")
    return max(picked)


def check_op(text):
    """Raise if any operating point was not found by Newton iteration or stepping."""
    if not values(text):
        raise PostError("the log holds no figure at all")
    found = FALLBACK.search(text)
    if found:
        raise PostError(f"an operating point was not converged ({found.group(0)})")


def main(argv):
    if not argv or argv[0] not in ("worst", "op"):
        raise PostError("usage: python3 -m vitrim.post worst NAME A B ... | op")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise PostError(f"{log} does not exist")
    text = log.read_text(errors="replace")
    if argv[0] == "op":
        check_op(text)
        print("op_converged = 1")
    else:
        if len(argv) < 3:
            raise PostError("worst needs a name and at least one figure")
        print(f"{argv[1]} = {worst(text, argv[2:]):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PostError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
