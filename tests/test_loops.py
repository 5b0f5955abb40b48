"""Loop-gain arithmetic and probe insertion against loops with known answers."""
import math
import shutil
import subprocess

import numpy as np
import pytest

import loops
from loops import Loop, LoopError

FREQUENCY = np.logspace(0, 9, 361)


def write_run(path, frequency, voltage, current):
    """An AC wrdata file as ngspice writes it: frequency, then real and imaginary columns."""
    rows = [f"{f:.12e} {v.real:.12e} {v.imag:.12e} {i.real:.12e} {i.imag:.12e}"
            for f, v, i in zip(frequency, voltage, current)]
    path.write_text(" frequency v(far) v(far) vloop#branch vloop#branch\n" + "\n".join(rows) + "\n")


def write_loop(folder, frequency, gain, current_share):
    """Voltage and current runs that reproduce T, with part of 1/(1+T) carried by the current run."""
    share = current_share / (1 + gain)
    write_run(folder / "v.dat", frequency, 1 / (1 + gain) - share, np.zeros_like(gain))
    write_run(folder / "i.dat", frequency, np.zeros_like(gain), -share)
    return loops.read_complex(folder / "v.dat"), loops.read_complex(folder / "i.dat")


def two_pole(frequency, dc_gain, first, second):
    s = 2j * math.pi * frequency
    return dc_gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))


def two_pole_margin(dc_gain, first, second):
    """Crossover and margin of a two-pole loop, from |T| = 1 solved for the squared frequency."""
    a, b = 1 / first ** 2, 1 / second ** 2
    # (1 + a x)(1 + b x) = dc_gain^2 with x = f^2
    x = (-(a + b) + math.sqrt((a + b) ** 2 - 4 * a * b * (1 - dc_gain ** 2))) / (2 * a * b)
    at = math.sqrt(x)
    return at, 180 - math.degrees(math.atan(at / first) + math.atan(at / second))


# Known answers

def test_two_pole_margin_matches_the_closed_form(tmp_path):
    print("two-pole loop, 60 dB, poles at 100 Hz and 100 kHz")
    gain = two_pole(FREQUENCY, 1000, 100, 1e5)
    frequency, measured = loops.loop_gain(*write_loop(tmp_path, FREQUENCY, gain, 0.3))
    worst, at = loops.margin(frequency, measured)
    expected_at, expected = two_pole_margin(1000, 100, 1e5)
    assert worst == pytest.approx(expected, abs=1)
    assert at == pytest.approx(expected_at, rel=0.02)
    assert 45 < worst < 60


def test_inverted_loop_reads_180_degrees_off(tmp_path):
    gain = two_pole(FREQUENCY, 1000, 100, 1e5)
    _, expected = two_pole_margin(1000, 100, 1e5)
    frequency, measured = loops.loop_gain(*write_loop(tmp_path, FREQUENCY, -gain, 0.3))
    worst, _ = loops.margin(frequency, measured)
    assert abs(worst - expected) > 90
    assert worst == pytest.approx(expected - 180, abs=1)


def test_swapped_probe_current_is_caught(tmp_path):
    voltage_run, current_run = write_loop(tmp_path, FREQUENCY, two_pole(FREQUENCY, 1000, 100, 1e5), 0.3)
    frequency, current_voltage, branch = current_run
    _, right = loops.loop_gain(voltage_run, current_run)
    _, wrong = loops.loop_gain(voltage_run, (frequency, current_voltage, -branch))
    assert not np.allclose(right, wrong, rtol=0.05)


def test_wrap_keeps_angles_in_one_turn():
    assert loops.wrap(190) == pytest.approx(-170)
    assert loops.wrap(-180) == pytest.approx(180)
    assert loops.wrap(540) == pytest.approx(180)
    assert loops.wrap(45) == pytest.approx(45)


# Worst case

