#!/usr/bin/env python3
"""Sequencer logic bench: Icarus build and run of both testbenches."""

import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "mintra_sequencer.sv"
TESTS = ROOT / "tests" / "logic"

BENCHES = [
    {
        "name": "sequencer",
        "top": "mintra_sequencer_tb",
        "sources": [TESTS / "mintra_sequencer_tb.sv", TESTS / "channel_stub.sv", RTL],
        "figure": "failures",
    },
    {
        "name": "reset",
        "top": "mintra_sequencer_reset_tb",
        "sources": [TESTS / "mintra_sequencer_reset_tb.sv", RTL],
        "figure": "unknown_outputs",
    },
]

COSIM_VVP = ROOT / "build" / "rtl" / "mintra_sequencer.vvp"
RUN_TIMEOUT_S = 120


def log(message):
    print(f"[logic_bench] {message}", flush=True)


def fresh_folder(folder):
    # Refuse to empty anything that holds sources
    if folder.exists():
        if folder == ROOT or ROOT.is_relative_to(folder) or (folder / ".git").exists():
            sys.exit(f"[logic_bench] refusing to clear {folder}")
        shutil.rmtree(folder)
    folder.mkdir(parents=True)


def compile_bench(bench, folder):
    output = folder / f"{bench['name']}.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", bench["top"], "-o", str(output)]
    command += [str(source) for source in bench["sources"]]
    log(f"compiling {bench['name']}: {' '.join(command)}")
    result = subprocess.run(command, capture_output=True, text=True)
    (folder / f"{bench['name']}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        sys.exit(f"[logic_bench] compile of {bench['name']} failed")
    return output


def run_bench(bench, vvp_file, folder):
    log(f"running {bench['name']}")
    started = time.monotonic()
    try:
        result = subprocess.run(["vvp", "-n", str(vvp_file)], capture_output=True,
                                text=True, cwd=folder, timeout=RUN_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        sys.exit(f"[logic_bench] {bench['name']} did not finish in {RUN_TIMEOUT_S} s")
    elapsed = time.monotonic() - started
    output = result.stdout + result.stderr
    (folder / f"{bench['name']}.log").write_text(output)

    for line in output.splitlines():
        if "$finish" not in line:
            log(f"  {line}")

    matches = re.findall(rf"^{bench['figure']} = (\d+)\s*$", output, re.MULTILINE)
    if result.returncode != 0 or len(matches) != 1:
        print(output[-3000:], file=sys.stderr)
        sys.exit(f"[logic_bench] no {bench['figure']} figure from {bench['name']}")
    log(f"{bench['name']} finished in {elapsed:.1f} s")
    return int(matches[0])


def build_cosim():
    # Only the sequencer may be in this image, because d_cosim takes the single top module
    COSIM_VVP.parent.mkdir(parents=True, exist_ok=True)
    command = ["iverilog", "-g2012", "-s", "mintra_sequencer", "-o", str(COSIM_VVP), str(RTL)]
    log(f"building the co-simulation image: {' '.join(command)}")
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        print(result.stdout + result.stderr, file=sys.stderr)
        sys.exit("[logic_bench] compile of the co-simulation image failed")


def main():
    parser = argparse.ArgumentParser(description="Build and run the sequencer logic benches.")
    parser.add_argument("build", nargs="?", default=str(ROOT / "build" / "logic"),
                        help="fresh build folder (default: build/logic)")
    parser.add_argument("--cosim", action="store_true",
                        help="also build build/rtl/mintra_sequencer.vvp for ngspice")
    arguments = parser.parse_args()

    # Check the tools
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"[logic_bench] {tool} not found on PATH")

    folder = Path(arguments.build).resolve()
    log(f"build folder {folder}")
    fresh_folder(folder)

    figures = {}
    for bench in BENCHES:
        vvp_file = compile_bench(bench, folder)
        figures[bench["figure"]] = run_bench(bench, vvp_file, folder)

    if arguments.cosim:
        build_cosim()

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
