import dataclasses
import math

import numpy as np
import pytest

from colnotch import calc, model, runfiles

CLOCK = calc.CLOCK


def caps():
    return calc.table_values(calc.read_table())


def samples(frequency, amplitude, count, phase=0.0):
    return amplitude * np.sin(2 * math.pi * frequency * np.arange(count) / CLOCK + phase)


# Tones, attenuation and THD

def test_tone_reads_amplitude_of_coherent_sine():
    assert abs(model.tone(samples(1000, 0.3, 1280, 0.4), 1000)) == pytest.approx(0.3, rel=1e-12)


def test_tone_refuses_record_without_whole_periods():
    with pytest.raises(runfiles.RunError):
        model.tone(samples(60, 0.3, 6000), 60)


def test_attenuation_is_reference_gain_over_notch_gain():
    notch_in, reference_in = samples(60, 0.6, 6400), samples(1000, 0.6, 6400)
    notch_out = 0.5e-3 * samples(60, 0.6, 6400, 1.0)
    reference_out = 0.5 * samples(1000, 0.6, 6400, -0.3)
    assert model.attenuation_db(notch_in, notch_out, reference_in, reference_out) == pytest.approx(60, abs=1e-9)
    # swapped, the sign turns
    assert model.attenuation_db(reference_in, reference_out, notch_in, notch_out,
                                notch=1000, reference=60) == pytest.approx(-60, abs=1e-9)


def test_attenuation_uses_the_notch_bin_not_a_neighbour():
    notch_in = samples(60, 0.6, 6400)
    reference = samples(1000, 0.6, 6400)
    # a large tone one bin away must not count at 60 Hz
    notch_out = 1e-4 * samples(60, 0.6, 6400) + 0.1 * samples(80, 1.0, 6400)
    assert model.attenuation_db(notch_in, notch_out, reference, reference) == pytest.approx(80, abs=1e-6)


def test_thd_sums_every_harmonic():
    fundamental = samples(1000, 1.0, 1280)
    second = 1e-3 * samples(2000, 1.0, 1280, 0.2)
    third = math.sqrt(10) * 1e-4 * samples(3000, 1.0, 1280, 1.1)
    expected = 10 * math.log10(1e-6 + 1e-7)
    assert model.thd_dbc(fundamental + second + third, 1000) == pytest.approx(expected, abs=1e-6)
    # a factor of 2 in one harmonic moves the sum by several dB
    assert model.thd_dbc(fundamental + 2 * second, 1000) == pytest.approx(-60 + 20 * math.log10(2), abs=1e-6)


def test_thd_counts_the_nyquist_harmonic_once():
    fundamental = samples(1000, 1.0, 1280)
    nyquist = 1e-3 * np.cos(math.pi * np.arange(1280))
    assert model.thd_dbc(fundamental + nyquist, 1000) == pytest.approx(-60, abs=1e-6)


def test_thd_ignores_offset_and_tones_between_harmonics():
    fundamental = samples(1000, 1.0, 1280)
    clean = fundamental + 1e-3 * samples(2000, 1.0, 1280)
    noisy = clean + 0.05 + 1e-2 * samples(1500, 1.0, 1280)
    assert model.thd_dbc(noisy, 1000) == pytest.approx(model.thd_dbc(clean, 1000), abs=1e-9)


# Q

def step_response(values, before=10, cycles=700):
    vin = np.r_[np.zeros(before), np.full(cycles - before, 1e-3)]
    return -calc.ideal_response(values, vin, rest=False)[1]


def test_pole_q_of_a_known_biquad():
    values = caps()
    expected = calc.pole_frequency_q(calc.ideal_poles(values))
    frequency, q = model.pole_q(step_response(values), 13, 610)
    assert q == pytest.approx(expected[1], rel=1e-9)
    assert frequency == pytest.approx(expected[0], rel=1e-9)
    assert q == pytest.approx(calc.POLE_Q, rel=2e-3)


def test_pole_q_refuses_a_response_of_other_order():
    response = step_response(caps())
    response[300:] += 1e-4 * np.cos(0.7 * np.arange(len(response) - 300))
    with pytest.raises(runfiles.RunError):
        model.pole_q(response, 13, 610)


def test_pole_q_refuses_too_short_a_response():
    with pytest.raises(runfiles.RunError):
        model.pole_q(step_response(caps(), cycles=100), 13, 610)


# OTA table

