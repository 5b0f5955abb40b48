#!/usr/bin/env python3
"""Print how long each bench run of the last sign-off took."""
import argparse
import collections
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Seconds of one thread a run may take, by bench
BUDGET = {"enc": 20, "startup": 20, "power": 20, "droop": 20, "psrr": 20, "loops": 60, "sim": 30, "inl": 60,
          "readback": 120, "burst": 60, "mc": 45, "stop_shift": 30, "model": 120, "logic": 30, "flow": 300}


def run_seconds(folder):
    """Seconds from a run's first file to its last log, or None when the run left no log."""
    files = [path for path in folder.iterdir() if path.is_file()]
    logs = [path for path in files if path.suffix == ".log"]
    if not files or not logs:
        return None
    start = min(path.stat().st_mtime for path in files if path.suffix in (".sp", ".spice"))
    return max(path.stat().st_mtime for path in logs) - start


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build" / "signoff" / "mintra" / "spec"))
    args = parser.parse_args()
    spec = pathlib.Path(args.folder)
    if not spec.is_dir():
        print(f"bench_times: no sign-off runs in {spec}", file=sys.stderr)
        sys.exit(1)

    times = collections.defaultdict(list)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            seconds = run_seconds(point)
            if seconds is not None:
                times[bench.name].append((point.name, seconds))
    if not times:
        print(f"bench_times: no finished run in {spec}", file=sys.stderr)
        sys.exit(1)

    print("bench        runs  longest (s)  budget (s)  total (s)  longest run   (wall time of each run)")
    over = []
    for bench, runs in times.items():
        point, longest = max(runs, key=lambda item: item[1])
        total = sum(seconds for _, seconds in runs)
        budget = BUDGET.get(bench)
        shown = f"{budget:10d}" if budget else "      none"
        print(f"{bench:12s} {len(runs):4d} {longest:12.1f} {shown}  {total:9.1f}  {point}")
        if budget and longest > budget:
            over.append(bench)
    grand = sum(seconds for runs in times.values() for _, seconds in runs)
    print(f"all runs: {grand / 60:.1f} minutes of run time; over budget: {', '.join(over) or 'none'}")


if __name__ == "__main__":
    main()
