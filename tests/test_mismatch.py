"""Summary of the mismatch samples."""
import math

import pytest

import mismatch
import run_bench


def sample(threshold, hits_600=1, hits_zero=0, compression=0.5):
    return {"threshold_e": threshold, "hits_600": hits_600, "hits_zero": hits_zero, "compression_pct": compression}


def test_summary_picks_the_worst_in_either_order():
    first = {1: sample(300, compression=1.5), 2: sample(340, hits_600=0, compression=0.2)}
    second = dict(reversed(list(first.items())))
    for samples in (first, second):
        found = mismatch.summary(samples)
        assert found["hits_600_min"] == 0
        assert found["compression_pct_max"] == pytest.approx(1.5)
        assert found["threshold_e_mean"] == pytest.approx(320)
        assert found["threshold_e_sigma"] == pytest.approx(math.sqrt(800))


def test_summary_of_nothing_fails():
    with pytest.raises(run_bench.BenchError):
        mismatch.summary({})
