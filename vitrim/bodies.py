"""Device bodies on given nets of an extracted netlist (design review V3, P2).

    python3 -m vitrim.bodies NETLIST [NET ...]

A well's junction to the substrate leaks into the well's own net, and Magic's extraction gives no
well junction, so the only proof that none sits on a high-impedance node is where the drawn
devices have their bodies. For integ these are R2's nodes: y, the middles m1-m4 and the links
a1-a3 (the default). The command prints each device whose body is on one of the nets and exits 1
if there is any, or if the netlist is missing, has no subcircuit, holds a device it can't read or
lacks one of the nets (a check that cannot look is no pass).
"""

import sys
from pathlib import Path

INTEG_HIGH_Z = ("y", "m1", "m2", "m3", "m4", "a1", "a2", "a3")

# terminals before the model name, and which one is the body (counted from 0); None: no body
BODY = {"sg13_hv_pmos": (4, 3), "sg13_hv_nmos": (4, 3), "sg13_lv_pmos": (4, 3), "sg13_lv_nmos": (4, 3),
        "rppd": (3, 2), "rhigh": (3, 2), "rsil": (3, 2), "cap_cmim": (2, None), "cap_rfcmim": (3, 2)}


class NetlistError(ValueError):
    """The netlist can't be judged."""


def lines(text):
    """The netlist's lines with continuations joined and comments dropped."""
    joined = []
    for line in text.split("\n"):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise NetlistError("the netlist starts with a continuation line")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def devices(text):
    """(name, model, terminals) of every subcircuit device (X line) inside the first .subckt."""
    found, inside, ended = [], False, False
    for line in lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = True
            continue
        if keyword == ".ends":
            ended = inside
            break
        if not inside or keyword[0] != "x":
            continue
        model = next((word for word in words[1:] if word in BODY), None)
        if model is None:
            raise NetlistError(f"{words[0]}: no known device model on its line")
        count, _ = BODY[model]
        terminals = words[1:1 + count]
        if words.index(model) != 1 + count:
            raise NetlistError(f"{words[0]}: {model} with {words.index(model) - 1} terminals, not {count}")
        found.append((words[0], model, terminals))
    if not inside or not ended:
        raise NetlistError("the netlist has no whole .subckt")
    if not found:
        raise NetlistError("the netlist's subcircuit holds no device")
    return found


def bodies_on(text, nets=INTEG_HIGH_Z):
    """(device, net) for every device whose body is on one of nets; every net must be in the netlist."""
    found = devices(text)
    present = {terminal for _, _, terminals in found for terminal in terminals}
    missing = [net for net in nets if net not in present]
    if missing:
        raise NetlistError(f"no device touches {', '.join(missing)}: not the netlist expected")
    hits = []
    for name, model, terminals in found:
        body = BODY[model][1]
        if body is not None and terminals[body] in nets:
            hits.append((name, terminals[body]))
    return hits


def check(path, nets=INTEG_HIGH_Z):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path} does not exist")
    return bodies_on(path.read_text(), nets)


def main(argv):
    if not argv:
        print("usage: python3 -m vitrim.bodies NETLIST [NET ...]", file=sys.stderr)
        return 2
    try:
        hits = check(argv[0], tuple(argv[1:]) or INTEG_HIGH_Z)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, net in hits:
        print(f"{name}: body on {net}")
    print(f"bodies on high-impedance nets = {len(hits)}")
    return 1 if hits else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
