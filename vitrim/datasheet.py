"""The datasheet's tables and plots, from one sign-off run of signoff/vitrim.toml.

    python3 -m vitrim.datasheet RUN TEMPLATE OUT_FOLDER "run words"

RUN is the run's folder (build/signoff/vitrim): its spec/values.csv gives every row's figures,
its spec/model/CORNER folders the model's block tables and the transistors' Tz sweep,
spec/settle/tt the wake transient and spec/ac/CORNER the supply-rejection curve; the drawn
blocks' runs beside it (build/signoff/tcore, build/signoff/ota_in) give their own rows. TEMPLATE
is the hand-written datasheet with {{rows}}, {{supply}} and {{run}} where the generated table, the
words on supply and reference ripple and the run's words go; OUT_FOLDER gets datasheet.md and the
plots datasheet_*.png.
"""

import csv
import math
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

import numpy as np

from vitrim import model as M
from vitrim import model_run, ngspice
from vitrim.small_signal import VREF_SHARE_PA

CORNERS = ("tt", "ss_cold", "ff_hot")
LIMIT_FILES = ("signoff/vitrim.limits.toml", "signoff/vitrim.toml")
# the drawn blocks' own configurations, each with its row on the block alone
BLOCK_FILES = {"tcore": "signoff/tcore.toml", "ota_in": "signoff/ota_in.toml"}
BLOCK_SOURCES = {"tcore": "drawn core alone, extracted (signoff/tcore.toml)",
                 "ota_in": "A1 alone, extracted (signoff/ota_in.toml)"}
SOURCES = {
    "model": "model, block runs at the corner",
    "logic": "RTL in Icarus",
    "flow": "stock OpenROAD flow, routed",
    "a1_gain": "extracted (ota_in)",
    "startup": "schematic (bias)",
    "rppd_noise": "schematic (one rppd unit)",
}
MACRO = "transistors: core, A1 and integrator extracted, other leaf cells schematic"
# the ac bench's supply-rejection curve in each corner's run folder (vitrim.small_signal)
SUPPLY_CURVE = ("spec", "ac", "{corner}", "supply_rejection.txt")
SUPPLY_SOURCES = {"vdd_pa": ("vdd", "-"), "vref_pa": ("vref", "--"), "vss_pa": ("vss", ":")}


class DatasheetError(ValueError):
    """A run that lacks what the datasheet needs."""


