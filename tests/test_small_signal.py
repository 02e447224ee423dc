import numpy as np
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


# ---- the ac bench's ripple figures ----
F = np.logspace(0, 4, 81)  # 1 Hz to 10 kHz, 20 points a decade, as the ac deck sweeps


def test_ripple_figures_of_a_capacitive_path():
    # a capacitor from the source to iin: current rises with frequency, 0.2 pA/Hz
    figures = small_signal.ripple_figures(F, 0.2 * F)
    assert figures["worst"] == pytest.approx(200.0, rel=1e-6)
    assert figures["10hz"] == pytest.approx(2.0, rel=1e-6)
    assert figures["100hz"] == pytest.approx(20.0, rel=1e-6)
    assert figures["1khz"] == pytest.approx(200.0, rel=1e-6)


def test_ripple_worst_is_taken_inside_the_band_in_either_order():
    # falling with frequency: the worst is at 1 Hz; the 10 kHz point outside the band is ignored
    falling = 50.0 / F
    falling[-1] = 1e3
    assert small_signal.ripple_figures(F, falling)["worst"] == pytest.approx(50.0, rel=1e-6)
    rising = 0.01 * F
    rising[-1] = 1e3
    assert small_signal.ripple_figures(F, rising)["worst"] == pytest.approx(10.0, rel=1e-6)
    # a peak inside the band
    peaked = np.where(np.isclose(F, 100.0), 7.0, 1.0)
    assert small_signal.ripple_figures(F, peaked)["worst"] == pytest.approx(7.0)


def test_ripple_curve_that_misses_the_band_or_is_garbled_fails():
    with pytest.raises(small_signal.ngspice.SimulationError):
        small_signal.ripple_figures(F[F >= 2.0], 0.2 * F[F >= 2.0])
    with pytest.raises(small_signal.ngspice.SimulationError):
        small_signal.ripple_figures(F[F <= 500.0], 0.2 * F[F <= 500.0])
    bad = 0.2 * F
    bad[10] = np.nan
    with pytest.raises(small_signal.ngspice.SimulationError):
        small_signal.ripple_figures(F, bad)
    with pytest.raises(small_signal.ngspice.SimulationError):
        small_signal.ripple_figures(F[::-1], 0.2 * F)


def test_vref_noise_budget_of_a_capacitor_to_iin():
    # 3 pF to ground at iin: i = 2 pi f C v, so the integral of |H|^2 over 1 Hz-1 kHz is
    # (2 pi C)^2 (1000^3 - 1) / 3 and the budget is 3 pA over its root
    c = 3e-12
    fine = np.logspace(0, 4, 4001)
    pa = 2 * np.pi * fine * c * 10e-3 * 1e12
    expected = 3e-12 / (2 * np.pi * c * np.sqrt((1e9 - 1) / 3)) * 1e9
    assert small_signal.vref_noise_budget(fine, pa) == pytest.approx(expected, rel=1e-3)
    # twice the current, half the density
    assert small_signal.vref_noise_budget(fine, 2 * pa) == pytest.approx(expected / 2, rel=1e-3)
    with pytest.raises(small_signal.ngspice.SimulationError):
        small_signal.vref_noise_budget(fine, 0 * pa)


def write_ripple(folder, scale=1.0, drop=None, freq=F):
    for source, name in small_signal.RIPPLE.items():
        if source != drop:
            np.savetxt(folder / name, np.column_stack([freq, scale * 0.2 * freq]))


def test_ripple_tables_are_read_and_the_curve_written(tmp_path):
    write_ripple(tmp_path)
    freq, curves = small_signal.ripple_curves(tmp_path)
    assert set(curves) == {"vdd", "vref", "vss"}
    assert curves["vdd"][-1] == pytest.approx(2000.0)
    small_signal.write_curve(tmp_path / "curve.txt", freq, curves)
    assert (tmp_path / "curve.txt").read_text().split("\n")[0] == "f_hz vdd_pa vref_pa vss_pa"
    table = np.loadtxt(tmp_path / "curve.txt", skiprows=1)
    assert table.shape == (F.size, 4)
    assert table[0, 0] == pytest.approx(1.0) and table[-1, 2] == pytest.approx(2000.0, rel=1e-6)


def test_a_missing_or_mismatched_ripple_table_fails(tmp_path):
    write_ripple(tmp_path, drop="vss")
    with pytest.raises(small_signal.ngspice.SimulationError):
        small_signal.ripple_curves(tmp_path)
    write_ripple(tmp_path, freq=F * 1.01)
    np.savetxt(tmp_path / small_signal.RIPPLE["vdd"], np.column_stack([F, 0.2 * F]))
    with pytest.raises(small_signal.ngspice.SimulationError):
        small_signal.ripple_curves(tmp_path)
    (tmp_path / small_signal.RIPPLE["vref"]).write_text("1 2\nthree 4\n")
    with pytest.raises(small_signal.ngspice.SimulationError):
        small_signal.ripple_curves(tmp_path)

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