def test_least_margin_of_several_crossings():
    s = 2j * math.pi * FREQUENCY
    resonance = 2 * math.pi * 1e6

    # A resonant pair at 1 MHz lifts |T| back above 1 after the first crossover
    gain = 100 / (1 + s / (2 * math.pi * 1e3)) / (1 + s / (20 * resonance) + (s / resonance) ** 2)
    found = loops.crossings(FREQUENCY, gain)
    assert len(found) == 2
    worst, at = loops.margin(FREQUENCY, gain)
    assert worst == pytest.approx(min(pm for _, pm in found))
    assert at == pytest.approx(min(found, key=lambda pair: pair[1])[0])
    assert at > 5e5


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)])
def test_worst_margin_whatever_the_order(order):
    table = [Loop("csa", "mintra_csa", "IN", ("XM1.g",), "normal", figure="csa_pm_deg"),
             Loop("csa_test", "mintra_csa", "IN", ("XM1.g",), "test", figure="csa_pm_deg"),
             Loop("ref", "mintra_shaper", "REF", ("XMR1.g",), "normal"),
             Loop("holder", "mintra_shaper", "VINT", ("XMHS.g",), "normal")]
    results = {"csa": (72.0, 3e6), "csa_test": (64.0, 9e6), "ref": (51.0, 2e6), "holder": (83.0, 40.0)}
    shuffled = [table[index] for index in order]
    figures = loops.summary({loop.name: results[loop.name] for loop in shuffled}, shuffled)
    print(f"order {order}: {figures['csa_pm_deg']}, {figures['min_pm_deg']}")
    assert figures["csa_pm_deg"] == 64.0
    assert figures["min_pm_deg"] == 51.0
    assert figures["ugf_holder_hz"] == 40.0


# Failures

def test_missing_output_file_raises(tmp_path):
    with pytest.raises(LoopError, match="missing"):
        loops.read_complex(tmp_path / "absent.dat")


@pytest.mark.parametrize("text", [
    "",
    " frequency v(far) v(far) vloop#branch vloop#branch\n",
    " frequency v(far) vloop#branch\n 1 2 3\n 2 3 4\n",
    " frequency v(far) v(far) vloop#branch vloop#branch\n 1 0.5 0 0 0\n 2 0.5 0 nan 0\n",
    " frequency v(far) v(far) vloop#branch vloop#branch\n 1 0.5 0 0 0\n 2 0.5 0 x 0\n",
    " frequency v(far) v(far) vloop#branch vloop#branch\n 1 0.5 0 0 0\n 2 0.5 0 0\n",
])
def test_garbled_output_file_raises(tmp_path, text):
    path = tmp_path / "garbled.dat"
    path.write_text(text)
    with pytest.raises(LoopError):
        loops.read_complex(path)


def test_runs_on_different_frequencies_raise(tmp_path):
    voltage_run, current_run = write_loop(tmp_path, FREQUENCY, two_pole(FREQUENCY, 100, 10, 1e5), 0)
    with pytest.raises(LoopError, match="frequencies"):
        loops.loop_gain(voltage_run, (current_run[0] * 2, *current_run[1:]))


def test_loop_without_crossover_raises():
    gain = two_pole(FREQUENCY, 0.5, 100, 1e6)
    with pytest.raises(LoopError, match="below 1"):
        loops.margin(FREQUENCY, gain)
    assert loops.margin(FREQUENCY, gain, no_crossover=True) == (180.0, 0.0)
    with pytest.raises(LoopError, match="never falls"):
        loops.margin(FREQUENCY, 1e12 / (1 + 1j * FREQUENCY / 1e3))


def test_rise_through_unity_is_not_a_crossover():
    s = 2j * math.pi * FREQUENCY

    # Inner loop seen through a slow outer loop: rises through 1 at 1 kHz near +90 degrees
    gain = (s / (2 * math.pi * 1e3)) / (1 + s / (2 * math.pi * 1e3)) * two_pole(FREQUENCY, 1000, 1e3, 1e7)
    found = loops.crossings(FREQUENCY, gain)
    assert len(found) == 1 and found[0][0] > 1e5
    worst, _ = loops.margin(FREQUENCY, gain)
    assert worst > 45


def test_positive_feedback_at_low_frequency_reads_unstable():
    worst, _ = loops.margin(FREQUENCY, -two_pole(FREQUENCY, 100, 1e3, 1e9))
    assert worst < 0


CELL = """\
.subckt amp VDD VSS IN OUT
XM1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' m=1
XM2 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1
XR1 OUT IN VSS sky130_fd_pr__res_high_po W=0.35 L=10 mult=1 m=1
CW1 IN VSS 5f m=1
.ends
"""


