import math
import pathlib
import re

import numpy as np
import pytest

from colnotch import calc

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CORE = pathlib.Path(__file__).resolve().parent.parent / "ip" / "colnotch_core.spice"
SEED = 20261223


# Direct charge solve
#
# The circuit is a list of capacitors between named nodes. In every phase the closed
# switches merge nodes into groups; a group holding a source takes its voltage, a group
# holding an amplifier output obeys V(input) + V(output)/A = 0, and every other group keeps
# the charge its capacitor plates carried at the end of the previous phase.

def solve_phase(capacitors, amplifiers, sources, closed, previous):
    names = {node for first, second, _ in capacitors for node in (first, second)}
    names |= set(sources) | set(amplifiers)
    parent = {node: node for node in names}

    def root(node):
        while parent[node] != node:
            node = parent[node]
        return node

    for first, second in closed:
        parent[root(first)] = root(second)
    groups = sorted({root(node) for node in names})
    group = {node: groups.index(root(node)) for node in names}

    matrix = np.zeros((len(groups), len(groups)))
    rhs = np.zeros(len(groups))
    driven = set()
    for node, value in sources.items():
        row = group[node]
        matrix[row, row], rhs[row] = 1.0, value
        driven.add(row)
    for output, (node, gain) in amplifiers.items():
        row = group[output]
        assert row not in driven
        matrix[row, group[node]] = 1.0
        matrix[row, row] = 1.0 / gain
        driven.add(row)
    for first, second, value in capacitors:
        for here, there in ((first, second), (second, first)):
            row = group[here]
            if row in driven:
                continue
            matrix[row, row] += value
            matrix[row, group[there]] -= value
            rhs[row] += value * (previous.get(here, 0.0) - previous.get(there, 0.0))

    voltage = np.linalg.solve(matrix, rhs)
    return {node: voltage[group[node]] for node in names}


def integrator(cf, cx, inputs, gain):
    """One stray-insensitive integrator: inputs (Cs, Cp, Cj) sample on phase 1, transfer on 2."""
    capacitors = [("out", "sum", cf), ("sum", "ground", cx)]
    sample, transfer = [], []
    for index, (cs, cp, cj) in enumerate(inputs):
        left, right = f"left{index}", f"right{index}"
        capacitors += [(left, right, cs), (right, "ground", cp), ("sum", "ground", cj)]
        sample += [(left, f"in{index}"), (right, "ground")]
        transfer += [(left, "ground"), (right, "sum")]
    return capacitors, {"out": ("sum", gain)}, sample, transfer


def charge_solved_errors(cf, cx, inputs, gain):
    """Each input's coefficient error from one sample and transfer with 1 V on it alone."""
    capacitors, amplifiers, sample, transfer = integrator(cf, cx, inputs, gain)
    errors = []
    for index, (cs, _, _) in enumerate(inputs):
        sources = {f"in{other}": float(other == index) for other in range(len(inputs))}
        sources["ground"] = 0.0
        state = solve_phase(capacitors, amplifiers, sources, sample, {})
        state = solve_phase(capacitors, amplifiers, sources, transfer, state)
        errors.append(1 - state["out"] * cf / cs)
    return errors


def biquad(caps, gain1, gain2, strays):
    """Half circuit of the core with every switched plate, stray and junction as a node."""
    s = strays
    capacitors = [("o1", "s1", caps["D"]), ("s1", "vcmi", s.amplifier),
                  ("o2", "s2", caps["B"]), ("vin", "s2", caps["I"]), ("s2", "vcmi", s.amplifier)]
    capacitors += [("s1", "vcmi", s.junction)] * s.switches1
    capacitors += [("s2", "vcmi", s.junction)] * s.switches2
    for role in ("C", "G", "A", "E"):
        left, right = role + "_left", role + "_right"
        # bottom plates carry a large stray, which a stray-insensitive branch must ignore
        capacitors += [(left, right, caps[role]), (right, "vcmi", s.plate),
                       (left, "vcm", 0.1 * caps[role])]
    p1 = [("C_left", "vcm"), ("C_right", "s1"), ("G_left", "vcm"), ("G_right", "s1"),
          ("A_left", "vcm"), ("A_right", "vcmi"), ("E_left", "vcm"), ("E_right", "vcmi")]
    p2 = [("C_left", "o2"), ("C_right", "vcmi"), ("G_left", "vin"), ("G_right", "vcmi"),
          ("A_left", "o1"), ("A_right", "s2"), ("E_left", "o2"), ("E_right", "s2")]
    return capacitors, {"o1": ("s1", gain1), "o2": ("s2", gain2)}, p1, p2


