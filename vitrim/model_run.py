"""The model bench: block runs at the corner, the model from them, and the transistors beside it.

    python3 -m vitrim.model_run bench            (the sign-off command bench `model`)
    python3 -m vitrim.model_run records FOLDER   (the long records from a bench run's folder)

bench runs, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, the bias cell (its output currents at the
corner), then the divider and trim switches, A1 to A4 in place, A1's and A2's static curves and
the DAC with the integrator (benches/model/*.sp), builds vitrim.model from what they write, and in
the same run simulates the whole macro's transimpedance at 250 Hz (default codes, from an operating
point found as vitrim.opstart says). It prints the model's figures and tz_err_pct, the model's
distance from the transistors in %.
"""

import json
import re
import sys
from pathlib import Path

import numpy as np

from vitrim import model as M
from vitrim import ngspice, trim

DECKS = ngspice.ROOT / "benches" / "model"
BIAS_NAMES = ("i_a1", "i_a2", "i_a3", "i_a4", "i_buf", "i_dac")
F_MID = 250.0
LINEARITY_PP = 0.8e-9


def block_deck(header, netlist, name, params=None):
    """A deck of benches/model with the header and cells in front and its parameters set."""
    lines = (DECKS / f"{name}.sp").read_text().split("\n")
    extra = "".join(f".param {key}={value:.6g}\n" for key, value in (params or {}).items())
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n" + "\n".join(lines[1:]).replace(".control\n", extra + ".control\n", 1)


def bias_currents(output):
    """The bias cell's six output currents (A) from the bias deck's measure lines."""
    found = {}
    for name in BIAS_NAMES:
        match = re.search(rf"(?m)^\s*{name}\s*=\s*(\S+)", output)
        if not match:
            raise M.ModelError(f"the bias run printed no {name}")
        found[name] = float(match[1])
        if not 0.1e-6 < found[name] < 5e-6:
            raise M.ModelError(f"the bias run gave {name} = {found[name]:g} A, not a running bias")
    return found


def build(folder, output_integrator, temp):
    """The model from the tables that the block runs wrote in folder."""
    folder = Path(folder)
    amplifiers, cf = M.read_amplifiers(folder / "amplifiers.txt")
    return M.Model(
        divider=M.read_divider(folder / "divider.txt"),
        a1=amplifiers["a1"], a2=amplifiers["a2"], a3=amplifiers["a3"], a4=amplifiers["a4"], cf=cf,
        integrator=M.read_integrator(output_integrator),
        randles=M.Randles.from_deck(ngspice.ROOT / "benches" / "include" / "randles.sp"),
        temp=temp,
        en1=M.read_noise(folder / "noise_a1.txt", "en1"),
        en3=M.read_noise(folder / "noise_a3.txt", "en3"),
        en4=M.read_noise(folder / "noise_a4.txt", "en4"),
        static=M.read_static(folder / "static.txt"))


def figures(model):
    """The model's figures, by name, in the units that the rows read."""
    f_lo, f_hi = model.edges(fc=M.FC_DEFAULT)
    values = {
        "tz_model_gohm": abs(complex(model.tz(F_MID))) / 1e9,
        "req_gohm": model.req() / 1e9,
        "f_hi_hz": f_hi,
        "fl_code0_hz": model.edges(fc=0)[0],
        "fl_code17_hz": f_lo,
        "fl_code255_hz": model.edges(fc=255)[0],
        "noise_pa": model.noise_rms(fc=0) * 1e12,
        "lin_err_pct": model.linearity_pct(LINEARITY_PP),
        "ra_kohm": model.divider.ra(M.TZ_DEFAULT) / 1e3,
        "m1": model.divider.m1(),
        "m2": model.divider.m2(),
        "k": model.divider.k(),
        "cf_ff": model.cf * 1e15,
        "a1_gbw_mhz": model.a1.gbw(1e3) / 1e6,
        "i_u_na": model.integrator.unit_current() * 1e9,
        "c2_pf": model.integrator.c2 * 1e12,
    }
    for name, value in values.items():
        if not np.isfinite(value):
            raise M.ModelError(f"the model's {name} is not a number")
    return values


