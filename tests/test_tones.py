import math

import numpy as np
import pytest

from colnotch import calc, model, notch, runfiles, thd, tones

CLOCK = calc.CLOCK


def cycles(count, start=0):
    return (np.arange(start, start + count) + 1) / CLOCK


def test_harmonics_of_a_known_record():
    times = cycles(512)
    samples = (0.6 * np.sin(2 * math.pi * 1e3 * times) + 6e-5 * np.cos(2 * math.pi * 2e3 * times)
               + 6e-6 * np.sin(2 * math.pi * 5e3 * times))
    levels = tones.harmonics_dbc(samples, 1e3, 5)
    assert levels[0] == pytest.approx(-80.0, abs=1e-6)
    assert levels[3] == pytest.approx(-100.0, abs=1e-6)
    assert min(levels[1:3]) < -250
    total, orders = thd.figures(samples)
    assert total == pytest.approx(10 * math.log10(1e-8 + 1e-10), abs=1e-6)
    assert orders == levels


def test_harmonics_refuse_a_record_of_broken_periods():
    with pytest.raises(model.ModelError):
        tones.harmonics_dbc(np.sin(2 * math.pi * 1e3 * cycles(500)), 1e3, 5)


def test_harmonics_refuse_a_record_without_the_tone():
    with pytest.raises(tones.ToneError):
        tones.harmonics_dbc(np.zeros(512), 1e3, 5)


def two_tones(times, residual, gain=0.98, pole=None, transient=0.05, offset=2e-3):
    """Input and output of a notch with the given residual at 60 Hz, and the poles' transient."""
    inputs = 0.45 * np.sin(2 * math.pi * 60 * times) + 0.15 * np.cos(2 * math.pi * 1e3 * times + 0.3)
    notch_part = abs(residual) * gain * 0.45 * np.sin(2 * math.pi * 60 * times + np.angle(residual))
    outputs = notch_part + gain * 0.15 * np.cos(2 * math.pi * 1e3 * times + 0.3 - 0.2) + offset
    if pole is not None:
        outputs = outputs + transient * (pole ** np.arange(len(times)) * np.exp(0.7j)).real
    return inputs, outputs


@pytest.mark.parametrize("residual", [1.1e-4 + 1.7e-4j, -3e-5 + 2e-4j, 2e-4 - 4e-5j])
def test_notch_residual_with_the_transient_in_the_record(residual):
    times = cycles(notch.RECORD_CYCLES, 808)
    # poles 0.3% off the designed ones, as the corners move them
    pole = tones.start_pole(calc.POLE_FREQUENCY * 1.003, calc.POLE_Q * 0.997)
    inputs, outputs = two_tones(times, residual, pole=pole, transient=0.02)
    found, fitted, departure = notch.short_residual(times, inputs, outputs)
    assert abs(found - residual) < 1e-3 * abs(residual)
    assert abs(fitted - pole) < 1e-7
    assert departure < 1e-9
    assert tones.attenuation_db(found) == pytest.approx(-20 * math.log10(abs(residual)), abs=0.01)


def test_in_phase_and_quadrature_are_not_swapped():
    times = cycles(1000, 808)
    inputs, outputs = two_tones(times, 1e-4)
    assert notch.short_residual(times, inputs, outputs)[0].real == pytest.approx(1e-4, rel=1e-3)
    inputs, outputs = two_tones(times, 1e-4j)
    assert notch.short_residual(times, inputs, outputs)[0].imag == pytest.approx(1e-4, rel=1e-3)


def test_a_transient_left_out_of_the_fit_would_spoil_the_figure():
    times = cycles(1000, 808)
    pole = tones.start_pole()
    inputs, outputs = two_tones(times, 2e-4j, pole=pole, transient=0.02)
    frequencies = (60.0, 1e3)
    plain = tones.least_squares(times, outputs, frequencies)[0]
    x = tones.phasors(tones.least_squares(times, inputs, frequencies)[0], frequencies)
    y = tones.phasors(plain, frequencies)
    plain_residual = (y[0] / x[0]) / abs(y[1] / x[1])
    assert abs(plain_residual - 2e-4j) > 0.5 * 2e-4


