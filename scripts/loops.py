#!/usr/bin/env python3
"""Loop gain and phase margin of every feedback amplifier in the channel."""
import argparse
import dataclasses
import os
import pathlib
import re
import sys
import time

import numpy as np

import run_bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|could not find"
                   r"|no such vector|unknown subckt|unknown model", re.I)


class LoopError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Fixture:
    cell: str
    ports: dict
    lines: tuple = ()
    inside: tuple = ()


@dataclasses.dataclass(frozen=True)
class Loop:
    name: str
    cell: str
    net: str
    moved: tuple
    fixture: str
    figure: str = "min_pm_deg"
    levels: tuple = ()
    no_crossover: bool = False


def bias_lines(used, test_mode=False):
    """The bias block, as in the channel, with its unused outputs tied to VDD so that they carry nothing."""
    outputs = ("IB_CSA", "IB_SH", "IB_DISC", "IB_STR", "IB_INJ", "IB_TB")
    nodes = [output.lower() if output in used else "vdd" for output in outputs]
    return (f"vten ten 0 {{{'vdd' if test_mode else 0}}}",
            "xbias vdd 0 ten " + " ".join(nodes) + " mintra_bias")


# Fixtures
# Each fixture is one cell from its own operating point: supplies, the bias block, the logic
# levels of one phase from sources, and the cell's real load (the next stage where it has one).
FIXTURES = {
    "csa_detector": Fixture("mintra_csa", {"VDD": "vdd", "VSS": "0", "VDDPA": "vdd", "IB": "ib_csa", "IN": "in",
                                           "OUT": "csa", "REP": "rep", "VGF": "vgf"},
                            ("cdet in 0 150f", "ileak in 0 1p", *bias_lines({"IB_CSA", "IB_SH"}),
                             "vvbl vbl_source 0 0.25", "rvbl vbl_source vbl 1k",
                             "xload vdd 0 ib_sh csa vgf rep vbl shaper mintra_shaper")),
    "csa_test": Fixture("mintra_csa", {"VDD": "vdd", "VSS": "0", "VDDPA": "vdd", "IB": "ib_csa", "IN": "in",
                                       "OUT": "csa", "REP": "rep", "VGF": "vgf"},
                        ("cpad in 0 0.5p", *bias_lines({"IB_CSA", "IB_SH"}, test_mode=True),
                         "vvbl vbl_source 0 0.25", "rvbl vbl_source vbl 1k",
                         "xload vdd 0 ib_sh csa vgf rep vbl shaper mintra_shaper")),
    "shaper": Fixture("mintra_shaper", {"VDD": "vdd", "VSS": "0", "IB": "ib_sh", "CSA": "csa", "VGF": "vgf",
                                        "REP": "rep", "VBL": "vbl", "OUT": "shaper"},
                      ("cdet in 0 150f", "ileak in 0 1p", *bias_lines({"IB_CSA", "IB_SH"}),
                       "vvbl vbl_source 0 0.25", "rvbl vbl_source vbl 1k",
                       "xcsa vdd 0 vdd ib_csa in csa rep vgf mintra_csa", "cdisc_in shaper 0 1p")),
    "testbuf": Fixture("mintra_testbuf", {"VDD": "vdd", "VSS": "0", "IB": "ib_tb", "A": "shaper", "B": "peak",
                                          "SEL": "0", "TEN": "ten", "TOUT": "tout"},
                       (*bias_lines({"IB_TB"}, test_mode=True), "vshaper shaper_source 0 0.25",
                        "rshaper shaper_source shaper 10k", "vpeak peak_source 0 0.25", "rpeak peak_source peak 10k",
                        "ctout tout 0 20p")),
    "inject": Fixture("mintra_inject", {"VDD": "vdd", "VSS": "0", "IB": "ib_inj", "ICAL": "ical", "STEER": "0",
                                        "LOWRANGE": "0", "RET": "0", "TEN": "ten", "OUT": "in", "RU1": "0",
                                        "RU2": "0", "RU4": "0", "RU8": "0", "RU16": "0"},
                      (*bias_lines({"IB_INJ"}, test_mode=True), "vtester tester 0 {vdd}", "iical tester ical 100n",
                       "cin in 0 0.2p", "vin in 0 0.9")),
}


