"""Burst bench: fixture from the channel top and the charge of each injection."""
import numpy as np
import pytest

import burst
import figures
from figures import MeasureError

VDD = 1.8
STEP = 10e-9
FIRST = 20e-6


def write_columns(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def synthetic_burst(folder, ratios, cycles=0, ical=110.8e-9, drop=None, width=None):
    """A burst whose injections carry the given shares of ICAL T / 41, each followed by its return."""
    window = burst.setting(cycles) * burst.CLOCK
    period = (burst.setting(cycles) + 80 + 230 + 150) * burst.CLOCK
    expected = ical * window / 41
    time = np.arange(0, FIRST + len(ratios) * period + 10e-6, STEP)
    current = np.zeros_like(time)
    steer = np.zeros_like(time)
    ret = np.zeros_like(time)
    for index, ratio in enumerate(ratios):
        if drop == index:
            continue
        begin = FIRST + index * period
        stop = begin + (width or window)
        back = stop + 8e-6
        inside = (time >= begin - STEP / 2) & (time < stop - STEP / 2)
        steer[inside] = VDD
        current[inside] = -ratio * expected / (stop - begin)
        returning = (time >= back - STEP / 2) & (time < back + 23e-6 - STEP / 2)
        ret[returning] = VDD
        current[returning] = ratio * expected / 23e-6
    busy = np.where((time > 3e-6) & (time < time[-1] - 5e-6), VDD, 0.0)
    ramp = np.full_like(time, 0.6)
    write_columns(folder / "burst.dat", {"time": time, "vin#branch": current, "v(xdut.steer)": steer,
                                          "v(xdut.ret)": ret, "v(xdut.xinject.ramp)": ramp, "v(busy)": busy})
    return expected


# Known answers

def test_full_charge_reads_no_error(tmp_path):
    print("16 injections of exactly ICAL T / 41 over 1.6 us")
    synthetic_burst(tmp_path, [1.0] * 16)
    found = burst.burst_figures(tmp_path, 0, 0, 110.8e-9, VDD)
    assert found["error_pct"] == pytest.approx(0, abs=0.05)
    assert found["first_ratio"] == pytest.approx(1, abs=5e-4)
    assert found["last_ratio"] == pytest.approx(1, abs=5e-4)


@pytest.mark.parametrize("ratio, error", [(0.5, 50.0), (2.0, 100.0), (-1.0, 200.0)])
def test_half_double_and_swapped_charges_are_caught(tmp_path, ratio, error):
    synthetic_burst(tmp_path, [1.0] * 15 + [ratio])
    found = burst.burst_figures(tmp_path, 0, 0, 110.8e-9, VDD)
    assert found["error_pct"] == pytest.approx(error, abs=0.1)
    assert found["worst_injection"] == 16


@pytest.mark.parametrize("ratios, worst, injection", [
    ([1.0, 0.95, 1.0, 1.07], 7.0, 4),
    ([1.0, 1.05, 1.0, 0.93], 7.0, 4),
    ([1.07, 0.95, 1.0, 1.0], 7.0, 1),
    ([0.93, 1.05, 1.0, 1.0], 7.0, 1),
])
def test_worst_injection_in_either_order(tmp_path, ratios, worst, injection):
    synthetic_burst(tmp_path, ratios, cycles=2, ical=886e-9)
    found = burst.burst_figures(tmp_path, 2, 4, 886e-9, VDD)
    assert found["error_pct"] == pytest.approx(worst, abs=0.05)
    assert found["worst_injection"] == injection


def test_low_range_expects_an_eighth(tmp_path):
    synthetic_burst(tmp_path, [1.0] * 16, ical=886e-9 / 8)
    assert burst.burst_figures(tmp_path, 0, 0, 886e-9, VDD, lowrange=True)["error_pct"] == pytest.approx(0, abs=0.05)
    assert burst.burst_figures(tmp_path, 0, 0, 886e-9, VDD)["error_pct"] == pytest.approx(87.5, abs=0.05)


def test_return_current_stays_out_of_the_charge(tmp_path):
    expected = synthetic_burst(tmp_path, [1.0, 1.0], cycles=8, ical=221.6e-9)
    data = figures.load(tmp_path / "burst.dat")
    injections = figures.pulses(data["time"], data["v(xdut.steer)"], VDD / 2, 0)
    returns = figures.pulses(data["time"], data["v(xdut.ret)"], VDD / 2, 0)
    charges = burst.injection_charges(data["time"], data["vin#branch"], injections, returns)
    assert charges == pytest.approx([expected, expected], rel=1e-3)


def test_settings_and_full_scale_current():
    assert burst.setting(0) == 16
    assert burst.setting(5) == 5
    assert burst.full_scale_current(0) == pytest.approx(110.8e-9, rel=1e-3)
    assert burst.full_scale_current(2) == pytest.approx(886.6e-9, rel=1e-3)
    with pytest.raises(MeasureError):
        burst.setting(16)


# Missing and garbled inputs

def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(MeasureError):
        burst.burst_figures(tmp_path, 0, 0, 110.8e-9, VDD)
    synthetic_burst(tmp_path, [1.0] * 16)
    data = figures.load(tmp_path / "burst.dat")
    del data["vin#branch"]
    write_columns(tmp_path / "burst.dat", data)
    with pytest.raises(MeasureError):
        burst.burst_figures(tmp_path, 0, 0, 110.8e-9, VDD)


def test_garbled_file_fails(tmp_path):
    synthetic_burst(tmp_path, [1.0] * 16)
    lines = (tmp_path / "burst.dat").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "burst.dat").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        burst.burst_figures(tmp_path, 0, 0, 110.8e-9, VDD)


