import dataclasses
import math

import numpy as np
import pytest

from colnotch import calc, capbench, logic, model, runfiles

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

def named(values):
    return capbench.matrix_of({side: values for side in calc.SIDES})


def phase_loads(values, strays):
    return logic.node_loads({side: values for side in calc.SIDES}, strays)


def write_parameters(tmp_path, matrix, loads, tables, name="run"):
    parameters = tmp_path / f"{name}.par"
    parameters.write_text(model.parameter_text(0.9, matrix, loads, tables))
    return parameters


def run_model(tmp_path, matrix, loads, tables, inputs, name="run"):
    parameters = write_parameters(tmp_path, matrix, loads, tables, name)
    program = model.build(tmp_path)
    return model.simulate(program, tmp_path, parameters, inputs, name)


def flat_tables(gain_value):
    outputs = np.linspace(-1.0, 1.0, 5)
    return [(0.0, outputs, np.full(5, gain_value))] * 2


def planted(matrix, entries):
    """A copy of the matrix with {(terminal, node): (unswitched, switched)} added."""
    copy = dict(matrix)
    for key, (unswitched, switched) in entries.items():
        old = copy[key]
        copy[key] = (old[0] + unswitched, old[1] + switched, old[2])
    return copy


PLATE_STRAYS = dataclasses.replace(calc.Strays(), plate=8e-15)


def test_model_follows_the_calculators_charge_equations(tmp_path):
    # The node-side plate strays leave with their branches every cycle, as in the calculator's leak.
    values = caps()
    gain_value = 2000.0
    vin = np.r_[np.zeros(10), np.full(150, 1.2)]
    out, _ = run_model(tmp_path, named(values), phase_loads(values, PLATE_STRAYS),
                       flat_tables(gain_value), np.column_stack([vin, vin]))
    hold = model.HOLD_CYCLES
    matrix = calc.state_matrix(values, gain_value, gain_value, PLATE_STRAYS)
    expected = -calc.simulate(matrix, vin[hold - 1:])[:, 1]
    assert np.all(out[:hold - 1] == 0)
    assert np.max(np.abs(out[hold - 1:] - expected)) < 1e-12
    # and finite gain is visible at this precision
    ideal = -calc.ideal_response(values, vin[hold - 1:], rest=False)[1]
    assert np.max(np.abs(out[hold - 1:] - ideal)) > 1e-4


def q_change(tmp_path, matrix, loads, gain_value, name):
    """The model's Q at a flat gain over its Q with ideal OTAs, less one."""
    program = model.build(tmp_path)
    small = model.step(model.Q_STEP_V, model.Q_STEP_CYCLE, model.Q_STEP_CYCLE + model.Q_FIT[1] + 1)
    window = (model.Q_STEP_CYCLE + model.Q_FIT[0], model.Q_STEP_CYCLE + model.Q_FIT[1])
    found = []
    for tables, label in ((flat_tables(gain_value), "finite"),
                          (model.ideal_tables(flat_tables(gain_value)), "ideal")):
        parameters = write_parameters(tmp_path, matrix, loads, tables, f"{name}_{label}")
        response = model.simulate(program, tmp_path, parameters, small, f"{name}_{label}")[0]
        found.append(model.pole_q(response, *window)[1])
    return found[0] / found[1] - 1


@pytest.mark.parametrize("plate", [0.0, 8e-15])
def test_q_error_with_node_side_strays_matches_the_calculator(tmp_path, plate):
    values = caps()
    strays = dataclasses.replace(calc.Strays(), plate=plate)
    gain_value = 1000.0
    found = q_change(tmp_path, named(values), phase_loads(values, strays), gain_value, "strays")
    expected = calc.q_error(values, gain_value, gain_value, strays)
    assert found == pytest.approx(expected, rel=0.1)