def stretcher_fixture(levels, drawn=None, hold=False):
    """The stretcher core in one phase: its controls from sources, IN at the baseline, PEAK on the ADC's 1 pF
    and the channel's 1 pF MIM.

    levels holds CHARGE, ISOLATE, SAMPLE, FOLLOW, SEPARATE, BALANCE and DISCHARGE as 0 or 1. drawn
    is a DC current taken from the hold node (armed), which sets the one-way source's operating point.
    In hold the hold node is open, so a 1 TOhm resistor gives it its DC level. Both go inside the
    cell's copy, because the hold node is not a port."""
    controls = ("CHARGE", "ISOLATE", "SAMPLE", "FOLLOW", "SEPARATE", "BALANCE", "DISCHARGE")
    ports = {"VDD": "vdd", "VSS": "0", "IB": "ib_str", "IN": "in", "PEAK": "peak", "STOP": "stop"}
    ports |= {control: control.lower() for control in controls}
    lines = [*bias_lines({"IB_STR"}), "vin in_source 0 0.25", "rin in_source in 1k", "cpeak peak 0 1p",
             "xcpeak peak 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1"]
    lines += [f"v{control.lower()} {control.lower()} 0 {{{'vdd' if level else 0}}}"
              for control, level in zip(controls, levels)]
    inside = [f"idrawn VH VSS {drawn}"] if drawn else []
    if hold:
        inside += ["vhold hold_level VSS 0.25", "rhold VH hold_level 1t"]
    return Fixture("mintra_stretcher", ports, tuple(lines), tuple(inside))


FIXTURES |= {
    "stretcher_track": stretcher_fixture((1, 0, 1, 0, 0, 1, 0)),
    "stretcher_armed_600": stretcher_fixture((1, 1, 1, 0, 1, 1, 0), drawn="25n"),
    "stretcher_armed_full": stretcher_fixture((1, 1, 1, 0, 1, 1, 0), drawn="2u"),
    "stretcher_hold": stretcher_fixture((0, 1, 0, 1, 0, 1, 0), hold=True),
}

# Loop table
# Each loop is broken at one net of its cell. The listed terminals (DEVICE, or DEVICE.PIN with
# d g s b for transistors and 1, 2, ... by position otherwise) move to the far side, which the
# probe drives, so they must be where the signal enters the loop after the break. Levels are
# logic states that the operating point must show, as (NET, 0 or 1).
LOOPS = (
    Loop("csa", "mintra_csa", "IN", ("XM1.g",), "csa_detector", figure="csa_pm_deg"),
    Loop("csa_test", "mintra_csa", "IN", ("XM1.g",), "csa_test", figure="csa_pm_deg"),
    Loop("shaper_ref", "mintra_shaper", "REF", ("XMR1.g",), "shaper"),
    Loop("shaper_cr_stage", "mintra_shaper", "FB0", ("XM1A.g",), "shaper"),
    Loop("shaper_inverting", "mintra_shaper", "FBI", ("XM3A.g",), "shaper"),
    Loop("shaper_sallen_key", "mintra_shaper", "OUT", ("XRF2", "XCS1"), "shaper"),
    Loop("shaper_holder", "mintra_shaper", "VINT", ("XMHS.g",), "shaper"),
    Loop("stretcher_track", "mintra_stretcher", "VH", ("*.g",), "stretcher_track"),
    Loop("stretcher_armed_600", "mintra_stretcher", "VH", ("*.g",), "stretcher_armed_600"),
    Loop("stretcher_armed_full", "mintra_stretcher", "VH", ("*.g",), "stretcher_armed_full"),
    Loop("stretcher_hold", "mintra_stretcher", "INP", ("*.g",), "stretcher_hold"),
    Loop("testbuf", "mintra_testbuf", "TOUT", ("XMIN1.g", "XMIP1.g"), "testbuf", levels=(("TENB", 0),)),
    Loop("inject_reference", "mintra_inject", "X", ("XMA2.g",), "inject"),
)

