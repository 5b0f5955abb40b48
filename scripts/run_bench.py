#!/usr/bin/env python3
"""Run one ngspice bench of the channel at one corner and print its figures."""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "mintra.limits.toml"
CONFIG = ROOT / "signoff" / "mintra.toml"
COMBINED = "sky130A/libs.tech/combined"
STDCELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VDD_RANGE = (1.62, 1.98)
PASSIVES = ("low", "typ", "high")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(-?\d[\d.]*(?:e[-+]?\d+)?|-?nan|-?inf)\s*$", re.I)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|could not find|"
                   r"message: .*(failed to|cannot open|mismatched)|already run and can not be reused", re.I)
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)


class BenchError(Exception):
    pass


def corner_table():
    """The locked corners, keyed by process."""
    if not LIMITS.exists():
        raise BenchError(f"missing {LIMITS}")
    corners = tomllib.loads(LIMITS.read_text())["corner"]
    return {entry["process"]: entry for entry in corners}


def resolve(process, vdd=None, temp=None, passives=None):
    """The locked corner of a process, with the supply, temperature and passive corner given in place of its own."""
    table = corner_table()
    if process not in table:
        raise BenchError(f"unknown corner {process!r}: use one of {', '.join(sorted(table))}")
    corner = dict(table[process])
    if vdd is not None:
        corner["vdd"] = float(vdd)
    if temp is not None:
        corner["temp"] = float(temp)
    if passives is not None:
        if passives not in PASSIVES:
            raise BenchError(f"unknown passive corner {passives!r}: use one of {', '.join(PASSIVES)}")
        corner["res"] = corner["cap"] = passives
    if not VDD_RANGE[0] - 1e-9 <= corner["vdd"] <= VDD_RANGE[1] + 1e-9:
        raise BenchError(f"supply {corner['vdd']} V is outside {VDD_RANGE[0]} to {VDD_RANGE[1]} V")
    if not 0 <= corner["temp"] <= 85:
        raise BenchError(f"temperature {corner['temp']} C is outside 0 to 85 C")
    return corner


def model_lines(corner, pdk_root, mismatch):
    """Model cards of the corner: the kit's section with the passive corner swapped in."""
    library = pathlib.Path(pdk_root) / COMBINED / "sky130.lib.spice"
    if not library.exists():
        raise BenchError(f"no model library at {library}")
    section = corner["process"] + ("_mm" if mismatch else "")
    match = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not match:
        raise BenchError(f"no section {section} in {library}")
    lines = []
    for line in match[1].splitlines():
        if line.startswith(".include "):
            lines.append(f".include {library.parent / line.split()[1]}")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text


def inline(path, seen=()):
    """A project file's lines with $ROOT set and the project files that it includes written out."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    text = path.read_text().replace("${ROOT}", str(ROOT)).replace("$ROOT", str(ROOT))
    for line in text.splitlines():
        match = re.match(r"""\.include\s+['"]?([^'"\s]+)""", line, re.I)
        if match and pathlib.Path(match[1]).resolve().is_relative_to(ROOT):
            included = pathlib.Path(match[1])
            if not included.exists():
                raise BenchError(f"{path.name} includes a missing file {included}")
            yield from inline(included, (*seen, path))
        else:
            yield line


def link_cosim(lines, folder):
    """Link each co-simulated .vvp into the run folder, because ngspice lowers the case of sim_args."""
    out = []
    for number, line in enumerate(lines):
        match = re.search(r'sim_args\s*=\s*\[\s*"([^"]+)"', line)
        if match and "ivlng" in line:
            target = pathlib.Path(match[1])
            if not target.exists():
                raise BenchError(f"missing {target}: run make rtl")
            place = folder / f"cosim{number}.vvp"
            place.unlink(missing_ok=True)
            place.symlink_to(target)
            line = line.replace(match[1], f"./{place.name}")
        out.append(line)
    return out


def spice_options():
    """The simulator options that the sign-off configuration sets for every run."""
    return tomllib.loads(CONFIG.read_text()).get("spice", {}).get("options", "")


def header_lines(corner, pdk_root, seed):
    """Models, options, temperature and supply of a corner."""
    return [model_lines(corner, pdk_root, seed is not None), f".option seed={seed or 1} {spice_options()}",
            f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]


def cell_lines(netlists, pdk_root):
    return [f".include {path}" for path in netlists] + [f".include {pathlib.Path(pdk_root) / STDCELLS}"]


def compose(deck, corner, pdk_root, seed, netlists, folder):
    """The deck with models, cells, supply and temperature, as one text."""
    lines = link_cosim(list(inline(deck)), folder)
    title, rest = lines[0], lines[1:]
    return "\n".join([title, *header_lines(corner, pdk_root, seed), *cell_lines(netlists, pdk_root), *rest]) + "\n"


KIT_SETTINGS = "set ng_nomodcheck\nset ngbehavior=hsa\nset numdgt=10\n"


def ngspice(folder, deck, timeout):
    """Run one deck in batch mode in its folder, with the kit's settings, and keep its log; returns the log text."""
    folder = pathlib.Path(folder)
    if not (folder / ".spiceinit").exists():
        (folder / ".spiceinit").write_text(KIT_SETTINGS)
    stem = pathlib.Path(deck).stem
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran longer than {timeout:g} s on {deck}") from None
    log = done.stdout + done.stderr
    (folder / f"{stem}.log").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}; see {folder / (stem + '.log')}")
    return log