def test_plate_strays_move_the_q_error_as_the_calculator_does(tmp_path):
    values = caps()
    gain_value = 1000.0
    bare = dataclasses.replace(calc.Strays(), plate=0.0)
    found = [q_change(tmp_path, named(values), phase_loads(values, strays), gain_value, name)
             for strays, name in ((bare, "bare"), (PLATE_STRAYS, "plates"))]
    expected = [calc.q_error(values, gain_value, gain_value, strays) for strays in (bare, PLATE_STRAYS)]
    assert found[1] - found[0] == pytest.approx(expected[1] - expected[0], rel=0.1)


def hand_attenuation(values, switched):
    """Attenuation at infinite gain with a switched term from the input straight into s2.

    It adds (switched / I)(1 - 1/z) to the notch's numerator, which no longer vanishes at 60 Hz.
    """
    k = calc.loop_coefficients(values)
    gains = []
    for frequency in (model.NOTCH_HZ, model.REFERENCE_HZ):
        inverse = np.exp(-2j * np.pi * frequency / CLOCK)
        difference = 1 - inverse
        numerator = difference ** 2 + switched / values["I"] * difference + k.kz * inverse
        gains.append(abs(numerator / (difference ** 2 + k.damping * difference + k.kp * inverse)))
    return 20 * math.log10(gains[1] / gains[0])


def test_a_switched_term_from_the_input_into_s2_costs_the_notch(tmp_path):
    values = caps()
    loads = phase_loads(values, calc.Strays())
    tables = model.ideal_tables(flat_tables(1e4))
    stray = 0.3e-15
    matrix = planted(named(values), {("inp", "s2p"): (0.0, stray), ("inn", "s2n"): (0.0, stray)})
    program = model.build(tmp_path)
    clean = write_parameters(tmp_path, named(values), loads, tables, "clean")
    dirty = write_parameters(tmp_path, matrix, loads, tables, "dirty")
    figures = {name: dict((figure[0], figure[1]) for figure in model.figures(program, tmp_path, path, path))
               for name, path in (("clean", clean), ("dirty", dirty))}
    assert figures["clean"]["attenuation_60hz_db"] > 90
    assert figures["dirty"]["attenuation_60hz_db"] < 60
    assert figures["dirty"]["attenuation_60hz_db"] == pytest.approx(hand_attenuation(values, stray), abs=0.2)


def test_an_unswitched_cross_side_term_moves_q_as_the_calculator_says(tmp_path):
    # o1p into s1n works against D on that side, so the loop sees D less the coupling.
    values = caps()
    loads = phase_loads(values, calc.Strays())
    coupling = 0.01 * values["D"]
    matrix = planted(named(values), {("o1p", "s1n"): (coupling, 0.0), ("o1n", "s1p"): (coupling, 0.0)})
    program = model.build(tmp_path)
    small = model.step(model.Q_STEP_V, model.Q_STEP_CYCLE, model.Q_STEP_CYCLE + model.Q_FIT[1] + 1)
    window = (model.Q_STEP_CYCLE + model.Q_FIT[0], model.Q_STEP_CYCLE + model.Q_FIT[1])
    found = []
    for name, entries in (("clean", named(values)), ("cross", matrix)):
        parameters = write_parameters(tmp_path, entries, loads, model.ideal_tables(flat_tables(1e4)), name)
        found.append(model.pole_q(model.simulate(program, tmp_path, parameters, small, name)[0], *window)[1])
    weaker = dict(values, D=values["D"] - coupling)
    expected = [calc.corner_q(values)[1], calc.corner_q(weaker)[1]]
    assert found[1] / found[0] - 1 == pytest.approx(expected[1] / expected[0] - 1, rel=1e-3)
    assert abs(found[1] / found[0] - 1) > 1e-3


def test_model_refuses_a_garbled_parameter_file(tmp_path):
    values = caps()
    parameters = tmp_path / "bad.par"
    text = model.parameter_text(0.9, named(values), phase_loads(values, calc.Strays()), flat_tables(1e4))
    parameters.write_text(text.replace("switched_inn_s1n", "switched_inn_s1x"))
    program = model.build(tmp_path)
    with pytest.raises(runfiles.RunError):
        model.simulate(program, tmp_path, parameters, np.zeros((20, 2)), "bad")


