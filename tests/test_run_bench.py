"""Corner handling and figure parsing of the bench runner."""
import pytest

import run_bench
from run_bench import BenchError


def test_corners_are_the_locked_ones():
    assert run_bench.resolve("tt")["vdd"] == pytest.approx(1.8)
    slow = run_bench.resolve("ss")
    assert (slow["vdd"], slow["temp"], slow["res"]) == (1.62, 0, "high")
    fast = run_bench.resolve("ff", vdd=1.62)
    assert (fast["vdd"], fast["temp"], fast["cap"]) == (1.62, 85, "low")


@pytest.mark.parametrize("process, vdd, temp", [("nokit", None, None), ("tt", 1.5, None), ("tt", 2.0, None),
                                                ("ss", None, 120)])
def test_bad_corners_are_refused(process, vdd, temp):
    with pytest.raises(BenchError):
        run_bench.resolve(process, vdd, temp)


def test_parse_reads_figures_and_refuses_failures():
    assert run_bench.parse("peaking_us = 2.01\nnoise line\nswing_fs_mv = 6.1e+02\n") == {"peaking_us": 2.01, "swing_fs_mv": 610.0}
    with pytest.raises(BenchError):
        run_bench.parse("Error: no such vector v(out)\npeaking_us = 2\n")
    with pytest.raises(BenchError):
        run_bench.parse("meas tran top max v(out) failed!\n")
    with pytest.raises(BenchError):
        run_bench.parse("peaking_us = nan\n")


def test_unknown_bench_is_refused():
    with pytest.raises(BenchError):
        run_bench.bench_entry("nobench")
