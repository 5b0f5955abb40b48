"""Bench measurements against signals with known answers."""
import math

import numpy as np
import pytest

import figures
from figures import MeasureError


def write_columns(path, columns):
    names = list(columns)
    rows = zip(*columns.values())
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_peak_finds_time_and_height_between_samples():
    time = np.arange(0, 10e-6, 0.05e-6)
    value = 0.3 + 0.5 * np.exp(-((time - 4.013e-6) / 1e-6) ** 2)
    at, height = figures.peak(time, value, 1e-6, 9e-6)
    assert at == pytest.approx(4.013e-6, abs=2e-9)
    assert height == pytest.approx(0.8, abs=1e-4)


def test_peak_ignores_a_kick_right_after_the_top_sample():
    # Smooth top sampled every 0.1 us, then a 0.57 mV step down 1.6 ns after the top sample.
    time = np.array([7.231e-6, 7.331e-6, 7.431e-6, 7.531e-6, 7.5326e-6, 7.536e-6, 7.6e-6])
    value = np.array([0.26078, 0.26089, 0.26090, 0.26093, 0.26036, 0.26045, 0.26080])
    at, height = figures.peak(time, value, 7e-6, 8e-6)
    assert at == pytest.approx(7.531e-6)
    assert height == pytest.approx(0.26093, abs=1e-6)


def test_peak_of_a_falling_edge_is_the_window_start():
    time = np.linspace(0, 1, 101)
    at, height = figures.peak(time, 1 - time, 0.2, 0.8)
    assert at == pytest.approx(0.2)
    assert height == pytest.approx(0.8)


def test_rising_edges_counts_only_inside_the_window():
    time = np.linspace(0, 10, 1001)
    square = ((time % 2) > 1).astype(float) * 1.8
    assert figures.rising_edges(time, square, 0.9, 0, 10) == 5
    assert figures.rising_edges(time, square, 0.9, 2.5, 6.5) == 2
    assert figures.rising_edges(time, 1.8 - square, 0.9, 2.5, 6.5) == 2


def test_mean_between_averages_a_ramp():
    time = np.linspace(0, 4, 401)
    assert figures.mean_between(time, 2 * time, 1, 3) == pytest.approx(4)


def test_value_at_outside_the_run_fails():
    with pytest.raises(MeasureError):
        figures.value_at(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 2.0)


def test_enc_of_white_noise():
    frequency = np.array([0.0, 0.5e6, 1e6])
    density = np.full(3, 1e-6)
    # 1 uV/sqrt(Hz) over 1 MHz is 1 mV rms; at 10 uV per electron that is 100 e-.
    assert figures.enc_electrons(frequency, density, 1e-5) == pytest.approx(100, rel=1e-9)
    assert figures.enc_electrons(frequency, 2 * density, 1e-5) == pytest.approx(200, rel=1e-9)


@pytest.mark.parametrize("frequency, density, gain", [
    ([1.0], [1e-6], 1e-5),
    ([1.0, 2.0], [1e-6], 1e-5),
    ([2.0, 1.0], [1e-6, 1e-6], 1e-5),
    ([1.0, 2.0], [1e-6, 1e-6], 0.0),
])
def test_enc_refuses_bad_spectra(frequency, density, gain):
    with pytest.raises(MeasureError):
        figures.enc_electrons(frequency, density, gain)


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_of_a_symmetric_bump(sign):
    charges = [0, 1, 2, 3, 4]
    heights = [0, 0, sign, 0, 0]
    # The fitted line is flat at 0.2 (or -0.2), so the bump lies 0.8 from it.
    assert figures.inl_percent(charges, heights, 4) == pytest.approx(20)


def test_inl_of_a_straight_line_is_zero():
    charges = np.array([600, 3000, 6000, 13500, 27000])
    assert figures.inl_percent(charges, 2.4e-5 * charges + 0.25, 0.65) == pytest.approx(0, abs=1e-9)


def test_inl_needs_three_points():
    with pytest.raises(MeasureError):
        figures.inl_percent([1, 2], [1, 2], 1)


