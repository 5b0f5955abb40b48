#!/usr/bin/env python3
"""Charge of every injection in a test-mode burst."""
import argparse
import os
import pathlib
import sys
import time

import numpy as np

import figures
import loops
import run_bench
from figures import MeasureError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CHANNEL = ROOT / "netlist" / "mintra_channel.spice"
COSIM = ROOT / "netlist" / "mintra_sequencer_cosim.spice"

ECHARGE = 1.602177e-19
RAMP_UNITS = 40
CLOCK = 100e-9
FULL_SCALE_E = 27000

# Instances of the channel top that the fixture keeps, and the nets that only the others use:
# the bias outputs of the other blocks are PMOS sources, tied to VDD so that they carry nothing
KEPT = ("xbias", "xinject", "xsequencer", "xtest_buffer")
TIED = ("ib_csa", "ib_sh", "ib_disc", "ib_str", "ib_tb")
UNREAD = ("srst", "sel")

# Sequencer steps in clock cycles; the return is the injector's slew time
START_CYCLES = 4 + 10 + 140
WINDOW_CYCLES = 80
GAP_CYCLES = 150

CLOCK_START = 1e-6
TEST_EN_AT = 2e-6
START_AT = 2.43e-6
LEAD = 0.5e-6
WIDTH_TOLERANCE = 2e-9


def return_cycles(cycles):
    return 230


def burst_length(cycles, count):
    """Seconds from START to the end of the burst, as the sequencer steps it."""
    window = setting(cycles)
    each = window + WINDOW_CYCLES + return_cycles(window) + GAP_CYCLES + 2
    return (START_CYCLES + setting(count) * each) * CLOCK


def setting(value):
    """Window or burst length of a 4-bit setting, where 0 means 16."""
    if not 0 <= value <= 15:
        raise MeasureError(f"setting {value} is outside 0 to 15")
    return value or 16


def full_scale_current(cycles):
    """Tester's ICAL for 27,000 e- over a window: Q (N + 1) / T."""
    return FULL_SCALE_E * ECHARGE * (RAMP_UNITS + 1) / (setting(cycles) * CLOCK)


# Fixture from the channel top

def channel_instances(text):
    """Port list of the channel top and its instance lines, by lower-case name."""
    cells = loops.subcircuits(text)
    if "mintra_channel" not in cells:
        raise MeasureError("the channel netlist holds no subcircuit mintra_channel")
    lines = cells["mintra_channel"]
    ports = [word.lower() for word in lines[0].split()[2:] if "=" not in word]
    instances = {}
    for line in lines[1:-1]:
        name = line.split()[0].lower()
        if name.startswith("."):
            continue
        if name in instances:
            raise MeasureError(f"the channel top holds {name} twice")
        instances[name] = line
    return ports, instances


def instance_nets(line):
    words = loops.tokens(line)
    return [words[index].lower() for index in loops.device_nodes(words)]


def fixture(text):
    """The channel top cut down to the injector, its bias and the sequencer, as a subcircuit."""
    ports, instances = channel_instances(text)
    missing = [name for name in KEPT if name not in instances]
    if missing:
        raise MeasureError(f"the channel top has no {', '.join(missing)}")
    kept = [instances[name] for name in KEPT]

    # Check that every net that the kept instances leave alone is one that the fixture expects
    uses = {}
    for line in kept:
        for net in set(instance_nets(line)):
            uses[net] = uses.get(net, 0) + 1
    inside = {net for net in uses if net not in ports}
    alone = {net for net in inside if uses[net] == 1}
    if alone != set(TIED) | set(UNREAD):
        raise MeasureError(f"the channel top's nets changed: {', '.join(sorted(alone))} reach one kept instance, "
                           f"the fixture expects {', '.join(sorted(TIED + UNREAD))}")

    used_ports = [port for port in ports if port in uses]
    lines = [".subckt mintra_channel_test_mode " + " ".join(used_ports), *kept]
    lines += [f"vtie_{net} {net} vdd 0" for net in TIED]
    lines.append(".ends mintra_channel_test_mode")
    return used_ports, lines


# Deck

def kit_cells(lines, netlist_text, library_text):
    """Kit standard cells that the lines call and the cell netlist does not define."""
    defined = loops.subcircuits(netlist_text)
    library = loops.subcircuits(library_text)
    calls = loops.logical_lines("\n".join(lines) + "\n" + netlist_text)
    wanted = sorted({word.lower() for line in calls if not line.startswith(".")
                     for word in line.split() if word.lower().startswith("sky130_fd_sc_hd__")})
    found = []
    for name in wanted:
        if name in defined:
            continue
        if name not in library:
            raise MeasureError(f"the kit has no standard cell {name}")
        found += library[name]
    return found