def test_missing_injection_fails(tmp_path):
    synthetic_burst(tmp_path, [1.0] * 16, drop=7)
    with pytest.raises(MeasureError, match="expected 16 injections"):
        burst.burst_figures(tmp_path, 0, 0, 110.8e-9, VDD)


def test_short_window_fails(tmp_path):
    synthetic_burst(tmp_path, [1.0] * 16, width=1.5e-6)
    with pytest.raises(MeasureError, match="lasts"):
        burst.burst_figures(tmp_path, 0, 0, 110.8e-9, VDD)


def test_burst_still_running_at_the_end_fails(tmp_path):
    synthetic_burst(tmp_path, [1.0] * 16)
    data = figures.load(tmp_path / "burst.dat")
    data["v(busy)"][data["time"] > 10e-6] = VDD
    write_columns(tmp_path / "burst.dat", data)
    with pytest.raises(MeasureError):
        burst.burst_figures(tmp_path, 0, 0, 110.8e-9, VDD)


def test_missing_return_fails(tmp_path):
    synthetic_burst(tmp_path, [1.0] * 16)
    data = figures.load(tmp_path / "burst.dat")
    data["v(xdut.ret)"][data["time"] > 300e-6] = 0.0
    write_columns(tmp_path / "burst.dat", data)
    with pytest.raises(MeasureError):
        burst.burst_figures(tmp_path, 0, 0, 110.8e-9, VDD)


# Fixture from the channel top

def test_fixture_keeps_the_top_lines():
    text = burst.CHANNEL.read_text()
    _, instances = burst.channel_instances(text)
    ports, lines = burst.fixture(text)
    for name in burst.KEPT:
        assert instances[name] in lines
    assert not any(line.split()[0].lower() in ("xcsa", "xshaper", "xstretcher") for line in lines)
    assert {"ical", "in", "clk", "test_en", "start"} <= set(ports)


def test_fixture_refuses_a_changed_top():
    text = burst.CHANNEL.read_text()
    with pytest.raises(MeasureError, match="no xinject"):
        burst.fixture(text.replace("xinject ", "xinjector "))
    with pytest.raises(MeasureError, match="nets changed"):
        burst.fixture(text.replace("IB_INJ ICAL", "IB_SPARE ICAL"))
    with pytest.raises(MeasureError):
        burst.fixture("* empty\n")
