"""Crossing table: rows, limits and verdicts."""
import pytest

import crossings
import run_bench


def test_verdict_at_both_bounds():
    assert crossings.verdict(5.0, None, 5.0) == "met"
    assert crossings.verdict(5.1, None, 5.0) == "missed"
    assert crossings.verdict(59.9, 60, None) == "missed"
    assert crossings.verdict(0.9, 1, 1) == "missed"
    assert crossings.verdict(1, 1, 1) == "met"


def test_rows_skip_stretch_and_sampled_rows(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "enc"\nfigure = "enc.enc_e"\nmax = 60\n'
                    '[[spec]]\nname = "enc_stretch"\nfigure = "enc.enc_e"\nmax = 35\nstretch = true\n'
                    '[[spec]]\nname = "fires"\nfigure = "mc.hits_600"\nmin = 1\nsamples = 10\n'
                    '[[spec]]\nname = "apart"\nfigure = "sim.hits_600"\nmin = 1\nat = {vddpa_offset = 0.05}\n'
                    '[[spec]]\nname = "typical"\nfigure = "sim.peaking_us"\nmin = 1.8\ncorners = ["tt"]\n')
    assert crossings.rows(path) == {"enc.enc_e": [("enc", None, 60)]}
    with pytest.raises(run_bench.BenchError, match="missing"):
        crossings.rows(tmp_path / "absent.toml")


def test_judged_pairs_each_figure_with_its_rows():
    limits = {"enc.enc_e": [("enc", None, 60)], "loops.min_pm_deg": [("loop_stability", 45, None)]}
    results = [("a", "enc", {"enc_e": 61.0, "gain_uv_per_e": 24.0}), ("b", "loops", {"min_pm_deg": 50.0})]
    table = crossings.judged(results, limits)
    assert table == [("a", "enc", "enc.enc_e", 61.0, "max 60", "missed"),
                     ("b", "loop_stability", "loops.min_pm_deg", 50.0, "min 45", "met")]
