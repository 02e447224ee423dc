import pytest

from vitrim import crossings

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| TIA loop phase margin, Randles source | at least 45 | {pm} | deg | {corner} | {pm} | {pm} | {status} on the schematic |
| Transimpedance error after trim | at most 5 | 1.2 | % | {corner} temp=70 vdd=3.0 | 0.1 | 1.2 | met on the schematic |
"""
TYPICAL = {"Supply current, enabled, typical corner"}


def keep(folder, corner, bench, table, exit_code="0", time="wall 12.5 s, cpu 10.0 s user 1.5 s system"):
    run = folder / corner / bench
    run.mkdir(parents=True)
    (run / "exit").write_text(exit_code + "\n")
    (run / "time").write_text(time + "\n")
    if table is not None:
        (run / "table.md").write_text(table)


def test_each_corner_keeps_its_own_figure_in_either_order(tmp_path):
    keep(tmp_path, "ss_bcs", "stb", TABLE.format(pm="62.1", corner="ss_bcs", status="met"))
    keep(tmp_path, "ff_wcs", "stb", TABLE.format(pm="41.0", corner="ff_wcs", status="missed"), exit_code="1")
    for order in (["ss_bcs", "ff_wcs"], ["ff_wcs", "ss_bcs"]):
        rows, units, runs = crossings.collect(tmp_path, order, TYPICAL)
        margin = rows[("TIA loop phase margin, Randles source", "at least 45")]
        assert units[("TIA loop phase margin, Randles source", "at least 45")] == "deg"
        assert margin == {"ss_bcs": "62.1 met", "ff_wcs": "41.0 missed"}
        assert [run[0] for run in runs] == order
    text = crossings.report(tmp_path, ["ff_wcs", "ss_bcs"], TYPICAL)
    assert "| TIA loop phase margin, Randles source | at least 45 | deg | 41.0 missed | 62.1 met |" in text
    assert "| stb | 12 / 12 (exit 1) | 12 / 12 |" in text
    assert "| all | 12 / 12 | 12 / 12 |" in text


def test_the_worst_sweep_point_and_typical_rows_are_named(tmp_path):
    keep(tmp_path, "ss_bcs", "trim", TABLE.format(pm="62.1", corner="ss_bcs", status="met"))
    rows, _, _ = crossings.collect(tmp_path, ["ss_bcs"], TYPICAL)
    assert rows[("Transimpedance error after trim", "at most 5")]["ss_bcs"] == "1.2 met (temp=70 vdd=3.0)"
    typical = crossings.cell({"Row": "Supply current, enabled, typical corner", "Worst": "44.0",
                              "Where": "ss_bcs", "Status": "met on the schematic"}, "ss_bcs", TYPICAL)
    assert typical.startswith("44.0 (typical-corner row")


def test_run_time_is_user_plus_system():
    assert crossings.read_time("wall 200.5 s, cpu 190.25 s user 2.75 s system") == (200.5, 193.0)
    with pytest.raises(crossings.ReportError):
        crossings.read_time("real 0m3s")


def test_a_missing_or_garbled_table_fails(tmp_path):
    keep(tmp_path, "ss_bcs", "stb", None, exit_code="2")
    with pytest.raises(crossings.ReportError, match="left no table"):
        crossings.collect(tmp_path, ["ss_bcs"], TYPICAL)
    with pytest.raises(crossings.ReportError, match="no run at"):
        crossings.collect(tmp_path, ["ff_wcs"], TYPICAL)
    with pytest.raises(crossings.ReportError):
        crossings.read_table("| Row | Worst |\n|---|---|\n| a | 1 |\n")
    with pytest.raises(crossings.ReportError):
        crossings.read_table(TABLE.format(pm="62.1", corner="x", status="met").replace("| deg |", "|"))
    unfinished = tmp_path / "ff_wcs" / "stb"
    unfinished.mkdir(parents=True)
    with pytest.raises(crossings.ReportError, match="did not finish"):
        crossings.collect(tmp_path, ["ff_wcs"], TYPICAL)


def test_typical_rows_come_from_the_limits():
    rows = crossings.typical_rows(crossings.Path(__file__).resolve().parent.parent)
    assert "Supply current, enabled, typical corner" in rows
    assert "TIA loop phase margin, Randles source" not in rows


def test_a_row_left_without_a_value_is_named(tmp_path):
    failed = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n" \
             "| Supply current | at most 100 |  |  |  |  |  | not measured |\n"
    keep(tmp_path, "ff_wcs", "supply", failed, exit_code="1")
    keep(tmp_path, "ss_bcs", "supply", failed.replace("|  |  |  |  |  | not measured |", "| 55.4 | uA | ss_bcs | 55.4 | 55.4 | met on the schematic |"))
    rows, units, _ = crossings.collect(tmp_path, ["ss_bcs", "ff_wcs"], TYPICAL)
    assert rows[("Supply current", "at most 100")] == {"ss_bcs": "55.4 met", "ff_wcs": "no value (not measured)"}
    assert units[("Supply current", "at most 100")] == "uA"
    assert crossings.unmeasured(rows) == [("Supply current", "ff_wcs")]


def test_an_escaped_bar_stays_inside_its_cell(tmp_path):
    table = TABLE + "| \\|vout - vref\\| 2 ms after enable | at most 10 | 1.3 | mV | ss_bcs idc=-0.9n | 0.5 | 1.3 | met on the schematic |\n"
    rows = crossings.read_table(table)
    assert rows[-1]["Row"] == "|vout - vref| 2 ms after enable"
    assert rows[-1]["Worst"] == "1.3" and rows[-1]["Where"] == "ss_bcs idc=-0.9n"
    keep(tmp_path, "ss_bcs", "settle", table)
    text = crossings.report(tmp_path, ["ss_bcs"], TYPICAL)
    assert "| \\|vout - vref\\| 2 ms after enable | at most 10 | mV | 1.3 met (idc=-0.9n) |" in text

