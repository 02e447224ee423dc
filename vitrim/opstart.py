"""An operating point for the small-signal benches, found from a power-up transient.

The whole macro's .op does not converge from a cold start: the DC loop (A1 and A2 both open at
DC, loop gain near 1e6) defeats gmin and source stepping, which latch it at a rail. So each
small-signal run is made in two steps. A power-up transient of the same bench (supplies ramping,
uic, fast mode for the first millisecond) brings every node near the DC point; its last point is
written as .nodeset lines; the bench's own analysis then finds the true DC point by plain Newton
iteration. The nodesets are released after the first iteration, so they add no error, and a run
whose .op needed gmin or source stepping, or fell back to a transient, fails.
"""

import re
from pathlib import Path

from vitrim import ngspice

# fast mode ends at 1 ms; by 3 ms every node but the 10 Hz loop's own state is settled, and
# Newton takes that from there (12 ms gave the same operating points at twice the cost)
SETTLE_END = 3e-3
# after a change of the fc code, the time for the pseudo-resistor's bias to follow
NEXT_SPAN = 1e-3
# (first, largest) time steps of the power-up run: the first try, then the retries after
# "timestep too small"; the last starts with a 0.1 us step, which carried one ff_hot mismatch
# sample of the cutoff bench past the end of the supply ramp where every 1 us start stalled
SETTLE_STEPS = (("1u", "10u"), ("1u", "2u"), ("1u", "1u"), ("0.1u", "10u"))
STEPPING = re.compile(r"gmin stepping|source stepping|transient op", re.I)
# An operating point that Newton alone did not find from the power-up's nodesets is sought once more
# with this pivot threshold (ngspice's default 1e-3): one ff_hot mismatch sample of the cutoff bench
# ended in a singular matrix at the core's resistor nodes and then a transient op, and from the same
# nodesets found its point by Newton in 7 s at 0.1 (0.8538 Hz; 0.8538 at 0.01 as well)
RETRY_PIVREL = 0.1


def split(deck):
    """(title, circuit lines, control block) of a bench deck that has a .control block."""
    lines = Path(deck).read_text().split("\n") if isinstance(deck, Path) else deck.split("\n")
    text = "\n".join(lines[1:])
    match = re.search(r"(?ims)^\.control\b.*?^\.endc\b", text)
    if not match:
        raise ngspice.SimulationError("the bench has no .control block")
    circuit = re.sub(r"(?im)^\.end\s*$", "", text[: match.start()] + text[match.end():])
    return lines[0], circuit.strip("\n"), match.group(0)


def settle_circuit(circuit):
    """The circuit with ramping supplies and fast mode for the first millisecond."""
    for fixed, ramped in (("supplies.sp", "supplies_ramp.sp"), ("static_mode.sp", "static_settle.sp")):
        if f"benches/include/{fixed}" not in circuit:
            raise ngspice.SimulationError(f"the bench does not include benches/include/{fixed}")
        circuit = circuit.replace(f"benches/include/{fixed}", f"benches/include/{ramped}")
    return circuit


def nodesets(raw_text, until=None):
    """.nodeset lines for every node voltage of an ASCII raw file of a transient, at its last
    point or, with until, at its last point no later than that time."""
    try:
        head, values = raw_text.split("Values:\n", 1)
        count = int(re.search(r"(?m)^No\. Variables:\s*(\d+)", head).group(1))
        table = head.split("Variables:\n", 1)[1].split("\n")[:count]
        names = [(line.split()[1], line.split()[2]) for line in table]
        numbers = [float(word) for word in values.split()]
    except (AttributeError, IndexError, ValueError) as error:
        raise ngspice.SimulationError(f"the settling run wrote an unreadable raw file ({error})") from None
    if len(numbers) < count + 1 or len(numbers) % (count + 1):
        raise ngspice.SimulationError("the settling run's raw file is cut short")
    if names[0][1] != "time":
        raise ngspice.SimulationError("the settling run's raw file is not a transient")
    points = [numbers[start + 1:start + 1 + count] for start in range(0, len(numbers), count + 1)]
    if until is not None:
        points = [point for point in points if point[0] <= until]
        if not points:
            raise ngspice.SimulationError(f"the settling run wrote no point before {until:g} s")
    lines = []
    for (name, kind), value in zip(names, points[-1]):
        if kind != "voltage" or "#" in name:
            continue
        node = name[2:-1] if name.lower().startswith("v(") else name
        lines.append(f".nodeset v({node})={value:.12g}")
    if not lines:
        raise ngspice.SimulationError("the settling run wrote no node voltage")
    return "\n".join(lines) + "\n"


def converged(log):
    """Raise unless every operating point of the run was found by Newton iteration alone."""
    found = STEPPING.search(log)
    if found:
        raise ngspice.SimulationError(f"an operating point needed '{found.group(0)}'")


def heads(header, netlist, title):
    return f"{title}\n.include {header}\n.include {netlist}\n"


def prepare(folder, name, deck, params=None, top=None):
    """(title, circuit, control, parameter lines) of a bench, with its top level replaced if given."""
    folder = Path(folder)
    title, circuit, control = split(deck)
    extra = "\n".join(f".param {key}={value}" for key, value in (params or {}).items())
    if top is not None:
        top_file = folder / f"{name}_top.spice"
        top_file.write_text(top)
        dut = (ngspice.ROOT / "benches" / "include" / "dut.sp").read_text()
        if ".include benches/include/dut.sp" not in circuit or ".include spice/vitrim.spice" not in dut:
            raise ngspice.SimulationError("the bench does not take the macro from benches/include/dut.sp")
        circuit = circuit.replace(".include benches/include/dut.sp", dut.replace(".include spice/vitrim.spice", f".include {top_file}"))
    return title, circuit, control, extra