@pytest.mark.parametrize("full, half, expected", [(0.98, 0.5, 2.0), (1.02, 0.5, 2.0), (0.5, 0.5, 50.0)])
def test_compression(full, half, expected):
    assert figures.compression_percent(full, half) == pytest.approx(expected)


def test_compression_refuses_a_missing_half_scale():
    with pytest.raises(MeasureError):
        figures.compression_percent(0.6, 0.0)


def test_load_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        figures.load(tmp_path / "none.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("time v(a)\n0 1\n1e-9 x\n2e-9 3\n")
    with pytest.raises(MeasureError):
        figures.load(garbled)
    short = tmp_path / "short.dat"
    short.write_text("time v(a)\n0 1\n1e-9\n2e-9 3\n")
    with pytest.raises(MeasureError):
        figures.load(short)


def synthetic_sim(path, vdd=1.8):
    time = np.arange(0, 60e-6, 20e-9)
    shaper = np.full_like(time, 0.2512)
    # A 600 e- pulse at 20 us and a full-scale pulse at 40 us peaking 2.0 us after the charge.
    shaper += 0.0144 * np.exp(-((time - 22e-6) / 1e-6) ** 2)
    shaper += 0.62 * np.exp(-((time - 42.01e-6) / 0.7e-6) ** 2)
    peak = np.where(time > 22e-6, 0.2512 + 0.0144, 0.2512)
    peak = np.where(time > 33e-6, 0.2512, peak)
    peak = np.where(time > 42e-6, 0.2512 + 0.62, peak)
    disc = np.where(((time > 21.5e-6) & (time < 23e-6)) | ((time > 40.5e-6) & (time < 48e-6)), vdd, 0.0)
    held = np.where(((time > 22.5e-6) & (time < 32e-6)) | ((time > 42.5e-6) & (time < 45e-6)), vdd, 0.0)
    write_columns(path / "sim.dat", {"time": time, "v(xdut.shaper)": shaper, "v(peak)": peak,
                                      "v(disc)": disc, "v(held)": held, "v(vbl)": np.full_like(time, 0.25)})
    csa = 0.82 + np.where(time > 20e-6, 0.003, 0.0) + np.where(time > 40e-6, 0.13, 0.0)
    write_columns(path / "sim_csa.dat", {"time": time, "v(xdut.csa)": csa, "v(xdut.xcsa.pc)": np.full_like(time, 1.45),
                                          "@m.xdut.xcsa.xmp2.msky130_fd_pr__pfet_01v8[vdsat]": np.full_like(time, 0.1)})


def test_sim_figures_of_a_synthetic_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_sim(tmp_path)
    found = figures.sim_figures(tmp_path)
    assert found["peaking_us"] == pytest.approx(2.0, abs=0.02)
    assert found["swing_fs_mv"] == pytest.approx(620, abs=0.5)
    assert found["baseline_mv"] == pytest.approx(1.2, abs=0.01)
    assert found["hits_zero"] == 0
    assert found["hits_600"] == 1
    assert found["peak_600_mv"] == pytest.approx(14.4, abs=0.1)
    assert (found["held_600"], found["held_fs"], found["disc_at_reset"], found["held_after_reset"]) == (1, 1, 1, 0)
    # The 600 e- pulse has begun to rise by the last track instant, 19.9 us.
    assert found["track_error_mv"] == pytest.approx(14.4 * math.exp(-2.1 ** 2), rel=1e-3)
    assert found["held_error_600_mv"] == pytest.approx(0, abs=0.01)
    assert found["held_error_fs_mv"] == pytest.approx(0, abs=0.01)
    assert found["csa_top_v"] == pytest.approx(0.953, abs=1e-9)
    assert found["csa_headroom_mv"] == pytest.approx(397, abs=1e-6)


@pytest.mark.parametrize("late", [False, True])
def test_csa_headroom_at_the_highest_output(late):
    time = np.linspace(0, 60e-6, 601)
    output = np.full_like(time, 0.8)
    at = 50e-6 if late else 25e-6
    output[np.argmin(abs(time - at))] = 1.2
    output[np.argmin(abs(time - (25e-6 if late else 50e-6)))] = 1.1
    source = np.where(time > 40e-6, 1.25, 1.35)
    vdsat = np.full_like(time, -0.12)
    # Early the limit is 1.23 V, late 1.13 V, so the same 1.2 V top leaves +30 or -70 mV.
    top, headroom = figures.csa_headroom(time, output, source, vdsat, 20e-6)
    assert top == pytest.approx(1.2)
    assert headroom == pytest.approx(-0.07 if late else 0.03, abs=1e-9)


def test_sim_figures_refuse_a_missing_preamplifier_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_sim(tmp_path)
    (tmp_path / "sim_csa.dat").unlink()
    with pytest.raises(MeasureError):
        figures.sim_figures(tmp_path)


def test_sim_figures_refuse_a_missing_column(tmp_path):
    (tmp_path / "sim.dat").write_text("time v(peak)\n0 0\n1e-6 0\n2e-6 0\n")
    with pytest.raises(MeasureError):
        figures.sim_figures(tmp_path)


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 100e-6, 100001)
    supply = np.minimum(time / 1e-6, 1.0) * 1.8
    current = 1e-6 * (1 - np.exp(-np.maximum(time - 1e-6, 0) / 2e-6))
    # Within 1% of the final value after 2 us times ln(100), counted from the supply reaching 99%.
    expected = 2e-6 * math.log(100) + 1e-6 - 0.99e-6
    assert figures.settle_time(time, supply, current) == pytest.approx(expected, rel=1e-3)
    assert figures.settle_time(time, supply, -current) == pytest.approx(expected, rel=1e-3)