def read_values(path):
    """{row: {corner: [values]}} from sign-off's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist: run the sign-off first")
    found = defaultdict(lambda: defaultdict(list))
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no row, where and value columns")
        for line in reader:
            if not line["value"]:
                continue
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}: {line['row']} at {line['where']} reads {line['value']!r}") from None
            corner = line["where"].split()[0].rstrip(",")
            found[line["row"]][corner].append(value)
    if not found:
        raise DatasheetError(f"{path} holds no figure")
    return found


def span(values):
    """One figure, or its least and greatest, as text."""
    if not values:
        return ""
    low, high = min(values), max(values)
    text = lambda v: f"{v:.4g}"
    return text(low) if math.isclose(low, high, rel_tol=1e-9, abs_tol=1e-15) else f"{text(low)} … {text(high)}"


def limit_text(row):
    if row.get("stretch") and "min" not in row and "max" not in row:
        return "reported"
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return ", ".join(parts) + (" (stretch)" if row.get("stretch") else "")


def rows_table(values, root=".", core_values=None, blocks=None):
    """The Markdown table of every row in the limits files and, for each drawn block given in
    blocks ({block: its run's values}; core_values is tcore's), of the block's own configuration,
    with its figures at each corner."""
    blocks = dict(blocks or {})
    if core_values is not None:
        blocks["tcore"] = core_values
    rows = []
    for name in LIMIT_FILES:
        rows += [(row, values.get(row["name"], {}), None) for row in tomllib.loads((Path(root) / name).read_text()).get("spec", [])]
    for block, found in blocks.items():
        for row in tomllib.loads((Path(root) / BLOCK_FILES[block]).read_text()).get("spec", []):
            rows.append((row, found.get(row["name"], {}), block))
    lines = ["| row | about | source | tt | ss_cold | ff_hot | limit |", "|---|---|---|---|---|---|---|"]
    for row, where, block in rows:
        bench = row["figure"].split(".")[0]
        source = SOURCES.get(bench, MACRO)
        if "area_um2" in row["figure"]:
            source = "drawn core"
        if block is not None:
            source = BLOCK_SOURCES[block]
        extra = f", {row['samples']} samples" if "samples" in row else ""
        if row.get("statistic"):
            extra += f", {row['statistic']}"
        cells = [span(where.get(corner, [])) for corner in CORNERS]
        unit = f" ({row['unit']})" if row.get("unit") else ""
        lines.append(f"| {row['name']} | {row['about']}{unit}{extra} | {source} | " + " | ".join(cells) + f" | {limit_text(row)} |")
    return "\n".join(lines)


def corner_model(run, corner):
    folder = Path(run) / "spec" / "model" / corner
    log = folder / "model_integrator.log"
    if not log.is_file():
        raise DatasheetError(f"{folder} holds no model bench run")
    temp = {"tt": 27.0, "ss_cold": 0.0, "ff_hot": 70.0}[corner]
    return model_run.build(folder, log.read_text(), temp), folder


def supply_curves(run):
    """{corner: (frequency, {source column: pA per 10 mV})} from the ac bench's curve files."""
    curves = {}
    for corner in CORNERS:
        path = Path(run).joinpath(*(part.format(corner=corner) for part in SUPPLY_CURVE))
        if not path.is_file():
            raise DatasheetError(f"{path} does not exist: the ac bench writes it")
        try:
            f, columns = M.read_named(path, list(SUPPLY_SOURCES))
        except M.ModelError as error:
            raise DatasheetError(str(error)) from None
        missing = [name for name in SUPPLY_SOURCES if name not in columns]
        if missing:
            raise DatasheetError(f"{path} has no column {', '.join(missing)}")
        curves[corner] = (np.real(f), {name: np.real(columns[name]) for name in SUPPLY_SOURCES})
    return curves


def supply_text(values):
    """The datasheet's words on supply and reference ripple and on vref's noise, from the rows."""
    def at(row, corner):
        found = values.get(row, {}).get(corner, [])
        if not found:
            raise DatasheetError(f"the run has no {row} at {corner}")
        return max(found)
    figures = {row: [at(row, corner) for corner in CORNERS] for row in
               ("supply_rejection_vdd", "supply_rejection_vref", "supply_rejection_vss", "supply_step_vdd", "vref_noise_budget")}
    three = lambda row, digits: ", ".join(f"{value:.{digits}g}" for value in figures[row])
    budget = min(figures["vref_noise_budget"])
    return (f"10 mV of ripple on vdd gives at most {three('supply_rejection_vdd', 3)} pA input-referred from "
            f"1 Hz to 1 kHz (tt, ss_cold, ff_hot), so vdd to vout stays below "
            f"{max(figures['supply_rejection_vdd']) / 10:.2g} V/V; a 10 mV step on vdd with 1 µs edges moves vout by "
            f"{three('supply_step_vdd', 3)} mV at its peak. At 1 kHz, 10 mV on vref gives "
            f"{three('supply_rejection_vref', 3)} pA and 10 mV on vss (the macro's ground and substrate against the "
            f"chip's ground) {three('supply_rejection_vss', 3)} pA. vref may carry white noise up to "
            f"{budget / 1e3:.2g} µV/√Hz over 1 Hz–1 kHz (the least of the three corners, "
            f"{three('vref_noise_budget', 3)} nV/√Hz): its share of the input noise is then "
            f"{VREF_SHARE_PA:g} pA rms, a tenth of the 30 pA noise row, and it adds in quadrature to the macro's own.")


def supply_plot(run, path):
    """The supply-rejection curve: input-referred current per 10 mV against frequency for vdd,
    vref and vss at the three corners."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    curves = supply_curves(run)
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, (f, columns) in curves.items():
        for name, (source, style) in SUPPLY_SOURCES.items():
            ax.loglog(f, np.maximum(columns[name], 1e-3), style, color=colours[corner], label=f"{source}, {corner}")
    ax.axhline(10.0, color="k", lw=0.8, ls=":")
    ax.axvspan(1.0, 1e3, color="grey", alpha=0.08)
    ax.set(xlabel="frequency (Hz)", ylabel="input-referred current (pA per 10 mV)",
           title="Rejection of ripple on vdd, vref and vss (ac bench)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=6, ncol=3)
    fig.text(0.99, 0.01, "generated by vitrim.datasheet (make datasheet)", ha="right", fontsize=6, color="grey")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plots(run, out, values):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(out)
    colours = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
    note = "generated by vitrim.datasheet (make datasheet)"

    def finish(fig, path):
        """Name the generator on the plot, and write it."""
        fig.text(0.99, 0.01, note, ha="right", fontsize=6, color="grey")
        fig.tight_layout()
        fig.savefig(path)
        plt.close(fig)

    # transimpedance against frequency: transistors and model at three corners
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    models = {}
    for corner in CORNERS:
        model, folder = corner_model(run, corner)
        models[corner] = model
        f, columns = M.read_named(folder / "tz_curve.txt", ["tz_ohm"])
        ax.loglog(f, np.abs(columns["tz_ohm"]) / 1e9, color=colours[corner], label=f"{corner} transistors")
        ax.loglog(f, np.abs(model.tz(f)) / 1e9, "--", color=colours[corner], label=f"{corner} model")
    ax.set(xlabel="frequency (Hz)", ylabel="|Tz| (GΩ)", title="Transimpedance, tz 8, fc 17 (model bench)", ylim=(0.05, 2))
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    finish(fig, out / "datasheet_tz.png")

    # low cutoff against the fc code, model at three corners
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    codes = np.arange(256)
    for corner in CORNERS:
        fl = [models[corner].integrator.f_l(int(c)) for c in codes]
        ax.semilogy(codes, fl, color=colours[corner], label=f"{corner} model, g2/(2π C2)")
        points = [(code, values.get(row, {}).get(corner, [])) for code, row in ((0, "cutoff_low_end"), (255, "cutoff_high_end"))]
        ax.semilogy([c for c, v in points if v], [v[0] for c, v in points if v], "o", color=colours[corner],
                    label=f"{corner} transistors (cutoff bench)")
    ax.axhline(1.0, color="k", lw=0.8, ls=":")
    ax.axhline(100.0, color="k", lw=0.8, ls=":")
    ax.set(xlabel="fc code", ylabel="f_L (Hz)", title="Low cutoff against fc code (model and cutoff benches)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7)
    finish(fig, out / "datasheet_fl.png")

    # input noise density at tt, code 0, with its parts
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    f = np.logspace(0, 4, 200)
    total, parts = models["tt"].noise_density(f, fc=0)
    ax.loglog(f, total * 1e15, "k", lw=2, label="total")
    for name, value in parts.items():
        ax.loglog(f, value * 1e15, lw=0.9, label=name)
    ax.set(xlabel="frequency (Hz)", ylabel="input noise (fA/√Hz)", title="Input-referred noise, tt, fc 0 (model bench)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=7, ncol=2)
    finish(fig, out / "datasheet_noise.png")

    # the wake transient at tt
    wake = Path(run) / "spec" / "settle" / "tt" / "wake.txt"
    t, c = M.read_named(wake, ["vout_mv", "v(pre)", "v(fast)", "v(ok)"])
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    top.plot(t * 1e3, np.clip(np.real(c["vout_mv"]), -60, 60), "k")
    top.axhspan(-10, 10, color="tab:green", alpha=0.15)
    top.set(ylabel="vout − vref (mV)", title="Wake from power-down, tt, fc 17 (settle bench; clipped at ±60 mV)")
    for name, offset in (("v(ok)", 0.0), ("v(pre)", 1.5), ("v(fast)", 3.0)):
        bottom.plot(t * 1e3, np.real(c[name]) + offset, label=name[2:-1])
    bottom.set(xlabel="time (ms)", yticks=[])
    bottom.legend(fontsize=7, loc="right")
    finish(fig, out / "datasheet_wake.png")

    supply_plot(run, out / "datasheet_supply.png")


def main(run, template, out, words):
    values = read_values(Path(run) / "spec" / "values.csv")
    blocks = {block: read_values(Path(run).parent / block / "spec" / "values.csv") for block in BLOCK_FILES}
    text = Path(template).read_text()
    for mark in ("{{rows}}", "{{run}}", "{{supply}}"):
        if mark not in text:
            raise DatasheetError(f"{template} has no {mark}")
    header = (f"<!-- Generated by vitrim.datasheet (make datasheet) from {Path(template).name} and {words}; "
              f"edit the template, not this file. -->\n")
    Path(out).mkdir(parents=True, exist_ok=True)
    text = text.replace("{{rows}}", rows_table(values, blocks=blocks)).replace("{{supply}}", supply_text(values))
    (Path(out) / "datasheet.md").write_text(header + text.replace("{{run}}", words))
    plots(run, out, values)


if __name__ == "__main__":
    try:
        if len(sys.argv) != 5:
            raise DatasheetError("usage: python3 -m vitrim.datasheet RUN TEMPLATE OUT_FOLDER 'run words'")
        main(*sys.argv[1:])
    except (DatasheetError, M.ModelError, ngspice.SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
