import numpy as np
import pytest

from colnotch import runfiles, step

PERIOD = 7.8125e-6
STEP_TIME = 30 * PERIOD + PERIOD / 4
UNIT = 200e-15
HALF = {"D": 246 * UNIT, "G": 0.25 * UNIT, "C": 6 * UNIT, "B": 60 * UNIT,
        "I": 30 * UNIT, "A": 0.256 * UNIT, "E": 0.846 * UNIT}
CAPS = {"p": dict(HALF), "n": dict(HALF)}


def waveform(caps=CAPS, extra=None, invert=False, garbage_in_p1=True, cycles=240):
    """Output and input the way the step bench shows them: valid at the end of p2 only."""
    # a 12.5 ns grid puts a point exactly on every sample instant
    points = 625
    time = np.arange(cycles * points) * PERIOD / points
    inputs = np.where(time >= STEP_TIME, 1.2, 0.0)
    first = int(STEP_TIME // PERIOD)
    drive = np.full(cycles - first, 1.2)
    ideal = step.reference(caps, drive)
    if extra is not None:
        ideal = ideal + extra(np.arange(len(ideal)))
    if invert:
        ideal = -ideal
    cycle = np.floor(time / PERIOD).astype(int)
    index = cycle - first
    output = np.where(index >= 0, ideal[np.clip(index, 0, None)], 0.0) + 0.01
    if garbage_in_p1:
        output = np.where((time % PERIOD) < PERIOD / 2, -0.3, output)
    return time, output, inputs


def test_reference_passband_gain_is_i_over_b_plus_e():
    out = step.reference(CAPS, np.full(3, 1.2))
    assert out[0] == pytest.approx(1.2 * 30 / (60 + 0.846), rel=1e-9)


def test_reference_settles_to_the_dc_gain_g_over_c():
    out = step.reference(CAPS, np.full(40000, 1.2))
    assert out[-1] == pytest.approx(1.2 * 0.25 / 6, rel=1e-3)


def test_exact_response_tracks_with_no_error_despite_p1_glitches():
    time, output, inputs = waveform()
    error, _ = step.tracking(time, output, inputs, CAPS, PERIOD, STEP_TIME)
    assert error == pytest.approx(0, abs=1e-9)


def test_a_known_deviation_is_reported_in_percent_of_full_scale():
    bump = lambda n: np.where(n == 57, 0.6e-3, 0.0)
    time, output, inputs = waveform(extra=bump)
    error, worst = step.tracking(time, output, inputs, CAPS, PERIOD, STEP_TIME)
    assert error == pytest.approx(0.05, rel=1e-6)
    assert worst == 57


def test_a_deviation_after_the_held_cycles_is_not_counted():
    bump = lambda n: np.where(n == 205, 0.1, 0.0)
    time, output, inputs = waveform(extra=bump)
    error, _ = step.tracking(time, output, inputs, CAPS, PERIOD, STEP_TIME)
    assert error == pytest.approx(0, abs=1e-9)


def test_an_inverted_output_fails_by_far():
    time, output, inputs = waveform(invert=True)
    error, _ = step.tracking(time, output, inputs, CAPS, PERIOD, STEP_TIME)
    assert error > 60


def test_sampling_in_p1_would_be_caught(monkeypatch):
    time, output, inputs = waveform()
    monkeypatch.setattr(step, "SAMPLE_LEAD_S", PERIOD / 2 + 50e-9)
    error, _ = step.tracking(time, output, inputs, CAPS, PERIOD, STEP_TIME)
    assert error > 10


def test_a_half_sized_gain_capacitor_is_caught():
    wrong = {"p": dict(HALF, I=15 * UNIT), "n": dict(HALF, I=15 * UNIT)}
    time, output, inputs = waveform()
    error, _ = step.tracking(time, output, inputs, wrong, PERIOD, STEP_TIME)
    assert error > 10


CORE = """.subckt colnotch_core vdd vss inp inn vcm vcmi s1p s1n o1p o1n s2p s2n o2p o2n
+ p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n hold hold_n
X0 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=2.5 l=37.585
X1 s1p o1p sky130_fd_pr__cap_mim_m3_1 w=2.5 l=37.585
X2 g_right_p g_left_p sky130_fd_pr__cap_mim_m3_1 w=4.19 l=5.61
X3 vss vss sky130_fd_pr__cap_mim_m3_1 w=2.5 l=37.585
X4 g_left_p inp vdd vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
C5 s1p vss 3f
.ends colnotch_core
"""


def test_core_capacitors_are_found_by_their_plates_nets_and_dummies_left_out():
    devices = step.core_capacitors("* extracted\n" + CORE)
    assert devices == {"x0": ("D", "p"), "x1": ("D", "p"), "x2": ("G", "p")}


def test_a_mim_with_its_plates_swapped_fails():
    swapped = CORE.replace("X2 g_right_p g_left_p", "X2 g_left_p g_right_p")
    with pytest.raises(runfiles.RunError, match="x2"):
        step.core_capacitors(swapped)


def test_a_netlist_without_the_core_fails():
    with pytest.raises(runfiles.RunError, match="colnotch_core"):
        step.core_capacitors(CORE.replace("colnotch_core", "colnotch_other"))


def test_drawn_capacitors_sum_the_core_mims_only():
    devices = {"x0": ("D", "p"), "x1": ("D", "p")}
    values = {"c.xdut.xcore.x0.c1": 1e-12, "c.xdut.xcore.x1.c1": 2e-12, "c.xdut.cws1p": 5e-12}
    for index, role in enumerate("GCBIAE"):
        devices[f"xp{index}"] = (role, "p")
        values[f"c.xdut.xcore.xp{index}.c1"] = 1e-13
    for index, role in enumerate("DGCBIAE"):
        devices[f"xn{index}"] = (role, "n")
        values[f"c.xdut.xcore.xn{index}.c1"] = 3e-13
    caps = step.drawn_capacitors(values, devices)
    assert caps["p"]["D"] == pytest.approx(3e-12)
    assert caps["n"]["D"] == pytest.approx(3e-13)
    assert caps["p"]["G"] == pytest.approx(1e-13)


def test_a_role_missing_on_one_side_fails():
    devices = {f"x{role}": (role, "p") for role in "DGCBIAE"}
    values = {f"c.xdut.xcore.x{role}.c1": 1e-13 for role in "DGCBIAE"}
    with pytest.raises(runfiles.RunError, match="side n"):
        step.drawn_capacitors(values, devices)


def test_a_device_the_run_did_not_print_fails():
    devices = {"x0": ("D", "p")}
    with pytest.raises(runfiles.RunError, match="x0"):
        step.drawn_capacitors({}, devices)


def test_the_deck_prints_every_core_mim_and_takes_the_corner_supply(tmp_path):
    text = step.deck(tmp_path / "header.spice", tmp_path / "cells.spice", 1.62,
                     {"x0": ("D", "p"), "x2": ("G", "p")})
    lines = text.splitlines()
    assert lines[0] == step.DECK_SOURCE.read_text().splitlines()[0]
    assert "print @c.xdut.xcore.x0.c1[capacitance]" in lines
    assert "print @c.xdut.xcore.x2.c1[capacitance]" in lines
    assert lines[-1] == ".param vdd=1.62"
    includes = [line for line in lines if line.lower().startswith(".include")]
    assert includes == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}",
                        f".include {step.TOP}"]


def test_a_run_without_a_step_fails():
    time, output, inputs = waveform()
    with pytest.raises(runfiles.RunError, match="full-scale"):
        step.tracking(time, output, inputs * 0.1, CAPS, PERIOD, STEP_TIME)


def test_a_run_that_ends_early_fails():
    time, output, inputs = waveform(cycles=150)
    with pytest.raises(runfiles.RunError, match="outside the run"):
        step.tracking(time, output, inputs, CAPS, PERIOD, STEP_TIME)


def test_peaks_are_taken_over_the_held_cycles_only():
    time = np.arange(0, 300 * PERIOD, PERIOD / 10)
    early = np.where(time < 20 * PERIOD, 0.9, 0.0)
    late = np.where((time > 100 * PERIOD) & (time < 101 * PERIOD), -0.4, 0.1)
    out_a, out_b = step.peaks(time, [early + late, late], PERIOD, STEP_TIME)
    assert out_a == pytest.approx(0.4)
    assert out_b == pytest.approx(0.4)


def test_a_step_of_half_the_full_scale_fails():
    time, output, inputs = waveform()
    with pytest.raises(runfiles.RunError, match="full-scale"):
        step.tracking(time, output, inputs * 0.5, CAPS, PERIOD, STEP_TIME)