def parse(text):
    """Figures printed as 'name = value'; a failed measure or an ngspice error raises."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED.match(line)]
    failed = [match[1] or match[2] for match in map(FAILED.match, text.splitlines()) if match]
    if errors:
        raise BenchError("ngspice: " + "; ".join(errors[:3]))
    if failed:
        raise BenchError("failed measures: " + ", ".join(failed))
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            value = float(match[2])
            if math.isnan(value):
                raise BenchError(f"{match[1]} is not a number")
            figures[match[1]] = value
    return figures


def bench_entry(name):
    """The deck and post command of a bench, as the sign-off configuration gives them."""
    if not CONFIG.exists():
        raise BenchError(f"missing {CONFIG}")
    for entry in tomllib.loads(CONFIG.read_text()).get("bench", []):
        if entry.get("name") == name:
            if "deck" in entry:
                return ROOT / entry["deck"], entry.get("post")
            if "command" in entry and "cell" in entry:
                return None, entry["command"]
            raise BenchError(f"bench {name} is neither a deck nor a command over cells")
    raise BenchError(f"no bench {name} in {CONFIG.name}")


def run_command(command, corner, pdk_root, seed, netlists, folder, timeout):
    """A command bench in its folder, with the header and cells that it includes; returns (figures, seconds)."""
    (folder / "header.spice").write_text("\n".join(header_lines(corner, pdk_root, seed)) + "\n")
    # Write the cells out, because a command reads their subcircuits from this file
    cells = [path.read_text() for path in netlists] + [f".include {pathlib.Path(pdk_root) / STDCELLS}"]
    (folder / "cells.spice").write_text("\n".join(cells) + "\n")
    environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                                "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_VDD": str(corner["vdd"]),
                                "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_PROCESS": corner["process"],
                                "SIGNOFF_SEED": str(seed or "")}
    start = time.monotonic()
    try:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], cwd=ROOT, capture_output=True,
                              text=True, env=environment, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command} ran longer than {timeout} s") from None
    seconds = time.monotonic() - start
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{command} failed: {done.stderr.strip()[-500:] or done.stdout.strip()[-500:]}")
    figures = parse(done.stdout)
    if not figures:
        raise BenchError(f"{command} printed no figure; see {folder / 'command.log'}")
    return figures, seconds


def run(bench, process, vdd=None, temp=None, seed=None, folder=None, timeout=900, passives=None):
    """Run a bench at a corner in its own folder; returns (figures, seconds)."""
    deck, post = bench_entry(bench)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BenchError("PDK_ROOT is not set")
    corner = resolve(process, vdd, temp, passives)
    netlists = sorted((ROOT / "build" / "netlist").resolve().glob("*.spice"))
    if not netlists:
        raise BenchError("no cell netlists in build/netlist: run make netlist")
    label = f"{corner['process']}_{corner['vdd']:g}V_{corner['temp']:g}C" + (f"_{passives}_rc" if passives else "")
    label += f"_seed{seed}" if seed else ""
    folder = pathlib.Path(folder or ROOT / "build" / "runs" / bench / label)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    if deck is None:
        return run_command(post, corner, pdk_root, seed, netlists, folder, timeout)
    if not deck.exists():
        raise BenchError(f"no deck {deck}")
    (folder / "deck.sp").write_text(compose(deck, corner, pdk_root, seed, netlists, folder))
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=timeout,
                              env=os.environ | {"SPICE_USERINIT_DIR": str(folder)})
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{deck.name} ran longer than {timeout} s") from None
    seconds = time.monotonic() - start
    (folder / "run.log").write_text(done.stdout + done.stderr)
    figures = parse(done.stdout + done.stderr)
    if post:
        environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": str(corner["vdd"]),
                                    "SIGNOFF_TEMP": str(corner["temp"]), "SIGNOFF_PROCESS": corner["process"],
                                    "SIGNOFF_SEED": str(seed or "")}
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=ROOT, capture_output=True, text=True,
                              env=environment, timeout=timeout)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"post of {bench} failed: {done.stderr.strip() or done.stdout.strip()}")
        figures |= parse(done.stdout)
    if not figures:
        raise BenchError(f"{bench} printed no figure; see {folder / 'run.log'}")
    return figures, seconds


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="bench name in signoff/mintra.toml")
    parser.add_argument("--corner", default="tt", help="process: tt, ss or ff (its locked corner)")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int, help="mismatch sample (1 or more)")
    parser.add_argument("--passives", choices=PASSIVES, help="resistor and capacitor corner in place of the process's own")
    parser.add_argument("--check-only", action="store_true", help="check the bench, corner and kit, and run nothing")
    args = parser.parse_args()
    try:
        if args.check_only:
            if not os.environ.get("PDK_ROOT") or not pathlib.Path(os.environ["PDK_ROOT"], COMBINED).exists():
                raise BenchError("PDK_ROOT is not set to a folder holding sky130A")
            corner = resolve(args.corner, args.vdd, args.temp, args.passives)
            bench_entry(args.bench)
            print(f"run_bench: {args.bench} at {args.corner}, {corner['vdd']:g} V, {corner['temp']:g} C")
            return
        print(f"run_bench: {args.bench} at {args.corner}", flush=True)
        figures, seconds = run(args.bench, args.corner, args.vdd, args.temp, args.seed, passives=args.passives)
    except BenchError as error:
        print(f"run_bench: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    print(f"run_bench: {seconds:.1f} s")


if __name__ == "__main__":
    main()
