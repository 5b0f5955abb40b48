"""Stop-comparator shift bench: devices found by net, their sigma, the shift lines and the figures."""
import math

import numpy as np
import pytest

import figures
import stop_shift
from figures import MeasureError
from stop_shift import ShiftError

SLOPES = {"sky130_fd_pr__pfet_01v8": 5.856e-3, "sky130_fd_pr__nfet_01v8": 3.356e-3}

CELL = """* a core with a decision net
.subckt mintra_stretcher VDD VSS X SG STOP
X0 VDD x det VDD sky130_fd_pr__pfet_01v8 ad=0.4 pd=3 as=0.4 ps=3 w=1.5 l=1
X1 VSS SG DET VSS sky130_fd_pr__nfet_01v8 w=1 l=16
X2 STOP det VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
X3 SG x VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1
C0 det VSS 1e-15
.ends
"""


def test_decision_devices_are_those_with_drain_or_source_on_the_net():
    found = stop_shift.decision_devices(CELL)
    assert [(name, model, w, l) for name, model, w, l, _ in found] == [
        ("x0", "sky130_fd_pr__pfet_01v8", 1.5, 1.0), ("x1", "sky130_fd_pr__nfet_01v8", 1.0, 16.0)]


def test_decision_devices_refuse_a_missing_cell_or_a_lone_device():
    with pytest.raises(ShiftError, match="no subcircuit"):
        stop_shift.decision_devices(CELL.replace("mintra_stretcher", "other"))
    with pytest.raises(ShiftError, match="1 transistors"):
        stop_shift.decision_devices(CELL.replace("X1 VSS SG DET", "X1 VSS SG QX"))


def test_decision_devices_refuse_a_garbled_size():
    with pytest.raises(ShiftError):
        stop_shift.decision_devices(CELL.replace("w=1 l=16", "w=one l=16"))
    with pytest.raises(ShiftError):
        stop_shift.decision_devices(CELL.replace("w=1 l=16", "l=16"))


def test_sigma_falls_with_the_square_root_of_area():
    assert stop_shift.sigma(5.856e-3, 1.5, 1) == pytest.approx(4.7814e-3, rel=1e-4)
    assert stop_shift.sigma(5.856e-3, 4, 1) == pytest.approx(stop_shift.sigma(5.856e-3, 1, 1) / 2)
    assert stop_shift.sigma(3.356e-3, 1, 16, mult=4) == pytest.approx(3.356e-3 / 8)


def test_shift_lowers_every_threshold_by_three_sigma():
    devices = stop_shift.decision_devices(CELL)
    lines = stop_shift.shift_lines(devices, SLOPES)
    shifts = [float(line.split("+")[-1]) for line in lines if line.startswith("let")]
    assert shifts == pytest.approx([-3 * 5.856e-3 / math.sqrt(1.5), -3 * 3.356e-3 / 4])
    assert "alter @m.xdut.xstretcher.x0.msky130_fd_pr__pfet_01v8[delvto] = $&shift0" in lines


def test_shift_refuses_a_model_with_no_slope():
    devices = stop_shift.decision_devices(CELL)
    with pytest.raises(ShiftError, match="no mismatch slope"):
        stop_shift.shift_lines(devices, {"sky130_fd_pr__nfet_01v8": 3.356e-3})


def test_mismatch_slopes_read_from_the_kit_text():
    text = "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03\n"
    assert stop_shift.mismatch_slopes(text) == SLOPES
    with pytest.raises(ShiftError):
        stop_shift.mismatch_slopes("+ sw_vth0_sky130_fd_pr__nfet_01v8 = 0.01\n")


def test_compose_needs_one_marker(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\n* shifts\ntran 1n 1u\n.endc\n.end\n")
    text = stop_shift.compose(deck, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "s.spice", ["alter x"])
    assert text.splitlines()[:4] == ["title", f".include {tmp_path / 'h.spice'}", f".include {tmp_path / 's.spice'}",
                                     f".include {tmp_path / 'n.spice'}"]
    assert "alter x" in text and "* shifts" not in text
    deck.write_text("title\n.control\ntran 1n 1u\n.endc\n.end\n")
    with pytest.raises(ShiftError):
        stop_shift.compose(deck, tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "s.spice", [])


def write_shift_run(path, hold_at=None, held_above=0.0, vdd=1.62):
    time = np.arange(0, 18e-6, 10e-9)
    shaper = 0.25 + 0.0132 * np.exp(-((time - 12.4e-6) / 1e-6) ** 2)
    disc = np.where((time > 11.75e-6) & (time < 13e-6), vdd, 0.0)
    held = np.zeros_like(time) if hold_at is None else np.where(time > hold_at, vdd, 0.0)
    peak = np.where(time > 13.5e-6, 0.25 + 0.0132 + held_above, 0.25)
    rows = zip(time, shaper, peak, disc, held)
    (path / "stop_shift.dat").write_text("time v(xdut.shaper) v(peak) v(disc) v(held)\n"
                                         + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows) + "\n")


@pytest.mark.parametrize("held_above", [0.4e-3, -0.4e-3])
def test_stop_shift_figures_of_a_held_pulse(tmp_path, monkeypatch, held_above):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    write_shift_run(tmp_path, hold_at=13.4e-6, held_above=held_above)
    found = figures.stop_shift_figures(tmp_path)
    assert (found["hits_600"], found["held_600"]) == (1, 1)
    assert found["held_error_600_mv"] == pytest.approx(held_above * 1e3, abs=0.01)


def test_stop_shift_figures_of_a_pulse_never_held(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    write_shift_run(tmp_path)
    assert figures.stop_shift_figures(tmp_path)["held_600"] == 0


def test_stop_shift_figures_refuse_a_hold_with_no_disc_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    write_shift_run(tmp_path, hold_at=4e-6)
    with pytest.raises(MeasureError):
        figures.stop_shift_figures(tmp_path)


def test_stop_shift_figures_refuse_a_missing_run(tmp_path):
    with pytest.raises(MeasureError):
        figures.stop_shift_figures(tmp_path)
