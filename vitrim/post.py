"""The worst of several figures that a deck printed.

Run by the sign-off tool after a deck, in the project's root, with SIGNOFF_DIR set:
    python3 -m vitrim.post worst NAME A B ...   prints NAME = the largest |value| of A, B, ...
It reads run.log in SIGNOFF_DIR.
"""

import math
import os
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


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


def main(argv):
    if not argv or argv[0] != "worst":
        raise PostError("usage: python3 -m vitrim.post worst NAME A B ...")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise PostError("SIGNOFF_DIR is not set")
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise PostError(f"{log} does not exist")
    if len(argv) < 3:
        raise PostError("worst needs a name and at least one figure")
    print(f"{argv[1]} = {worst(log.read_text(errors='replace'), argv[2:]):.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except PostError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
