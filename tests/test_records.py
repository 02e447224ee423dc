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


def tcore_line(top):
    return next(line.split() for line in top.split("\n") if line.split()[:1] == ["xtcore"])


def test_a_planted_offset_moves_one_inverting_input_to_its_own_net():
    top = records.offset_top("n3", "1m")
    words = tcore_line(top)
    assert words[8:12] == ["n3", "n3_inn", "n4", "n4"]
    # the source runs from n3_inn (+) to n3 (-): v(n3_inn) = v(n3) + 1 mV, inside the macro
    assert "voff_n3 n3_inn n3 dc 1m\n.ends vitrim" in top
    top = records.offset_top("n4", "-1m")
    assert tcore_line(top)[8:12] == ["n3", "n3", "n4", "n4_inn"]
    assert "voff_n4 n4_inn n4 dc -1m\n.ends vitrim" in top
    assert top.count("voff_") == 1


def test_an_offset_at_another_node_or_a_bench_without_the_macro_fails():
    with pytest.raises(ngspice.SimulationError):
        records.offset_top("n5", "1m")
    with pytest.raises(ngspice.SimulationError):
        records.offset_top("iin", "1m")
    with pytest.raises(ngspice.SimulationError):
        records.with_top("title\n.include spice/vitrim.spice\n.end\n", "top.spice")
    deck = records.with_top("title\n.include benches/include/dut.sp\n.end\n", "build/x/top.spice")
    assert ".include build/x/top.spice" in deck and "spice/vitrim.spice" not in deck


def test_offset_usage_is_checked_before_anything_runs():
    for argv in (["offset"], ["offset", "n3"], ["offset", "n5", "dc"], ["offset", "n3", "ac"], ["offset", "n3", "dc", "x"]):
        with pytest.raises(ngspice.SimulationError, match="usage"):
            records.main(argv)
