import numpy as np
import pytest

from colnotch import runfiles, step

PERIOD = 7.8125e-6
STEP_TIME = 30 * PERIOD + PERIOD / 4
UNIT = 200e-15
HALF = {"D": 246 * UNIT, "G": 0.25 * UNIT, "C": 6 * UNIT, "B": 60 * UNIT,
        "I": 30 * UNIT, "A": 0.256 * UNIT, "E": 0.846 * UNIT}
CAPS = {"p": dict(HALF), "n": dict(HALF)}


def waveform(caps=CAPS, extra=None, invert=False, garbage_in_p1=True, cycles=240,
             drift=(0.0, 0.0), drift_after=None, drift_from=0, offset=0.01):
    """Output, input and o1 the way the step bench shows them: valid at the end of p2 only.

    The filter rests until cycle drift_from, then drifts by (r1, r2) a cycle, or by drift_after
    once the step has come.
    """
    # a 12.5 ns grid puts a point exactly on every sample instant
    points = 625
    time = np.arange(cycles * points) * PERIOD / points
    inputs = np.where(time >= STEP_TIME, 1.2, 0.0)
    first = int(STEP_TIME // PERIOD)
    drive = np.where(np.arange(cycles) >= first, 1.2, 0.0)
    stage = np.zeros(cycles)
    ideal = np.zeros(cycles)
    after = drift if drift_after is None else drift_after
    state, last = (0.0, 0.0), 0.0
    for start, stop, rate in ((drift_from, first, drift), (first, cycles, after)):
        one, two = step.response(caps, drive[start:stop], state, rate, last)
        stage[start:stop], ideal[start:stop] = one, two
        state, last = (one[-1], -two[-1]), drive[stop - 1]
    if extra is not None:
        ideal[first:] = ideal[first:] + extra(np.arange(cycles - first))
    if invert:
        ideal[first:] = -ideal[first:]
    cycle = np.floor(time / PERIOD).astype(int)
    output = ideal[cycle] + offset
    first_stage = stage[cycle]
    if garbage_in_p1:
        output = np.where((time % PERIOD) < PERIOD / 2, -0.3, output)
        first_stage = np.where((time % PERIOD) < PERIOD / 2, 0.4, first_stage)
    return time, output, inputs, first_stage


def track(time, output, inputs, first_stage, caps=CAPS):
    error, worst, _ = step.tracking(time, output, inputs, caps, PERIOD, STEP_TIME, first_stage)
    return error, worst


def test_reference_passband_gain_is_i_over_b_plus_e():
    out = step.reference(CAPS, np.full(3, 1.2))
    assert out[0] == pytest.approx(1.2 * 30 / (60 + 0.846), rel=1e-9)


def test_reference_settles_to_the_dc_gain_g_over_c():
    out = step.reference(CAPS, np.full(40000, 1.2))
    assert out[-1] == pytest.approx(1.2 * 0.25 / 6, rel=1e-3)


def test_exact_response_tracks_with_no_error_despite_p1_glitches():
    time, output, inputs, stage = waveform()
    error, _ = track(time, output, inputs, stage)
    assert error == pytest.approx(0, abs=1e-9)


def test_a_known_deviation_is_reported_in_percent_of_full_scale():
    bump = lambda n: np.where(n == 57, 0.6e-3, 0.0)
    time, output, inputs, stage = waveform(extra=bump)
    error, worst = track(time, output, inputs, stage)
    assert error == pytest.approx(0.05, rel=1e-6)
    assert worst == 57


def test_a_deviation_after_the_held_cycles_is_not_counted():
    bump = lambda n: np.where(n == 205, 0.1, 0.0)
    time, output, inputs, stage = waveform(extra=bump)
    error, _ = track(time, output, inputs, stage)
    assert error == pytest.approx(0, abs=1e-9)


def test_an_inverted_output_fails_by_far():
    time, output, inputs, stage = waveform(invert=True)
    error, _ = track(time, output, inputs, stage)
    assert error > 60


def test_sampling_in_p1_would_be_caught(monkeypatch):
    time, output, inputs, stage = waveform()
    monkeypatch.setattr(step, "SAMPLE_LEAD_S", PERIOD / 2 + 50e-9)
    error, _ = track(time, output, inputs, stage)
    assert error > 10


def test_a_half_sized_gain_capacitor_is_caught():
    wrong = {"p": dict(HALF, I=15 * UNIT), "n": dict(HALF, I=15 * UNIT)}
    time, output, inputs, stage = waveform()
    error, _ = track(time, output, inputs, stage, wrong)
    assert error > 10


def test_offset_settling_before_the_step_is_not_tracking_error():
    drift = (2e-4, -1e-4)
    time, output, inputs, stage = waveform(drift=drift, drift_from=10, offset=0.0)
    error, worst, fit = step.tracking(time, output, inputs, CAPS, PERIOD, STEP_TIME, stage)
    assert error == pytest.approx(0, abs=1e-6)
    assert fit["drift"] == pytest.approx(drift, rel=1e-6)
    # the settling alone is well over the typical limit
    quiet = waveform(drift=drift, drift_from=10)[1] - waveform()[1]
    assert 100 * np.max(np.abs(quiet)) / 1.2 > 0.3


def test_a_drift_that_starts_with_the_step_is_counted():
    time, output, inputs, stage = waveform(drift_after=(2e-4, 0.0))
    error, _ = track(time, output, inputs, stage)
    assert error > 0.3


def test_the_settled_offset_follows_from_the_first_drift():
    assert step.settled_offset(CAPS, (6e-5, 0.0)) == pytest.approx(246 / 6 * 6e-5, rel=1e-9)


def test_a_first_stage_that_does_not_follow_the_filter_fails():
    time, output, inputs, stage = waveform()
    noise = np.random.default_rng(1).normal(0, 0.01, len(time))
    with pytest.raises(runfiles.RunError, match="before the step"):
        track(time, output, inputs, stage + noise)


def test_a_step_too_early_for_the_offset_fit_fails():
    time, output, inputs, stage = waveform()
    with pytest.raises(runfiles.RunError, match="too few samples"):
        step.tracking(time, output, inputs, CAPS, PERIOD, 10 * PERIOD, stage)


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
    time, output, inputs, stage = waveform()
    with pytest.raises(runfiles.RunError, match="full-scale"):
        track(time, output, inputs * 0.1, stage)


def test_a_run_that_ends_early_fails():
    time, output, inputs, stage = waveform(cycles=150)
    with pytest.raises(runfiles.RunError, match="outside the run"):
        track(time, output, inputs, stage)


def test_peaks_are_taken_over_the_held_cycles_only():
    time = np.arange(0, 300 * PERIOD, PERIOD / 10)
    early = np.where(time < 20 * PERIOD, 0.9, 0.0)
    late = np.where((time > 100 * PERIOD) & (time < 101 * PERIOD), -0.4, 0.1)
    out_a, out_b = step.peaks(time, [early + late, late], PERIOD, STEP_TIME)
    assert out_a == pytest.approx(0.4)
    assert out_b == pytest.approx(0.4)


def test_a_step_of_half_the_full_scale_fails():
    time, output, inputs, stage = waveform()
    with pytest.raises(runfiles.RunError, match="full-scale"):
        track(time, output, inputs * 0.5, stage)


# The model on the same transient

def test_hold_release_is_the_cycle_of_its_first_fall():
    time = np.arange(0, 20 * PERIOD, PERIOD / 100)
    hold = np.where((time > 2 * PERIOD) & (time < 9.5 * PERIOD), 1.8, 0.0)
    assert step.release_cycle(time, hold, PERIOD, 1.8) == 9


@pytest.mark.parametrize("hold", [np.zeros(2000), np.full(2000, 1.8)])
def test_a_hold_that_never_opens_fails(hold):
    time = np.arange(2000) * PERIOD / 100
    with pytest.raises(runfiles.RunError):
        step.release_cycle(time, hold, PERIOD, 1.8)


def test_the_model_takes_the_input_at_the_end_of_each_phase():
    time = np.arange(0, 5 * PERIOD, PERIOD / 1000)
    inputs = time / PERIOD
    sampled = step.model_inputs(time, inputs, PERIOD, 3)
    lead = step.SAMPLE_LEAD_S / PERIOD
    assert sampled == pytest.approx(np.array([[0.5, 1.0], [1.5, 2.0], [2.5, 3.0]]) - lead, abs=1e-9)


@pytest.mark.parametrize("late", [False, True])
def test_difference_is_the_worst_of_the_held_cycles_in_either_order(late):
    modelled = np.zeros(60)
    transistors = np.zeros(60)
    transistors[15 if late else 12] = -0.0024
    transistors[12 if late else 15] = 0.0012
    # a larger difference before the step does not count
    transistors[5] = 0.1
    error, cycle = step.difference(transistors, modelled, 10, cycles=40)
    assert error == pytest.approx(0.2, rel=1e-9)
    assert cycle == (5 if late else 2)


def test_difference_refuses_a_short_model_run():
    with pytest.raises(runfiles.RunError):
        step.difference(np.zeros(60), np.zeros(30), 10, cycles=40)


def test_agreement_refuses_a_run_that_ends_early():
    time = np.arange(0, 100 * PERIOD, PERIOD / 100)
    zeros = np.zeros_like(time)
    with pytest.raises(runfiles.RunError, match="ends before"):
        step.agreement("unused", "unused", "unused", 1.8, time, zeros, zeros, zeros, PERIOD, STEP_TIME)