# Cells that hold a feedback amplifier, each of which needs at least one loop above
AMPLIFIER_CELLS = ("mintra_csa", "mintra_shaper", "mintra_stretcher", "mintra_testbuf", "mintra_inject")

SWEEP = "dec 20 10m 10g"
MOS_PINS = {"d": 0, "g": 1, "s": 2, "b": 3}
TOKEN = re.compile(r"""[^\s='"{]+\s*=\s*(?:'[^']*'|"[^"]*"|\{[^}]*\}|[^\s'"{]+)|'[^']*'|\{[^}]*\}|\S+""")


# Netlist text

def logical_lines(text):
    """Lines of a SPICE text with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """Every .subckt of a text, by lower-case name, as its logical lines."""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if keyword == ".ends":
                current = None
    return found


def tokens(line):
    """Words of an element line, a quoted or braced parameter value kept whole."""
    return TOKEN.findall(line)


def model_index(words):
    """Position of the subcircuit name of an X line: the word before the first parameter."""
    for index, word in enumerate(words):
        if "=" in word:
            return index - 1
    return len(words) - 1


def device_nodes(words):
    """Indices of the node tokens of an element line."""
    kind = words[0][0].lower()
    if kind == "x":
        return list(range(1, model_index(words)))
    if kind == "m":
        return [1, 2, 3, 4]
    if kind in "eg":
        return [1, 2, 3, 4]
    if kind in "rclvifhd":
        return [1, 2]
    raise LoopError(f"cannot read the nodes of {words[0]}")


def is_mos(words):
    """True for a MOS element or a subcircuit call of a kit transistor."""
    kind = words[0][0].lower()
    return kind == "m" or (kind == "x" and "fet" in words[model_index(words)].lower())


def pin_index(words, pin):
    """Position among the device's nodes of a pin named d g s b or by number."""
    if pin.isdigit():
        return int(pin) - 1
    model = words[model_index(words)].lower()
    if (words[0][0].lower() == "m" or "fet" in model) and pin.lower() in MOS_PINS:
        return MOS_PINS[pin.lower()]
    raise LoopError(f"{words[0]} has no pin {pin}")


def break_loop(lines, loop):
    """A cell's lines with the loop's terminals moved to a far net and the probe placed."""
    net = loop.net.lower()
    far = f"loop_{loop.name}"
    ports = [word.lower() for word in lines[0].split()[2:] if "=" not in word]
    body = [tokens(line) for line in lines[1:-1]]
    nets = set(ports)
    for words in body:
        if not words[0].startswith("."):
            nets.update(words[index].lower() for index in device_nodes(words))
    if net not in nets:
        raise LoopError(f"loop {loop.name}: {loop.cell} has no net {loop.net}")
    if far in nets:
        raise LoopError(f"loop {loop.name}: {loop.cell} already has a net {far}")

    # Move the named terminals; *.g names every transistor gate on the net, so that an
    # extracted netlist, with its own device names and split fingers, breaks the same way
    for terminal in loop.moved:
        device, _, pin = terminal.partition(".")
        if device == "*":
            gates = [words for words in body if not words[0].startswith(".") and is_mos(words)
                     and words[device_nodes(words)[pin_index(words, pin)]].lower() == net]
            if not gates:
                raise LoopError(f"loop {loop.name}: no transistor of {loop.cell} has its {pin} on {loop.net}")
            for words in gates:
                words[device_nodes(words)[pin_index(words, pin)]] = far
            continue
        matches = [words for words in body if words[0].lower() == device.lower()]
        if len(matches) != 1:
            raise LoopError(f"loop {loop.name}: {loop.cell} has no device {device}")
        words = matches[0]
        nodes = device_nodes(words)
        on_net = [index for index in nodes if words[index].lower() == net]
        if pin:
            position = pin_index(words, pin)
            if position >= len(nodes) or nodes[position] not in on_net:
                raise LoopError(f"loop {loop.name}: {terminal} is not on net {loop.net}")
            on_net = [nodes[position]]
        if not on_net:
            raise LoopError(f"loop {loop.name}: {device} has no terminal on net {loop.net}")
        for index in on_net:
            words[index] = far

    # Check that the near side still holds something
    near = sum(words[index].lower() == net for words in body if not words[0].startswith(".")
               for index in device_nodes(words))
    if near == 0 and net not in ports:
        raise LoopError(f"loop {loop.name}: every terminal on {loop.net} was moved")

    probe = [f"vloop_{loop.name} {far} {net} dc 0 ac 0", f"iloop_{loop.name} 0 {net} dc 0 ac 0"]
    return [lines[0]] + [" ".join(words) for words in body] + probe + [lines[-1]]


