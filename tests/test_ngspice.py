import numpy as np
import pytest

from vitrim import measure, ngspice, stb


def test_top_level_port_moves_to_a_probe_net():
    text = ngspice.top_level({("xa2", 4): "y_prb"})
    line = next(line for line in text.split("\n") if line.startswith("xa2"))
    assert line.split()[4] == "y_prb"
    assert line.split()[3] == "va"


def test_top_level_refuses_an_unknown_instance_or_port():
    with pytest.raises(ngspice.SimulationError):
        ngspice.top_level({("xnothere", 1): "a"})
    with pytest.raises(ngspice.SimulationError):
        ngspice.top_level({("xa2", 40): "a"})


def test_read_table_refuses_garbage(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 2 3\n4 five 6\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(path, 3)
    path.write_text("1 2 3\n4 5 6\n")
    assert ngspice.read_table(path, 3).shape == (2, 3)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(path, 4)
    with pytest.raises(ngspice.SimulationError):
        ngspice.read_table(tmp_path / "missing.txt", 3)


def test_tian_probe_on_a_known_loop(tmp_path):
    # a follower of gain 1000 with a 1 kHz pole and a bilateral feedback network: T0 = 476.2
    deck = (ngspice.ROOT / "tests" / "cases" / "tian_follower.sp").read_text()
    ngspice.run(deck, tmp_path, "tian")
    table = ngspice.read_table(tmp_path / "loop.txt", 4)
    loop = table[:, 2] + 1j * table[:, 3]
    assert abs(loop[0]) == pytest.approx(1000 * 0.5 * 20 / 21, rel=0.01)
    margin, crossover = measure.phase_margin(table[:, 0], loop)
    assert crossover == pytest.approx(476e3, rel=0.02)
    assert margin == pytest.approx(90, abs=2)


def test_every_loop_has_a_figure():
    assert set(stb.LOOPS) == set(stb.FIGURES)


def test_gm_loops_break_at_the_core_inverting_inputs():
    # the divider's n3 and n4 stay on their nets; only A3's and A4's inputs move to the probe
    for name, net in (("gm1", "n3"), ("gm2", "n4")):
        instance, position = stb.LOOPS[name][:2]
        text = ngspice.top_level({(instance, position): f"{net}_prb"})
        words = next(line for line in text.split("\n") if line.startswith(instance)).split()
        assert words[position] == f"{net}_prb"
        assert words[position - 1] == net
        assert words.count(net) == 1


def test_required_loops_are_loops():
    assert set(stb.REQUIRED) <= set(stb.LOOPS)


def test_open_electrode_loop_holds_pre_with_pad_capacitance_only():
    # review case V4: pre held, no Randles source, 2 pF of pad at iin, broken at A1's input
    assert "tia_pre_open" in stb.REQUIRED
    bench, top = stb.deck("tia_pre_open")
    assert "mode_pre=1" in bench and "mode_fast=0" in bench
    assert "randles.sp" not in bench
    assert "cpad iin 0 2p" in bench
    words = next(line for line in top.split("\n") if line.startswith("xa1")).split()
    assert words[4] == "iin_prb"
    # the pre-held loop with the Randles source keeps its electrode
    assert "randles.sp" in stb.deck("tia_pre")[0]