def test_settle_time_of_a_stuck_reference_is_the_run_left():
    time = np.linspace(0, 60e-6, 6001)
    supply = np.minimum(time / 1e-6, 1.0) * 1.8
    assert figures.settle_time(time, supply, np.full_like(time, 1e-12)) == pytest.approx(60e-6 - 0.99e-6, rel=1e-3)


def test_settle_time_of_a_ringing_reference_is_the_run_left():
    time = np.linspace(0, 60e-6, 6001)
    supply = np.minimum(time / 1e-6, 1.0) * 1.8
    current = 1e-6 * (1 + 0.2 * np.sin(time * 2e6))
    assert figures.settle_time(time, supply, current) == pytest.approx(60e-6 - 0.99e-6, rel=1e-3)


def test_held_heights_against_each_own_baseline():
    time = np.arange(0, 60e-6, 10e-9)
    shaper = np.where(time < 25e-6, 0.25, 0.26)
    peak = np.where(time > 12e-6, 0.55, 0.25)
    peak = np.where(time > 31e-6, 0.46, peak)
    heights = figures.held_heights(time, shaper, peak, [10e-6, 30e-6])
    assert heights == pytest.approx([0.30, 0.20])


def write_raw(path, columns, flags="real", points=None, cut=0):
    """An ngspice binary raw file of one plot, as ngspice writes it."""
    names = list(columns)
    count = len(next(iter(columns.values())))
    header = ["Title: test", "Date: today", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
              f"No. Variables: {len(names)}", f"No. Points: {points or count}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    data = np.column_stack([np.asarray(columns[name], float) for name in names]).astype("<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + data[:len(data) - cut])


def test_read_raw_gives_each_vector(tmp_path):
    write_raw(tmp_path / "a.raw", {"frequency": [1.0, 2.0, 3.0], "onoise_spectrum": [4.0, 5.0, 6.0]})
    found = figures.read_raw(tmp_path / "a.raw")
    assert list(found["frequency"]) == [1.0, 2.0, 3.0]
    assert list(found["onoise_spectrum"]) == [4.0, 5.0, 6.0]


@pytest.mark.parametrize("flags, points, cut", [("complex", None, 0), ("real", 4, 0), ("real", None, 8)])
def test_read_raw_refuses_garbled_files(tmp_path, flags, points, cut):
    write_raw(tmp_path / "a.raw", {"frequency": [1.0, 2.0, 3.0], "onoise_spectrum": [4.0, 5.0, 6.0]},
              flags=flags, points=points, cut=cut)
    with pytest.raises(MeasureError):
        figures.read_raw(tmp_path / "a.raw")
    with pytest.raises(MeasureError):
        figures.read_raw(tmp_path / "none.raw")


