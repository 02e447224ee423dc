import importlib.util
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("merge", ROOT / "layout" / "merge.py")
merge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge)


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def test_parallel_fingers_join_in_either_orientation():
    found = devices(merge.merge((CASES / "merge_fingers.spice").read_text()))
    # X0 and X1 are one finger each way round (areas swapped with the terminals); X2 and X5 (m=2)
    # have equal areas at both ends; the dummy X3 is gone; X4 (another width) and the resistor stay
    assert sorted(found) == ["X0", "X2", "X4", "X6"]
    assert found["X0"][-1] == "m=2" and "as=8.5p" in found["X0"] and found["X0"][1:5] == ["a", "b", "vdd", "vdd"]
    assert found["X2"][-1] == "m=3"
    assert not any(word.startswith("m=") for word in found["X4"])
    assert found["X6"] == "X6 a c vdd rppd l=10u w=0.5u".split()


def test_capacitors_and_ports_are_kept():
    text = merge.merge((CASES / "merge_fingers.spice").read_text())
    assert "C0 a b 1e-15" in text
    assert ".subckt blk a b c vdd" in text and text.rstrip().endswith(".ends")


def test_another_drain_area_is_another_device():
    text = (CASES / "merge_fingers.spice").read_text().replace("X1 vdd b a vdd sg13_hv_pmos ad=8.5p", "X1 vdd b a vdd sg13_hv_pmos ad=8.4p")
    found = devices(merge.merge(text))
    assert "X1" in found and not any(word.startswith("m=") for word in found["X0"])


@pytest.mark.parametrize("text", [
    (CASES / "merge_garbled.spice").read_text(),
    ".subckt blk a b vdd\nX0 a b vdd vdd sg13_hv_pmos w=25u l=5u\n",
    ".subckt blk a b vdd\nX0 a b vdd vdd sg13_hv_pmos w=25u l=5u m=1.5\n.ends\n",
    "X0 a b vdd vdd sg13_hv_pmos w=25u l=5u\n.ends\n",
])
def test_a_garbled_netlist_fails(text):
    with pytest.raises(ValueError):
        merge.merge(text)


def test_a_file_with_no_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("* nothing\n")
    with pytest.raises(SystemExit):
        merge.main(str(path), str(tmp_path / "out.spice"))


def test_the_joined_netlist_draws_the_same_currents(tmp_path):
    # the kit's models at one bias point: the fingers one by one and joined give the same current
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    assert kit.is_dir(), f"no kit models at {kit}"
    osdi = "\n".join(f"osdi {kit / 'osdi' / name}" for name in ("psp103.osdi", "r3_cmc.osdi"))
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\n{osdi}\n")
    source = (CASES / "merge_fingers.spice").read_text()
    joined = merge.merge(source).replace(".subckt blk", ".subckt blkm")
    (tmp_path / "t.sp").write_text(f"""* fingers one by one and joined
.lib {kit / 'models' / 'cornerMOShv.lib'} mos_tt
.lib {kit / 'models' / 'cornerRES.lib'} res_typ
{source}
{joined}
vdd vdd 0 3.3
va a 0 1.0
vb b 0 2.0
vc c 0 0.5
vdd2 vdd2 0 3.3
va2 a2 0 1.0
vc2 c2 0 0.5
x1 a b c vdd blk
x2 a2 b c2 vdd2 blkm
.control
op
print i(va) i(va2) i(vdd) i(vdd2)
.endc
.end
""")
    done = subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    values = {}
    for line in done.stdout.splitlines():
        if line.strip().startswith("i(") and "=" in line:
            name, value = line.split("=")
            values[name.strip()] = float(value)
    assert set(values) == {"i(va)", "i(va2)", "i(vdd)", "i(vdd2)"}, done.stdout + done.stderr
    # six fingers of 25/5 at |Vgs| 1.3 V: tens of microamps, and the two agree to 1e-6
    assert 1e-5 < abs(values["i(vdd)"]) < 1e-3
    for one, other in (("i(va)", "i(va2)"), ("i(vdd)", "i(vdd2)")):
        assert values[other] == pytest.approx(values[one], rel=1e-6)
