#!/usr/bin/env python3
"""Channel with the stretcher's stop comparator moved by three sigma of its mismatch, one 600 e- pulse."""
import argparse
import math
import os
import pathlib
import re
import sys

import figures
import loops
import run_bench

SIGMAS = 3
CELL = "mintra_stretcher"
DECISION_NET = "det"
INSTANCE = "xdut.xstretcher"
DECK = run_bench.ROOT / "benches" / "stop_shift.sp"
SLOPES = f"{run_bench.COMBINED}/continuous/models_global.spice"
SLOPE = re.compile(r"\bsw_mm_vth0_(sky130_fd_pr__\w+)\s*=\s*([-+0-9.eE]+)")


class ShiftError(Exception):
    pass


def mismatch_slopes(text):
    """The kit's threshold mismatch slope (V um) of each transistor model, by model name."""
    slopes = {model.lower(): float(value) for model, value in SLOPE.findall(text)}
    if not slopes:
        raise ShiftError("the kit's model file gives no threshold mismatch slope")
    return slopes


def parameter(words, name):
    """A numeric parameter of an element line, by case-insensitive name."""
    for word in words:
        key, _, value = word.partition("=")
        if key.lower() == name:
            try:
                return float(value)
            except ValueError:
                raise ShiftError(f"{words[0]}: {name} = {value!r} is not a number") from None
    return None


def decision_devices(text, cell=CELL, net=DECISION_NET):
    """(instance, model, w, l, mult) of every transistor of a cell with its drain or source on a net.

    Devices whose gate is on the net read it and do not set its level, so they are left out."""
    cells = loops.subcircuits(text)
    if cell not in cells:
        raise ShiftError(f"the netlist holds no subcircuit {cell}")
    found = []
    for line in cells[cell][1:-1]:
        words = loops.tokens(line)
        if words[0].startswith(".") or not loops.is_mos(words):
            continue
        drain, gate, source = (words[index].lower() for index in loops.device_nodes(words)[:3])
        if gate == net or net not in (drain, source):
            continue
        model = words[loops.model_index(words)].lower()
        width, length = parameter(words, "w"), parameter(words, "l")
        if width is None or length is None or width <= 0 or length <= 0:
            raise ShiftError(f"{words[0]} gives no positive w and l")
        mult = parameter(words, "mult") or 1
        found.append((words[0].lower(), model, width, length, mult * (parameter(words, "m") or 1)))
    if len(found) < 2:
        raise ShiftError(f"{cell} has {len(found)} transistors setting {net}, not a pull-up and a pull-down")
    return found


def sigma(slope, width, length, mult=1):
    """Threshold sigma of one device, as the kit draws it: slope over the square root of its area in um2."""
    return slope / math.sqrt(width * length * mult)


def shift_lines(devices, slopes, instance=INSTANCE, sigmas=SIGMAS):
    """Control lines that lower each device's threshold by a number of sigma: a PMOS weakens and an NMOS
    strengthens, which holds the decision net low, the way that keeps STOP high."""
    lines = []
    for index, (name, model, width, length, mult) in enumerate(devices):
        if model not in slopes:
            raise ShiftError(f"{name}: the kit gives no mismatch slope for {model}")
        shift = -sigmas * sigma(slopes[model], width, length, mult)
        vector = f"@m.{instance}.{name}.m{model}[delvto]"
        lines += [f"let shift{index} = {vector} + {shift:.6e}", f"alter {vector} = $&shift{index}",
                  f"echo shifted {name} {model} by {shift * 1e3:.3f} mV"]
    return lines


def compose(deck, header, netlist, stdcells, shifts):
    """The bench deck with the corner, the cells and the shifts written in.

    The kit's standard cells come first, for the sequencer's wrapper; the netlist's own copies of
    the few that the stretcher control uses are then the same cells again."""
    lines = list(run_bench.inline(deck))
    marker = [index for index, line in enumerate(lines) if line.strip().lower() == "* shifts"]
    if len(marker) != 1:
        raise ShiftError(f"{deck.name} needs exactly one '* shifts' line")
    lines[marker[0]:marker[0] + 1] = shifts
    return "\n".join([lines[0], f".include {header}", f".include {stdcells}", f".include {netlist}", *lines[1:]]) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--timeout", type=float, default=600)
    args = parser.parse_args()
    try:
        for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT"):
            if not os.environ.get(variable):
                raise ShiftError(f"{variable} is not set")
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve()
        netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        header = pathlib.Path(os.environ["SIGNOFF_HEADER"]).resolve()
        kit = pathlib.Path(os.environ["PDK_ROOT"]) / SLOPES
        stdcells = pathlib.Path(os.environ["PDK_ROOT"]) / run_bench.STDCELLS
        for path in (netlist, header, kit, stdcells, DECK):
            if not path.exists():
                raise ShiftError(f"missing {path}")

        # Move every transistor that sets the decision net
        devices = decision_devices(netlist.read_text())
        print(f"stop_shift: {len(devices)} transistors on {DECISION_NET.upper()}: "
              + " ".join(name for name, *_ in devices), flush=True)
        shifts = shift_lines(devices, mismatch_slopes(kit.read_text()))
        (folder / "stop_shift.sp").write_text(compose(DECK, header, netlist, stdcells, shifts))
        (folder / "stop_shift.dat").unlink(missing_ok=True)

        # Run the channel and read the pulse
        log = run_bench.ngspice(folder, "stop_shift.sp", args.timeout)
        run_bench.parse(log)
        if log.count("shifted ") < len(devices) or re.search(r"no such (device|vector)|not found", log, re.I):
            raise ShiftError(f"ngspice did not apply every shift; see {folder / 'stop_shift.log'}")
        found = figures.stop_shift_figures(folder) | {"shifted_devices": len(devices)}
    except (ShiftError, run_bench.BenchError, figures.MeasureError) as error:
        print(f"stop_shift: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
