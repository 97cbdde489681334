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


def test_drawn_capacitors_sum_the_core_mims_only():
    table = {"c.xdut.xcore.xcd_p_001.c1": 1e-12, "c.xdut.xcore.xcd_p_002.c1": 2e-12,
             "c.xdut.cws1p": 5e-12}
    for role in "GCBIAE":
        table[f"c.xdut.xcore.xc{role.lower()}_p_f1.c1"] = 1e-13
    for role in "DGCBIAE":
        table[f"c.xdut.xcore.xc{role.lower()}_n_001.c1"] = 3e-13
    caps = step.drawn_capacitors(table)
    assert caps["p"]["D"] == pytest.approx(3e-12)
    assert caps["n"]["D"] == pytest.approx(3e-13)


def test_a_role_missing_on_one_side_fails():
    table = {f"c.xdut.xcore.xc{role.lower()}_p_001.c1": 1e-13 for role in "DGCBIAE"}
    with pytest.raises(runfiles.RunError, match="side n"):
        step.drawn_capacitors(table)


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
