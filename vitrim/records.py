"""Long runs of the review cases that start from the macro's operating point (vitrim.opstart).

    python3 -m vitrim.records shift          vout's DC shift under a tone, the 10 Hz loop settled
    python3 -m vitrim.records recovery 0|1 [TFAST]
                                             recovery from 2 nA of DC back to 0; 1 raises fast
                                             at the step for TFAST (1m unless given)

Each prints the figures of its deck (benches/records) as "name = number".
"""

import math
import re
import sys

from vitrim import ngspice, opstart, post

DECKS = ngspice.ROOT / "benches"
SHIFT = ("rest_mv", "shift_mv", "shift_mid_mv", "tz_gohm", "thd_pct", "vx_hi_v", "vx_lo_v")
RECOVERY = ("t_recover_ms", "err_before_mv", "err_end_mv", "out_peak_v", "out_1ms_mv", "out_10ms_mv", "out_50ms_mv",
            "vx_before_v", "vx_peak_v")
RECOVERY_DC = "2n"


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


def main(argv):
    recovery_args = len(argv) in (2, 3) and argv[0] == "recovery" and argv[1] in ("0", "1") \
        and (len(argv) == 2 or re.fullmatch(r"\d+(\.\d+)?[mu]", argv[2]) is not None)
    if argv != ["shift"] and not recovery_args:
        raise ngspice.SimulationError("usage: python3 -m vitrim.records shift | recovery 0|1 [TFAST]")
    header, netlist, folder = ngspice.environment()
    if argv[0] == "shift":
        found = shift(header, netlist, folder)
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