def cell_lines():
    return loops.subcircuits(CELL)["amp"]


def test_probe_moves_only_the_named_terminals():
    lines = loops.break_loop(cell_lines(), Loop("amp", "amp", "IN", ("XM1.g",), "normal"))
    text = "\n".join(lines)
    assert "XM1 OUT loop_amp VSS VSS" in text
    assert "XR1 OUT IN VSS" in text
    assert "ad='int((nf+1)/2) * W/nf * 0.29'" in text
    assert "vloop_amp loop_amp in dc 0 ac 0" in text
    assert "iloop_amp 0 in dc 0 ac 0" in text


def test_diode_connected_device_needs_its_pin():
    lines = loops.break_loop(cell_lines(), Loop("amp", "amp", "OUT", ("XM2.g",), "normal"))
    assert "XM2 OUT loop_amp VDD VDD" in "\n".join(lines)


def test_every_gate_on_the_net_moves_and_nothing_else():
    extracted = loops.subcircuits(""".subckt amp VDD VSS IN OUT
X0 out in VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X1 VSS in out VSS sky130_fd_pr__nfet_01v8 w=1 l=1
X2 out out VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1
X3 out VSS in VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends
""")["amp"]
    text = "\n".join(loops.break_loop(extracted, Loop("amp", "amp", "IN", ("*.g",), "normal")))
    assert "X0 out loop_amp VSS VSS" in text
    assert "X1 VSS loop_amp out VSS" in text
    assert "X3 out VSS in VSS" in text
    with pytest.raises(LoopError, match="no transistor of amp has its g on VDD"):
        loops.break_loop(extracted + [], Loop("amp", "amp", "VDD", ("*.g",), "normal"))


@pytest.mark.parametrize("loop, message", [
    (Loop("amp", "amp", "FB", ("XM1.g",), "normal"), "no net FB"),
    (Loop("amp", "amp", "IN", ("XM9.g",), "normal"), "no device XM9"),
    (Loop("amp", "amp", "IN", ("XM1.d",), "normal"), "not on net IN"),
    (Loop("amp", "amp", "IN", ("XM2",), "normal"), "no terminal on net IN"),
])
def test_bad_break_point_raises(loop, message):
    with pytest.raises(LoopError, match=message):
        loops.break_loop(cell_lines(), loop)


def test_levels_of_the_operating_point(tmp_path):
    path = tmp_path / "levels.dat"
    path.write_text(" v(a) v(x.hold) v(x.charge)\n 0.1 0.02 1.79\n")
    levels = {"v(x.hold)": ("track", "HOLD", 0), "v(x.charge)": ("track", "CHARGE", 1)}
    assert loops.check_levels(path, levels, 1.8) == set()
    assert loops.check_levels(path, {"v(x.hold)": ("track", "HOLD", 1)}, 1.8) == {"track"}
    with pytest.raises(LoopError, match="lacks"):
        loops.check_levels(path, {"v(x.armed)": ("track", "ARMED", 0)}, 1.8)


def test_a_figure_with_an_unmeasured_loop_is_left_out():
    table = (loops.Loop("a", "cell", "N", ("X1.g",), "normal", figure="first"),
             loops.Loop("b", "cell", "N", ("X1.g",), "normal", figure="second"),
             loops.Loop("c", "cell", "N", ("X1.g",), "normal", figure="second"))
    found = loops.summary({"a": (70.0, 1e6), "b": (50.0, 2e6)}, table)
    assert found["first"] == 70.0
    assert "second" not in found
    assert found["unmeasured_loops"] == 1


# Ideal-element loop through ngspice