def charge_solved_run(caps, gain1, gain2, vin, strays=calc.Strays()):
    """o1 after p1, o2 after p2 and o2 after p1, for each cycle's input, from zero charge."""
    capacitors, amplifiers, p1, p2 = biquad(caps, gain1, gain2, strays)
    state, out = {}, []
    for level in vin:
        sources = {"vcm": 0.0, "vcmi": 0.0, "vin": level}
        state = solve_phase(capacitors, amplifiers, sources, p1, state)
        v1, within = state["o1"], state["o2"]
        state = solve_phase(capacitors, amplifiers, sources, p2, state)
        out.append((v1, state["o2"], within))
    return np.array(out)


def charge_solved_model(caps, gain1, gain2, strays=calc.Strays()):
    """(M, now, previous) fitted to a charge-solved run with a random input.

    After p2 the circuit's charges follow from V1, V2 and the input alone, so the fit is exact.
    """
    vin = np.random.default_rng(SEED).normal(size=40)
    out = charge_solved_run(caps, gain1, gain2, vin, strays)[:, :2]
    past = np.vstack([np.zeros(2), out[:-1]])
    before = np.r_[0.0, vin[:-1]]
    basis = np.column_stack([past, vin, before])
    solution = np.linalg.lstsq(basis, out, rcond=None)[0]
    assert np.abs(basis @ solution - out).max() < 1e-12
    return solution[:2].T, solution[2], solution[3]


def charge_solved_q(caps, gain1, gain2):
    return calc.pole_frequency_q(np.linalg.eigvals(charge_solved_model(caps, gain1, gain2)[0]))


@pytest.fixture(scope="module")
def drawn():
    return calc.read_table()


@pytest.fixture(scope="module")
def caps(drawn):
    return calc.table_values(drawn)


# Node error

# Hand-worked cases from "The node the inputs share", part 5 of the essay series "Filters, measured
# not tabulated", section "The numbers worth keeping"
FAN_IN = dict(cf=4e-12, cx=0.5e-12, cs=1e-12, cp=0.3e-12, cj=0.05e-12, gain=1000.0)


@pytest.mark.parametrize("count, percent", [(1, 0.146), (3, 0.213), (6, 0.314), (12, 0.515)])
def test_node_error_of_hand_worked_fan_in_cases(count, percent):
    case = FAN_IN
    inputs = [(case["cs"], case["cp"], case["cj"])] * count
    solved = charge_solved_errors(case["cf"], case["cx"], inputs, case["gain"])
    closed = calc.node_error(case["cf"], case["cx"], inputs, case["gain"])

    assert 100 * closed == pytest.approx(percent, abs=5e-4)
    assert solved == pytest.approx([closed] * count, rel=1e-9)


def test_node_error_is_shared_by_unequal_inputs():
    # 0.5, 1, 2 and 4 pF on one node: one error, 0.334%, so the ratios stay exact
    inputs = [(cs, 0.3e-12, 0.05e-12) for cs in (4e-12, 0.5e-12, 2e-12, 1e-12)]
    solved = charge_solved_errors(4e-12, 0.5e-12, inputs, 1000.0)

    assert 100 * np.array(solved) == pytest.approx([0.334] * 4, abs=5e-4)
    assert np.ptp(solved) < 1e-12
    assert calc.node_error(4e-12, 0.5e-12, inputs, 1000.0) == pytest.approx(solved[0], rel=1e-9)


