"""Transimpedance trim at 27 C on transistors, then the check at the row's temperature and supply.

Ra = RA0 + STEP * (15 - tz), so the transimpedance at any code follows from one measurement at
the default code, made at 27 C and 3.3 V. The code that this law picks is then measured at the
temperature and supply of the run (SIGNOFF_TEMP, SIGNOFF_VDD). Each measurement is an .ac point at
250 Hz with the default cutoff code, where the band-pass is flat to 0.1 %, from an operating
point found as vitrim.opstart says.
"""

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


def ra(code):
    if code not in CODES:
        raise ValueError(f"tz code {code} is out of range")
    return RA0 + STEP * (15 - code)


def predicted_code(tz_default):
    """The code whose Ra brings tz_default (measured at the default code) nearest to TARGET."""
    if not tz_default > 0:
        raise ValueError(f"a transimpedance of {tz_default} can't be trimmed")
    return min(CODES, key=lambda code: abs(tz_default * ra(code) / ra(DEFAULT_CODE) - TARGET))


def error_pct(tz):
    return 100.0 * abs(tz / TARGET - 1.0)


def deck(codes, temp=None):
    """The bench (without models or cells) that measures the transimpedance at each code."""
    lines = [f"vitrim trim: transimpedance at 250 Hz, tz codes {' '.join(map(str, codes))}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    lines.append(f".param tzcode={codes[0]} fccode=17 mode_en=1 mode_pre=0 mode_fast=0")
    lines += [f".include benches/include/{name}.sp" for name in ("supplies", "randles", "codes", "static_mode", "dut")]
    lines += ["isig vref iin dc 0 ac 1n", ".control"]
    for n, code in enumerate(codes):
        if n:
            lines += [f"alterparam tzcode={code}", "reset"]
        lines += ["ac lin 1 250 250", f"let tzcode{code} = mag(v(vout) - v(vref))/1n", f"print tzcode{code}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def measure(header, netlist, folder, codes, name, temp=None, vdd=None, start=None):
    params = {"vdd": vdd} if vdd is not None else {}
    output = opstart.simulate(header, netlist, folder, name, deck(list(codes), temp), params, start=start)
    found = {}
    for code in codes:
        match = re.search(rf"(?m)^\s*tzcode{code}\s*=\s*(\S+)\s*$", output)
        if not match:
            raise ngspice.SimulationError(f"run {name} printed no transimpedance at code {code}")
        found[code] = float(match[1])
    return found


def main():
    header, netlist, folder = ngspice.environment()
    temp, vdd = float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"])

    # one power-up at the trim conditions; the check at the row's temperature and supply is found
    # from it by Newton iteration
    start = opstart.power_up(header, netlist, folder, "trim", deck([DEFAULT_CODE], TRIM_TEMP), {"vdd": TRIM_VDD})
    default = measure(header, netlist, folder, [DEFAULT_CODE], "trim_default", TRIM_TEMP, TRIM_VDD, start)[DEFAULT_CODE]
    code = predicted_code(default)
    final = measure(header, netlist, folder, [code], "trim_check", temp, vdd, start)[code]
    print(f"pretrim_gohm = {default / 1e9:.5f}")
    print(f"tz_code = {code}")
    print(f"tz_gohm = {final / 1e9:.5f}")
    print(f"tz_err_pct = {error_pct(final):.4f}")
    print(f"pass = {int(error_pct(final) <= LIMIT_PCT)}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