def copy_cell(lines, loops, name):
    """A renamed copy of a cell with every loop of the list broken."""
    nets = [loop.net.lower() for loop in loops]
    if len(set(nets)) != len(nets):
        raise LoopError(f"two loops of {loops[0].cell} in one fixture break the same net")
    for loop in loops:
        lines = break_loop(lines, loop)
    header = lines[0].split()
    header[1] = name
    return [" ".join(header)] + lines[1:]


# Fixtures

def fixture_subcircuit(name, fixture, cells, broken):
    """One fixture as a subcircuit of its own, so that its nets stay apart from the other fixtures'."""
    header = cells.get(fixture.cell.lower())
    if not header:
        raise LoopError(f"fixture {name}: the netlist holds no subcircuit {fixture.cell}")
    ports = [word.upper() for word in header[0].split()[2:] if "=" not in word]
    if set(ports) != set(fixture.ports):
        raise LoopError(f"fixture {name}: {fixture.cell} has ports {' '.join(ports)}, "
                        f"the fixture gives {' '.join(sorted(fixture.ports))}")
    lines = [f".subckt fixture_{name} ground", "vvdd vdd 0 {vdd}", *fixture.lines,
             "xdut " + " ".join(fixture.ports[port] for port in ports) + f" {broken}", ".ends"]
    return lines


