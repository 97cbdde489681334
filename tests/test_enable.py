import numpy as np
import pytest

from colnotch import enable

PERIOD = 1e-6


def trace(starts, levels, taus, stop, step=1e-8):
    """Common-mode traces that relax exponentially from a start level after each enable."""
    time = np.arange(0, stop + step / 2, step)
    common = np.full_like(time, 0.9)
    for (start, end), level, tau in zip(starts, levels, taus):
        inside = (time >= start) & (time < end)
        common[inside] = 0.9 + (level - 0.9) * np.exp(-(time[inside] - start) / tau)
    return time, common


def test_settling_counts_cycles_of_the_slow_enable_in_either_order():
    enables = [(2e-6, 40e-6), (50e-6, 200e-6)]
    # 100 mV relaxing with 2 cycles: under 5 mV after 2 ln 20 = 6.0 cycles
    fast = trace(enables, [1.0, 1.0], [2 * PERIOD, 2 * PERIOD], 200e-6)
    slow = trace(enables, [1.0, 1.0], [2 * PERIOD, 4 * PERIOD], 200e-6)
    time = fast[0]
    vcm = np.full_like(time, 0.9)
    for order in ([fast[1], slow[1]], [slow[1], fast[1]]):
        worst, offset, each = enable.settling(time, order, vcm, PERIOD, enables, 200e-6)
        assert worst == pytest.approx(4 * np.log(20), abs=1.0)
        assert offset == pytest.approx(0, abs=1e-6)


def test_a_level_off_vcm_never_settles():
    enables = [(2e-6, 40e-6), (50e-6, 200e-6)]
    time, common = trace(enables, [1.0, 1.0], [2 * PERIOD, 2 * PERIOD], 200e-6)
    common = common + 0.2
    worst, offset, _ = enable.settling(time, [common], np.full_like(time, 0.9), PERIOD, enables, 200e-6)
    assert offset == pytest.approx(0.2, abs=1e-6)
    assert worst > 140


def test_a_drift_through_the_end_counts_as_unsettled():
    enables = [(2e-6, 40e-6), (50e-6, 200e-6)]
    time = np.arange(0, 200e-6, 1e-8)
    common = 0.9 + 0.02 * np.where(time < 50e-6, 0.0, (time - 50e-6) / 150e-6)
    worst, _, each = enable.settling(time, [common], np.full_like(time, 0.9), PERIOD, enables, time[-1])
    # the first enable sits 20 mV under the final level throughout
    assert each[0] == pytest.approx(38, abs=1)


def test_missing_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(enable.runfiles.RunError):
        enable.main()


def test_garbled_waveform(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("period_s = 1e-6\nenable1_s = 2e-6\ndisable_s = 4e-5\nenable2_s = 5e-5\n")
    (tmp_path / "enable.dat").write_text("0 0.9 0 0.9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(enable.runfiles.RunError):
        enable.main()