def test_model_refuses_a_hold_load_over_the_transfer_load(tmp_path):
    values = caps()
    loads = phase_loads(values, calc.Strays())
    loads["hold"]["s2n"] = 2 * loads["transfer"]["s2n"]
    with pytest.raises(runfiles.RunError):
        run_model(tmp_path, named(values), loads, flat_tables(1e4), np.zeros((20, 2)))


def test_model_refuses_an_output_outside_the_swept_range(tmp_path):
    values = caps()
    tables = [(0.0, np.linspace(-0.1, 0.1, 5), np.full(5, 1e4))] * 2
    vin = np.r_[np.zeros(10), np.full(40, 1.2)]
    with pytest.raises(runfiles.RunError):
        run_model(tmp_path, named(values), phase_loads(values, calc.Strays()), tables,
                  np.column_stack([vin, vin]))


def test_frequency_response_matches_the_ideal_transfer(tmp_path):
    values = caps()
    tables = model.ideal_tables(flat_tables(1e4))
    parameters = write_parameters(tmp_path, named(values), phase_loads(values, calc.Strays()), tables, "ideal")
    program = model.build(tmp_path)
    frequencies = np.array([20.0, 60.0, 61.0, 207.0, 1000.0, 10e3])
    found = model.frequency_response(program, tmp_path, parameters, frequencies, settle=20)
    # outp - outn is minus o2
    expected = -calc.transfer(values, frequencies)
    assert np.max(np.abs(found - expected)) < 1e-9
    assert abs(found[1]) < 1e-3 * abs(found[4])


# Loads that the core's bench does not see

def test_wire_loads_of_the_top_level():
    assert model.wire_loads() == {node: pytest.approx(10e-15, rel=1e-12) for node in model.NODES}


