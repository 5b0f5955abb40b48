#!/usr/bin/env python3
"""Figures of the channel's benches, from the data that each deck writes."""
import argparse
import math
import os
import pathlib
import re
import sys

import numpy as np

ECHARGE = 1.602177e-19


class MeasureError(Exception):
    pass


# Waveform data

def load(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"missing {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the header {names}")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: data holds nan or inf")
    return {name: rows[:, index] for index, name in enumerate(names)}


def column(data, name):
    if name not in data:
        raise MeasureError(f"no column {name}; have {', '.join(data)}")
    return data[name]


def window(time, start, stop):
    mask = (time >= start) & (time <= stop)
    if mask.sum() < 2:
        raise MeasureError(f"fewer than two points between {start:g} and {stop:g} s")
    return mask


def value_at(time, value, at):
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"{at:g} s is outside the run ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(at, time, value))


def mean_between(time, value, start, stop):
    """Time average over a window, by the trapezoid rule."""
    mask = window(time, start, stop)
    span = time[mask][-1] - time[mask][0]
    return float(np.trapezoid(value[mask], time[mask]) / span)


def peak(time, value, start, stop):
    """(time, value) of the largest sample in a window, refined by a parabola through its neighbours."""
    mask = window(time, start, stop)
    t, v = time[mask], value[mask]
    index = int(np.argmax(v))
    if 0 < index < len(v) - 1:
        t0, t1, t2 = t[index - 1:index + 2]
        v0, v1, v2 = v[index - 1:index + 2]
        # Refine only on a smooth top: a kick from another block right after the top
        # sample, on a much shorter time step, would send the parabola far above the data.
        if not 0.25 <= (t2 - t1) / (t1 - t0) <= 4:
            return float(t1), float(v1)
        denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
        a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
        b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
        if a < 0:
            vertex = -b / (2 * a)
            if t0 <= vertex <= t2:
                c = v1 - a * t1 * t1 - b * t1
                top = a * vertex * vertex + b * vertex + c
                if top - v1 <= v1 - min(v0, v2):
                    return float(vertex), float(top)
    return float(t[index]), float(v[index])


def worst_difference(time, value, reference, instants):
    """Largest magnitude of value minus reference over a few instants."""
    if not instants:
        raise MeasureError("no instants to compare at")
    return max(abs(value_at(time, value, at) - value_at(time, reference, at)) for at in instants)


def held_error(time, held, source, start, stop, at):
    """Held level at one instant minus the source's own peak inside a window."""
    _, top = peak(time, source, start, stop)
    return value_at(time, held, at) - top


def rising_edges(time, value, level, start, stop):
    """Number of upward crossings of a level inside a window."""
    mask = window(time, start, stop)
    above = value[mask] > level
    return int(np.count_nonzero(~above[:-1] & above[1:]))


def check_arming(time, disc, held, level, latest=5e-6):
    """Fail where HELD rises with no rising edge of DISC in the latest few microseconds before it.

    The stretcher arms only on DISC's rising edge, so a hold without one is a latch that the
    simulator flipped, and the held figures after it mean nothing."""
    disc_rising, _ = edges(time, disc, level)
    held_rising, _ = edges(time, held, level)
    for moment in held_rising:
        if not any(moment - latest <= edge <= moment for edge in disc_rising):
            raise MeasureError(f"HELD rose at {moment * 1e6:.3f} us with no rising edge of DISC in the "
                               f"{latest * 1e6:g} us before it")


# Noise

