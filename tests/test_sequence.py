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