def test_node_error_halves_with_twice_the_gain():
    inputs = [(1e-12, 0.3e-12, 0.05e-12)] * 3
    low, high = (calc.node_error(4e-12, 0.5e-12, inputs, gain) for gain in (1000.0, 2000.0))
    assert low / high == pytest.approx(2, rel=2e-3)
    assert calc.node_error(4e-12, 0.5e-12, inputs, math.inf) == 0


def test_node_errors_of_the_core_count_each_node_in_its_own_feedback(caps):
    strays = calc.Strays()
    load1, load2 = calc.node_loads(caps, strays)
    eps1, eps2 = calc.node_errors(caps, 1000.0, 1000.0, strays)

    # I keeps s2 half a feedback capacitor heavier than s1
    assert load2 - load1 == pytest.approx(caps["I"] / caps["B"], abs=0.05)
    assert eps1 == pytest.approx(load1 / (1000 + load1), rel=1e-9)
    assert eps2 == pytest.approx(load2 / (1000 + load2), rel=1e-9)

    for (cf, cx, inputs), eps in zip(calc.nodes(caps, strays), (eps1, eps2)):
        assert charge_solved_errors(cf, cx, inputs, 1000.0) == pytest.approx([eps] * 2, rel=1e-9)


# State matrix, corner and Q

@pytest.mark.parametrize("gains", [(1000.0, 1000.0), (700.0, 2000.0), (2000.0, 700.0)])
def test_state_matrix_with_leak_matches_charge_solve(caps, gains):
    model = calc.state_matrix(caps, *gains)
    fitted = charge_solved_model(caps, *gains)
    for ours, solved in zip(model, fitted):
        assert ours == pytest.approx(solved, rel=1e-9, abs=1e-14)

    q_ideal = calc.corner_q(caps)[1]
    assert calc.q_error(caps, *gains) == pytest.approx(
        charge_solved_q(caps, *gains)[1] / q_ideal - 1, rel=1e-6)


def test_leak_sets_the_q_error(caps):
    # node errors alone raise Q by about 0.25/A; the leak turns it to about -1.2/A
    solved = charge_solved_q(caps, 1000.0, 1000.0)[1] / calc.corner_q(caps)[1] - 1
    alone = calc.q_error(caps, 1000.0, 1000.0, leak=False)
    eps1, eps2 = calc.node_errors(caps, 1000.0, 1000.0)

    assert alone == pytest.approx((eps2 - eps1) / 2, rel=0.05)
    assert -1.6e-3 < solved < -0.9e-3
    assert calc.q_error(caps, 1000.0, 1000.0) == pytest.approx(solved, rel=1e-6)


def test_q_sensitivity_against_charge_solve(caps):
    q_ideal = calc.corner_q(caps)[1]
    slope = (charge_solved_q(caps, 1e4, 1e4)[1] / q_ideal - 1) * 1e4
    assert calc.q_sensitivity(caps) == pytest.approx(slope, rel=0.01)


def test_state_matrix_at_infinite_gain_is_the_closed_form_biquad(caps):
    k = calc.loop_coefficients(caps)
    # (1 - 1/z)^2 + (E/B)(1 - 1/z) + kp/z, times z^2
    closed = np.roots([1 + k.damping, -(2 + k.damping - k.kp), 1])
    poles = np.linalg.eigvals(calc.state_matrix(caps, math.inf, math.inf)[0])

    assert sorted(poles, key=np.imag) == pytest.approx(sorted(closed, key=np.imag), abs=1e-13)
    assert calc.corner_q(caps) == pytest.approx(calc.pole_frequency_q(closed), rel=1e-9)
    assert calc.corner_q(caps) == pytest.approx(
        (calc.POLE_FREQUENCY, calc.POLE_Q), rel=1e-4)


def test_targets_give_back_the_published_poles_and_notch():
    k = calc.targets()
    closed = np.roots([1 + k.damping, -(2 + k.damping - k.kp), 1])
    assert calc.pole_frequency_q(closed) == pytest.approx((207.0, 0.726), rel=1e-9)

    notch = np.roots([1, -(2 - k.kz), 1])
    assert np.abs(notch) == pytest.approx([1, 1], abs=1e-12)
    assert np.abs(np.angle(notch)) * calc.CLOCK / (2 * math.pi) == pytest.approx([60, 60], rel=1e-9)