IDEAL = """\
.subckt ideal IN
gint 0 A IN 0 1m
cint A 0 1n
einv B 0 A 0 -1
rpole B IN 1k
cpole IN 0 {cpole}
rin IN 0 1k
.ends
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ideal_loop_through_ngspice(tmp_path):
    gm, cint, rpole, rin, cpole = 1e-3, 1e-9, 1e3, 1e3, 0.8e-9
    loop = Loop("ideal", "ideal", "IN", ("gint.3", "rin"), "normal")
    cell = loops.copy_cell(loops.subcircuits(IDEAL.replace("{cpole}", str(cpole)))["ideal"], [loop], "ideal_loops")
    deck = ["ideal loop", *cell, "x1 top ideal_loops", "rtop top 0 1meg", ".control", "set wr_singlescale",
            "set wr_vecnames", *loops.probe_commands([(loop.name, "v(x1.loop_ideal)", "v.x1.vloop_ideal",
                                                        "i.x1.iloop_ideal")], "dec 40 1k 100meg"),
            "quit", ".endc", ".end"]
    (tmp_path / "ideal.sp").write_text("\n".join(deck) + "\n")
    print("ngspice on an ideal integrator and loaded pole")
    done = subprocess.run(["ngspice", "-b", "ideal.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr
    frequency, gain = loops.loop_gain(loops.read_complex(tmp_path / "ideal_voltage.dat"),
                                      loops.read_complex(tmp_path / "ideal_current.dat"))

    # Closed form: the resistor on the far side loads the pole and divides the gain
    divider = rin / (rpole + rin)
    tau = cpole * rpole * rin / (rpole + rin)
    unity = gm * divider / cint
    omega = math.sqrt((-1 + math.sqrt(1 + 4 * (tau * unity) ** 2)) / (2 * tau ** 2))
    expected = 90 - math.degrees(math.atan(omega * tau))
    s = 2j * math.pi * frequency
    assert np.allclose(gain, unity / s / (1 + s * tau), rtol=1e-3)
    worst, at = loops.margin(frequency, gain)
    assert worst == pytest.approx(expected, abs=1)
    assert at == pytest.approx(omega / (2 * math.pi), rel=0.01)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_probes_of_separate_fixtures_run_together(tmp_path):
    fast, slow = Loop("fast", "ideal", "IN", ("gint.3", "rin"), "one"), Loop("slow", "ideal", "IN", ("gint.3", "rin"), "two")
    deck = ["two ideal loops"]
    for loop, cpole in ((fast, 0.1e-9), (slow, 2e-9)):
        deck += loops.copy_cell(loops.subcircuits(IDEAL.replace("{cpole}", str(cpole)))["ideal"], [loop], loop.name)
        deck += [f"x{loop.name} top_{loop.name} {loop.name}", f"rtop_{loop.name} top_{loop.name} 0 1meg"]
    probes = [(loop.name, f"v(x{loop.name}.loop_{loop.name})", f"v.x{loop.name}.vloop_{loop.name}",
               f"i.x{loop.name}.iloop_{loop.name}") for loop in (fast, slow)]
    deck += [".control", "set wr_singlescale", "set wr_vecnames", *loops.probe_commands(probes, "dec 40 1k 100meg"),
             "quit", ".endc", ".end"]
    (tmp_path / "two.sp").write_text("\n".join(deck) + "\n")
    print("ngspice on two ideal loops probed in the same runs")
    done = subprocess.run(["ngspice", "-b", "two.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout + done.stderr

    # Each loop reads its own closed form, so the other probe does not disturb it
    margins = {}
    for loop, cpole in ((fast, 0.1e-9), (slow, 2e-9)):
        frequency, gain = loops.loop_gain(loops.read_complex(tmp_path / f"{loop.name}_voltage.dat"),
                                          loops.read_complex(tmp_path / f"{loop.name}_current.dat"))
        tau = cpole * 500
        s = 2j * math.pi * frequency
        assert np.allclose(gain, 0.5e6 / s / (1 + s * tau), rtol=1e-3)
        margins[loop.name] = loops.margin(frequency, gain)[0]
    assert margins["fast"] > margins["slow"] + 10


def test_fixture_with_wrong_ports_raises():
    cells = loops.subcircuits(CELL)
    fixture = loops.Fixture("amp", {"VDD": "vdd", "VSS": "0", "IN": "in"})
    with pytest.raises(LoopError, match="has ports"):
        loops.fixture_subcircuit("amp_fixture", fixture, cells, "amp_loops")
    fixture = loops.Fixture("amp", {"VDD": "vdd", "VSS": "0", "IN": "in", "OUT": "out"}, ("cload out 0 1p",))
    lines = loops.fixture_subcircuit("amp_fixture", fixture, cells, "amp_loops")
    assert lines[0] == ".subckt fixture_amp_fixture ground"
    assert "xdut vdd 0 in out amp_loops" in lines
