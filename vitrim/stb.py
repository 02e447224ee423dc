"""Phase margin of each feedback loop of the macro, by Tian's double injection at one break.

The sign-off tool runs this once for each corner and sample. Each loop is broken at an input
pin of its amplifier: the top level is read with that pin moved to its own net, and a probe
(a zero-volt source carrying the injected voltage, and a current source into the driving net)
joins the two again. The kit's rppd models carry their own parasitic capacitance to the body. Each loop's
operating point comes from one power-up run of the unbroken loop in its mode (vitrim.opstart).
"""

import sys

import numpy as np

from vitrim import measure, ngspice, opstart

# name: (instance, port position, net, bench parameters, Randles source present)
# A3 and A4 sit inside the drawn core, whose extracted netlist is flat: their loops break at
# the core's own inverting-input pins, n3_inn (9) and n4_inn (11)
LOOPS = {
    "tia": ("xa1", 4, "iin", {"mode_pre": 0, "mode_fast": 0}, True),
    "fast": ("xa1", 4, "iin", {"mode_pre": 0, "mode_fast": 1}, True),
    "int": ("xa2", 4, "y", {"mode_pre": 0, "mode_fast": 0}, True),
    "gm1": ("xtcore", 9, "n3", {"mode_pre": 0, "mode_fast": 0}, True),
    "gm2": ("xtcore", 11, "n4", {"mode_pre": 0, "mode_fast": 0}, True),
    "buf": ("xbuf", 7, "vout", {"mode_pre": 0, "mode_fast": 0}, True),
    "tia_pre": ("xa1", 4, "iin", {"mode_pre": 1, "mode_fast": 0}, True),
    "tia_open": ("xa1", 4, "iin", {"mode_pre": 0, "mode_fast": 0}, False),
    # electrode open with pre held (review case V4): the precharge path sets A1's noise gain
    "tia_pre_open": ("xa1", 4, "iin", {"mode_pre": 1, "mode_fast": 0}, False),
}
PORTS = {"vdd", "vss", "vddd", "vref", "iin", "vout"}
# loops that the specification's rows and the project's own rows judge; the pre-held loop with
# the Randles source and the open-input loop without pre are printed only
REQUIRED = ("tia", "fast", "int", "gm1", "gm2", "buf", "tia_pre_open")
# each loop's printed figure; rows read those of the required loops
FIGURES = {"tia": "pm_tia_deg", "fast": "pm_fast_deg", "int": "pm_int_deg", "gm1": "pm_gm1_deg",
           "gm2": "pm_gm2_deg", "buf": "pm_buf_deg", "tia_pre": "pm_tia_pre_deg", "tia_open": "pm_tia_open_deg",
           "tia_pre_open": "pm_tia_pre_open_deg"}


def deck(name):
    """The bench for one loop (without models or cells) and its top level with the probe."""
    instance, position, net, parameters, randles = LOOPS[name]
    node = net if net in PORTS else f"xdut.{net}"
    top = ngspice.top_level({(instance, position): f"{net}_prb"})
    probe = f"vprb {net} {net}_prb dc 0 ac {{vinj}}\niprb 0 {net} dc 0 ac {{iinj}}\n.ends vitrim"
    top = top.replace(".ends vitrim", probe)
    modes = " ".join(f"{key}={value}" for key, value in parameters.items())
    source = ".include benches/include/randles.sp" if randles else "cpad iin 0 2p"
    bench = f"""vitrim stb: loop {name}
.param tzcode=8 fccode=17 mode_en=1 {modes} vinj=1 iinj=0
.include benches/include/supplies.sp
.include benches/include/codes.sp
.include benches/include/static_mode.sp
.include benches/include/dut.sp
{source}
.control
set wr_singlescale
ac dec 20 0.1 1g
let v1 = v({node})
let i1 = i(v.xdut.vprb)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 0.1 1g
let v2 = v({node})
let i2 = i(v.xdut.vprb)
let t = -1/(1 - 1/(2*(ac1.i1*v2 - ac1.v1*i2) + ac1.v1 + i2))
let tre = real(t)
let tim = imag(t)
let f = real(frequency)
wrdata loop_{name}.txt f tre tim
.endc
.end
"""
    return bench, top


def loop_margin(table):
    """(phase margin, crossover) from a written table of frequency, Re T, Im T."""
    return measure.phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2])


def main():
    header, netlist, folder = ngspice.environment()
    # one power-up for each mode, of the unbroken loop; the breaks of that mode are found from it
    # by Newton iteration (a mode change is not: pre and fast flip latches in the level shifters)
    starts = {}
    for name in LOOPS:
        bench, top = deck(name)
        try:
            mode = tuple(LOOPS[name][3].items())
            if mode not in starts:
                starts[mode] = opstart.power_up(header, netlist, folder, f"loop_{name}", bench)
            opstart.simulate(header, netlist, folder, f"loop_{name}", bench, top=top, start=starts[mode])
            table = ngspice.read_table(folder / f"loop_{name}.txt", 4)
            margin, crossover = loop_margin(table[:, [0, 2, 3]])
        except (ngspice.SimulationError, measure.MeasureError) as error:
            if name in REQUIRED:
                raise
            # a printed-only loop that can't be measured is said so, and gives no figure
            print(f"not measured: loop {name}: {error}", file=sys.stderr)
            continue
        print(f"{FIGURES[name]} = {margin:.3f}")
        print(f"f_{name}_khz = {crossover / 1e3:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, measure.MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
