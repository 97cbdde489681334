import numpy as np
import pytest

from colnotch import runfiles, sequence

PERIOD = 1e-6
SUPPLY = 1.8


def waves(cycles=40, enable=2e-6, run_delay=1.5, hold_cycles=8, extra=(), drops=(), skip=()):
    """hold, run and p1 of an ideal sequencer; extra holds, run drops and skipped p1 pulses
    are given as cycle numbers counted from the rise of run."""
    time = np.arange(0, enable + cycles * PERIOD, PERIOD / 100)
    start = enable + run_delay * PERIOD
    since = (time - start) / PERIOD
    run = np.where(since >= 0, SUPPLY, 0.0)
    hold = np.where(since < hold_cycles, SUPPLY, 0.0)
    for cycle in extra:
        hold[(since >= cycle) & (since < cycle + 8)] = SUPPLY
    for cycle in drops:
        run[(since >= cycle) & (since < cycle + 1)] = 0.0
    phase_time = (time / PERIOD) % 1
    phase = np.where((since >= 0) & (phase_time > 0.05) & (phase_time < 0.45), SUPPLY, 0.0)
    for cycle in skip:
        whole = np.floor(since) == cycle
        phase[whole] = 0.0
    return time, hold, run, phase


def test_a_clean_sequence_counts_nothing():
    time, hold, run, phase = waves()
    first, extra, drops, missed, cycles = sequence.count(time, hold, run, phase, SUPPLY, PERIOD, 2e-6)
    assert first == pytest.approx(8.0, abs=0.02)
    assert (extra, drops, missed) == (0, 0, 0)
    assert cycles > 20


def test_a_second_hold_a_run_drop_and_a_lost_phase_are_each_counted():
    time, hold, run, phase = waves(extra=(20,), drops=(12, 30), skip=(25,))
    first, extra, drops, missed, _ = sequence.count(time, hold, run, phase, SUPPLY, PERIOD, 2e-6)
    assert first == pytest.approx(8.0, abs=0.02)
    assert extra == 1
    assert drops == 2
    assert missed == 1


def test_a_short_first_hold_is_measured():
    time, hold, run, phase = waves(hold_cycles=3)
    assert sequence.count(time, hold, run, phase, SUPPLY, PERIOD, 2e-6)[0] == pytest.approx(3.0, abs=0.02)


def test_a_sequencer_that_never_starts_fails():
    time, hold, run, phase = waves()
    with pytest.raises(runfiles.RunError):
        sequence.count(time, hold, np.zeros_like(run), phase, SUPPLY, PERIOD, 2e-6)
    with pytest.raises(runfiles.RunError):
        sequence.count(time, np.full_like(hold, SUPPLY), run, phase, SUPPLY, PERIOD, 2e-6)


def test_a_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "sequence.dat"
    path.write_text("0 0 0 1.8\n1e-9 0.1 1e-9\n")
    with pytest.raises(runfiles.RunError):
        runfiles.waveforms(path, 3)


def edge_times(cycles=20, start=5e-6, points=10, skip=()):
    """Time points of a run whose clock edges (5 ns) each hold points steps, except those in skip."""
    quiet = np.arange(0, start + cycles * PERIOD, 50e-9)
    edges = start + np.arange(2 * cycles) * PERIOD / 2
    inner = [edge + np.arange(1, points) * 5e-9 / points
             for index, edge in enumerate(edges) if index not in skip]
    return np.unique(np.concatenate([quiet, edges, edges + 5e-9] + inner))


def test_clock_edges_with_fine_steps_are_not_coarse():
    coarse, sparsest, edges = sequence.coarse_edges(edge_times(), 5e-6, PERIOD, 5e-9)
    assert (coarse, sparsest) == (0, 9)
    assert edges == 40


def test_an_edge_crossed_in_one_step_is_counted():
    coarse, sparsest, _ = sequence.coarse_edges(edge_times(skip=(7, 12)), 5e-6, PERIOD, 5e-9)
    assert (coarse, sparsest) == (2, 0)


def test_an_edge_crossed_in_two_steps_is_counted():
    time = edge_times(skip=(4,))
    time = np.unique(np.append(time, 5e-6 + 2 * PERIOD + 2.5e-9))
    coarse, sparsest, _ = sequence.coarse_edges(time, 5e-6, PERIOD, 5e-9)
    assert (coarse, sparsest) == (1, 1)


def test_a_run_that_ends_before_the_clock_starts_fails():
    with pytest.raises(runfiles.RunError, match="no whole clock edge"):
        sequence.coarse_edges(np.linspace(0, 4e-6, 100), 5e-6, PERIOD, 5e-9)