def run_stepped(folder, name, deck_at, steps=SETTLE_STEPS):
    """Run the transient deck_at(first, largest step) with each (first, largest) step in turn until
    one passes. The kit's MOS models stop a run with "timestep too small" where level shifters flip
    (the end of fast mode, a changed code); a smaller largest step passes there. Any other error,
    or the last try's, is raised."""
    for first, step in steps:
        try:
            return ngspice.run(deck_at(first, step), folder, name)
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or (first, step) == steps[-1]:
                raise


def power_up(header, netlist, folder, name, deck, params=None, next_fccode=None):
    """Run the power-up transient of a bench and return the file of .nodeset lines it gives.

    One power-up serves every analysis of one bench run that starts from the same circuit: other
    inputs, modes or loop breaks are found from it by Newton iteration, which the run's
    convergence check still holds to. A change of the fc code is not (the pseudo-resistor's
    gigaohm nodes), so with next_fccode the run goes on at that code for NEXT_SPAN, driven as a
    chip would drive the pins, and a second nodeset file is returned for it: (first, second)."""
    folder = Path(folder)
    title, circuit, _, extra = prepare(folder, name, deck, params)
    circuit = settle_circuit(circuit)
    end = SETTLE_END
    if next_fccode is not None:
        if "benches/include/codes.sp" not in circuit:
            raise ngspice.SimulationError("the bench does not include benches/include/codes.sp")
        circuit = (f".param next_fccode={next_fccode} code_change={SETTLE_END}\n"
                   + circuit.replace("benches/include/codes.sp", "benches/include/codes_next.sp"))
        end = SETTLE_END + NEXT_SPAN
    raw = folder / f"{name}_settle.raw"
    # the power-up run only finds a starting point, which Newton then checks
    run_stepped(folder, f"{name}_settle", lambda first, step: (
        f"{heads(header, netlist, title)}{circuit}\n{extra}\n.control\n"
        f"tran {first} {end} {SETTLE_END - 5e-6} {step} uic\nset filetype=ascii\nwrite {raw}\n.endc\n.end\n"))
    text = raw.read_text() if raw.is_file() else ""
    start = folder / f"{name}.ns"
    if next_fccode is None:
        start.write_text(nodesets(text))
        return start
    start.write_text(nodesets(text, SETTLE_END))
    following = folder / f"{name}_next.ns"
    following.write_text(nodesets(text))
    return start, following


def resume(header, netlist, folder, name, deck, params, start, span=NEXT_SPAN):
    """Go on from a power-up run's point (start) with the bench's static circuit at new parameters
    (a new fc code) for span, and return the file of .nodeset lines at its end.

    The circuit starts from every node of start held as .ic, so its first point is the power-up's
    last, and then runs with the deck's own static supplies and modes: the same as a power-up
    that changes the code part-way (power_up with next_fccode), without its ramp and fast mode."""
    folder = Path(folder)
    title, circuit, _, extra = prepare(folder, name, deck, params)
    held = Path(start).read_text().replace(".nodeset ", ".ic ")
    raw = folder / f"{name}_resume.raw"
    # the level shifters of the changed code bits flip at the start, which a 10 us step does not
    # pass: it starts at the power-up's first retry
    run_stepped(folder, f"{name}_resume", lambda first, step: (
        f"{heads(header, netlist, title)}{circuit}\n{extra}\n{held}.control\n"
        f"tran {first} {span} {span - 5e-6} {step}\nset filetype=ascii\nwrite {raw}\n.endc\n.end\n"),
        SETTLE_STEPS[1:])
    following = folder / f"{name}.ns"
    following.write_text(nodesets(raw.read_text() if raw.is_file() else ""))
    return following


def simulate(header, netlist, folder, name, deck, params=None, top=None, start=None):
    """Run deck (a bench without models) from an operating point; return the bench's output.

    params override the deck's .param values; top, if given, replaces the top level that the
    bench includes (the loop probes of the stability bench); start, if given, is the nodeset
    file of a power-up run of the same bench run (power_up), used in place of a new one."""
    folder = Path(folder)
    if start is None:
        start = power_up(header, netlist, folder, name, deck, params)
    title, circuit, control, extra = prepare(folder, name, deck, params, top)

    # from the settled point Newton needs more than the default 100 iterations on the
    # picoampere nodes of the pseudo-resistor at the lowest cutoff codes
    deck_at = lambda options: (f"{heads(header, netlist, title)}{circuit}\n{extra}\n.include {start}\n"
                               f".option itl1=2000{options}\n{control}\n.end\n")
    try:
        output = ngspice.run(deck_at(""), folder, name)
        converged(output)
    except ngspice.SimulationError as error:
        if not STEPPING.search(str(error)):
            raise
        # Newton alone did not converge: once more from the same point with the pivot chosen
        # among larger entries (PIVREL); the retry is held to the same check
        output = ngspice.run(deck_at(f" pivrel={RETRY_PIVREL}"), folder, f"{name}_pivrel")
        converged(output)
    return output