@pytest.mark.parametrize("name, source", [
    ("onoise.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8", "xdut.xcsa.xm1"),
    ("onoise.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8.1overf", None),
    ("onoise.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8.id", None),
    ("onoise_r.xdut.xshaper.xrd.rbody", "xdut.xshaper.xrd.rbody"),
    ("onoise_r.xdut.xshaper.xrd.rbody_thermal", None),
    ("onoise_rleak_noise", "rleak_noise"),
    ("onoise_rleak_noise_1overf", None),
    ("onoise_spectrum", None),
    ("frequency", None),
])
def test_noise_source_of_each_name(name, source):
    assert figures.noise_source(name) == source


def white_spectra(densities):
    """Spectra of white sources over 0 to 1 MHz, with their sum as the total."""
    frequency = np.array([0.0, 0.5e6, 1e6])
    spectra = {"frequency": frequency}
    for name, density in densities.items():
        spectra[name] = np.full(3, density)
    spectra["onoise_spectrum"] = np.full(3, math.sqrt(sum(value ** 2 for value in densities.values())))
    return spectra


SHARES = (("input", r"xdut\.xcsa\.xm1"), ("preamp_other", r"xdut\.xcsa\.[^.]+"))


@pytest.mark.parametrize("first, second", [(3e-6, 4e-6), (4e-6, 3e-6)])
def test_noise_shares_of_white_sources(first, second):
    spectra = white_spectra({"onoise.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8": first,
                             "onoise.m.xdut.xcsa.xm10.msky130_fd_pr__nfet_01v8": second,
                             "onoise_r.xdut.xshaper.xrd.rbody": 1e-6})
    shares = figures.noise_shares(spectra, 1e-5, SHARES)
    # 1 uV/sqrt(Hz) over 1 MHz is 1 mV rms, 100 e- at 10 uV per electron; xm10 is not the input device.
    assert shares["input"] == pytest.approx(first * 1e8, rel=1e-9)
    assert shares["preamp_other"] == pytest.approx(second * 1e8, rel=1e-9)
    assert shares["rest"] == pytest.approx(100, rel=1e-9)


def test_noise_shares_refuse_a_total_they_do_not_explain():
    spectra = white_spectra({"onoise.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8": 3e-6})
    spectra["onoise_spectrum"] = np.full(3, 6e-6)
    with pytest.raises(MeasureError):
        figures.noise_shares(spectra, 1e-5, SHARES)
    with pytest.raises(MeasureError):
        figures.noise_shares(white_spectra({"onoise_rleak_noise": 1e-6}), 0.0, SHARES)


def test_enc_figures_scale_with_the_gain(tmp_path):
    spectra = white_spectra({"onoise.m.xdut.xcsa.xm1.msky130_fd_pr__pfet_01v8": 0.6e-6,
                             "onoise.m.xdut.xcsa.xmf.msky130_fd_pr__nfet_01v8": 0.3e-6,
                             "onoise_rfb_correction": 0.4e-6,
                             "onoise_r.xdut.xshaper.xrd.rbody": 0.5e-6,
                             "onoise.m.xdut.xinject.xmb0.msky130_fd_pr__nfet_01v8": 0.2e-6})
    write_raw(tmp_path / "enc_noise.raw", spectra)
    write_columns(tmp_path / "enc_feedback.dat", {"frequency": [2e5, 4e5], "feedback_gds": [1.35e-10, 1.35e-10],
                                                  "model_density": [1e-16, 1e-16], "four_kt": [1.66e-20, 1.66e-20],
                                                  "correction": [1e10, 1e10]})
    time = np.arange(0, 20e-6, 10e-9)
    shaper = 0.25 + 0.012 * np.exp(-((time - 7e-6) / 0.6e-6) ** 2)
    write_columns(tmp_path / "enc_pulse.dat", {"time": time, "v(xdut.shaper)": shaper})
    found = figures.enc_figures(tmp_path)
    # 600 e- give 12 mV, 20 uV per electron; 1 uV/sqrt(Hz) over 1 MHz is 1 mV rms, so 50 e-.
    assert found["gain_uv_per_e"] == pytest.approx(20, rel=1e-3)
    assert found["enc_e"] == pytest.approx(50 * math.sqrt(0.9), rel=1e-3)
    assert found["enc_input_e"] == pytest.approx(30, rel=1e-3)
    assert found["enc_rd_e"] == pytest.approx(25, rel=1e-3)
    assert found["enc_ramp_e"] == pytest.approx(10, rel=1e-3)
    assert found["enc_feedback_model_e"] == pytest.approx(15, rel=1e-3)
    assert found["enc_feedback_e"] == pytest.approx(25, rel=1e-3)
    assert found["enc_rest_e"] == pytest.approx(0, abs=1e-9)
    assert found["feedback_gds_ps"] == pytest.approx(135, rel=1e-6)


