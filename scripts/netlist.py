#!/usr/bin/env python3
"""Netlist the xschem leaf cells."""
import argparse
import os
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent


def fail(message):
    print(f"netlist: {message}", file=sys.stderr)
    sys.exit(1)


def netlist(cell, out_dir, rcfile):
    schematic = ROOT / "cells" / cell / f"{cell}.sch"
    target = out_dir / f"{cell}.spice"
    target.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(rcfile),
               "--tcl", "set top_is_subckt 1; set undo_type memory", "-o", str(out_dir), str(schematic)]
    done = subprocess.run(command, capture_output=True, text=True, timeout=120)
    if done.returncode != 0 or not target.exists():
        fail(f"xschem made no netlist of {cell}:\n{done.stdout}{done.stderr}")
    text = target.read_text()
    if f".subckt {cell} " not in text or ".ends" not in text:
        fail(f"{target} holds no subcircuit {cell}")

    # Refuse nets that xschem named itself: they are unconnected pins.
    floating = sorted({word for line in text.splitlines() if not line.startswith("*")
                       for word in line.split() if word.startswith("net") and word[3:].isdigit()})
    if floating:
        fail(f"{cell} has unnamed nets {', '.join(floating)}")
    return target


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to netlist (default: every folder in cells/)")
    parser.add_argument("--out", default=str(ROOT / "build" / "netlist"))
    args = parser.parse_args()

    if not os.environ.get("PDK_ROOT"):
        fail("PDK_ROOT is not set")
    rcfile = pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/xschem/xschemrc"
    if not rcfile.exists():
        fail(f"no xschemrc at {rcfile}")
    if not shutil.which("xschem"):
        fail("xschem is not installed")

    # Create the user folder first: without it some xschem runs exit 1.
    pathlib.Path(os.path.expanduser("~/.xschem")).mkdir(parents=True, exist_ok=True)

    out_dir = pathlib.Path(args.out)
    out_dir.mkdir(parents=True, exist_ok=True)
    cells = args.cells or sorted(path.name for path in (ROOT / "cells").iterdir() if (path / f"{path.name}.sch").exists())
    for cell in cells:
        print(f"netlist: {cell}", flush=True)
        netlist(cell, out_dir, rcfile)


if __name__ == "__main__":
    main()
