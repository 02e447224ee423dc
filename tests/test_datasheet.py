from pathlib import Path

import numpy as np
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


def test_the_drawn_blocks_rows_join_the_table():
    table = datasheet.rows_table({"a1_open_loop_gain": {"tt": [121.8]}},
                                 blocks={"ota_in": {"open_loop_gain": {"ff_hot": [116.76]}}})
    assert "| open_loop_gain |" in table and "| 116.8 |" in table and "signoff/ota_in.toml" in table
    # the macro's own row of the same bench keeps its own figure
    assert "| a1_open_loop_gain |" in table and "| 121.8 |" in table


# the ac bench's supply-rejection curves of an extracted run at the three corners
SUPPLY_RUN = Path(__file__).parent / "cases" / "supply"


def test_supply_curves_are_read_from_each_corner():
    curves = datasheet.supply_curves(SUPPLY_RUN)
    assert set(curves) == {"tt", "ss_cold", "ff_hot"}
    f, columns = curves["tt"]
    assert f[0] == pytest.approx(1.0) and f[-1] == pytest.approx(1e4)
    # 10 mV on vdd gives a few pA at 1 kHz, on vref some 200 pA, rising with frequency
    at_1k = int(np.argmin(abs(f - 1e3)))
    assert 1 < columns["vdd_pa"][at_1k] < 10
    assert 100 < columns["vref_pa"][at_1k] < 400
    assert columns["vref_pa"][at_1k] > 50 * columns["vref_pa"][0]


def test_a_missing_or_garbled_supply_curve_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_curves(tmp_path)
    for corner in datasheet.CORNERS:
        folder = tmp_path / "spec" / "ac" / corner
        folder.mkdir(parents=True)
        (folder / "supply_rejection.txt").write_text("f_hz vdd_pa vref_pa\n1 2 3\n10 20 30\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_curves(tmp_path)
    (tmp_path / "spec" / "ac" / "tt" / "supply_rejection.txt").write_text("f_hz vdd_pa vref_pa vss_pa\n1 2 x 4\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_curves(tmp_path)


def test_the_supply_plot_is_written(tmp_path):
    datasheet.supply_plot(SUPPLY_RUN, tmp_path / "supply.png")
    assert (tmp_path / "supply.png").read_bytes()[:4] == b"\x89PNG"


SUPPLY_VALUES = {
    "supply_rejection_vdd": {"tt": [2.76], "ss_cold": [2.62], "ff_hot": [3.61]},
    "supply_rejection_vref": {"tt": [205.0], "ss_cold": [217.0], "ff_hot": [190.0]},
    "supply_rejection_vss": {"tt": [75.3], "ss_cold": [80.3], "ff_hot": [68.5]},
    "supply_step_vdd": {"tt": [2.63], "ss_cold": [2.37], "ff_hot": [3.74]},
    "vref_noise_budget": {"tt": [7996.0], "ss_cold": [7412.0], "ff_hot": [8750.0]},
}


def test_supply_text_states_the_least_vref_budget_in_either_order():
    text = datasheet.supply_text(SUPPLY_VALUES)
    assert "2.76, 2.62, 3.61 pA" in text and "0.36 V/V" in text
    assert "up to 7.4 µV/√Hz" in text and "3 pA rms" in text
    swapped = dict(SUPPLY_VALUES, vref_noise_budget={"tt": [7412.0], "ss_cold": [8750.0], "ff_hot": [7996.0]})
    assert "up to 7.4 µV/√Hz" in datasheet.supply_text(swapped)


def test_supply_text_without_a_corner_fails():
    values = dict(SUPPLY_VALUES, supply_step_vdd={"tt": [2.63], "ss_cold": [2.37]})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.supply_text(values)


def test_a_template_without_the_supply_mark_fails(tmp_path):
    run = tmp_path / "vitrim"
    for block in ("vitrim", "tcore", "ota_in"):
        (tmp_path / block / "spec").mkdir(parents=True)
        (tmp_path / block / "spec" / "values.csv").write_text("row,where,value\nupper_edge,tt,2037\n")
    template = write(tmp_path / "in.md", "{{rows}} {{run}}\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.main(run, template, tmp_path / "out", "a run")