SHAPE = 0.8 / 3 ** 3 * np.exp(3)


def shaped(time, start, height):
    """A CR-RC3 pulse with a 2 us peaking time and the given height, starting at a time; its tail dies
    quickly after 8 us, as a pole-zero-cancelled shaper's does."""
    x = np.maximum(time - start, 0) / 0.667e-6
    fade = np.exp(-np.maximum(time - start - 8e-6, 0) / 0.3e-6)
    return height * SHAPE * x ** 3 * np.exp(-x) / 0.8 * fade


def synthetic_readback(path, injected_scale, entry_e=0.0, steer_width=200e-9, dip=0.15):
    """A readback run: detector pulses in normal mode, then three injections spaced as the sequencer does."""
    starts = (69.03e-6, 115.23e-6, 161.43e-6)
    corners = [begin + offset for begin in starts for offset in (-1e-9, 1e-9, steer_width - 1e-9, steer_width + 1e-9)]
    time = np.union1d(np.arange(0, 169e-6, 10e-9), corners)
    gain = 24e-6
    shaper = np.full_like(time, 0.25)
    peak = np.full_like(time, 0.24)
    steer = np.zeros_like(time)
    ret = np.zeros_like(time)
    for charge, start in figures.READBACK_DETECTOR.items():
        shaper += shaped(time, start, gain * charge)
        peak = np.where((time > start + 3e-6) & (time < start + 10e-6), 0.25 + gain * charge, peak)
    shaper += shaped(time, 56e-6, gain * entry_e)
    for start, charge in zip(starts, figures.READBACK_INJECTED):
        height = gain * charge * injected_scale.get(charge, 1.0)
        steer += np.interp(time, [start - 1e-9, start + 1e-9, start + steer_width - 1e-9, start + steer_width + 1e-9],
                           [0, 1.8, 1.8, 0], left=0, right=0)
        shaper += shaped(time, start, height)
        peak = np.where((time > start + 3e-6) & (time < start + 8e-6), 0.25 + height, peak)
        returning = (time >= start + 8.2e-6) & (time < start + 31.2e-6)
        ret = np.where(returning & (time < 168e-6), 1.8, ret)
    # The return pulls the shaper down by a plateau during the first return only
    shaper -= np.where((time > 77.5e-6) & (time < 95e-6), dip, 0.0)
    ramp = np.full_like(time, 0.6)
    write_columns(path / "readback.dat", {"time": time, "v(xdut.shaper)": shaper, "v(peak)": peak,
                                           "v(xdut.steer)": steer, "v(xdut.ret)": ret,
                                           "v(xdut.xinject.ramp)": ramp, "v(held)": np.zeros_like(time)})


@pytest.mark.parametrize("scale, worst", [({600: 1.08}, 8.0), ({27000: 0.95, 600: 1.02}, 5.0),
                                          ({6000: 0.97, 27000: 1.03}, 3.0)])
def test_readback_takes_the_worst_magnitude(tmp_path, monkeypatch, scale, worst):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_readback(tmp_path, scale)
    found = figures.readback_figures(tmp_path)
    assert found["error_pct"] == pytest.approx(worst, abs=0.02)
    assert found["shaper_error_pct"] == pytest.approx(worst, abs=0.05)
    for charge in figures.READBACK_INJECTED:
        assert found[f"error_{charge}_pct"] == pytest.approx((scale.get(charge, 1.0) - 1) * 100, abs=0.02)