def test_a_real_pole_pair_has_no_q():
    with pytest.raises(ValueError):
        calc.pole_frequency_q([0.9, 0.8])


@pytest.mark.parametrize("eps1", [0.0, 0.0025, 0.005, 0.01])
@pytest.mark.parametrize("eps2", [0.0, 0.0025, 0.005, 0.01])
def test_q_moves_by_half_the_difference_of_the_node_errors(caps, eps1, eps2):
    loads = calc.node_loads(caps)
    gains = [load * (1 - eps) / eps if eps else math.inf for load, eps in zip(loads, (eps1, eps2))]
    assert calc.node_errors(caps, *gains) == pytest.approx((eps1, eps2), abs=1e-12)

    corner, quality = calc.corner_q(caps, *gains, leak=False)
    corner_ideal, quality_ideal = calc.corner_q(caps)
    assert quality / quality_ideal - 1 == pytest.approx(-(eps1 - eps2) / 2, abs=5e-5)
    assert corner / corner_ideal - 1 == pytest.approx(-(eps1 + eps2) / 2, abs=5e-5)


# Zeros, response and swing

def numerator(matrix, now, previous):
    """Numerator of V2/Vin, times z^2, of x(n) = M x(n-1) + now u(n) + previous u(n-1)."""
    return [now[1],
            previous[1] - matrix[0, 0] * now[1] + matrix[1, 0] * now[0],
            matrix[1, 0] * previous[0] - matrix[0, 0] * previous[1]]


def test_zeros_lie_on_the_unit_circle_at_infinite_gain(caps):
    matrix, now, previous = calc.state_matrix(caps, math.inf, math.inf)
    # numerator of V2/Vin from the state equations, times z^2
    zeros = np.roots(numerator(matrix, now, previous))
    notch = np.abs(np.angle(zeros)) * calc.CLOCK / (2 * math.pi)

    assert np.abs(zeros) == pytest.approx([1, 1], abs=1e-9)
    assert notch == pytest.approx([60, 60], rel=2.5e-3)
    assert np.sort_complex(calc.zeros(caps)) == pytest.approx(np.sort_complex(zeros), abs=1e-9)

    # the leak of integrator 1 pulls them inside
    leaky = np.roots(numerator(*calc.state_matrix(caps, 1000.0, 1000.0)))
    assert np.all(np.abs(leaky) < 1 - 1e-6)


def test_ideal_response_matches_charge_solve(caps):
    vin = calc.step_input()
    v1, v2 = calc.ideal_response(caps, vin)
    solved = charge_solved_run(caps, math.inf, math.inf, vin)
    assert v1 == pytest.approx(solved[:, 0], abs=1e-12)
    assert v2 == pytest.approx(solved[:, 1], abs=1e-12)

    peaks = calc.step_peaks(caps)
    assert peaks == pytest.approx(
        (abs(solved[:, 0]).max(), abs(solved[:, 1]).max(), abs(solved[:, 1:]).max()), abs=1e-12)


@pytest.mark.parametrize("frequency", [60.0, 200.0, 1000.0, 9000.0])
def test_transfer_matches_ideal_response_in_steady_state(caps, frequency):
    # 6400 cycles hold a whole number of periods of every multiple of 20 Hz
    cycles = np.arange(26400)
    vin = np.cos(2 * math.pi * frequency * cycles / calc.CLOCK)
    v1, v2 = calc.ideal_response(caps, vin, rest=False)
    tail = cycles[-6400:]
    phasor = np.exp(-2j * math.pi * frequency * tail / calc.CLOCK)
    for output, wave in (("o1", v1), ("o2", v2)):
        measured = 2 * np.mean(wave[tail] * phasor)
        expected = calc.transfer(caps, frequency, output=output)
        assert abs(measured - expected) < 1e-6 * abs(expected) + 1e-9


def test_transfer_rejects_an_unknown_output(caps):
    with pytest.raises(ValueError):
        calc.transfer(caps, 1000.0, output="o3")