def compose(loops, header, netlist, label="loops"):
    """The deck, and the operating-point levels that the loop table asks for."""
    cells = subcircuits(netlist.read_text())
    deck = ["MINTRA loop gain", f".include {header}", f".include {netlist}"]

    # Build each fixture around its copy of the cell with that fixture's loops broken
    probes = {}
    levels = {}
    for name in sorted({loop.fixture for loop in loops}):
        if name not in FIXTURES:
            raise LoopError(f"unknown fixture {name}")
        fixture = FIXTURES[name]
        here = [loop for loop in loops if loop.fixture == name]
        if any(loop.cell.lower() != fixture.cell.lower() for loop in here):
            raise LoopError(f"fixture {name} holds {fixture.cell}, not every loop's cell")
        if fixture.cell.lower() not in cells:
            raise LoopError(f"{netlist.name} holds no subcircuit {fixture.cell}")
        broken = f"{fixture.cell.lower()}_{name}_loops"
        copy = copy_cell(cells[fixture.cell.lower()], here, broken)
        deck += copy[:-1] + list(fixture.inside) + copy[-1:]
        deck += fixture_subcircuit(name, fixture, cells, broken)
        deck.append(f"x{name} 0 fixture_{name}")
        for loop in here:
            path = f"x{name}.xdut"
            probes[loop.name] = (f"v({path}.loop_{loop.name})", f"v.{path}.vloop_{loop.name}",
                                 f"i.{path}.iloop_{loop.name}")
            for net, level in loop.levels:
                levels[f"v({path}.{net.lower()})"] = (loop.name, net, level)

    # Check the operating point, then run each probe's two injections
    deck += [".option gmin=1e-15", "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    saves = [node for node, _, _ in probes.values()] + [f"{source}#branch" for _, source, _ in probes.values()]
    deck.append("save " + " ".join(saves + list(levels)))
    if levels:
        deck += ["op", f"wrdata {label}_levels.dat " + " ".join(levels)]
    for loop in loops:
        deck += probe_commands([(loop.name, *probes[loop.name])], SWEEP)
    deck += ["quit", ".endc", ".end"]
    return "\n".join(deck) + "\n", levels


def probe_commands(probes, sweep):
    """Control lines for the voltage run and the current run of probes that share no net."""
    lines = [f"alter @{source}[acmag]=1" for _, _, source, _ in probes] + [f"ac {sweep}"]
    lines += [f"wrdata {name}_voltage.dat {node} {source}#branch" for name, node, source, _ in probes]
    lines += [f"alter @{source}[acmag]=0" for _, _, source, _ in probes]
    lines += [f"alter @{current}[acmag]=1" for _, _, _, current in probes] + [f"ac {sweep}"]
    lines += [f"wrdata {name}_current.dat {node} {source}#branch" for name, node, source, _ in probes]
    lines += [f"alter @{current}[acmag]=0" for _, _, _, current in probes]
    return lines


# Loop-gain arithmetic

def read_complex(path):
    """Frequency and the two complex columns (far-side voltage, probe current) of an AC wrdata file."""
    path = pathlib.Path(path)
    if not path.exists():
        raise LoopError(f"missing {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise LoopError(f"{path.name} holds no data")
    names = lines[0]
    if len(names) != 5 or names[1] != names[2] or names[3] != names[4]:
        raise LoopError(f"{path.name}: header {' '.join(names)} is not a frequency and two complex vectors")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise LoopError(f"{path.name}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != 5:
        raise LoopError(f"{path.name}: rows do not match the header")
    if not np.all(np.isfinite(rows)):
        raise LoopError(f"{path.name}: data holds nan or inf")
    frequency = rows[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise LoopError(f"{path.name}: frequency is not a rising positive sweep")
    return frequency, rows[:, 1] + 1j * rows[:, 2], rows[:, 3] + 1j * rows[:, 4]


def loop_gain(voltage_run, current_run):
    """T(f) from the voltage run and the current run of one probe.

    A unit series voltage (far side positive) gives the far-side voltage 1/(1+Tv). A unit current
    into the net gives the far-side current 1/(1+Ti), which is minus the probe's branch current
    because that flows from the far side into the source. Then 1/(1+T) = 1/(1+Tv) + 1/(1+Ti).
    """
    frequency, far_voltage, _ = voltage_run
    frequency_current, _, branch = current_run
    if len(frequency) != len(frequency_current) or not np.allclose(frequency, frequency_current, rtol=1e-6):
        raise LoopError("the voltage and current runs have different frequencies")
    total = far_voltage - branch
    if np.any(total == 0):
        raise LoopError("the probe reads zero")
    return frequency, 1 / total - 1


def wrap(degrees):
    """An angle in (-180, 180] degrees."""
    return 180 - (180 - degrees) % 360


def crossings(frequency, gain):
    """(frequency, phase margin) wherever |T| falls through 1, interpolated in log frequency.

    A rise through 1 is left out: below a slow outer loop's crossover an inner loop's T rises with
    phase near +90 degrees, which would read as a false -90 degree margin.
    """
    level = np.log(np.abs(gain))
    phase = np.degrees(np.angle(gain))
    found = []
    for index in np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]:
        share = level[index] / (level[index] - level[index + 1])
        at = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
        step = wrap(phase[index + 1] - phase[index])
        found.append((float(at), float(wrap(180 + phase[index] + share * step))))
    return found


def margin(frequency, gain, no_crossover=False):
    """The least phase margin over the unity-gain crossovers, and its frequency."""
    found = crossings(frequency, gain)
    if not found:
        below = np.all(np.abs(gain) < 1)
        if no_crossover and below:
            return 180.0, 0.0
        where = "stays below 1" if below else "never falls through 1"
        raise LoopError(f"|T| {where} from {frequency[0]:g} to {frequency[-1]:g} Hz")
    at, worst = min(found, key=lambda pair: pair[1])
    return worst, at


def summary(results, loops):
    """Figures from per-loop (margin, crossover), worst case per figure.

    A figure is left out when any of its loops has no result, because the least margin of
    the others is not the least margin of all; unmeasured_loops counts those loops."""
    figures, missing = {}, set()
    for loop in loops:
        if loop.name not in results:
            missing.add(loop.figure)
            continue
        worst, at = results[loop.name]
        figures[f"pm_{loop.name}_deg"] = worst
        figures[f"ugf_{loop.name}_hz"] = at
        figures[loop.figure] = min(figures.get(loop.figure, worst), worst)
    for figure in missing:
        figures.pop(figure, None)
    figures["unmeasured_loops"] = sum(loop.name not in results for loop in loops)
    return figures


# Simulation

def check_log(text):
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise LoopError("ngspice: " + "; ".join(errors[:3]))


def check_levels(path, levels, vdd):
    """Names of the loops whose operating point does not show the logic states that the loop table asks for."""
    if not levels:
        return set()
    if not path.exists():
        raise LoopError(f"missing {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[1]) != len(lines[0]):
        raise LoopError(f"{path.name} is not one operating point")
    values = dict(zip(lines[0], map(float, lines[1])))
    wrong = set()
    for node, (name, net, level) in levels.items():
        if node not in values:
            raise LoopError(f"{path.name} lacks {node}")
        if (values[node] > vdd / 2) != bool(level):
            print(f"loops: loop {name} is not measured: {net} is at {values[node]:.3f} V, not logic {level}", file=sys.stderr)
            wrong.add(name)
    return wrong


def run(loops, folder, timeout):
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    for path in (header, netlist):
        if not path.exists():
            raise LoopError(f"missing {path}")
    if loops == LOOPS:
        covered = {loop.cell.lower() for loop in loops}
        missing = [cell for cell in AMPLIFIER_CELLS if cell not in covered]
        if missing:
            raise LoopError(f"no loop entry for {', '.join(missing)}")
    for path in folder.glob("*.dat"):
        path.unlink()

    # Run each fixture in an ngspice session of its own, because one hard operating point
    # makes the gmin stepping of a shared one slow for every fixture
    levels = {}
    start = time.monotonic()
    fixtures = sorted({loop.fixture for loop in loops})
    print(f"loops: {len(loops)} loops in {len(fixtures)} fixtures", flush=True)
    for name in fixtures:
        deck, found = compose([loop for loop in loops if loop.fixture == name], header, netlist, name)
        levels[name] = found
        (folder / f"{name}.sp").write_text(deck)
        try:
            check_log(run_bench.ngspice(folder, f"{name}.sp", timeout))
        except run_bench.BenchError as error:
            raise LoopError(f"fixture {name}: {error}") from None
    print(f"loops: ngspice took {time.monotonic() - start:.1f} s", flush=True)

    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not vdd > 0:
        raise LoopError("SIGNOFF_VDD is not set")
    unmeasured = set()
    for name, found in levels.items():
        unmeasured |= check_levels(folder / f"{name}_levels.dat", found, vdd)

    # Reduce each loop to its margin
    results = {}
    for loop in loops:
        if loop.name in unmeasured:
            continue
        frequency, gain = loop_gain(read_complex(folder / f"{loop.name}_voltage.dat"),
                                    read_complex(folder / f"{loop.name}_current.dat"))
        np.savetxt(folder / f"{loop.name}_gain.csv",
                   np.column_stack([frequency, 20 * np.log10(np.abs(gain)), np.degrees(np.angle(gain))]),
                   delimiter=",", header="frequency_hz,gain_db,phase_deg", comments="", fmt="%.6e")
        try:
            results[loop.name] = margin(frequency, gain, loop.no_crossover)
        except LoopError as error:
            raise LoopError(f"loop {loop.name}: {error}") from None
    return results


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--loops", help="comma-separated loop names (default: every loop)")
    parser.add_argument("--timeout", type=float, default=1800)
    args = parser.parse_args()
    try:
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
            if not os.environ.get(variable):
                raise LoopError(f"{variable} is not set")
        loops = LOOPS
        if args.loops:
            names = args.loops.split(",")
            unknown = set(names) - {loop.name for loop in LOOPS}
            if unknown:
                raise LoopError(f"unknown loops {', '.join(sorted(unknown))}")
            loops = tuple(loop for loop in LOOPS if loop.name in names)
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        figures = summary(run(loops, folder, args.timeout), loops)
    except LoopError as error:
        print(f"loops: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
