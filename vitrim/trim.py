"""The production trim: both codes from two tester measurements at 27 C, then the check.

The tester measures, at 27 C and 3.3 V with the default codes (tz 8, fc 17):
  1. |Tz| at 250 Hz, mid-band (the band-pass is flat there to about 1 %);
  2. |Tz| at 10 Hz, one low frequency near the cutoff to be set.
The model's laws (vitrim.model) give both codes:
  - the transconductor: Tz is proportional to Ra, and Ra = RA0 + S (15 - tz), so the tz code
    follows from measurement 1 alone;
  - the band-pass below mid-band is first order, |Tz(f)| = Tz_mid / sqrt(1 + (f_L/f)^2), so
    f_L at code 17 is F_LOW sqrt((Tz_mid/|Tz(F_LOW)|)^2 - 1);
  - the DAC: f_L = I_ctl/(2 pi C2 V_R) with I_ctl = I_u (1 + code), so f_L is proportional to
    1 + code, and the code for 10 Hz is the one whose f_L is nearest.
Both codes are then applied to the transistors, which run on at the new fc code for a millisecond
from the tester's point (the pseudo-resistor's gigaohm nodes keep Newton from one code's operating
point to another's, vitrim.opstart),
and checked at the run's temperature and supply: |Tz| at 250 Hz and f_L, the low -3 dB edge from
the peak as the cutoff bench finds it. A mismatch sample (SIGNOFF_SEED set) is checked also at
the two corners of 0-70 C and 3.0-3.6 V that bound f_L and Tz (EXTREMES), and passes only if
every check is inside 1 GOhm +/- 5 % and f_L inside 10 Hz +/- FL_TOL_PCT.
"""

import math
import os
import re
import sys

from vitrim import ngspice, opstart

RA0 = 548e3
STEP = 11e3
DEFAULT_CODE = 8
CODES = range(16)
TARGET = 1e9
TRIM_TEMP = 27.0
TRIM_VDD = 3.3
LIMIT_PCT = 5.0

FC_DEFAULT = 17
FC_CODES = range(256)
F_MID = 250.0
F_LOW = 10.0
FL_TARGET = 10.0
# the project's cutoff tolerance: half a code step at code 17 (2.8 %), the two-point
# measurement's error (about 1 %), and the drift of f_L over 0-70 C and 3.0-3.6 V, with room
FL_TOL_PCT = 10.0
# the yield's corners of temperature and supply: the trim bench's runs over 0, 27, 70 C and
# 3.0, 3.6 V at tt read f_L highest at 0 C and 3.6 V, lowest at 70 C and 3.0 V, and Tz's error
# largest at 0 C and 3.6 V, so these two bound the box
EXTREMES = ((0.0, 3.6), (70.0, 3.0))


def ra(code):
    if code not in CODES:
        raise ValueError(f"tz code {code} is out of range")
    return RA0 + STEP * (15 - code)


def predicted_code(tz_default):
    """The code whose Ra brings tz_default (measured at the default code) nearest to TARGET."""
    if not tz_default > 0:
        raise ValueError(f"a transimpedance of {tz_default} can't be trimmed")
    return min(CODES, key=lambda code: abs(tz_default * ra(code) / ra(DEFAULT_CODE) - TARGET))


def cutoff_from_two_points(tz_mid, tz_low, f_low=F_LOW):
    """f_L (Hz) of a first-order lower edge from |Tz| mid-band and |Tz| at f_low."""
    if not (tz_mid > 0 and tz_low > 0) or not tz_low < tz_mid:
        raise ValueError(f"|Tz| of {tz_low} at {f_low} Hz against {tz_mid} mid-band gives no cutoff")
    return f_low * math.sqrt((tz_mid / tz_low) ** 2 - 1.0)


def fc_code(fl_default, target=FL_TARGET, default=FC_DEFAULT):
    """The fc code whose f_L, proportional to 1 + code, is nearest target, from f_L at default."""
    if not fl_default > 0 or not math.isfinite(fl_default):
        raise ValueError(f"a cutoff of {fl_default} Hz can't be trimmed")
    per_unit = fl_default / (1 + default)
    return min(FC_CODES, key=lambda code: abs(per_unit * (1 + code) - target))


def error_pct(tz):
    return 100.0 * abs(tz / TARGET - 1.0)


def fl_error_pct(fl):
    return 100.0 * abs(fl / FL_TARGET - 1.0)