def test_passband_gain_is_half_and_the_notch_is_deep(caps):
    assert abs(calc.transfer(caps, 10e3)) == pytest.approx(0.5, rel=0.01)
    assert abs(calc.transfer(caps, 60.0) / calc.transfer(caps, 1000.0)) < 10 ** (-80 / 20)


def test_step_and_sine_peaks_stay_within_the_swing(caps):
    step = calc.step_peaks(caps)
    sine = calc.sine_peaks(caps)

    assert max(step) <= calc.SWING + 1e-9
    assert max(sine) <= calc.SWING
    # out1 is scaled to its own step peak, out2 takes I/B of the step at once
    assert step[0] == pytest.approx(calc.OUT1_PEAK, rel=2e-3)
    assert step[2] == pytest.approx(calc.STEP * caps["I"] / caps["B"], rel=1e-9)
    assert sine[1] == pytest.approx(0.3, rel=0.01)


def test_out1_scales_as_b_over_a(caps):
    scaled = dict(caps, A=2 * caps["A"], G=caps["G"] / 2, C=caps["C"] / 2)
    assert calc.step_peaks(scaled)[0] == pytest.approx(calc.step_peaks(caps)[0] / 2, rel=1e-9)
    assert calc.step_peaks(scaled)[1] == pytest.approx(calc.step_peaks(caps)[1], rel=1e-9)


# Capacitors

def test_kit_law_of_the_unit():
    # 2 fF/um2 (2.5 + 0.15)(37.585 + 0.15) um, cap high 2.23 fF/um2 (2.5 + 0.245)(37.585 + 0.245)
    assert calc.unit_value() == pytest.approx(199.997e-15, rel=1e-5)
    assert calc.unit_value("high") == pytest.approx(231.575e-15, rel=1e-5)
    assert calc.unit_value("low") == pytest.approx(176.910e-15, rel=1e-5)


@pytest.mark.parametrize("corner", ["low", "nominal", "high"])
def test_kz_within_half_a_percent_at_the_cap_corners(drawn, corner):
    kz = calc.loop_coefficients(calc.table_values(drawn, "p", corner)).kz
    assert abs(kz / calc.targets().kz - 1) < 5e-3


def test_square_cells_would_move_kz_past_half_a_percent(drawn):
    # the same areas as squares: a small square gains more from dw than a 200 fF one

    def square(cap, corner):
        area, edge = calc.CAP_CORNERS[corner]
        unit = (calc.UNIT_W + 0.15) * (calc.UNIT_L + 0.15)
        piece = (cap.piece_w + 0.15) * (cap.piece_l + 0.15)
        return sum(count * area * (math.sqrt(size) - 0.15 + edge) ** 2
                   for count, size in ((cap.units, unit), (cap.pieces, piece)) if count)

    drift = []
    for corner in ("low", "high"):
        values = {role: square(drawn[(role, "p")], corner) for role in calc.ROLES}
        drift.append(calc.loop_coefficients(values).kz / calc.targets().kz - 1)
    assert min(drift) < -5e-3 and max(drift) > 5e-3


def test_every_piece_keeps_the_unit_edge_ratio(drawn):
    ratio = calc.unit_edge_ratio()
    for cap in drawn.values():
        if cap.pieces:
            edge = 1 / (cap.piece_w + 0.15) + 1 / (cap.piece_l + 0.15)
            assert edge == pytest.approx(ratio, rel=0.01)


def test_table_is_the_calculator_design(drawn):
    design = calc.design()
    for role in calc.ROLES:
        for side in calc.SIDES:
            assert drawn[(role, side)] == design[role]
    assert calc.TABLE.read_text().startswith("# Generated by python3 -m colnotch.calc")


def test_table_round_trip(tmp_path):
    design = calc.design()
    path = tmp_path / "table.csv"
    calc.write_table(design, path)
    table = calc.read_table(path)
    assert all(table[(role, side)] == design[role] for role in calc.ROLES for side in calc.SIDES)


# Fan-in balance

