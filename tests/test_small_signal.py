import pytest

from vitrim import small_signal


def test_dc_shift_takes_the_larger_move_in_either_order():
    shifts = small_signal.dc_shifts(zero=1.0, pos=4.0, neg=-6.0)
    assert shifts["shift_pos_mv"] == pytest.approx(3.0)
    assert shifts["shift_neg_mv"] == pytest.approx(-7.0)
    assert shifts["shift_mv"] == pytest.approx(7.0)
    assert small_signal.dc_shifts(zero=1.0, pos=-6.0, neg=4.0)["shift_mv"] == pytest.approx(7.0)


def test_dc_shift_is_taken_from_the_zero_input_output():
    # an offset common to all three inputs moves nothing
    assert small_signal.dc_shifts(zero=50.0, pos=50.02, neg=49.99)["shift_mv"] == pytest.approx(0.02)


def fake_runs(monkeypatch, outputs, seen):
    """opstart's power-up and .op runs replaced by what each input's run prints."""
    monkeypatch.setattr(small_signal.opstart, "power_up", lambda *args: (seen.append(("power_up", args[5])), "start.ns")[1])

    def simulate(header, netlist, folder, name, deck, params=None, top=None, start=None):
        seen.append((name, params, start))
        return outputs[params["idc"]]
    monkeypatch.setattr(small_signal.opstart, "simulate", simulate)


def printed(capsys):
    lines = [line.split(" = ") for line in capsys.readouterr().out.strip().split("\n")]
    return {name: float(value) for name, value in lines}


def test_dc_reads_the_offset_from_the_zero_input_at_the_run_s_code(monkeypatch, capsys):
    outputs = {"0": "vout_mv = 1.5\nvx_v = -0.004", "0.9n": "vout_mv = 1.2\nvx_v = -0.2", "-0.9n": "vout_mv = 1.9\nvx_v = 0.2"}
    seen = []
    fake_runs(monkeypatch, outputs, seen)
    monkeypatch.setenv("SIGNOFF_FCCODE", "0.0")
    small_signal.dc("h", "n", "f", "deck")
    figures = printed(capsys)
    assert figures["offset_mv"] == pytest.approx(1.5)
    assert figures["shift_pos_mv"] == pytest.approx(-0.3)
    assert figures["shift_neg_mv"] == pytest.approx(0.4)
    assert figures["shift_mv"] == pytest.approx(0.4)
    assert figures["vx_neg_v"] == pytest.approx(0.2)
    # one power-up at code 0, and every .op from it at code 0
    assert seen[0] == ("power_up", {"fccode": 0})
    assert all(params["fccode"] == 0 and start == "start.ns" for _, params, start in seen[1:])
    assert len(seen) == 4


def test_dc_keeps_the_deck_s_code_unless_the_run_sets_one(monkeypatch, capsys):
    outputs = {"0": "vout_mv = -0.5\nvx_v = 0", "0.9n": "vout_mv = -0.5\nvx_v = 0", "-0.9n": "vout_mv = -0.5\nvx_v = 0"}
    seen = []
    fake_runs(monkeypatch, outputs, seen)
    monkeypatch.delenv("SIGNOFF_FCCODE", raising=False)
    monkeypatch.delenv("SIGNOFF_fccode", raising=False)
    small_signal.dc("h", "n", "f", "deck")
    assert printed(capsys)["offset_mv"] == pytest.approx(-0.5)
    assert seen[0] == ("power_up", {})


def test_dc_fails_when_a_run_prints_no_output_voltage(monkeypatch):
    outputs = {"0": "vx_v = 0", "0.9n": "vout_mv = 1\nvx_v = 0", "-0.9n": "vout_mv = 1\nvx_v = 0"}
    fake_runs(monkeypatch, outputs, [])
    with pytest.raises(small_signal.ngspice.SimulationError):
        small_signal.dc("h", "n", "f", "deck")


def test_dc_fails_on_a_garbled_figure(monkeypatch):
    outputs = {"0": "vout_mv = 1.0e\nvx_v = 0", "0.9n": "vout_mv = 1\nvx_v = 0", "-0.9n": "vout_mv = 1\nvx_v = 0"}
    fake_runs(monkeypatch, outputs, [])
    with pytest.raises(small_signal.ngspice.SimulationError):
        small_signal.dc("h", "n", "f", "deck")
