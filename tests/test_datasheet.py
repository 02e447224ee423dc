import pytest

from vitrim import datasheet


def write(path, text):
    path.write_text(text)
    return path


def test_values_group_by_row_and_corner(tmp_path):
    p = write(tmp_path / "v.csv", "row,where,value,unit,netlist\n"
              "upper_edge,tt,2037,Hz,schematic\nupper_edge,ss_cold,1708,Hz,schematic\n"
              "trim,tt temp=0 vdd=3.0,0.9,%,schematic\ntrim,tt temp=70 vdd=3.6,0.2,%,schematic\n"
              "logic_bench,tt,,,\n")
    values = datasheet.read_values(p)
    assert values["upper_edge"]["ss_cold"] == [1708.0]
    assert sorted(values["trim"]["tt"]) == [0.2, 0.9]
    assert "logic_bench" not in values


def test_span_takes_both_ends_in_either_order():
    assert datasheet.span([0.2, 0.9]) == "0.2 … 0.9"
    assert datasheet.span([0.9, 0.2]) == "0.2 … 0.9"
    assert datasheet.span([1.5]) == "1.5"
    assert datasheet.span([]) == ""


def test_limits_read_as_bounds():
    assert datasheet.limit_text({"min": 45}) == "≥ 45"
    assert datasheet.limit_text({"max": 1.1, "stretch": True}) == "≤ 1.1 (stretch)"
    assert datasheet.limit_text({"stretch": True}) == "reported"


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "none.csv")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path / "a.csv", "row,where,value\nupper_edge,tt,fast\n"))
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(write(tmp_path / "b.csv", "name,place\nx,y\n"))


def test_every_row_of_the_limits_is_in_the_table():
    table = datasheet.rows_table({"upper_edge": {"tt": [2037.0]}})
    assert "| upper_edge |" in table and "| 2037 |" in table
    assert "| model_agreement |" in table and "| logic_reset |" in table


def test_the_core_rows_join_the_table():
    table = datasheet.rows_table({}, core_values={"current_gain": {"tt": [-0.011]}})
    assert "| current_gain |" in table and "| -0.011 |" in table and "signoff/tcore.toml" in table
