"""The macro's small-signal benches, each from a true operating point (see vitrim.opstart).

    python3 -m vitrim.small_signal ac | noise | cutoff | dc

noise prints what its deck prints. ac prints what its deck prints (the upper edge, and the peak of
vout - vref after a 10 mV step on vdd) and, from its three ripple sweeps, the input-referred current
per 10 mV of ripple on vdd, vref and vss: the worst from 1 Hz to 1 kHz and the values at 10 Hz,
100 Hz and 1 kHz, with the white noise density on vref whose share of the input noise over the band
is VREF_SHARE_PA; it writes the three curves to supply_rejection.txt in its run folder. cutoff
runs its deck at fc codes 0 and 255 (the model bench gives every code between);
dc runs its deck at 0 and +/-0.9 nA and prints the larger output move as shift_mv, at the deck's
fc code or at the one a run sets as the parameter fccode.
"""

import os
import sys
from pathlib import Path

import numpy as np

from vitrim import ngspice, opstart, post

DECKS = {name: ngspice.ROOT / "benches" / f"{name}.sp" for name in ("ac", "noise", "cutoff", "dc")}
CUTOFF_CODES = {"fl_min_hz": 0, "fl_max_hz": 255}
DC_INPUTS = {"zero": "0", "pos": "0.9n", "neg": "-0.9n"}
# the ac bench's ripple sweeps: source, and the table of frequency and pA per 10 mV it writes
RIPPLE = {"vdd": "ripple_vdd.txt", "vref": "ripple_vref.txt", "vss": "ripple_vss.txt"}
RIPPLE_V = 10e-3
BAND_HZ = (1.0, 1e3)
SPOTS_HZ = {"10hz": 10.0, "100hz": 100.0, "1khz": 1e3}
# the share of the 30 pA noise row that vref's own noise may take (pA rms over the band): a tenth,
# which added in quadrature to the macro's own 3.5 pA leaves 4.6 pA
VREF_SHARE_PA = 3.0
CURVE_FILE = "supply_rejection.txt"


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


def _curve(freq, pa):
    """A swept curve checked: rising positive frequencies covering the band, finite values."""
    freq, pa = np.asarray(freq, dtype=float), np.asarray(pa, dtype=float)
    if freq.ndim != 1 or freq.size < 3 or pa.shape != freq.shape:
        raise ngspice.SimulationError("a ripple curve needs at least three points, one value per frequency")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(pa))) or np.any(pa < 0):
        raise ngspice.SimulationError("a ripple curve holds a value that is not a non-negative number")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ngspice.SimulationError("a ripple curve's frequencies must be positive and rising")
    low, high = BAND_HZ
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise ngspice.SimulationError(f"a ripple curve from {freq[0]:g} to {freq[-1]:g} Hz does not cover {low:g}-{high:g} Hz")
    return freq, pa


def _at(freq, pa, hz):
    """The curve at one frequency, interpolated in log frequency."""
    return float(np.interp(np.log(hz), np.log(freq), pa))


def _band(freq, pa):
    """The curve's points inside the band, with its two ends interpolated."""
    low, high = BAND_HZ
    inside = (freq > low) & (freq < high)
    return (np.concatenate(([low], freq[inside], [high])),
            np.concatenate(([_at(freq, pa, low)], pa[inside], [_at(freq, pa, high)])))


def ripple_figures(freq, pa):
    """From a ripple sweep (pA per 10 mV against frequency): the worst over 1 Hz-1 kHz ('worst')
    and the values at 10 Hz, 100 Hz and 1 kHz."""
    freq, pa = _curve(freq, pa)
    figures = {"worst": float(np.max(_band(freq, pa)[1]))}
    figures.update({name: _at(freq, pa, hz) for name, hz in SPOTS_HZ.items()})
    return figures


def vref_noise_budget(freq, pa, share_pa=VREF_SHARE_PA):
    """The white noise density on vref (nV/sqrt(Hz)) whose input-referred current over 1 Hz-1 kHz
    is share_pa rms, from the vref ripple sweep (pA per 10 mV): share / sqrt(integral of |H|^2 df)
    with H = i_in / v_vref."""
    f, current = _band(*_curve(freq, pa))
    gain = current * 1e-12 / RIPPLE_V
    power = float(np.sum(0.5 * (gain[1:] ** 2 + gain[:-1] ** 2) * np.diff(f)))
    if power <= 0:
        raise ngspice.SimulationError("the vref ripple sweep gives no input current over the band")
    return share_pa * 1e-12 / np.sqrt(power) * 1e9


def ripple_curves(folder):
    """(frequency, {source: pA per 10 mV}) from the ac bench's three ripple tables in folder."""
    freq, curves = None, {}
    for source, name in RIPPLE.items():
        table = ngspice.read_table(Path(folder) / name, 2)
        if freq is None:
            freq = table[:, 0]
        elif table.shape[0] != freq.size or not np.allclose(table[:, 0], freq, rtol=1e-9):
            raise ngspice.SimulationError(f"{name} was swept at other frequencies than {RIPPLE['vdd']}")
        curves[source] = _curve(table[:, 0], table[:, 1])[1]
    return freq, curves


def write_curve(path, freq, curves):
    """The supply-rejection curve for the datasheet: frequency and the input-referred current
    |vout - vref| / 1 GOhm in pA per 10 mV on each source, under a row of column names."""
    lines = ["f_hz " + " ".join(f"{source}_pa" for source in RIPPLE)]
    for n, f in enumerate(freq):
        lines.append(f"{f:.6e} " + " ".join(f"{curves[source][n]:.6e}" for source in RIPPLE))
    Path(path).write_text("\n".join(lines) + "\n")


def ac(header, netlist, folder):
    """The ac bench: the upper edge, the three ripple sweeps and the vdd step, from one power-up."""
    for name in (*RIPPLE.values(), CURVE_FILE):
        (Path(folder) / name).unlink(missing_ok=True)
    output = opstart.simulate(header, netlist, folder, "ac", DECKS["ac"].read_text())
    found = post.values(output)
    for name in ("f_hi_hz", "z_gohm", "vdd_step_mv"):
        figure(output, name)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    freq, curves = ripple_curves(folder)
    for source, pa in curves.items():
        for name, value in ripple_figures(freq, pa).items():
            suffix = "" if name == "worst" else f"_{name}"
            print(f"{source}_ripple{suffix}_pa = {value:.6g}")
    print(f"vref_noise_nv = {vref_noise_budget(freq, curves['vref']):.6g}")
    write_curve(Path(folder) / CURVE_FILE, freq, curves)


def run(bench):
    header, netlist, folder = ngspice.environment()
    deck = DECKS[bench].read_text()
    if bench == "ac":
        ac(header, netlist, folder)
    elif bench == "noise":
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
