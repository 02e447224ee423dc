import pytest

from vitrim import ngspice, records

OUTPUT = """No. of Data Rows : 9001
mean_tone           =  1.23e-03 from=  1.30e-01 to=  1.80e-01
rest_mv = 2.5000000000e-01
shift_mv = -3.1000000000e+00
t_recover_ms = 4.2500000000e+01
"""


def test_figures_are_taken_by_name_in_the_order_asked():
    assert records.figures(OUTPUT, ("shift_mv", "rest_mv")) == {"shift_mv": -3.1, "rest_mv": 0.25}
    assert list(records.figures(OUTPUT, ("rest_mv", "shift_mv"))) == ["rest_mv", "shift_mv"]
    assert records.figures(OUTPUT, ("t_recover_ms",))["t_recover_ms"] == 42.5


def test_a_missing_or_garbled_figure_fails():
    with pytest.raises(ngspice.SimulationError):
        records.figures(OUTPUT, ("shift_mv", "thd_pct"))
    with pytest.raises(ngspice.SimulationError):
        records.figures(OUTPUT.replace("-3.1000000000e+00", "nan"), ("shift_mv",))
    with pytest.raises(ngspice.SimulationError):
        records.figures(OUTPUT.replace("-3.1000000000e+00", "garbage"), ("shift_mv",))


def test_usage_is_checked_before_anything_runs():
    for argv in ([], ["recovery"], ["recovery", "2"], ["shift", "now"], ["recovery", "1", "2 ms"], ["recovery", "1", "1m", "x"]):
        with pytest.raises(ngspice.SimulationError, match="usage"):
            records.main(argv)
