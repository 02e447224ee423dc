"""Long runs of the review cases that start from the macro's operating point (vitrim.opstart).

    python3 -m vitrim.records shift          vout's DC shift under a tone, the 10 Hz loop settled
    python3 -m vitrim.records recovery 0|1 [TFAST]
                                             recovery from 2 nA of DC back to 0; 1 raises fast
                                             at the step for TFAST (1m unless given)
    python3 -m vitrim.records offset n3|n4 dc|settle
                                             the dc or settle bench with a planted offset of A3 or A4:
                                             the top level's join of tcore's n3_inn (n4_inn) to n3
                                             (n4) becomes a source of VOFF (1 mV unless the run sets
                                             the parameter voff) in series with that input

Each prints the figures of its deck (benches/records) as "name = number".
"""

import math
import os
import re
import sys
from pathlib import Path

from vitrim import ngspice, opstart, post

DECKS = ngspice.ROOT / "benches"
SHIFT = ("rest_mv", "shift_mv", "shift_mid_mv", "tz_gohm", "thd_pct", "vx_hi_v", "vx_lo_v")
RECOVERY = ("t_recover_ms", "err_before_mv", "err_end_mv", "out_peak_v", "out_1ms_mv", "out_10ms_mv", "out_50ms_mv",
            "vx_before_v", "vx_peak_v")
RECOVERY_DC = "2n"
# the core's inverting-input pins and the nets the top level joins them to (tcore's ports 9, 11)
OFFSET_PORTS = {"n3": ("xtcore", 9), "n4": ("xtcore", 11)}
OFFSET_VOLTS = "1m"
DC_INPUTS = {"zero": "0", "pos": "0.9n", "neg": "-0.9n"}
SETTLE = ("t_settle_ms", "err_2ms_mv", "t_ok_us", "t_pre_end_ms", "t_fast_end_ms")


def figures(output, names):
    """The named figures of a run's output, each printed and finite, in the order asked."""
    found = post.values(output)
    picked = {}
    for name in names:
        if name not in found:
            raise ngspice.SimulationError(f"the run printed no {name}")
        if not math.isfinite(found[name]):
            raise ngspice.SimulationError(f"the run printed {name} = {found[name]}")
        picked[name] = found[name]
    return picked


def shift(header, netlist, folder):
    deck = (DECKS / "records" / "shift.sp").read_text()
    return figures(opstart.simulate(header, netlist, folder, "shift", deck), SHIFT)


def recovery(header, netlist, folder, fast, window="1m"):
    """Figures of the recovery run; the 2 nA operating point comes from the dc bench's deck."""
    held = opstart.simulate(header, netlist, folder, "recovery_op", (DECKS / "dc.sp").read_text(), {"idc": RECOVERY_DC})
    start = figures(held, ("vout_mv", "vx_v"))
    deck = (DECKS / "records" / "recovery.sp").read_text()
    output = opstart.simulate(header, netlist, folder, "recovery", deck, {"idc": RECOVERY_DC, "fastpulse": fast, "tfast": window},
                              start=folder / "recovery_op.ns")
    return {"op_vout_mv": start["vout_mv"], "op_vx_v": start["vx_v"], **figures(output, RECOVERY)}


def offset_top(node, volts):
    """The top level with tcore's inverting input at node (n3 or n4) moved to its own net and a
    source of volts in series from node to it: v(node_inn) = v(node) + volts, an input offset of
    that amplifier."""
    if node not in OFFSET_PORTS:
        raise ngspice.SimulationError(f"no planted offset at {node}: only at {', '.join(OFFSET_PORTS)}")
    top = ngspice.top_level({OFFSET_PORTS[node]: f"{node}_inn"})
    if top.count(".ends vitrim") != 1:
        raise ngspice.SimulationError("the top level does not end the subcircuit vitrim once")
    return top.replace(".ends vitrim", f"voff_{node} {node}_inn {node} dc {volts}\n.ends vitrim")


def with_top(deck, top_file):
    """A bench deck with the macro taken from top_file in place of spice/vitrim.spice."""
    dut = (DECKS / "include" / "dut.sp").read_text()
    if ".include benches/include/dut.sp" not in deck or ".include spice/vitrim.spice" not in dut:
        raise ngspice.SimulationError("the bench does not take the macro from benches/include/dut.sp")
    return deck.replace(".include benches/include/dut.sp", dut.replace(".include spice/vitrim.spice", f".include {top_file}"))


def offset_dc(header, netlist, folder, deck):
    """The dc bench's three inputs from one power-up, with the planted offset in every run."""
    start = opstart.power_up(header, netlist, folder, "offset_dc", deck)
    moved = {}
    for name, current in DC_INPUTS.items():
        found = figures(opstart.simulate(header, netlist, folder, f"offset_dc_{name}", deck, {"idc": current}, start=start),
                        ("vout_mv", "vx_v"))
        moved[name] = found["vout_mv"]
        moved[f"vx_{name}_v"] = found["vx_v"]
    shifts = {"shift_pos_mv": moved["pos"] - moved["zero"], "shift_neg_mv": moved["neg"] - moved["zero"]}
    return {"offset_mv": moved["zero"], **{f"vx_{name}_v": moved[f"vx_{name}_v"] for name in DC_INPUTS},
            **shifts, "shift_mv": max(abs(value) for value in shifts.values())}


def offset_settle(header, netlist, folder, deck, idc):
    """The settle bench (a wake from power-up, the controller in d_cosim) with the planted offset."""
    title, circuit, control = opstart.split(deck.replace("$ROOT", str(ngspice.ROOT)))
    output = ngspice.run(f"{opstart.heads(header, netlist, title)}{circuit}\n.param idc={idc}\n{control}\n.end\n",
                         folder, "offset_settle")
    return figures(output, SETTLE)


def offset(header, netlist, folder, node, bench):
    volts = os.environ.get("SIGNOFF_VOFF", os.environ.get("SIGNOFF_voff", OFFSET_VOLTS))
    top_file = Path(folder) / f"offset_{node}_top.spice"
    top_file.write_text(offset_top(node, volts))
    deck = with_top((DECKS / f"{bench}.sp").read_text(), top_file)
    if bench == "dc":
        return offset_dc(header, netlist, folder, deck)
    return offset_settle(header, netlist, folder, deck, os.environ.get("SIGNOFF_IDC", os.environ.get("SIGNOFF_idc", "0")))


def main(argv):
    recovery_args = len(argv) in (2, 3) and argv[0] == "recovery" and argv[1] in ("0", "1") \
        and (len(argv) == 2 or re.fullmatch(r"\d+(\.\d+)?[mu]", argv[2]) is not None)
    offset_args = len(argv) == 3 and argv[0] == "offset" and argv[1] in OFFSET_PORTS and argv[2] in ("dc", "settle")
    if argv != ["shift"] and not recovery_args and not offset_args:
        raise ngspice.SimulationError("usage: python3 -m vitrim.records shift | recovery 0|1 [TFAST] | offset n3|n4 dc|settle")
    header, netlist, folder = ngspice.environment()
    if argv[0] == "shift":
        found = shift(header, netlist, folder)
    elif argv[0] == "offset":
        found = offset(header, netlist, folder, argv[1], argv[2])
    else:
        found = recovery(header, netlist, folder, int(argv[1]), *argv[2:])
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ngspice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