@pytest.mark.parametrize("entry_e", [50.0, -50.0, 0.0])
def test_readback_entry_charge_in_electrons(tmp_path, monkeypatch, entry_e):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_readback(tmp_path, {}, entry_e=entry_e)
    found = figures.readback_figures(tmp_path)
    # A shaped pulse loses under 1% to the 0.5 us average.
    assert found["entry_charge_e"] == pytest.approx(abs(entry_e), abs=0.6)


def test_entry_charge_leaves_out_a_spike():
    time = np.arange(40e-6, 80e-6, 5e-9)
    shaper = np.full_like(time, 0.25)
    shaper[(time > 60e-6) & (time < 60.02e-6)] -= 0.044
    # A 20 ns spike of 44 mV averages to 1.8 mV over 0.5 us, 73 e- at 24 uV/e-, not 1,800 e-.
    assert figures.entry_charge(time, shaper, 24e-6, 55e-6, 70e-6) == pytest.approx(73, rel=0.05)
    with pytest.raises(MeasureError):
        figures.entry_charge(time, shaper, 0.0, 55e-6, 70e-6)


def test_readback_return_minimum(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_readback(tmp_path, {}, dip=0.17)
    found = figures.readback_figures(tmp_path)
    assert found["return_min_v"] == pytest.approx(0.25 - 0.17, abs=1e-3)


def test_pulses_pair_edges_and_refuse_an_open_pulse():
    time = np.linspace(0, 10, 1001)
    level = np.where(((time > 2) & (time < 3)) | ((time > 6) & (time < 6.5)), 1.8, 0.0)
    found = figures.pulses(time, level, 0.9, 0)
    assert [round(begin, 1) for begin, _ in found] == [2.0, 6.0]
    assert [round(stop - begin, 1) for begin, stop in found] == [1.0, 0.5]
    with pytest.raises(MeasureError):
        figures.pulses(time, np.where(time > 8, 1.8, 0.0), 0.9, 0)


def test_readback_refuses_a_missing_injection(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_readback(tmp_path, {})
    data = figures.load(tmp_path / "readback.dat")
    data["v(xdut.steer)"][data["time"] > 130e-6] = 0.0
    write_columns(tmp_path / "readback.dat", data)
    with pytest.raises(MeasureError):
        figures.readback_figures(tmp_path)


def test_threshold_from_trials_in_any_order():
    trials = [(600, True), (0, False), (300, False), (450, True), (375, False)]
    assert figures.threshold_from_trials(trials) == pytest.approx(412.5)
    assert figures.threshold_from_trials(list(reversed(trials))) == pytest.approx(412.5)


@pytest.mark.parametrize("trials", [[], [(600, True)], [(0, False), (100, False)], [(300, True), (400, False)]])
def test_threshold_refuses_trials_that_do_not_bracket(trials):
    with pytest.raises(MeasureError):
        figures.threshold_from_trials(trials)


def synthetic_search(threshold, step=0.0, time=None):
    """DISC and QSET of a threshold search on a channel that fires at or above a charge."""
    time = np.arange(0, 96e-6, 10e-9) if time is None else time
    disc, qset = np.zeros_like(time), np.full_like(time, 0.35)
    charge = 350.0
    for start, size in figures.MC_SEARCH:
        qset = np.where(time >= start - 1e-6, charge / 1e3, qset)
        fired = charge >= threshold
        if fired:
            disc = np.where((time > start + 1e-6) & (time < start + 2e-6), 1.62, disc)
        charge += -size if fired else size
        qset = np.where(time >= start + 7.2e-6, (charge + step) / 1e3, qset)
    return time, disc, qset


@pytest.mark.parametrize("threshold", [300.0, 412.0, 120.0])
def test_search_closes_on_the_firing_charge(threshold):
    time, disc, qset = synthetic_search(threshold)
    trials = figures.search_trials(time, disc, qset, 0.81, figures.MC_SEARCH)
    assert [charge for charge, _ in trials][:2] == [350, 150 if threshold < 350 else 550]
    assert figures.threshold_from_trials(trials) == pytest.approx(threshold, abs=6.25)


def test_search_refuses_bookkeeping_that_disagrees_with_disc():
    time, disc, qset = synthetic_search(300.0, step=3.0)
    with pytest.raises(MeasureError, match="the search went"):
        figures.search_trials(time, disc, qset, 0.81, figures.MC_SEARCH)


def test_readback_refuses_a_short_injection(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_readback(tmp_path, {}, steer_width=180e-9)
    with pytest.raises(MeasureError):
        figures.readback_figures(tmp_path)


def test_readback_refuses_a_missing_column(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    synthetic_readback(tmp_path, {})
    data = figures.load(tmp_path / "readback.dat")
    del data["v(xdut.ret)"]
    write_columns(tmp_path / "readback.dat", data)
    with pytest.raises(MeasureError):
        figures.readback_figures(tmp_path)


def test_mc_figures_of_a_synthetic_sample(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    time, disc, qset = synthetic_search(330.0)
    shaper = np.full_like(time, 0.25)
    peak = np.full_like(time, 0.24)
    first_stage = np.full_like(time, 0.44)
    disc = np.where((time > 61e-6) & (time < 63e-6), 1.62, disc)
    peak = np.where((time > 72e-6) & (time < 80e-6), 0.25 + 0.3, peak)
    peak = np.where(time > 88e-6, 0.25 + 0.594, peak)
    first_stage += 0.5 * np.exp(-((time - 87.5e-6) / 0.5e-6) ** 2)
    write_columns(tmp_path / "mc.dat", {"time": time, "v(xdut.shaper)": shaper, "v(peak)": peak, "v(disc)": disc,
                                         "v(held)": np.zeros_like(time), "v(xdut.xshaper.v1)": first_stage,
                                         "v(qset)": qset})
    found = figures.mc_figures(tmp_path)
    assert (found["hits_zero"], found["hits_600"]) == (0, 1)
    assert found["threshold_e"] == pytest.approx(330, abs=6.25)
    assert found["threshold_step_e"] == pytest.approx(12.5)
    assert found["compression_pct"] == pytest.approx(1.0, abs=1e-3)
    assert found["first_stage_rest_v"] == pytest.approx(0.44, abs=1e-3)
    assert found["first_stage_peak_v"] == pytest.approx(0.94, abs=1e-3)


@pytest.mark.parametrize("holds", [0, 1, 2])
def test_mc_figures_count_holds_on_the_600_pulse(tmp_path, monkeypatch, holds):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    time, disc, qset = synthetic_search(330.0)
    disc = np.where((time > 61e-6) & (time < 63e-6), 1.62, disc)
    held = np.zeros_like(time)
    if holds:
        held = np.where((time > 62e-6) & (time < 65.6e-6), 1.62, held)
    if holds == 2:
        held = np.where((time > 62.5e-6) & (time < 63e-6), 0.0, held)
    # A hold after the read-out reset belongs to the next pulse and is not counted
    disc = np.where((time > 70.5e-6) & (time < 72e-6), 1.62, disc)
    held = np.where((time > 71e-6) & (time < 80e-6), 1.62, held)
    peak = np.where((time > 72e-6) & (time < 80e-6), 0.55, np.where(time > 88e-6, 0.844, 0.25))
    write_columns(tmp_path / "mc.dat", {"time": time, "v(xdut.shaper)": np.full_like(time, 0.25), "v(peak)": peak,
                                         "v(disc)": disc, "v(held)": held, "v(xdut.xshaper.v1)": np.full_like(time, 0.44),
                                         "v(qset)": qset})
    assert figures.mc_figures(tmp_path)["held_600"] == holds


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_difference_picks_the_largest_magnitude(sign):
    time = np.linspace(0, 10e-6, 1001)
    reference = np.full_like(time, 0.25)
    value = reference + sign * np.where(time > 6e-6, 0.8e-3, 0.3e-3)
    assert figures.worst_difference(time, value, reference, (2e-6, 8e-6)) == pytest.approx(0.8e-3, rel=1e-6)
    assert figures.worst_difference(time, value, reference, (8e-6, 2e-6)) == pytest.approx(0.8e-3, rel=1e-6)


def test_worst_difference_refuses_no_instants_and_instants_outside_the_run():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        figures.worst_difference(time, time, time, ())
    with pytest.raises(MeasureError):
        figures.worst_difference(time, time, time, (2e-6,))


@pytest.mark.parametrize("offset", [0.4e-3, -0.4e-3])
def test_held_error_against_the_source_peak(offset):
    time = np.arange(0, 30e-6, 20e-9)
    source = 0.25 + 0.0144 * np.exp(-((time - 12e-6) / 1e-6) ** 2)
    held = np.where(time > 12.5e-6, 0.25 + 0.0144 + offset, 0.25)
    assert figures.held_error(time, held, source, 10e-6, 20e-6, 25e-6) == pytest.approx(offset, abs=2e-6)


def test_held_error_refuses_a_window_without_samples():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        figures.held_error(time, time, time, 2e-6, 3e-6, 0.5e-6)
@pytest.mark.parametrize("reverse", [False, True])
def test_supply_rejection_takes_the_worst_inside_the_band(reverse):
    frequency = np.logspace(2, 8, 61)
    response = np.full_like(frequency, 0.01)
    response[frequency < 1e3] = 100.0
    response[frequency > 1e7] = 100.0
    inside = np.nonzero((frequency > 2e3) & (frequency < 5e6))[0]
    response[inside[1 if reverse else -2]] = 2.0
    response[inside[-2 if reverse else 1]] = 1.0
    # 2 V per V is 2 mV per mV of ripple; at 20 uV per electron that is 100 e- per mV.
    assert figures.supply_rejection(frequency, response, 20e-6) == pytest.approx(100, rel=1e-9)


def test_supply_rejection_refuses_a_short_sweep_or_no_gain():
    frequency = np.logspace(3, 6, 31)
    with pytest.raises(MeasureError):
        figures.supply_rejection(frequency, np.ones_like(frequency), 20e-6)
    with pytest.raises(MeasureError):
        figures.supply_rejection(np.logspace(3, 7, 41), np.ones(41), 0.0)


def test_psrr_figures_of_a_synthetic_run(tmp_path):
    time = np.arange(0, 20e-6, 10e-9)
    write_columns(tmp_path / "psrr_pulse.dat", {"time": time,
                                                "v(xdut.shaper)": 0.25 + 0.012 * np.exp(-((time - 7e-6) / 0.6e-6) ** 2)})
    frequency = np.logspace(3, 7, 81)
    write_columns(tmp_path / "psrr_vdd.dat", {"frequency": frequency, "shaper_per_volt": np.full(81, 0.2)})
    write_columns(tmp_path / "psrr_vddpa.dat", {"frequency": frequency, "shaper_per_volt": np.full(81, 40.0)})
    found = figures.psrr_figures(tmp_path)
    assert found["psrr_vdd_e_per_mv"] == pytest.approx(10, rel=1e-3)
    assert found["psrr_vddpa_e_per_mv"] == pytest.approx(2000, rel=1e-3)
    (tmp_path / "psrr_vddpa.dat").unlink()
    with pytest.raises(MeasureError):
        figures.psrr_figures(tmp_path)


def arming_signals(disc_rise, held_rise):
    time = np.arange(0, 20e-6, 10e-9)
    disc = np.where((time > disc_rise) & (time < disc_rise + 3e-6), 1.8, 0.0)
    held = np.where(time > held_rise, 1.8, 0.0)
    return time, disc, held


def test_check_arming_accepts_a_hold_after_the_discriminator_fires():
    time, disc, held = arming_signals(4e-6, 6e-6)
    figures.check_arming(time, disc, held, 0.9)


def test_check_arming_refuses_a_hold_just_before_the_discriminator_fires():
    time, disc, held = arming_signals(6e-6, 5.99e-6)
    with pytest.raises(MeasureError, match="no rising edge of DISC"):
        figures.check_arming(time, disc, held, 0.9)


def test_check_arming_refuses_a_hold_long_after_the_last_edge():
    time, disc, held = arming_signals(2e-6, 12e-6)
    with pytest.raises(MeasureError, match="HELD rose at 12.0"):
        figures.check_arming(time, disc, held, 0.9)