def bench():
    import os
    header, netlist, folder = ngspice.environment()
    temp = float(os.environ["SIGNOFF_TEMP"])
    bias = bias_currents(ngspice.run(block_deck(header, netlist, "bias"), folder, "model_bias"))
    params = {"ib_a1": bias["i_a1"], "ib_a2": bias["i_a2"], "ib_a3": bias["i_a3"], "ib_a4": bias["i_a4"],
              "ib_buf": bias["i_buf"], "ib_dac": bias["i_dac"]}
    used = {"divider": {}, "amplifiers": {k: params[k] for k in ("ib_a1", "ib_a2", "ib_a3", "ib_a4", "ib_buf")},
            "static": {k: params[k] for k in ("ib_a1", "ib_a2")}, "integrator": {"ib_dac": params["ib_dac"]}}
    outputs = {name: ngspice.run(block_deck(header, netlist, name, p), folder, f"model_{name}") for name, p in used.items()}
    model = build(folder, outputs["integrator"], temp)
    values = figures(model)

    # the transistors: the whole macro at 250 Hz, default codes, at the corner
    # (its sweep from 1 Hz to 5 kHz stays in tz_curve.txt for the datasheet)
    transistors = trim.measure(header, netlist, folder, "model_tz", M.TZ_DEFAULT, M.FC_DEFAULT, sweep=True, per_decade=20)
    tz = transistors["tz_mid"]
    values["tz_gohm"] = tz / 1e9
    values["fl_code17_transistors_hz"] = transistors["fl_hz"]
    values["tz_err_pct"] = 100.0 * abs(values["tz_model_gohm"] * 1e9 / tz - 1.0)
    (Path(folder) / "model.json").write_text(json.dumps({"bias": bias, "figures": values, "temp": temp}, indent=1))
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def records(folder):
    """The long records from a bench run's folder: the linearity against amplitude and the noise
    density from 0.1 Hz to 100 kHz, as Markdown tables."""
    folder = Path(folder)
    log = folder / "model_integrator.log"
    saved = folder / "model.json"
    if not log.is_file() or not saved.is_file():
        raise M.ModelError(f"{folder} holds no model bench run")
    temp = json.loads(saved.read_text())["temp"]
    model = build(folder, log.read_text(), temp)
    low, high = model.static.a1_out.min(), model.static.a1_out.max()
    lines = ["| input (nApp) | output (Vpp) | linearity error (% of swing) |", "|---|---|---|"]
    for amplitude in (0.1e-9, 0.2e-9, 0.4e-9, 0.8e-9, 1.2e-9, 1.6e-9, 2.0e-9, 2.4e-9, 2.8e-9, 3.2e-9):
        try:
            error = model.linearity_pct(amplitude)
            swing = model.vout_static(-amplitude / 2) - model.vout_static(amplitude / 2)
            lines.append(f"| {amplitude * 1e9:.1f} | {swing:.3f} | {error:.4f} |")
        except M.ModelError:
            lines.append(f"| {amplitude * 1e9:.1f} | past the static curves' sweep ({low:+.2f} to {high:+.2f} V at vout) | — |")
    lines += ["", "| f (Hz) | total (fA/√Hz) | Randles | MRb1, Rb1 | MRb2, Rb2 | Ra, attenuator | A1 | A3, A4 |",
              "|---|---|---|---|---|---|---|---|"]
    f = np.logspace(-1, 5, 13)
    total, parts = model.noise_density(f, fc=0)
    for n, freq in enumerate(f):
        cells = " | ".join(f"{parts[key][n] * 1e15:.1f}" for key in ("randles", "mrb1_rb1", "mrb2_rb2", "ra_attenuator", "a1", "a3_a4"))
        lines.append(f"| {freq:.3g} | {total[n] * 1e15:.1f} | {cells} |")
    return "\n".join(lines)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["bench"]:
            bench()
        elif len(sys.argv) == 3 and sys.argv[1] == "records":
            print(records(sys.argv[2]))
        else:
            raise M.ModelError("usage: python3 -m vitrim.model_run bench | records FOLDER")
    except (ngspice.SimulationError, M.ModelError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