def deck(tzcode, fccode, temp=None, sweep=False, per_decade=10):
    """The bench (without models or cells): |Tz| at 250 Hz and 10 Hz, and with sweep the low
    -3 dB edge from the peak of a sweep from 1 Hz to 5 kHz, whose |Tz| it writes to tz_curve.txt.
    Ten points a decade put the edge within about 0.5 % (the passband's peak is flat to 0.2 %
    between them, and the edge is interpolated between points 26 % apart); a sweep point costs
    about as much as the operating point's Newton run over 40 points."""
    lines = [f"vitrim trim: transimpedance at tz code {tzcode}, fc code {fccode}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines.append(f".param tzcode={tzcode} fccode={fccode} mode_en=1 mode_pre=0 mode_fast=0")
    lines += [f".include benches/include/{name}.sp" for name in ("supplies", "randles", "codes", "static_mode", "dut")]
    lines += ["isig vref iin dc 0 ac 1n", ".control", "save v(vout) v(vref)"]
    for name, f in (("tz_mid", F_MID), ("tz_low", F_LOW)):
        lines += [f"ac lin 1 {f} {f}", f"let {name} = mag(v(vout) - v(vref))/1n", f"print {name}"]
    if sweep:
        lines += [f"ac dec {per_decade} 1 5k", "let zn = mag(v(vout) - v(vref))", "set wr_singlescale", "set wr_vecnames",
                  "let tz_ohm = zn/1n", "wrdata tz_curve.txt tz_ohm", "meas ac zpk max zn",
                  "let zn = zn/zpk", "meas ac f_low when zn=0.70710678 rise=1", "let fl_hz = f_low", "print fl_hz"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read(output, name, run):
    match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", output)
    if not match:
        raise ngspice.SimulationError(f"run {run} printed no {name}")
    return float(match[1])


def measure(header, netlist, folder, name, tzcode, fccode, temp=None, vdd=None, start=None, sweep=False, per_decade=10):
    """{tz_mid, tz_low[, fl_hz]} of one run at the given codes, temperature and supply."""
    params = {"vdd": vdd} if vdd is not None else {}
    output = opstart.simulate(header, netlist, folder, name, deck(tzcode, fccode, temp, sweep, per_decade), params, start=start)
    found = {key: read(output, key, name) for key in ("tz_mid", "tz_low")}
    if sweep:
        found["fl_hz"] = read(output, "fl_hz", name)
    return found


def main():
    header, netlist, folder = ngspice.environment()
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    # the two tester measurements at 27 C, 3.3 V, default codes
    start = opstart.power_up(header, netlist, folder, "trim", deck(DEFAULT_CODE, FC_DEFAULT, TRIM_TEMP), {"vdd": TRIM_VDD})
    tester = measure(header, netlist, folder, "trim_tester", DEFAULT_CODE, FC_DEFAULT, TRIM_TEMP, TRIM_VDD, start)
    tz = predicted_code(tester["tz_mid"])
    fl_default = cutoff_from_two_points(tester["tz_mid"], tester["tz_low"])
    fc = fc_code(fl_default)

    # the trimmed macro at both codes, checked at the run's own conditions (and, for a
    # mismatch sample, at the two extremes)
    # (at the default fc code the tester's operating point serves: a tz code Newton finds from it;
    # a new fc code runs on from it for a millisecond, as the power-up's code change does)
    if fc == FC_DEFAULT:
        trimmed = start
    else:
        trimmed = opstart.resume(header, netlist, folder, "trimmed", deck(tz, fc, TRIM_TEMP), {"vdd": TRIM_VDD}, start)
    checks = [(temp, vdd)] + (list(EXTREMES) if sample else [])
    results = []
    for n, (t, v) in enumerate(checks):
        results.append(measure(header, netlist, folder, f"trim_check{n}", tz, fc, t, v, trimmed, sweep=True))
    own = results[0]
    passed = all(error_pct(r["tz_mid"]) <= LIMIT_PCT and fl_error_pct(r["fl_hz"]) <= FL_TOL_PCT for r in results)
    print(f"pretrim_gohm = {tester['tz_mid'] / 1e9:.5f}")
    print(f"pretrim_fl_hz = {fl_default:.5g}")
    print(f"tz_code = {tz}")
    print(f"fc_code = {fc}")
    print(f"tz_gohm = {own['tz_mid'] / 1e9:.5f}")
    print(f"tz_err_pct = {error_pct(own['tz_mid']):.4f}")
    print(f"fl_hz = {own['fl_hz']:.5g}")
    print(f"fl_err_pct = {fl_error_pct(own['fl_hz']):.4f}")
    # the worst over the checks: the run's own alone, or with a sample's two extremes
    print(f"tz_err_worst_pct = {max(error_pct(r['tz_mid']) for r in results):.4f}")
    print(f"fl_err_worst_pct = {max(fl_error_pct(r['fl_hz']) for r in results):.4f}")
    print(f"pass = {int(passed)}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
