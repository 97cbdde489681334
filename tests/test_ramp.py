import numpy as np
import pytest

from colnotch import ramp

PERIOD = 1e-6
RAMP_END = 10e-6
STEP = 1e-8


def axis(stop=60e-6):
    return np.arange(0, stop + STEP / 2, STEP)


def traces(time, run_at=12e-6, hold_cycles=8, decays=None):
    """A ramp to 1.8 V, run rising at run_at, hold for hold_cycles after it, and recovering traces."""
    supply = np.minimum(time / RAMP_END, 1.0) * 1.8
    out = {name: np.zeros_like(time) for name in ramp.SIGNALS}
    out["vdd"] = supply
    out["vcm"] = supply / 2
    out["vcmi"] = np.full_like(time, 0.5)
    out["run"] = np.where(time >= run_at, supply, 0.0)
    out["hold"] = np.where(time < run_at + hold_cycles * PERIOD, supply, 0.0)
    for name, level in ramp.LEVELS.items():
        out[name] = np.zeros_like(time) if level is None else out[level].copy()
    for name, (start, tau) in (decays or {}).items():
        out[name] = out[name] + start * np.exp(-np.maximum(time - RAMP_END, 0) / tau)
    return out


def figures(time, out):
    return dict(ramp.report(time, out, PERIOD, RAMP_END))


def test_first_rise_takes_the_rising_edge():
    time = axis(20e-6)
    supply = np.full_like(time, 1.8)
    level = np.where((time > 3e-6) & (time < 5e-6), 0.0, 1.8)
    level[time < 1e-6] = 0.0
    assert ramp.first_rise(time, level, supply) == pytest.approx(1e-6, abs=2 * STEP)


def test_no_level_counts_while_the_supply_is_low():
    time = axis(20e-6)
    supply = np.minimum(time / RAMP_END, 1.0) * 1.8
    level = np.where(time < 15e-6, 0.6 * supply, 0.0) + np.where(time >= 16e-6, 1.8, 0.0)
    # 60% of a supply under 0.9 V is not yet high
    assert ramp.first_rise(time, level, supply) == pytest.approx(5e-6, abs=2 * STEP)


def test_a_run_that_never_rises_fails():
    time = axis(20e-6)
    with pytest.raises(ramp.runfiles.RunError):
        ramp.first_rise(time, np.zeros_like(time), np.full_like(time, 1.8))


def test_hold_counts_cycles_while_run_is_high():
    time = axis()
    out = traces(time, run_at=12e-6, hold_cycles=8)
    found = figures(time, out)
    assert found["hold_cycles"] == pytest.approx(8, abs=0.05)
    assert found["run_rise_us"] == pytest.approx(12, abs=0.05)
    assert found["run_at_ramp_end"] == 0
    assert found["hold_at_ramp_end"] == 1


def test_no_hold_when_the_flip_flops_wake_past_it():
    time = axis()
    out = traces(time, run_at=5e-6, hold_cycles=0)
    found = figures(time, out)
    assert found["hold_cycles"] == pytest.approx(0, abs=0.05)
    assert found["run_at_ramp_end"] == 1
    assert found["hold_at_ramp_end"] == 0


def test_recovery_counts_cycles_to_the_band_and_keeps_each_trace_apart():
    time = axis(60e-6)
    # 100 mV relaxing with 2 cycles is inside 5 mV after 2 ln 20 = 6.0 cycles, with 4 cycles after 12.0
    out = traces(time, decays={"s1_common": (0.1, 2 * PERIOD), "s2_common": (-0.1, 4 * PERIOD)})
    found = figures(time, out)
    assert found["s1_common_cycles"] == pytest.approx(2 * np.log(20), abs=1.0)
    assert found["s2_common_cycles"] == pytest.approx(4 * np.log(20), abs=1.0)
    assert found["s1_common_offset_mv"] == pytest.approx(0, abs=0.01)
    assert found["out_diff_cycles"] < 1


def test_offset_and_drift_carry_their_sign():
    time = axis(60e-6)
    out = traces(time)
    out["s2_common"] = out["s2_common"] - 0.02
    out["out_common"] = out["out_common"] + 0.1e-3 * (time / PERIOD)
    found = figures(time, out)
    assert found["s2_common_offset_mv"] == pytest.approx(-20, abs=0.01)
    # 0.1 mV a cycle over the last 20 cycles
    assert found["out_common_drift_mv"] == pytest.approx(2, abs=0.01)


def test_missing_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(ramp.runfiles.RunError):
        ramp.main()


def test_garbled_waveform(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("period_s = 1e-6\nramp_end_s = 1e-5\n")
    (tmp_path / "ramp.dat").write_text("0 0.9 0 0.9\n1e-6 0.9 1e-6 0.9\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ramp.runfiles.RunError):
        ramp.main()


def test_missing_figure(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text("period_s = 1e-6\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(ramp.runfiles.RunError):
        ramp.main()


def test_a_run_too_short_fails():
    time = axis(25e-6)
    with pytest.raises(ramp.runfiles.RunError):
        figures(time, traces(time))
