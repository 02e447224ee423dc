import pytest

from vitrim import ngspice, opstart

RAW = """Title: settle
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 4
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(a)\tvoltage
\t2\txdut.y\tvoltage
\t3\tv1#branch\tcurrent
Values:
 0\t1.0e-3
\t1.5
\t1.6
\t-1e-6

 1\t2.0e-3
\t1.55
\t1.65
\t-2e-6
"""

DECK = """bench title
.param a=1
.include benches/include/supplies.sp
.include benches/include/static_mode.sp
r1 a 0 1k
.control
op
print v(a)
.endc
.end
"""


def test_nodesets_take_the_last_point_of_each_voltage():
    lines = opstart.nodesets(RAW).split("\n")
    assert ".nodeset v(a)=1.55" in lines
    assert ".nodeset v(xdut.y)=1.65" in lines
    assert not any("branch" in line or "time" in line for line in lines)


def test_a_cut_or_garbled_raw_file_fails():
    with pytest.raises(ngspice.SimulationError):
        opstart.nodesets(RAW[: RAW.index("\t1.65")])
    with pytest.raises(ngspice.SimulationError):
        opstart.nodesets(RAW.replace("1.55", "one"))
    with pytest.raises(ngspice.SimulationError):
        opstart.nodesets("")


def test_split_keeps_the_circuit_and_the_control_apart():
    title, circuit, control = opstart.split(DECK)
    assert title == "bench title"
    assert "r1 a 0 1k" in circuit and ".control" not in circuit and ".end" not in circuit
    assert control.startswith(".control") and control.endswith(".endc")
    with pytest.raises(ngspice.SimulationError):
        opstart.split(DECK.replace(".control", "* none"))


def test_settling_circuit_ramps_the_supplies_and_holds_fast():
    _, circuit, _ = opstart.split(DECK)
    ramped = opstart.settle_circuit(circuit)
    assert "supplies_ramp.sp" in ramped and "static_settle.sp" in ramped
    with pytest.raises(ngspice.SimulationError):
        opstart.settle_circuit(circuit.replace("static_mode.sp", "other.sp"))


def test_an_op_that_needed_stepping_fails():
    opstart.converged("Doing analysis at TEMP = 27\nz = 1\n")
    for line in ("Note: Starting dynamic gmin stepping", "Note: Starting source stepping", "Note: Transient op started"):
        with pytest.raises(ngspice.SimulationError):
            opstart.converged("z = 1\n" + line + "\n")


def test_nodesets_until_take_the_last_point_at_or_before_that_time():
    assert ".nodeset v(a)=1.5" in opstart.nodesets(RAW, 1.5e-3).split("\n")
    assert ".nodeset v(xdut.y)=1.6" in opstart.nodesets(RAW, 1.0e-3).split("\n")
    assert ".nodeset v(a)=1.55" in opstart.nodesets(RAW, 2.0e-3).split("\n")
    with pytest.raises(ngspice.SimulationError):
        opstart.nodesets(RAW, 0.5e-3)


def test_nodesets_need_a_transient():
    with pytest.raises(ngspice.SimulationError):
        opstart.nodesets(RAW.replace("\t0\ttime\ttime", "\t0\tfrequency\tfrequency"))


def test_the_trim_finds_every_step_it_uses():
    # the production trim runs on from the tester's point at a new fc code (opstart.resume)
    from vitrim import opstart as o
    assert callable(o.resume) and callable(o.power_up) and callable(o.simulate)


def test_stepped_runs_retry_only_on_a_too_small_timestep(monkeypatch, tmp_path):
    from vitrim import ngspice, opstart as o
    tried = []

    def fake(deck, folder, name):
        tried.append(deck)
        if deck != "1u 1u":
            raise ngspice.SimulationError("ngspice run x failed (Timestep too small)")
        return "ok"

    monkeypatch.setattr(ngspice, "run", fake)
    assert o.run_stepped(tmp_path, "x", lambda first, step: f"{first} {step}") == "ok"
    assert tried == ["1u 10u", "1u 2u", "1u 1u"]

    def other(deck, folder, name):
        raise ngspice.SimulationError("ngspice run x failed (no such vector)")

    monkeypatch.setattr(ngspice, "run", other)
    with pytest.raises(ngspice.SimulationError):
        o.run_stepped(tmp_path, "x", lambda first, step: f"{first} {step}")


def test_an_op_that_newton_missed_is_tried_once_more_with_pivrel(monkeypatch, tmp_path):
    from vitrim import ngspice, opstart as o
    start = tmp_path / "x.ns"
    start.write_text(".nodeset v(a)=1\n")
    tried = []

    def first_fails(deck, folder, name):
        tried.append((name, "pivrel=0.1" in deck))
        if "pivrel" not in deck:
            raise ngspice.SimulationError("ngspice run x failed (Transient op)")
        return "fl_hz = 1\n"

    monkeypatch.setattr(ngspice, "run", first_fails)
    assert o.simulate("h.spice", "n.spice", tmp_path, "x", DECK, start=start) == "fl_hz = 1\n"
    assert tried == [("x", False), ("x_pivrel", True)]

    # a retry that needs stepping too fails; an error of another kind is not retried
    monkeypatch.setattr(ngspice, "run", lambda deck, folder, name: "Note: Starting source stepping\n")
    with pytest.raises(ngspice.SimulationError):
        o.simulate("h.spice", "n.spice", tmp_path, "x", DECK, start=start)
    tried.clear()

    def no_vector(deck, folder, name):
        tried.append(name)
        raise ngspice.SimulationError("ngspice run x failed (no such vector)")

    monkeypatch.setattr(ngspice, "run", no_vector)
    with pytest.raises(ngspice.SimulationError):
        o.simulate("h.spice", "n.spice", tmp_path, "x", DECK, start=start)
    assert tried == ["x"]
