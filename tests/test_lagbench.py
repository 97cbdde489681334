import numpy as np
import pytest

from colnotch import capbench, lagbench, runfiles, step

TIMING = capbench.Timing()


def test_top_without_clocks_drops_the_sequencer_and_clock_generator():
    text, ports = lagbench.top_without_clocks()
    lines = [line.split()[0].lower() for line in text.splitlines() if line.split()]
    assert "xseq" not in lines and "xclkgen" not in lines
    assert "xcore" in lines and "xota2" in lines and "xcmfb2" in lines
    assert text.splitlines()[0].split()[1] == lagbench.CELL
    assert text.splitlines()[0].split()[2:] == ports + list(lagbench.PHASES)
    assert lines[-1] == ".ends"


def test_top_without_clocks_refuses_a_top_level_without_them():
    text = capbench.TOP.read_text()
    without = "\n".join(line for line in text.splitlines() if not line.startswith("xclkgen"))
    with pytest.raises(runfiles.RunError):
        lagbench.top_without_clocks(without)


def test_deck_drives_phases_hold_ramp_and_adc_load():
    text = lagbench.deck("header.spice", "cells.spice", 1.8)
    for name in lagbench.PHASES:
        assert any(line.split()[:2] == [f"V{name}", name] for line in text.splitlines())
    assert "Cadcp outp 0 2e-12" in text and "Cadcn outn 0 2e-12" in text
    assert "wrdata lag.dat v(outn)-v(outp) v(xf.s2n)-v(xf.s2p)" in text
    # the ramp rises from the start of its cycle at the set rate, split over the two inputs
    line = next(line for line in text.splitlines() if line.startswith("Vinp"))
    points = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
    (t0, v0), (t1, v1), (t2, v2) = zip(points[0::2], points[1::2])
    assert t1 == pytest.approx(TIMING.phase_start(lagbench.RAMP_CYCLE, "p1"))
    assert 2 * (v2 - v1) / (t2 - t1) == pytest.approx(lagbench.RAMP_V_PER_S, rel=1e-6)
    assert v0 == v1 == pytest.approx(0.9)


def synthetic(lag_p1, lag_p2, gain=4000.0, offset=2e-4, rate=-1e4, table_offset=-3e-3):
    """v2 and vid2 of an OTA with an offset that needs lag times its output's rate at each phase
    end; o2 is still until the ramp's cycle and ramps after it. The sweep's table has an offset
    of its own, as in a mismatch sample."""
    time = np.linspace(0, 5 * TIMING.period, 50001)
    start = TIMING.phase_start(lagbench.RAMP_CYCLE, "p1")
    output = 0.01 + rate * np.clip(time - start, 0, None)
    moving = np.gradient(output, time)
    ends = lagbench.instants(TIMING)
    halves = np.mod(time, TIMING.period) < TIMING.period / 2
    lag = np.where(halves, lag_p1, lag_p2)
    error = offset + output / gain + lag * moving
    outputs = np.linspace(-0.8, 0.8, 81)
    assert ends[0] > start
    return time, output, error, (table_offset, outputs, np.full(81, gain))


def test_lags_reads_a_known_lag_at_each_phase_end():
    time, output, error, table = synthetic(1.37e-7, 1.54e-7)
    found = lagbench.lags(time, output, error, table, TIMING)
    assert found == pytest.approx((1.37e-7, 1.54e-7), rel=1e-6)


def test_lags_refuses_an_output_that_does_not_move():
    time, output, error, table = synthetic(1.37e-7, 1.54e-7, rate=0.0)
    with pytest.raises(runfiles.RunError):
        lagbench.lags(time, output, error, table, TIMING)


def test_lags_refuses_a_lead():
    time, output, error, table = synthetic(-1e-7, 1.54e-7)
    with pytest.raises(runfiles.RunError):
        lagbench.lags(time, output, error, table, TIMING)


def test_model_rates_read_a_sines_derivative():
    period = 7.8125e-6
    time = np.linspace(0, 20 * period, 200001)
    signal = 0.3 * np.sin(2 * np.pi * 1000 * time)
    rates = step.model_rates(time, signal, period, 19)
    instants = step.phase_ends(period, 19)
    expected = 0.3 * 2 * np.pi * 1000 * np.cos(2 * np.pi * 1000 * instants)
    assert np.allclose(rates, expected, rtol=1e-4, atol=1e-3)