def test_gain_table_gives_offset_and_gains():
    output = np.linspace(-0.8, 0.8, 81)
    offset, small = 1.5e-3, 4000.0
    applied = offset + output / small * (1 + 2 * output ** 2)
    found_offset, outputs, gains = model.gain_table(output, applied)
    assert found_offset == pytest.approx(offset, abs=1e-12)
    assert gains[40] == pytest.approx(small, rel=1e-3)
    assert gains[80] == pytest.approx(small / (1 + 2 * 0.64), rel=1e-9)
    assert gains[0] == pytest.approx(gains[80], rel=1e-9)


def test_gain_table_refuses_a_lost_servo():
    output = np.linspace(-0.8, 0.8, 81)
    applied = output / 4000
    applied[60] = applied[58]
    with pytest.raises(runfiles.RunError):
        model.gain_table(output, applied)


def test_read_sweep_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(runfiles.RunError):
        model.read_sweep(tmp_path / "absent.dat")
    garbled = tmp_path / "ota.dat"
    garbled.write_text("1 2 3\n4 5 6\n7 8 9\n")
    with pytest.raises(runfiles.RunError):
        model.read_sweep(garbled)


# The model in Icarus

def run_model(tmp_path, values, loads, tables, inputs, name="run"):
    parameters = tmp_path / f"{name}.par"
    parameters.write_text(model.parameter_text(0.9, {side: values for side in calc.SIDES}, loads, tables))
    program = model.build(tmp_path)
    return model.simulate(program, tmp_path, parameters, inputs, name)


def flat_tables(gain_value):
    outputs = np.linspace(-1.0, 1.0, 5)
    return [(0.0, outputs, np.full(5, gain_value))] * 2


def node_loads(values, strays):
    first, second = calc.node_loads(values, strays)
    return {"s1p": first * values["D"], "s1n": first * values["D"],
            "s2p": second * values["B"], "s2n": second * values["B"]}


def test_model_follows_the_calculators_charge_equations(tmp_path):
    values = caps()
    strays = dataclasses.replace(calc.Strays(), plate=0.0)
    gain_value = 2000.0
    vin = np.r_[np.zeros(10), np.full(150, 1.2)]
    out, _ = run_model(tmp_path, values, node_loads(values, strays), flat_tables(gain_value),
                       np.column_stack([vin, vin]))
    hold = model.HOLD_CYCLES
    expected = -calc.simulate(calc.state_matrix(values, gain_value, gain_value, strays), vin[hold - 1:])[:, 1]
    assert np.all(out[:hold - 1] == 0)
    assert np.max(np.abs(out[hold - 1:] - expected)) < 1e-12
    # and finite gain is visible at this precision
    ideal = -calc.ideal_response(values, vin[hold - 1:], rest=False)[1]
    assert np.max(np.abs(out[hold - 1:] - ideal)) > 1e-4


def test_model_refuses_a_garbled_parameter_file(tmp_path):
    values = caps()
    parameters = tmp_path / "bad.par"
    text = model.parameter_text(0.9, {side: values for side in calc.SIDES},
                                node_loads(values, calc.Strays()), flat_tables(1e4))
    parameters.write_text(text.replace("G_n", "G_x"))
    program = model.build(tmp_path)
    with pytest.raises(runfiles.RunError):
        model.simulate(program, tmp_path, parameters, np.zeros((20, 2)), "bad")


def test_model_refuses_an_output_outside_the_swept_range(tmp_path):
    values = caps()
    tables = [(0.0, np.linspace(-0.1, 0.1, 5), np.full(5, 1e4))] * 2
    vin = np.r_[np.zeros(10), np.full(40, 1.2)]
    with pytest.raises(runfiles.RunError):
        run_model(tmp_path, values, node_loads(values, calc.Strays()), tables, np.column_stack([vin, vin]))


def test_frequency_response_matches_the_ideal_transfer(tmp_path):
    values = caps()
    parameters = tmp_path / "ideal.par"
    tables = model.ideal_tables(flat_tables(1e4))
    parameters.write_text(model.parameter_text(0.9, {side: values for side in calc.SIDES},
                                               node_loads(values, calc.Strays()), tables))
    program = model.build(tmp_path)
    frequencies = np.array([20.0, 60.0, 61.0, 207.0, 1000.0, 10e3])
    found = model.frequency_response(program, tmp_path, parameters, frequencies, settle=20)
    # outp - outn is minus o2
    expected = -calc.transfer(values, frequencies)
    assert np.max(np.abs(found - expected)) < 1e-9
    assert abs(found[1]) < 1e-3 * abs(found[4])