def enc_electrons(frequency, density, gain):
    """Equivalent noise charge: rms of an output noise density (V/sqrt(Hz)), over the gain in V per electron."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if len(frequency) < 2 or len(frequency) != len(density):
        raise MeasureError("noise spectrum needs matching frequency and density columns")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies must rise")
    if np.any(density < 0) or gain <= 0:
        raise MeasureError("noise density and gain must be positive")
    return float(math.sqrt(np.trapezoid(density ** 2, frequency)) / gain)


# Linearity

def inl_percent(charges, heights, full_scale):
    """Largest distance of the held heights from their least-squares line, in percent of full scale."""
    charges, heights = np.asarray(charges, float), np.asarray(heights, float)
    if len(charges) < 3 or len(charges) != len(heights):
        raise MeasureError("a linearity fit needs three or more charges with one height each")
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    slope, offset = np.polyfit(charges, heights, 1)
    return float(np.max(np.abs(heights - (slope * charges + offset))) / full_scale * 100)


def compression_percent(held_full, held_half):
    """Held full-scale height against twice the held half-scale height, magnitude, in percent."""
    if held_half <= 0:
        raise MeasureError("the half-scale height must be positive")
    return abs(held_full - 2 * held_half) / (2 * held_half) * 100


# Threshold

def threshold_from_trials(trials):
    """Threshold in electrons: the middle of the narrowest bracket between a charge that fired and one that did not."""
    if not trials:
        raise MeasureError("no threshold trials")
    fired = [charge for charge, hit in trials if hit]
    quiet = [charge for charge, hit in trials if not hit]
    if not fired or not quiet:
        raise MeasureError("threshold trials never bracket the firing charge")
    high, low = min(fired), max(quiet)
    if low >= high:
        raise MeasureError(f"trials disagree: {low:g} e- was quiet above {high:g} e- that fired")
    return (low + high) / 2


# Benches

SIM_TRACK_INSTANTS = (10e-6, 14e-6, 18e-6, 19.9e-6)


def sim_figures(folder):
    data = load(folder / "sim.dat")
    time = column(data, "time")
    shaper, peak_out = column(data, "v(xdut.shaper)"), column(data, "v(peak)")
    disc, held, vbl = column(data, "v(disc)"), column(data, "v(held)"), column(data, "v(vbl)")
    vdd = float(os.environ.get("SIGNOFF_VDD", "0") or 0) or max(disc.max(), held.max())
    half = vdd / 2
    check_arming(time, disc, held, half)

    base = mean_between(time, shaper, 15e-6, 19.9e-6)
    base_fs = mean_between(time, shaper, 38e-6, 39.9e-6)
    top_time, _ = peak(time, shaper, 40e-6, 48e-6)
    error_600 = held_error(time, peak_out, shaper, 20e-6, 30e-6, 31e-6)
    error_fs = held_error(time, peak_out, shaper, 40e-6, 44.5e-6, 44.5e-6)
    print(f"figures: held minus shaper peak {error_600 * 1e3:+.3f} mV at 600 e-, {error_fs * 1e3:+.3f} mV at 27,000 e-",
          file=sys.stderr)
    return {
        "peaking_us": (top_time - 40.01e-6) * 1e6,
        "swing_fs_mv": (value_at(time, peak_out, 44.5e-6) - base_fs) * 1e3,
        "baseline_mv": (base - mean_between(time, vbl, 15e-6, 19.9e-6)) * 1e3,
        "hits_zero": rising_edges(time, disc, half, 4e-6, 20e-6),
        "hits_600": rising_edges(time, disc, half, 20e-6, 32e-6),
        "peak_600_mv": (value_at(time, peak_out, 31e-6) - base) * 1e3,
        "held_600": int(value_at(time, held, 31e-6) > half),
        "held_fs": int(value_at(time, held, 44.5e-6) > half),
        "disc_at_reset": int(value_at(time, disc, 45.9e-6) > half),
        "held_after_reset": int(value_at(time, held, 58e-6) > half),
        "track_error_mv": worst_difference(time, peak_out, shaper, SIM_TRACK_INSTANTS) * 1e3,
        "held_error_600_mv": abs(error_600) * 1e3,
        "held_error_fs_mv": abs(error_fs) * 1e3,
    } | csa_figures(folder)


def csa_figures(folder):
    data = load(folder / "sim_csa.dat")
    top, headroom = csa_headroom(column(data, "time"), column(data, "v(xdut.csa)"), column(data, "v(xdut.xcsa.pc)"),
                                 column(data, "@m.xdut.xcsa.xmp2.msky130_fd_pr__pfet_01v8[vdsat]"), 20e-6)
    return {"csa_top_v": top, "csa_headroom_mv": headroom * 1e3}


def csa_headroom(time, output, cascode_source, cascode_vdsat, start):
    """Highest preamplifier output after a time, and its distance to the level where the load cascode leaves saturation."""
    mask = window(time, start, time[-1])
    index = int(np.argmax(output[mask]))
    top = float(output[mask][index])
    return top, float(cascode_source[mask][index] - abs(cascode_vdsat[mask][index])) - top


STUCK_CURRENT = 0.1e-6


def settle_time(time, supply, current, tolerance=0.01):
    """Seconds from the supply reaching 99% of its final value until the current stays within a tolerance of its final value.

    A reference that never reaches STUCK_CURRENT, or is still moving at the end, gets the time left in the run: a lower bound."""
    final_supply, final_current = supply[-1], abs(current[-1])
    if final_supply <= 0:
        raise MeasureError("the supply never came up")
    ready = np.nonzero(supply >= 0.99 * final_supply)[0]
    if not len(ready):
        raise MeasureError("the supply never reached 99% of its final value")
    left = time[-1] - time[ready[0]]
    if final_current < STUCK_CURRENT:
        return left
    outside = np.nonzero(np.abs(np.abs(current) - final_current) > tolerance * final_current)[0]
    last_outside = outside[-1] if len(outside) else -1
    if last_outside >= len(time) - 2:
        return left
    return max(0.0, time[last_outside + 1] - time[ready[0]])


def startup_figures(folder):
    worst = 0.0
    for ramp in ("fast", "slow"):
        data = load(folder / f"startup_{ramp}.dat")
        names = [name for name in data if name != "time"]
        if len(names) != 2:
            raise MeasureError(f"startup_{ramp}.dat needs the supply and one current")
        settle = settle_time(column(data, "time"), data[names[0]], data[names[1]])
        worst = max(worst, settle)
        print(f"figures: {ramp} ramp settles {settle * 1e6:.2f} us after the supply", file=sys.stderr)
    return {"startup_us": worst * 1e6}


def read_raw(path):
    """Vectors of an ngspice binary raw file holding one plot of real data, by name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasureError(f"missing {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path} is not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields, names = {}, []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [entry.split()[1] for entry in header[index + 1:] if len(entry.split()) >= 2]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    if fields.get("Flags") != "real":
        raise MeasureError(f"{path}: only real data can be read, not {fields.get('Flags')!r}")
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header gives no variable or point count") from None
    if len(names) != count or points < 2:
        raise MeasureError(f"{path}: header lists {len(names)} of {count} variables over {points} points")
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise MeasureError(f"{path}: {len(data)} bytes of data, expected {8 * count * points}")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: data holds nan or inf")
    return {name: table[:, index] for index, name in enumerate(names)}


# Parts of a BSIM4 device's noise, which ngspice lists beside the device's total
NOISE_PARTS = {"1overf", "id", "igs", "igd", "igb", "rd", "rs", "rg", "rbps", "rbpd", "rbpb", "rbdb", "rbsb",
               "corl", "gnoi"}


def noise_source(name):
    """Instance path of a device's total output noise vector, or None for a part, a sum or the frequency."""
    if not name.startswith("onoise") or name in ("onoise_spectrum", "onoise_total"):
        return None
    if name.endswith(("_thermal", "_1overf")):
        return None
    if name.startswith("onoise_r."):
        return name[len("onoise_r."):]
    if name.startswith("onoise_"):
        return name[len("onoise_"):]
    # onoise.m.PATH.ELEMENT for the device, with .PART added for its parts
    words = name.split(".")
    if len(words) < 4 or words[-1] in NOISE_PARTS:
        return None
    return ".".join(words[2:-1])


# Shares of the enc bench, first match wins; the rest takes what none matches
ENC_SHARES = (
    ("input", r"xdut\.xcsa\.xm1"),
    ("feedback_model", r"xdut\.xcsa\.xmf"),
    ("feedback_correction", r"rfb_correction"),
    ("leakage", r"rleak_noise"),
    ("preamp_other", r"xdut\.xcsa\.[^.]+"),
    ("rd", r"xdut\.xshaper\.xrd"),
    ("reference", r"xdut\.xshaper\.xmr[^.]*"),
    ("first_stage", r"xdut\.xshaper\.(xm1[^.]*|xm3[^.]*|xrcd|xri|xrfi|xrx|xrl[1256])"),
    ("sallen_key", r"xdut\.xshaper\.(xm2[^.]*|xrs[12]|xrf2|xrg2)"),
    ("ramp", r"xdut\.xinject\.[^.]+"),
    ("bias", r"xdut\.xbias\.[^.]+"),
)


def noise_shares(spectra, gain, shares=ENC_SHARES):
    """ENC of each share of an output noise plot, in electrons, with 'rest' for the unmatched devices.

    The shares must add up, in quadrature, to the plot's own total within 1%."""
    frequency = column(spectra, "frequency")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("noise frequencies must rise")
    if gain <= 0:
        raise MeasureError("the gain per electron must be positive")
    patterns = [(share, re.compile(pattern + r"(\..*)?")) for share, pattern in shares]
    power = {share: 0.0 for share, _ in shares} | {"rest": 0.0}
    for name, density in spectra.items():
        source = noise_source(name)
        if source is None:
            continue
        share = next((share for share, pattern in patterns if pattern.fullmatch(source)), "rest")
        power[share] += float(np.trapezoid(density ** 2, frequency))
    total = float(np.trapezoid(column(spectra, "onoise_spectrum") ** 2, frequency))
    found = sum(power.values())
    if total <= 0 or abs(found - total) > 0.02 * total:
        raise MeasureError(f"device shares add to {math.sqrt(max(found, 0)) / gain:.3g} e-, "
                           f"the spectrum to {math.sqrt(max(total, 0)) / gain:.3g} e-")
    return {share: math.sqrt(value) / gain for share, value in power.items()}


# The enc and psrr benches' 600 e- test pulse, 2 us after their power-up reset ends
TEST_PULSE = 4e-6


def enc_figures(folder, charge=600):
    pulse = load(folder / "enc_pulse.dat")
    time, shaper = column(pulse, "time"), column(pulse, "v(xdut.shaper)")
    base = mean_between(time, shaper, TEST_PULSE - 1.1e-6, TEST_PULSE - 0.1e-6)
    _, top = peak(time, shaper, TEST_PULSE, TEST_PULSE + 10e-6)
    gain = (top - base) / charge
    if gain <= 0:
        raise MeasureError("the test pulse gave no positive peak")
    spectra = read_raw(folder / "enc_noise.raw")
    shares = noise_shares(spectra, gain)
    correction = load(folder / "enc_feedback.dat")
    found = {"enc_e": enc_electrons(column(spectra, "frequency"), column(spectra, "onoise_spectrum"), gain),
             "gain_uv_per_e": gain * 1e6,
             "feedback_gds_ps": float(column(correction, "feedback_gds")[0]) * 1e12}
    for share, value in shares.items():
        if share != "feedback_correction":
            found[f"enc_{share}_e"] = value
    # The kit model's share of the feedback MOS, and the share with the missing 4kT gds added
    found["enc_feedback_e"] = math.hypot(shares["feedback_model"], shares["feedback_correction"])
    return found


def supply_rejection(frequency, shaper_per_volt, gain, low=1e3, high=10e6):
    """Worst shaper response to supply ripple between two frequencies, in electrons per mV of ripple."""
    frequency, shaper_per_volt = np.asarray(frequency, float), np.asarray(shaper_per_volt, float)
    if gain <= 0:
        raise MeasureError("the gain per electron must be positive")
    mask = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if mask.sum() < 2:
        raise MeasureError(f"fewer than two frequencies between {low:g} and {high:g} Hz")
    if frequency[mask][0] > low * 1.01 or frequency[mask][-1] < high * 0.99:
        raise MeasureError(f"the sweep does not reach from {low:g} to {high:g} Hz")
    return float(np.max(shaper_per_volt[mask])) * 1e-3 / gain


def psrr_figures(folder, charge=600):
    pulse = load(folder / "psrr_pulse.dat")
    time, shaper = column(pulse, "time"), column(pulse, "v(xdut.shaper)")
    base = mean_between(time, shaper, TEST_PULSE - 1.1e-6, TEST_PULSE - 0.1e-6)
    _, top = peak(time, shaper, TEST_PULSE, TEST_PULSE + 10e-6)
    gain = (top - base) / charge
    if gain <= 0:
        raise MeasureError("the test pulse gave no positive peak")
    found = {"gain_uv_per_e": gain * 1e6}
    for supply in ("vdd", "vddpa"):
        data = load(folder / f"psrr_{supply}.dat")
        found[f"psrr_{supply}_e_per_mv"] = supply_rejection(column(data, "frequency"), column(data, "shaper_per_volt"),
                                                            gain)
    return found


# Threshold search: start of each trial pulse, and the step that follows it in electrons
MC_SEARCH = tuple((10e-6 + 8e-6 * index, 200 / 2 ** index) for index in range(6))
MC_SEARCH_END = 57.5e-6


def search_trials(time, disc, qset, half, search, spacing=8e-6):
    """(charge, fired) for each trial of the threshold search, with the search's own bookkeeping checked.

    The charge of a trial is QSET (thousands of electrons) during its pulse. After each trial QSET
    must have stepped down by the step if DISC fired and up if it did not."""
    trials = []
    for start, _ in search:
        charge = value_at(time, qset, start + 10e-9) * 1e3
        trials.append((charge, rising_edges(time, disc, half, start, start + spacing - 1e-6) > 0))
    following = [charge for charge, _ in trials[1:]] + [value_at(time, qset, MC_SEARCH_END) * 1e3]
    for (charge, fired), (_, step), after in zip(trials, search, following):
        expected = charge - step if fired else charge + step
        if abs(after - expected) > 0.5:
            raise MeasureError(f"the search went from {charge:.1f} to {after:.1f} e-, not {expected:.1f} e-")
    return trials


# The read-out reset that follows the mismatch bench's 600 e- pulse
MC_RESET_600 = 65.5e-6


def mc_figures(folder):
    data = load(folder / "mc.dat")
    time = column(data, "time")
    shaper, peak_out, disc = column(data, "v(xdut.shaper)"), column(data, "v(peak)"), column(data, "v(disc)")
    half = float(os.environ.get("SIGNOFF_VDD", "0") or 0) / 2 or disc.max() / 2
    held = column(data, "v(held)")
    check_arming(time, disc, held, half)
    held_half, held_full = held_heights(time, shaper, peak_out, (70e-6, 86e-6))
    first_stage = column(data, "v(xdut.xshaper.v1)")
    _, first_stage_peak = peak(time, first_stage, 86e-6, 94e-6)
    trials = search_trials(time, disc, column(data, "v(qset)"), half, MC_SEARCH)
    print("figures: search " + " ".join(f"{charge:.1f}:{int(hit)}" for charge, hit in trials), file=sys.stderr)
    return {
        "hits_zero": rising_edges(time, disc, half, 5.5e-6, 10e-6),
        "hits_600": rising_edges(time, disc, half, 60e-6, 66e-6),
        "held_600": rising_edges(time, held, half, 60e-6, MC_RESET_600),
        "held_half_mv": held_half * 1e3,
        "held_full_mv": held_full * 1e3,
        "compression_pct": compression_percent(held_full, held_half),
        "threshold_e": threshold_from_trials(trials),
        "threshold_step_e": 2 * MC_SEARCH[-1][1],
        "first_stage_rest_v": mean_between(time, first_stage, 83e-6, 85.9e-6),
        "first_stage_peak_v": first_stage_peak,
    }


# The stop-comparator bench: one 600 e- pulse at 10 us, held value read at the end of the run
SHIFT_PULSE = 10e-6
SHIFT_READ = 17.5e-6


def stop_shift_figures(folder):
    """Holds and discriminator hits on the one 600 e- pulse, and the held error against the shaper's peak."""
    data = load(folder / "stop_shift.dat")
    time = column(data, "time")
    shaper, peak_out = column(data, "v(xdut.shaper)"), column(data, "v(peak)")
    disc, held = column(data, "v(disc)"), column(data, "v(held)")
    half = float(os.environ.get("SIGNOFF_VDD", "0") or 0) / 2 or disc.max() / 2
    check_arming(time, disc, held, half)
    return {
        "hits_600": rising_edges(time, disc, half, SHIFT_PULSE, time[-1]),
        "held_600": rising_edges(time, held, half, SHIFT_PULSE, time[-1]),
        "held_error_600_mv": held_error(time, peak_out, shaper, SHIFT_PULSE, SHIFT_READ, SHIFT_READ) * 1e3,
    }


INL_CHARGES = (600, 1500, 3000, 6000, 10000, 15000, 21000, 27000)


def held_heights(time, shaper, peak_out, starts, hold_after=9e-6):
    """Held PEAK above the shaper's own baseline just before each charge, in volts."""
    heights = []
    for start in starts:
        base = mean_between(time, shaper, start - 2e-6, start - 0.1e-6)
        heights.append(value_at(time, peak_out, start + hold_after) - base)
    return np.array(heights)


def inl_figures(folder):
    data = load(folder / "inl.dat")
    time = column(data, "time")
    starts = [10e-6 + 25e-6 * index for index in range(len(INL_CHARGES))]
    heights = held_heights(time, column(data, "v(xdut.shaper)"), column(data, "v(peak)"), starts)
    if heights[-1] <= 0:
        raise MeasureError("the full-scale charge held no positive peak")
    found = {"inl_pct": inl_percent(INL_CHARGES, heights, heights[-1])}
    found |= {f"held_{charge}_mv": height * 1e3 for charge, height in zip(INL_CHARGES, heights)}
    return found


READBACK_DETECTOR = {27000: 8e-6, 600: 24e-6, 6000: 38e-6}
READBACK_INJECTED = (27000, 600, 6000)
READBACK_TEST_EN = 54e-6
READBACK_ICAL_SET = (55.1e-6, 102.1e-6, 148.1e-6)
READBACK_STEER = 200e-9
READBACK_SETTLE = 5e-6


def edges(time, value, level, start=None):
    """(rising, falling) crossing times of a level, linearly interpolated, after a start time."""
    above = value > level
    if start is not None:
        above = above & (time > start)
    found = ([], [])
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        share = (level - value[index]) / (value[index + 1] - value[index])
        found[0 if above[index + 1] else 1].append(float(time[index] + share * (time[index + 1] - time[index])))
    return found


def pulses(time, value, level, start):
    """(start, stop) of each pulse above a level after a start time; a pulse still high at the end fails."""
    rising, falling = edges(time, value, level, start)
    if len(falling) != len(rising) or any(stop <= begin for begin, stop in zip(rising, falling)):
        raise MeasureError(f"{len(rising)} rising and {len(falling)} falling edges do not pair into pulses")
    return list(zip(rising, falling))


def smoothed(time, value, width, step=10e-9):
    """A uniform time grid and the running mean of a signal over a window of the given width."""
    grid = np.arange(time[0], time[-1], step)
    count = max(1, int(round(width / step)))
    resampled = np.interp(grid, time, value)
    kernel = np.ones(count) / count
    return grid, np.convolve(resampled, kernel, mode="same")


def entry_charge(time, shaper, gain, entered, first_injection, width=0.5e-6):
    """Largest excursion of the shaper, averaged over a window, between test-mode entry and the first
    injection, against its level just before entry, in electrons at the given gain (V per electron).

    The average passes a shaped pulse almost whole and leaves out spikes of a few tens of
    nanoseconds at the shaper's output, which carry no charge at the input."""
    if gain <= 0:
        raise MeasureError("the gain must be positive")
    base = mean_between(time, shaper, entered - 4e-6, entered - 0.1e-6)
    grid, mean = smoothed(time, shaper, width)
    mask = window(grid, entered + width / 2, first_injection - width / 2)
    return float(np.max(np.abs(mean[mask] - base)) / gain)


def readback_figures(folder):
    data = load(folder / "readback.dat")
    time = column(data, "time")
    shaper, peak_out = column(data, "v(xdut.shaper)"), column(data, "v(peak)")
    steer, ret, ramp = column(data, "v(xdut.steer)"), column(data, "v(xdut.ret)"), column(data, "v(xdut.xinject.ramp)")
    half = float(os.environ.get("SIGNOFF_VDD", "0") or 0) / 2 or steer.max() / 2

    # Check each injection and its return against the clock and the tester's current
    injections = pulses(time, steer, half, READBACK_TEST_EN)
    returns = pulses(time, ret, half, READBACK_TEST_EN)
    if len(injections) != len(READBACK_INJECTED):
        raise MeasureError(f"expected {len(READBACK_INJECTED)} injections, found {len(injections)} STEER pulses")
    if len(returns) < len(injections) - 1:
        raise MeasureError(f"found {len(returns)} returns for {len(injections)} injections")
    for index, (begin, stop) in enumerate(injections):
        if abs(stop - begin - READBACK_STEER) > 2e-9:
            raise MeasureError(f"injection {index + 1} lasts {(stop - begin) * 1e9:.1f} ns, "
                               f"not {READBACK_STEER * 1e9:.0f} ns: clock edges were missed")
        if begin < READBACK_ICAL_SET[index] + READBACK_SETTLE:
            raise MeasureError(f"injection {index + 1} starts {(begin - READBACK_ICAL_SET[index]) * 1e6:.1f} us "
                               "after the tester set ICAL")
        if index + 1 < len(READBACK_ICAL_SET) and returns[index][1] > READBACK_ICAL_SET[index + 1] - 0.1e-6:
            raise MeasureError(f"the return after injection {index + 1} overlaps the next ICAL setting")
    starts = [begin for begin, _ in injections]

    # Held heights and shaper heights against each own baseline
    detector = dict(zip(READBACK_DETECTOR, held_heights(time, shaper, peak_out, READBACK_DETECTOR.values())))
    injected = dict(zip(READBACK_INJECTED, held_heights(time, shaper, peak_out, starts, hold_after=7e-6)))
    shaped = {}
    for key, begin in [(("detector", charge), at) for charge, at in READBACK_DETECTOR.items()] + \
            [(("injected", charge), at) for charge, at in zip(READBACK_INJECTED, starts)]:
        base = mean_between(time, shaper, begin - 2e-6, begin - 0.1e-6)
        shaped[key] = peak(time, shaper, begin, begin + 6e-6)[1] - base
    found, worst, worst_shaper = {}, 0.0, 0.0
    for charge in READBACK_DETECTOR:
        if detector[charge] <= 0 or shaped[("detector", charge)] <= 0:
            raise MeasureError(f"the {charge} e- detector charge gave no positive peak")
        error = (injected[charge] / detector[charge] - 1) * 100
        error_shaper = (shaped[("injected", charge)] / shaped[("detector", charge)] - 1) * 100
        found[f"error_{charge}_pct"] = error
        found[f"error_shaper_{charge}_pct"] = error_shaper
        worst = max(worst, abs(error))
        worst_shaper = max(worst_shaper, abs(error_shaper))
    found["error_pct"] = worst
    found["shaper_error_pct"] = worst_shaper

    # Test-mode entry, in electrons at the 6,000 e- detector pulse's gain, and on the ramp
    gain = shaped[("detector", 6000)] / 6000
    found["entry_charge_e"] = entry_charge(time, shaper, gain, READBACK_TEST_EN, starts[0])
    found["entry_ramp_uv"] = (value_at(time, ramp, starts[0] - 0.1e-6) - value_at(time, ramp, READBACK_TEST_EN - 0.1e-6)) * 1e6

    # Shaper's lowest level while the ramp returns
    found["return_min_v"] = min(float(shaper[window(time, begin, stop + 2e-6)].min()) for begin, stop in returns)
    return found


BENCHES = {"sim": sim_figures, "startup": startup_figures, "enc": enc_figures, "psrr": psrr_figures, "mc": mc_figures,
           "inl": inl_figures, "readback": readback_figures}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        figures = BENCHES[args.bench](pathlib.Path(args.folder))
    except MeasureError as error:
        print(f"figures: {args.bench}: {error}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
