"""One table of every row at every crossing corner, from the tables that signoff sim left.

    python3 -m vitrim.crossings build/crossings [CORNER ...]

crossings/run.sh keeps each run in build/crossings/CORNER/BENCH: signoff's spec/table.md, the
exit code and the times. The figures and their status are signoff's own; this only lays them
side by side. A run that left no table, or a table that can't be read, stops the report; a row
that a run left without a value is printed so and makes the exit status 1.
"""

import re
import sys
import tomllib
from pathlib import Path

COLUMNS = ("Row", "Limit", "Worst", "Unit", "Where", "Status")
LIMIT_FILES = ("signoff/vitrim.limits.toml", "signoff/vitrim.toml")
TIME = re.compile(r"wall ([\d.]+) s, cpu ([\d.]+) s user ([\d.]+) s system")


class ReportError(ValueError):
    """A run's results are missing or can't be read."""


# a cell ends at a bar that no backslash escapes; a row's words may hold an escaped one
BAR = re.compile(r"(?<!\\)\|")


def cells_of(line):
    return [cell.strip().replace("\\|", "|") for cell in BAR.split(line.strip().strip("|"))]


def read_table(text):
    """The rows of a signoff table.md as dicts of the named columns."""
    lines = [line.strip() for line in text.split("\n") if line.strip().startswith("|")]
    if len(lines) < 3:
        raise ReportError("the table has no rows")
    header = cells_of(lines[0])
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ReportError(f"the table has no column {', '.join(missing)}")
    rows = []
    for line in lines[2:]:
        cells = cells_of(line)
        if len(cells) != len(header):
            raise ReportError(f"a table line has {len(cells)} cells where {len(header)} were expected: {line}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_time(text):
    """(wall, cpu) seconds from the line that crossings/run.sh writes; cpu is user plus system."""
    match = TIME.search(text)
    if not match:
        raise ReportError(f"no run time in {text.strip()!r}")
    return float(match[1]), float(match[2]) + float(match[3])


def typical_rows(root=Path(".")):
    """The rows (by their 'about' text) that the specification holds at the typical corner alone."""
    rows = set()
    for name in LIMIT_FILES:
        config = tomllib.loads((Path(root) / name).read_text())
        for spec in config.get("spec", []):
            if spec.get("corners") == ["tt"]:
                rows.add(spec["about"])
    return rows


def cell(row, corner, typical):
    """A row's figure at one corner, with signoff's status and any sweep point that is the worst."""
    if not row["Worst"]:
        return f"no value ({row['Status'] or 'no status'})"
    text = f"{row['Worst']} {row['Status'].split()[0]}" if row["Status"] else row["Worst"]
    where = row["Where"]
    if where != corner:
        text += f" ({where.removeprefix(corner).strip()})"
    if row["Row"] in typical:
        text = f"{row['Worst']} (typical-corner row, not judged here)"
    return text


def collect(folder, corners, typical):
    """(rows, units, runs): rows maps (row, limit) to {corner: cell}; runs lists each run."""
    folder = Path(folder)
    rows, units, runs = {}, {}, []
    for corner in corners:
        benches = sorted(path for path in (folder / corner).glob("*") if path.is_dir())
        if not benches:
            raise ReportError(f"no run at {corner} in {folder}")
        for bench in benches:
            for name in ("exit", "time"):
                if not (bench / name).is_file():
                    raise ReportError(f"{bench} has no {name} file: the run did not finish")
            exit_code = (bench / "exit").read_text().strip()
            wall, cpu = read_time((bench / "time").read_text())
            table = bench / "table.md"
            if not table.is_file():
                raise ReportError(f"{bench.name} at {corner} left no table (exit {exit_code}); see {bench / 'sim.log'}")
            found = read_table(table.read_text())
            if not found:
                raise ReportError(f"{bench.name} at {corner} judged no row")
            runs.append((corner, bench.name, exit_code, wall, cpu))
            for row in found:
                rows.setdefault((row["Row"], row["Limit"]), {})[corner] = cell(row, corner, typical)
                if row["Unit"]:
                    units[(row["Row"], row["Limit"])] = row["Unit"]
    return rows, units, runs


def unmeasured(rows):
    """The (row, corner) pairs that a run left without a value."""
    return [(row[0], corner) for row, values in rows.items() for corner, text in values.items() if text.startswith("no value")]


def report(folder, corners, typical):
    rows, units, runs = collect(folder, corners, typical)
    lines = ["| row | limit | unit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    for (row, limit), values in rows.items():
        lines.append(f"| {row.replace('|', chr(92) + '|')} | {limit} | {units.get((row, limit), '')} | " + " | ".join(values.get(corner, "not run") for corner in corners) + " |")
    lines += ["", "| run time, wall / cpu (s) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    times = {(corner, bench): (code, wall, cpu) for corner, bench, code, wall, cpu in runs}
    for bench in dict.fromkeys(bench for _, bench, _, _, _ in runs):
        cells = []
        for corner in corners:
            if (corner, bench) not in times:
                cells.append("not run")
                continue
            code, wall, cpu = times[(corner, bench)]
            cells.append(f"{wall:.0f} / {cpu:.0f}" + ("" if code == "0" else f" (exit {code})"))
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    totals = [(sum(times[key][1] for key in times if key[0] == corner), sum(times[key][2] for key in times if key[0] == corner))
              for corner in corners]
    lines.append("| all | " + " | ".join(f"{wall:.0f} / {cpu:.0f}" for wall, cpu in totals) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if not argv:
        raise ReportError("usage: python3 -m vitrim.crossings FOLDER [CORNER ...]")
    folder = Path(argv[0])
    corners = argv[1:] or sorted(path.name for path in folder.glob("*") if path.is_dir())
    if not corners:
        raise ReportError(f"no corner folder in {folder}")
    typical = typical_rows()
    print(report(folder, corners, typical), end="")
    missing = unmeasured(collect(folder, corners, typical)[0])
    if missing:
        raise ReportError("no value for " + "; ".join(f"{row} at {corner}" for row, corner in missing))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ReportError, OSError, tomllib.TOMLDecodeError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