def test_notch_residual_refuses_a_record_without_the_reference():
    times = cycles(1000, 808)
    inputs = 0.45 * np.sin(2 * math.pi * 60 * times)
    with pytest.raises(tones.ToneError):
        notch.short_residual(times, inputs, 1e-4 * inputs)


def test_holds_after_release_are_counted():
    period = 1 / CLOCK
    time = np.linspace(0, 40 * period, 4001)
    hold = np.where(time < 9.5 * period, 1.8, 0.0)
    assert tones.holds_after(time, hold, 1.8, 9, period) == 0
    hold[(time > 20 * period) & (time < 21 * period)] = 1.8
    hold[(time > 30 * period) & (time < 31 * period)] = 1.8
    assert tones.holds_after(time, hold, 1.8, 9, period) == 2


def test_window_must_lie_inside_the_run():
    period = 1 / CLOCK
    time = np.linspace(0, 1324 * period, 10)
    found = tones.window(9, thd.SETTLE_CYCLES, thd.RECORD_CYCLES, period, time)
    assert found[0] == 9 + 1 + thd.SETTLE_CYCLES and len(found) == thd.RECORD_CYCLES
    with pytest.raises(tones.ToneError):
        tones.window(20, thd.SETTLE_CYCLES, thd.RECORD_CYCLES, period, time)


def test_samples_fall_before_the_clock_edge():
    period = 1 / CLOCK
    assert tones.end_of_p2([0, 9], period) == pytest.approx([period - 50e-9, 10 * period - 50e-9])


def test_the_benches_refuse_to_run_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(runfiles.RunError):
        tones.run(thd.DECK_SOURCE, thd.WAVES)


def test_distortion_is_read_without_the_poles_transient():
    times = cycles(512, 1298)
    pole = tones.start_pole(calc.POLE_FREQUENCY * 0.998, calc.POLE_Q * 1.002)
    clean = 0.3 * np.sin(2 * math.pi * 1e3 * times) + 3e-7 * np.sin(2 * math.pi * 3e3 * times)
    samples = clean + 30e-6 * (pole ** np.arange(512) * np.exp(0.4j)).real + 1e-3
    assert thd.figures(samples)[0] > -115
    settled, transient, departure = thd.settled(times, samples)
    assert departure < 1e-9
    assert transient == pytest.approx(30e-6, rel=1e-3)
    total, orders = thd.figures(settled)
    assert total == pytest.approx(-120.0, abs=0.1)
    assert orders[1] == pytest.approx(-120.0, abs=0.1)


def test_notch_fit_refuses_a_record_that_wanders():
    times = cycles(1000, 808)
    inputs, outputs = two_tones(times, 2e-4j)
    # charge kicks at random cycles, which the poles turn into a wander of some 4 uV rms
    kicks = np.random.default_rng(7).normal(0.0, 1e-6, len(times))
    pole = tones.start_pole()
    wander = np.zeros(len(times))
    for n in range(2, len(times)):
        wander[n] = kicks[n] + 2 * pole.real * wander[n - 1] - abs(pole) ** 2 * wander[n - 2]
    with pytest.raises(tones.ToneError, match="cannot resolve|not the filter.s"):
        notch.short_residual(times, inputs, outputs + wander)


def test_a_transient_fit_far_from_the_filters_poles_fails():
    times = cycles(1000, 808)
    inputs, outputs = two_tones(times, 2e-4j, pole=tones.start_pole(400.0, 3.0), transient=0.02)
    with pytest.raises(tones.ToneError, match="not the filter's"):
        notch.short_residual(times, inputs, outputs)


# Breakpoints at the clock generator's edges

PERIOD = 1 / calc.CLOCK


