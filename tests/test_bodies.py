import shutil
import subprocess
from pathlib import Path

import pytest

from vitrim import bodies

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def test_integ_drawn_has_no_body_on_r2_s_nodes():
    # the drawn integ, extracted afresh (seconds): every well of R2 must sit on vref
    assert shutil.which("signoff"), "the sign-off command is not on PATH"
    done = subprocess.run(["signoff", "extract", "signoff/integ.toml"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = ROOT / "build" / "extracted" / "integ.spice"
    assert bodies.check(netlist) == []
    # and the pairs, replicas and clamps are there, in the well on vref
    found = bodies.devices(netlist.read_text())
    assert sum(1 for _, model, terminals in found if model == "sg13_hv_pmos" and terminals[3] == "vref") >= 30


def test_a_body_on_a_middle_node_is_flagged():
    assert bodies.check(CASES / "integ_body_on_m2.spice") == [("X12", "m2")]
    assert bodies.main([str(CASES / "integ_body_on_m2.spice")]) == 1


def test_the_nets_asked_for_are_the_ones_judged():
    text = (CASES / "integ_body_on_m2.spice").read_text()
    assert bodies.bodies_on(text, ("vss",)) == [("X40", "vss")]
    assert bodies.bodies_on(text, ("m2", "vss")) == [("X12", "m2"), ("X40", "vss")]


def test_a_garbled_netlist_fails():
    with pytest.raises(bodies.NetlistError):
        bodies.check(CASES / "integ_garbled.spice")
    assert bodies.main([str(CASES / "integ_garbled.spice")]) == 1


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(bodies.NetlistError):
        bodies.check(tmp_path / "integ.spice")
    assert bodies.main([str(tmp_path / "integ.spice")]) == 1


def test_a_netlist_without_r2_s_nodes_fails():
    # a check that does not find the nets it judges has judged nothing
    text = ".subckt other a b\nX1 a b a b sg13_hv_pmos w=1u l=1u\n.ends\n"
    with pytest.raises(bodies.NetlistError):
        bodies.bodies_on(text)


def test_an_unknown_device_fails():
    text = ".subckt integ y m1\nX1 y m1 m1 mystery w=1u\n.ends\n"
    with pytest.raises(bodies.NetlistError):
        bodies.bodies_on(text, ("y",))
