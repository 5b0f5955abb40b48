#!/usr/bin/env python3
"""Run the mismatch bench over fixed seeds and summarise its figures."""
import argparse
import statistics
import sys

import run_bench


def summary(samples):
    """Worst case of each row's figure and the threshold spread, from per-sample figures."""
    if not samples:
        raise run_bench.BenchError("no mismatch sample ran")
    thresholds = [figures["threshold_e"] for figures in samples.values()]
    return {
        "samples": len(samples),
        "hits_600_min": min(figures["hits_600"] for figures in samples.values()),
        "hits_600_max": max(figures["hits_600"] for figures in samples.values()),
        "hits_zero_max": max(figures["hits_zero"] for figures in samples.values()),
        "compression_pct_max": max(figures["compression_pct"] for figures in samples.values()),
        "threshold_e_mean": statistics.mean(thresholds),
        "threshold_e_sigma": statistics.stdev(thresholds) if len(thresholds) > 1 else float("nan"),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seeds", type=int, nargs="+", default=list(range(1, 11)))
    args = parser.parse_args()
    samples = {}
    try:
        for seed in args.seeds:
            print(f"mismatch: seed {seed}", flush=True)
            figures, seconds = run_bench.run("mc", args.corner, args.vdd, args.temp, seed)
            samples[seed] = figures
            print("  " + " ".join(f"{name}={value:.4g}" for name, value in figures.items()) + f" ({seconds:.0f} s)", flush=True)
        for name, value in summary(samples).items():
            print(f"{name} = {value:.6g}")
    except run_bench.BenchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