def test_wire_loads_refuse_a_garbled_value(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt colnotch vdd vss s1p s1n s2p s2n\ncws1p s1p vss 10q\n.ends colnotch\n")
    with pytest.raises(runfiles.RunError):
        model.wire_loads(top)


def test_wire_loads_refuse_a_capacitor_between_two_signals(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt colnotch vdd vss s1p s1n s2p s2n\ncx s1p o1n 10f\n.ends colnotch\n")
    with pytest.raises(runfiles.RunError):
        model.wire_loads(top)


@pytest.mark.parametrize("word, value", [("10f", 10e-15), ("1.5P", 1.5e-12), ("2meg", 2e6), ("3", 3.0)])
def test_spice_values(word, value):
    assert model.spice_value(word) == pytest.approx(value, rel=1e-12)


def test_each_summing_node_sees_the_input_of_its_own_ota():
    # The filter wires OTA1's inn to s1p and its inp to s1n, and OTA2's likewise to s2.
    gates = model.input_gates()
    assert {node: gate[:2] for node, gate in gates.items()} == {
        "s1p": ("xota1", "xin"), "s1n": ("xota1", "xip"),
        "s2p": ("xota2", "xin"), "s2n": ("xota2", "xip")}
    assert model.gate_path(*gates["s1p"]) == "m.xota1.xin.msky130_fd_pr__pfet_01v8_lvt"


def test_node_loads_add_the_ota_input_and_the_wire_in_both_phases():
    measured = {"transfer": {node: 2e-12 for node in model.NODES},
                "hold": {node: 1e-12 for node in model.NODES}}
    inputs = dict(zip(model.NODES, (1e-13, 2e-13, 3e-13, 4e-13)))
    wires = dict.fromkeys(model.NODES, 1e-14)
    loads = model.node_loads(measured, inputs, wires)
    assert loads["transfer"]["s2p"] == pytest.approx(2e-12 + 3e-13 + 1e-14, rel=1e-12)
    assert loads["hold"]["s1n"] == pytest.approx(1e-12 + 2e-13 + 1e-14, rel=1e-12)


@pytest.mark.parametrize("heavy", ["p", "n"])
def test_gain_for_notch_takes_each_side_in_either_order(heavy):
    values = caps()
    light = phase_loads(values, calc.Strays())
    loads = {phase: dict(nodes) for phase, nodes in light.items()}
    for phase in model.PHASES:
        for node in (f"s1{heavy}", f"s2{heavy}"):
            loads[phase][node] *= 2
    sides = {side: values for side in calc.SIDES}
    other = "n" if heavy == "p" else "p"
    assert model.gain_for_notch(sides, loads, heavy) > model.gain_for_notch(sides, loads, other) + 1


def test_gain_for_notch_out_of_reach_fails():
    values = caps()
    with pytest.raises(runfiles.RunError):
        model.gain_for_notch({side: values for side in calc.SIDES}, phase_loads(values, calc.Strays()),
                             "p", depth=200.0)


# OTA2's lag and the left plates' sampling instant

def write_lagged(tmp_path, matrix, loads, tables, lags, name):
    parameters = tmp_path / f"{name}.par"
    parameters.write_text(model.parameter_text(0.9, matrix, loads, tables, lags))
    return parameters


def ramp(rate, cycles):
    times = (np.arange(cycles)[:, None] + np.array([0.5, 1.0])) / CLOCK
    return rate * times, np.full((cycles, 2), rate)


def test_lag_acts_only_through_the_inputs_rate(tmp_path):
    values = caps()
    matrix, loads = named(values), phase_loads(values, calc.Strays())
    program = model.build(tmp_path)
    vin = np.r_[np.zeros(10), np.full(60, 0.3)]
    inputs = np.column_stack([vin, vin])
    found = [model.simulate(program, tmp_path,
                            write_lagged(tmp_path, matrix, loads, flat_tables(3000.0), lags, name),
                            inputs, name)[0]
             for lags, name in (((0.0, 0.0), "still"), ((2e-7, 3e-7), "lagged"))]
    assert np.array_equal(found[0], found[1])


def test_lag_on_a_ramp_is_an_offset_of_lag_times_o2s_rate(tmp_path):
    # On a steady ramp o2 moves at -I/B times the input's rate at the end of p1, and at -I/(B + E)
    # at the end of p2, where E joins s2. Lags chosen to give the same input voltage in both
    # phases must then act as that offset of OTA2.
    values = caps()
    matrix, loads = named(values), phase_loads(values, calc.Strays())
    rate, offset = -1000.0, 1e-4
    rate_p1 = -values["I"] / values["B"] * rate
    rate_p2 = -values["I"] / (values["B"] + values["E"]) * rate
    lags = (offset / rate_p1, offset / rate_p2)
    inputs, rates = ramp(rate, 50)
    program = model.build(tmp_path)
    lagged = model.simulate(program, tmp_path,
                            write_lagged(tmp_path, matrix, loads, flat_tables(3000.0), lags, "lag"),
                            inputs, "lag", rates=rates, sample_lead=0.0)[0]
    offset_tables = [flat_tables(3000.0)[0], (offset, *flat_tables(3000.0)[1][1:])]
    shifted = model.simulate(program, tmp_path,
                             write_lagged(tmp_path, matrix, loads, offset_tables, (0.0, 0.0), "off"),
                             inputs, "off", rates=rates, sample_lead=0.0)[0]
    assert np.max(np.abs(lagged - shifted)) < 1e-12
    assert np.max(np.abs(lagged[model.HOLD_CYCLES:])) > 1e-6


def without(matrix, terminal, node):
    """The matrix with the switched branch from terminal (o1, o2 or in) into node (s1, s2) taken out."""
    return planted(matrix, {(f"{terminal}{a}", f"{node}{b}"): (0.0, -matrix[f"{terminal}{a}", f"{node}{b}"][1])
                            for a in calc.SIDES for b in calc.SIDES})


def test_sample_lead_moves_the_left_plates_sample_on_by_the_rate(tmp_path):
    # With C and E taken out, o2's rate reaches no left plate, so a lead on a steady ramp must act
    # as the same ramp moved on by lead times its rate, which the continuous I does not see.
    values = caps()
    matrix = without(without(named(values), "o2", "s1"), "o2", "s2")
    loads = phase_loads(values, calc.Strays())
    rate, lead = 2000.0, 60e-9
    inputs, rates = ramp(rate, 40)
    program = model.build(tmp_path)
    parameters = write_lagged(tmp_path, matrix, loads, flat_tables(3000.0), (0.0, 0.0), "lead")
    led = model.simulate(program, tmp_path, parameters, inputs, "led", rates=rates,
                         sample_lead=lead)
    moved = model.simulate(program, tmp_path, parameters, inputs + lead * rate, "moved",
                           rates=rates, sample_lead=0.0)
    assert np.max(np.abs(led[0] - moved[0])) < 1e-12
    assert np.max(np.abs(led[1] - moved[1])) < 1e-12
    plain = model.simulate(program, tmp_path, parameters, inputs, "plain", rates=rates,
                           sample_lead=0.0)
    assert np.max(np.abs(led[1] - plain[1])) > 1e-6


def test_model_refuses_a_negative_lag(tmp_path):
    values = caps()
    parameters = write_lagged(tmp_path, named(values), phase_loads(values, calc.Strays()),
                              flat_tables(3000.0), (1e-7, -1e-9), "negative")
    with pytest.raises(runfiles.RunError):
        model.simulate(model.build(tmp_path), tmp_path, parameters, np.zeros((20, 2)), "negative")


def test_model_refuses_rates_of_another_shape(tmp_path):
    values = caps()
    parameters = write_parameters(tmp_path, named(values), phase_loads(values, calc.Strays()),
                                  flat_tables(3000.0), "shape")
    with pytest.raises(runfiles.RunError):
        model.simulate(model.build(tmp_path), tmp_path, parameters, np.zeros((20, 2)), "shape",
                       rates=np.zeros((19, 2)))


def test_sine_rate_is_the_derivative_of_sine():
    step_s = 1e-9
    ahead = model.sine(1000.0, 0.3, 50)
    # sine() at instants moved by a nanosecond, through its phase
    times = (np.arange(50)[:, None] + np.array([0.5, 1.0])) / CLOCK
    later = 0.3 * np.sin(2 * math.pi * 1000.0 * (times + step_s))
    earlier = 0.3 * np.sin(2 * math.pi * 1000.0 * (times - step_s))
    assert np.allclose(ahead, 0.3 * np.sin(2 * math.pi * 1000.0 * times))
    assert np.allclose(model.sine_rate(1000.0, 0.3, 50), (later - earlier) / (2 * step_s), rtol=1e-6,
                       atol=1e-6)


def test_s2s_branches_leave_with_o2_moved_on_by_the_lead(tmp_path):
    # With G and C taken out s1 takes no charge, so o1 stays at zero and the lead acts only through
    # E, which leaves s2 when p2 falls with o2 moved on by its rate: linearly in the lead.
    values = caps()
    matrix = without(without(named(values), "in", "s1"), "o2", "s1")
    loads = phase_loads(values, calc.Strays())
    inputs, rates = ramp(2000.0, 40)
    program = model.build(tmp_path)
    parameters = write_lagged(tmp_path, matrix, loads, flat_tables(3000.0), (0.0, 0.0), "departure")
    found = [model.simulate(program, tmp_path, parameters, inputs, f"departure{index}", rates=rates,
                            sample_lead=lead)[0] for index, lead in enumerate((0.0, 50e-9, 100e-9))]
    first, second = found[1] - found[0], found[2] - found[0]
    assert np.max(np.abs(first)) > 1e-7
    assert np.max(np.abs(second - 2 * first)) < 1e-6 * np.max(np.abs(first)) + 1e-13