def deck(cycles, count, ical, header, netlist, folder, lowrange=False):
    used_ports, subcircuit = fixture(CHANNEL.read_text())
    cosim = run_bench.link_cosim(list(run_bench.inline(COSIM)), folder)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    library = pathlib.Path(pdk_root) / run_bench.STDCELLS
    if not library.exists():
        raise MeasureError(f"missing {library}")
    cells = kit_cells(cosim + subcircuit, netlist.read_text(), library.read_text())
    stop = START_AT + burst_length(cycles, count) + 3e-6
    bits = {f"inj_cycles{bit}": (cycles >> bit) & 1 for bit in range(4)}
    bits |= {f"burst{bit}": (count >> bit) & 1 for bit in range(4)}
    bits |= {"lowrange_in": int(lowrange), "sel_in": 0}

    lines = ["MINTRA injected charge over a burst", f".include {header}", f".include {netlist}", *cells, *cosim,
             *subcircuit, "",
             "* Supply, and IN held near the preamplifier's input level; Cinj is a linear MIM, so the",
             "* level does not move the charge",
             "vvdd vdd 0 {vdd}",
             "vin in 0 {vdd - 0.98}",
             "",
             "* Tester's current from its own supply into the pin and its 2 pF",
             "vtester tester 0 {vdd}",
             f"iical tester ical {ical:.6g}",
             "cical ical 0 2p",
             "",
             "* A quiet discriminator",
             "rdisc disc 0 100",
             "",
             "* Reset, TEST_EN and START through 100 Ohm",
             "vrstn rstn_source 0 pwl(0 0 1.5u 0 1.505u {vdd})",
             "rrstn rstn_source rst_n 100",
             f"vten ten_source 0 pwl(0 0 {TEST_EN_AT:g} 0 {TEST_EN_AT + 5e-9:g} {{vdd}})",
             "rten ten_source test_en 100",
             f"vstart start_source 0 pwl(0 0 {START_AT:g} 0 {START_AT + 5e-9:g} {{vdd}} {START_AT + 0.5e-6:g} {{vdd}}"
             f" {START_AT + 0.505e-6:g} 0)",
             "rstart start_source start 100",
             "",
             "* Clock with 1.8 ns edges, and a marker that breaks the time step 0.2 ns after each rising edge",
             f"bclk clk_source 0 v = time < {CLOCK_START:g} ? 0 : "
             f"{{vdd/2}}*(1+tanh(20*sin(2*pi*10meg*(time-{CLOCK_START:g})-pi/2)))",
             "rclk clk_source clk 100",
             f"vmark mark 0 pwl(0 0 {CLOCK_START + 25.2e-9:.10g} 0 {CLOCK_START + 125.2e-9:.10g} 1 "
             f"{CLOCK_START + 225.2e-9:.10g} 0) r={CLOCK_START + 25.2e-9:.10g}",
             "rmark mark 0 1k",
             "",
             "* Settings"]
    for name, level in bits.items():
        if level:
            lines += [f"v{name} {name}_source 0 {{vdd}}", f"r{name} {name}_source {name} 100"]
        else:
            lines.append(f"r{name} {name} 0 100")
    nodes = {"vdd": "vdd", "vss": "0", "busy": "busy"} | {f"hits{bit}": f"hits{bit}" for bit in range(8)}
    lines += ["", "xdut " + " ".join(nodes.get(port, port) for port in used_ports) + " mintra_channel_test_mode",
              "", ".option gmin=1e-15", "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save vin#branch v(xdut.steer) v(xdut.ret) v(xdut.xinject.ramp) v(busy)",
              f"tran 10n {stop:.6g} 0 45n",
              "wrdata burst.dat vin#branch v(xdut.steer) v(xdut.ret) v(xdut.xinject.ramp) v(busy)",
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Figures

def injection_charges(time, current, injections, returns):
    """Charge that each injection sends out of IN, from LEAD before its window to the start of its return."""
    if len(returns) != len(injections):
        raise MeasureError(f"{len(injections)} injections and {len(returns)} returns")
    charges = []
    for index, ((begin, stop), (back, _)) in enumerate(zip(injections, returns)):
        following = injections[index + 1][0] if index + 1 < len(injections) else time[-1]
        if not stop < back < following:
            raise MeasureError(f"return {index + 1} does not follow injection {index + 1}")
        mask = figures.window(time, begin - LEAD, back)
        charges.append(-float(np.trapezoid(current[mask], time[mask])))
    return charges


def charge_errors(charges, expected):
    """Each charge against the expected one, in percent."""
    if expected <= 0:
        raise MeasureError("the expected charge must be positive")
    if not charges:
        raise MeasureError("no injection to judge")
    return [(charge / expected - 1) * 100 for charge in charges]


def burst_figures(folder, cycles, count, ical, vdd, lowrange=False):
    data = figures.load(folder / "burst.dat")
    time = figures.column(data, "time")
    current, busy = figures.column(data, "vin#branch"), figures.column(data, "v(busy)")
    steer, ret = figures.column(data, "v(xdut.steer)"), figures.column(data, "v(xdut.ret)")
    ramp = figures.column(data, "v(xdut.xinject.ramp)")
    half = vdd / 2
    window, injections_expected = setting(cycles) * CLOCK, setting(count)

    # Check the burst against its settings
    injections = figures.pulses(time, steer, half, TEST_EN_AT)
    returns = figures.pulses(time, ret, half, TEST_EN_AT)
    if len(injections) != injections_expected:
        raise MeasureError(f"expected {injections_expected} injections, found {len(injections)} STEER pulses")
    for index, (begin, stop) in enumerate(injections):
        if abs(stop - begin - window) > WIDTH_TOLERANCE:
            raise MeasureError(f"injection {index + 1} lasts {(stop - begin) * 1e9:.1f} ns, not {window * 1e9:.0f} ns")
    busy_pulses = figures.pulses(time, busy, half, TEST_EN_AT)
    if len(busy_pulses) != 1:
        raise MeasureError(f"BUSY rose {len(busy_pulses)} times, not once")

    # Judge each injection against ICAL T / (N + 1), an eighth of it on the low range
    expected = ical * window / (RAMP_UNITS + 1) / (8 if lowrange else 1)
    charges = injection_charges(time, current, injections, returns)
    errors = charge_errors(charges, expected)
    rests = [figures.value_at(time, ramp, begin - 0.1e-6) for begin, _ in injections]
    for index, (charge, rest) in enumerate(zip(charges, rests)):
        print(f"burst: injection {index + 1:2d}: {charge / expected:.4f} of ICAL T / 41, ramp at {rest:.3f} V before it")
    worst = max(range(len(errors)), key=lambda index: abs(errors[index]))
    return {
        "error_pct": abs(errors[worst]),
        "worst_injection": worst + 1,
        "first_ratio": charges[0] / expected,
        "last_ratio": charges[-1] / expected,
        "ramp_rest_first_v": rests[0],
        "ramp_rest_min_v": min(rests),
        "burst_us": (busy_pulses[0][1] - busy_pulses[0][0]) * 1e6,
    }


# Run

def header_files(folder, corner):
    """Header and cells of a corner outside sign-off, written as run_bench writes them."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise MeasureError("PDK_ROOT is not set")
    resolved = run_bench.resolve(corner)
    netlists = sorted((ROOT / "build" / "netlist").resolve().glob("*.spice"))
    if not netlists:
        raise MeasureError("no cell netlists in build/netlist: run make netlist")
    header, netlist = folder / "header.spice", folder / "cells.spice"
    header.write_text("\n".join(run_bench.header_lines(resolved, pdk_root, None)) + "\n")
    netlist.write_text("\n".join(path.read_text() for path in netlists) + "\n")
    return header, netlist, resolved["vdd"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=0, help="INJ_CYCLES, 0 meaning 16")
    parser.add_argument("--burst", type=int, default=0, help="BURST, 0 meaning 16")
    parser.add_argument("--ical", type=float, help="ICAL in A (default: 27,000 e- over the window)")
    parser.add_argument("--lowrange", action="store_true", help="LOWRANGE_IN high")
    parser.add_argument("--corner", help="tt, ss or ff, to run outside sign-off in --folder")
    parser.add_argument("--folder", help="run folder outside sign-off")
    parser.add_argument("--timeout", type=float, default=900)
    args = parser.parse_args()
    try:
        ical = args.ical if args.ical is not None else full_scale_current(args.cycles)
        setting(args.burst)
        if args.corner:
            folder = pathlib.Path(args.folder or ROOT / "build" / "runs" / "burst" / args.corner).resolve()
            folder.mkdir(parents=True, exist_ok=True)
            header, netlist, vdd = header_files(folder, args.corner)
        else:
            for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
                if not os.environ.get(variable):
                    raise MeasureError(f"{variable} is not set")
            folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
            header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
            netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            vdd = float(os.environ["SIGNOFF_VDD"])
        (folder / ".spiceinit").write_text(run_bench.KIT_SETTINGS)
        (folder / "burst.dat").unlink(missing_ok=True)
        (folder / "burst.sp").write_text(deck(args.cycles, args.burst, ical, header, netlist, folder, args.lowrange))

        print(f"burst: INJ_CYCLES {args.cycles}, BURST {args.burst}, ICAL {ical * 1e9:.1f} nA"
              f"{', low range' if args.lowrange else ''}, in {folder}", flush=True)
        started = time.monotonic()
        log = run_bench.ngspice(folder, "burst.sp", args.timeout)
        loops.check_log(log)
        print(f"burst: ngspice took {time.monotonic() - started:.1f} s", flush=True)
        found = burst_figures(folder, args.cycles, args.burst, ical, vdd, args.lowrange)
    except (MeasureError, run_bench.BenchError, loops.LoopError) as error:
        print(f"burst: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
