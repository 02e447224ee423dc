"""Join the parallel fingers of a Magic-extracted netlist, for the macro's benches.

Magic extracts every gate finger as its own device: A1's input pair alone is 64 transistors of
25/5. ngspice spends its time evaluating devices, so each bench pays for every finger. Here the
MOS instances of one subcircuit whose terminals and sizes are equal are written as one instance
with m = their count, which the kit's models multiply exactly (currents, charges and noise), and
whose mismatch they draw with sigma / sqrt(m W L), the same spread as the fingers drawn one by
one. Drain and source are interchangeable, so a finger with them the other way round, its areas
and perimeters swapped with them, joins too. A transistor whose four terminals are one net (a
dummy inside its own well) carries no current and no charge to any other node and is left out,
as the sign-off's LVS drops it. Every other line (the wiring capacitors, resistors) is kept as
Magic wrote it.

    python3 layout/merge.py build/extracted/ota_in.spice build/extracted/ota_in.merged.spice
"""

import re
import sys

MOS = re.compile(r"^sg13_(lv|hv)_(n|p)mos$")
PARAM = re.compile(r"^([a-z_]+)=(\S+)$", re.I)


def logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def parse_mos(line):
    """(name, [d, g, s, b], model, {param: text}) of a MOS instance line, else None."""
    words = line.split()
    if len(words) < 6 or not words[0][0] in "xX" or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        match = PARAM.match(word)
        if not match:
            raise ValueError(f"unreadable parameter {word!r} in: {line}")
        params[match.group(1).lower()] = match.group(2)
    return words[0], words[1:5], words[5], params


def count_of(params):
    m = params.pop("m", "1")
    if not re.fullmatch(r"\d+", m):
        raise ValueError(f"m={m} is not a whole count")
    return int(m)


def oriented(nets, params):
    """The key of a finger with its drain and source in a fixed order, and the params to write."""
    d, g, s, b = nets
    p = dict(params)
    drain = (d, p.get("ad", ""), p.get("pd", ""))
    source = (s, p.get("as", ""), p.get("ps", ""))
    if drain > source:
        d, s = s, d
        for x, y in (("ad", "as"), ("pd", "ps")):
            p[x], p[y] = params.get(y), params.get(x)
            if p[x] is None:
                del p[x]
            if p[y] is None:
                del p[y]
    return (d, g, s, b), p


def merge(text):
    out, groups, order = [], {}, []
    in_subckt = False
    for line in logical_lines(text):
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            in_subckt, groups, order = True, {}, []
            out.append(line)
            continue
        if head == ".ends":
            if not in_subckt:
                raise ValueError(".ends with no .subckt")
            for key in order:
                name, nets, model, params, m = groups[key]
                words = [name, *nets, model] + [f"{k}={v}" for k, v in params.items()]
                if m > 1:
                    words.append(f"m={m}")
                out.append(" ".join(words))
            out.append(line)
            in_subckt = False
            continue
        mos = parse_mos(line) if in_subckt else None
        if mos is None:
            out.append(line)
            continue
        name, nets, model, params = mos
        m = count_of(params)
        if len(set(nets)) == 1:
            continue
        nets, params = oriented(nets, params)
        key = (model, tuple(nets), tuple(sorted(params.items())))
        if key in groups:
            groups[key][4] += m
        else:
            groups[key] = [name, list(nets), model, params, m]
            order.append(key)
    if in_subckt:
        raise ValueError("a .subckt with no .ends")
    return "\n".join(out) + "\n"


def main(source, target):
    text = open(source).read()
    if ".subckt" not in text.lower():
        raise SystemExit(f"{source}: no .subckt")
    merged = merge(text)
    with open(target, "w") as f:
        f.write(f"* {source} with its parallel fingers joined (m=) by layout/merge.py\n")
        f.write(merged)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: merge.py EXTRACTED MERGED")
    main(*sys.argv[1:])