def square_phases(offsets_ns, cycles=tones.EDGE_CYCLES, jitter_ns=0.0, vdd=1.8):
    """Eight phases that rise and fall at given offsets after the clock's edges, with 0.2 ns
    ramps resolved on a fine time axis around each edge."""
    rng = np.random.default_rng(1)
    edges = []
    for cycle in range(cycles):
        for index, (rise, fall) in enumerate(offsets_ns):
            edges.append((index, cycle * PERIOD + rise * 1e-9 + jitter_ns * 1e-9 * rng.random(), 1))
            edges.append((index, cycle * PERIOD + PERIOD / 2 + fall * 1e-9, 0))
    times = np.unique(np.concatenate([np.linspace(0, cycles * PERIOD, 20001)]
                                     + [e[1] + np.linspace(-0.2e-9, 0.2e-9, 9) for e in edges]))
    phases = []
    for index in range(len(offsets_ns)):
        level = np.zeros_like(times)
        for _, when, up in sorted((e for e in edges if e[0] == index), key=lambda e: e[1]):
            ramp = np.clip((times - when) / 0.2e-9 + 0.5, 0, 1)
            level = np.where(times >= when - 0.1e-9, ramp * vdd if up else (1 - ramp) * vdd, level)
        phases.append(level)
    return times, phases


OFFSETS_NS = [(44.3, 3.6), (3.5, 44.2), (44.7, 19.1), (19.0, 44.3),
              (44.4, 3.7), (3.4, 44.1), (44.8, 19.2), (18.8, 44.5)]


def test_edge_offsets_and_groups_find_where_the_phases_switch():
    times, phases = square_phases(OFFSETS_NS)
    found = tones.edge_offsets(times, phases, PERIOD, 1.8)
    expected = sorted(offset * 1e-9 for pair in OFFSETS_NS for offset in pair)
    assert sorted(found) == pytest.approx(expected, abs=0.02e-9)
    centres = tones.groups(found)
    assert [round(1e9 * centre) for centre in centres] == [4, 19, 44]


def test_edge_offsets_refuse_edges_that_wander():
    times, phases = square_phases(OFFSETS_NS, jitter_ns=2.0)
    with pytest.raises(runfiles.RunError):
        tones.edge_offsets(times, phases, PERIOD, 1.8)


def test_breakpoints_around_each_group_of_edges_in_both_halves():
    offsets = tones.around([3.6e-9, 44.4e-9])
    assert len(offsets) == 18 and min(offsets) == pytest.approx(1.6e-9)
    lines = tones.breakpoints(offsets, PERIOD)
    points = [float(word) for word in lines[1].split("pwl(")[1].split(")")[0].split()[0::2]]
    assert points[0] == 0 and points[-1] == pytest.approx(1.25 * PERIOD)
    # the part that repeats, from a quarter period on, holds both clock edges' groups once
    repeated = [point for point in points if PERIOD / 4 < point < 1.25 * PERIOD]
    for edge in (PERIOD / 2, PERIOD):
        for offset in offsets:
            assert sum(abs(point - edge - offset) < 1e-15 for point in repeated) == 1
    assert float(lines[1].split("r=")[1]) == pytest.approx(PERIOD / 4)
    with pytest.raises(runfiles.RunError):
        tones.breakpoints([PERIOD / 3], PERIOD)


def test_edge_deck_runs_the_same_deck_short_and_writes_the_phases():
    deck = "\n".join(["title", ".param cycles=2412", ".save v(outp) v(outn)", ".tran 2n 1m 0 200n",
                      ".control", "run", "wrdata notch.dat v(outp)-v(outn)", ".endc", ".end"])
    short = tones.edge_deck(deck, tones.grid(), PERIOD)
    assert f".param cycles={tones.EDGE_CYCLES}" in short
    assert ".save v(xdut.p1) v(xdut.p1_n)" in short and "wrdata edges.dat v(xdut.p1)" in short
    assert short.index("vbrk") < short.index(".save")
    assert "notch.dat" not in short
    with pytest.raises(runfiles.RunError):
        tones.with_lines("title\n.end", ["x"])
