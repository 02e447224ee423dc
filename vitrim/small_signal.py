"""The macro's small-signal benches, each from a true operating point (see vitrim.opstart).

    python3 -m vitrim.small_signal ac | noise | cutoff | dc

ac and noise print what their decks print. cutoff runs its deck at fc codes 0 and 255 (the model
bench gives every code between);
dc runs its deck at 0 and +/-0.9 nA and prints the larger output move as shift_mv, at the deck's
fc code or at the one a run sets as the parameter fccode.
"""

import os
import sys

from vitrim import ngspice, opstart, post

DECKS = {name: ngspice.ROOT / "benches" / f"{name}.sp" for name in ("ac", "noise", "cutoff", "dc")}
CUTOFF_CODES = {"fl_min_hz": 0, "fl_max_hz": 255}
DC_INPUTS = {"zero": "0", "pos": "0.9n", "neg": "-0.9n"}


def figure(output, name):
    found = post.values(output)
    if name not in found:
        raise ngspice.SimulationError(f"the run printed no {name}")
    return found[name]


def dc_shifts(zero, pos, neg):
    """Output moves (mV) at +0.9 nA and -0.9 nA from the 0 nA output, and the larger magnitude."""
    shifts = {"shift_pos_mv": pos - zero, "shift_neg_mv": neg - zero}
    shifts["shift_mv"] = max(abs(value) for value in shifts.values())
    return shifts


def run(bench):
    header, netlist, folder = ngspice.environment()
    deck = DECKS[bench].read_text()
    if bench in ("ac", "noise"):
        output = opstart.simulate(header, netlist, folder, bench, deck)
        for name, value in post.values(output).items():
            print(f"{name} = {value:.6g}")
    elif bench == "cutoff":
        # Newton does not find one code's point from another's (the pseudo-resistor's gigaohm
        # nodes), so one power-up serves codes 0 and 255 by changing the code part-way
        starts = dict(zip((0, 255), opstart.power_up(header, netlist, folder, "cutoff", deck, {"fccode": 0}, next_fccode=255)))
        for name, code in CUTOFF_CODES.items():
            output = opstart.simulate(header, netlist, folder, f"cutoff_{code}", deck, {"fccode": code}, start=starts[code])
            print(f"{name} = {figure(output, 'fl_hz'):.6g}")
    else:
        dc(header, netlist, folder, deck)


def dc(header, netlist, folder, deck):
    """The dc bench: the .op at 0 and +/-0.9 nA from one power-up, at the deck's fc code (17, the
    10 Hz default) unless the run sets one (--at fccode=0,17). offset_mv, vout - vref at 0 nA, is
    the settled offset (row settled_offset at 70 C); shift_mv the larger move (dc_rejection)."""
    code = os.environ.get("SIGNOFF_FCCODE", os.environ.get("SIGNOFF_fccode"))
    params = {"fccode": int(float(code))} if code else {}
    moved = {}
    start = opstart.power_up(header, netlist, folder, "dc", deck, params)
    for name, current in DC_INPUTS.items():
        output = opstart.simulate(header, netlist, folder, f"dc_{name}", deck, {**params, "idc": current}, start=start)
        moved[name] = figure(output, "vout_mv")
        print(f"vx_{name}_v = {figure(output, 'vx_v'):.6g}")
    print(f"offset_mv = {moved['zero']:.6g}")
    for name, value in dc_shifts(moved["zero"], moved["pos"], moved["neg"]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        if len(sys.argv) != 2 or sys.argv[1] not in DECKS:
            raise ngspice.SimulationError("usage: python3 -m vitrim.small_signal ac|noise|cutoff|dc")
        run(sys.argv[1])
    except ngspice.SimulationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