def test_both_summing_nodes_carry_the_same_switch_set():
    assert len(calc.NODE1_SWITCHES) == len(calc.NODE2_SWITCHES)
    assert calc.dummies() == (0, 0)
    assert calc.dummies(("C", "G"), ("A", "E", "hold")) == (1, 0)
    assert calc.dummies(("C", "G", "hold", "extra"), ("A", "E", "hold")) == (0, 1)


def test_core_netlist_gives_each_summing_node_three_switches():
    text = CORE.read_text()
    devices = [line.split() for line in text.splitlines() if line.startswith("XM")]
    for node in ("s1p", "s1n", "s2p", "s2n"):
        touching = [words[0] for words in devices if node in (words[1], words[3])]
        assert len(touching) == 3, (node, touching)


def test_one_unbalanced_switch_moves_q_by_a_junction_over_its_node(caps):
    strays = calc.Strays()
    heavier = calc.Strays(strays.amplifier, strays.junction, strays.plate,
                          strays.switches1 + 1, strays.switches2)
    moved = calc.q_error(caps, 1000.0, 1000.0, heavier) - calc.q_error(caps, 1000.0, 1000.0)
    # half the junction over D, over A, lowers Q
    assert moved == pytest.approx(-strays.junction / caps["D"] / 1000 / 2, rel=0.1)


# Garbled or missing tables

@pytest.mark.parametrize("name, message", [
    ("captable_not_a_number.csv", "not a number"),
    ("captable_missing_row.csv", "no row for E n"),
    ("captable_wrong_value.csv", "does not match"),
    ("captable_no_header.csv", "no header"),
    ("captable_missing_column.csv", "missing column"),
    ("captable_twice.csv", "appears twice"),
    ("captable_nan.csv", "not finite"),
    ("captable_zero.csv", "does not match"),
    ("captable_absent.csv", "cannot read"),
])
def test_a_bad_table_fails_with_its_name(name, message):
    path = CASES / name
    with pytest.raises(calc.TableError, match=re.escape(name)) as raised:
        calc.read_table(path)
    assert message in str(raised.value)
    assert isinstance(raised.value, ValueError)


# Notch depth at finite gain

def test_notch_depth_is_about_the_gain_plus_3_db():
    caps = calc.table_values(calc.read_table())
    for gain_db, depth in ((40.0, 42.79), (72.7, 75.32)):
        gain = 10 ** (gain_db / 20)
        assert calc.notch_depth(caps, gain, gain) == pytest.approx(depth, abs=0.01)


def test_state_transfer_at_infinite_gain_is_the_ideal_transfer():
    caps = calc.table_values(calc.read_table())
    frequencies = [20.0, 60.0, 207.0, 1000.0]
    found = calc.state_transfer(calc.state_matrix(caps, math.inf, math.inf), frequencies)
    assert np.max(np.abs(found - calc.transfer(caps, frequencies))) < 1e-9


def test_gain_for_depth_inverts_notch_depth():
    caps = calc.table_values(calc.read_table())
    gain_db = calc.gain_for_depth(caps, 46.0)
    assert gain_db == pytest.approx(43.27, abs=0.05)
    gain = 10 ** (gain_db / 20)
    assert calc.notch_depth(caps, gain, gain) == pytest.approx(46.0, abs=1e-6)


def test_measured_loads_replace_the_stray_estimates():
    caps = calc.table_values(calc.read_table())
    estimate = calc.phase_loads(caps)
    heavier = {phase: tuple(2 * value for value in pair) for phase, pair in estimate.items()}
    assert calc.notch_depth(caps, 3000.0, 3000.0, loads=estimate) == calc.notch_depth(caps, 3000.0, 3000.0)
    assert calc.notch_depth(caps, 3000.0, 3000.0, loads=heavier) < calc.notch_depth(caps, 3000.0, 3000.0) - 1
    assert calc.gain_for_depth(caps, 46.0, loads=heavier) > calc.gain_for_depth(caps, 46.0) + 1


def test_gain_for_depth_refuses_a_depth_out_of_reach():
    caps = calc.table_values(calc.read_table())
    with pytest.raises(ValueError):
        calc.gain_for_depth(caps, 200.0)
