"""Real-number model of colnotch: parameters from this run's simulations, runs in Icarus, figures."""

import dataclasses
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from colnotch import calc, capbench, lagbench, runfiles

ROOT = Path(__file__).resolve().parent.parent
SOURCES = (ROOT / "model" / "colnotch_model.sv", ROOT / "model" / "model_bench.sv")
TOP = ROOT / "ip" / "colnotch.spice"
OTA = ROOT / "ip" / "colnotch_ota.spice"
CLOCK = calc.CLOCK
ROLES = calc.ROLES
SIDES = calc.SIDES
TERMINALS = capbench.TERMINALS
NODES = capbench.NODES
PHASES = capbench.PHASES

# OTA sweeps
# The table must cover every output the model reaches: out1 and out2 stay within 0.6 V
# differential on the 1.2 V step and the full-scale sine.
SWEEP_V = 0.8
SWEEP_STEP_V = 0.02
SERVO_GAIN = 500
OTA_DECK = "ota.sp"
OTA_LOG = "ota.log"
OTA_FILE = "ota.dat"
OTAS = ("ota1", "ota2")
# The capacitance bench's deck and windows at a looser tolerance than its own 1e-6. In a mismatch
# sample at tt this moved no branch by more than 2e-6 of its value and saved a quarter of the time.
CAPACITANCE_OPTIONS = "reltol=1e-5"

# A gain this large leaves the OTA's input voltage below 1e-30 V: the infinite-gain reference.
INFINITE_GAIN = 1e30

# The left plates' charge is frozen as p2 falls, 3.2 ns after the clock's rising edge in the whole
# filter at tt and at ff_hot (scratch runs of 2026-12-25). The model's phase ends are the clock's
# edges, so its own benches sample this much before the left plates do.
P2_FALL_S = 3.2e-9

# Runs
# The poles' time constant is 143 cycles, so 2500 cycles leave 2e-8 of a sine's start, and
# three periods of 60 Hz are the shortest coherent record at 128 kHz.
HOLD_CYCLES = 8
SETTLE_CYCLES = 2500
NOTCH_CYCLES = 6400
REFERENCE_CYCLES = 1280
AMPLITUDE_V = 0.6
NOTCH_HZ = 60.0
REFERENCE_HZ = 1000.0
# The small step enters once hold has opened, so the offset's own settling, which has the same
# poles, is part of the fitted response.
Q_STEP_V = 1e-3
Q_STEP_CYCLE = HOLD_CYCLES + 2
Q_FIT = (3, 600)


class ModelError(runfiles.RunError):
    pass


# OTA gain against output voltage

def ota_deck(header, netlist, vdd, gates=()):
    """Both OTAs with their bias, each held by servos at a swept differential output.

    A differential servo sets the input that gives the target output, and a common-mode servo
    sets cmc so that the outputs sit at vcm, as the CMFB does in the filter. At zero output the
    deck also prints the gate capacitance (cgg) of every listed input device path.
    """
    lines = ["colnotch OTA gain against differential output voltage",
             f".include {header}",
             f".include {netlist}",
             "",
             f"vsup vdd 0 {vdd}",
             "vgnd vss 0 0",
             "ibias vdd ibias 10u",
             f"ven en 0 {vdd}",
             f"vvcm vcm 0 {vdd / 2}",
             "xbias vdd vss ibias en vbp vbpc vbnc vbn vcmi colnotch_bias",
             "vtarget target 0 0"]
    for ota in OTAS:
        error = f"{SERVO_GAIN}*(v(target) - v(outp_{ota}) + v(outn_{ota}))"
        lines += ["",
                  f"x{ota} vdd vss inp_{ota} inn_{ota} outp_{ota} outn_{ota} cmc_{ota} "
                  "vbp vbpc vbnc vbn colnotch_ota",
                  f"bin_p_{ota} inp_{ota} 0 v = v(vcmi) + 0.5*{error}",
                  f"bin_n_{ota} inn_{ota} 0 v = v(vcmi) - 0.5*{error}",
                  f"bcm_{ota} cmc_{ota} 0 v = v(vbn) + 10*((v(outp_{ota}) + v(outn_{ota}))/2 - v(vcm))"]
    vectors = " ".join(f"v(outp_{ota})-v(outn_{ota}) v(inp_{ota})-v(inn_{ota})" for ota in OTAS)
    lines += ["",
              f".dc vtarget {-SWEEP_V} {SWEEP_V} {SWEEP_STEP_V}",
              ".control",
              "set num_threads=1",
              "set numdgt=15",
              *(["op"] + [f"print @{path}[cgg]" for path in gates] if gates else []),
              "run",
              f"wrdata {OTA_FILE} {vectors}",
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def read_sweep(path, count=len(OTAS)):
    """{ota: (output, input)} from the sweep's wrdata file, outputs rising."""
    table = np.loadtxt(path, ndmin=2) if Path(path).is_file() else None
    if table is None or table.shape[1] != 4 * count or table.shape[0] < 3:
        raise ModelError(f"{path} is missing or does not hold {count} OTAs' sweeps")
    curves = {}
    for index, ota in enumerate(OTAS[:count]):
        output, applied = table[:, 4 * index + 1], table[:, 4 * index + 3]
        if not (np.all(np.isfinite(output)) and np.all(np.isfinite(applied))):
            raise ModelError(f"{path}: the sweep of {ota} holds a value that is not finite")
        curves[ota] = (output, applied)
    return curves


def gain_table(output, applied):
    """(offset, outputs, gains): vid = offset + vout / gain(vout).

    The offset is the input at zero output. The gain is the chord from there, and at zero output
    the slope, so that the model's small signal at the output common mode sees the small-signal
    gain.
    """
    output, applied = np.asarray(output, float), np.asarray(applied, float)
    if np.any(np.diff(output) <= 0) or np.any(np.diff(applied) <= 0):
        raise ModelError("the OTA's output does not rise with its input over the sweep, "
                         "so the servo lost it")
    offset = float(np.interp(0.0, output, applied))
    moved = applied - offset
    gains = np.empty_like(output)
    away = np.abs(output) > 1e-9
    gains[away] = output[away] / moved[away]
    centre = int(np.argmin(np.abs(output)))
    low, high = max(centre - 1, 0), min(centre + 1, len(output) - 1)
    slope = (output[high] - output[low]) / (applied[high] - applied[low])
    gains[~away] = slope
    if np.any(gains <= 0):
        raise ModelError("the OTA's gain is not positive over the sweep")
    return offset, output, gains


def ota_tables(folder, header, netlist, vdd):
    """(gain tables of both OTAs, {summing node: input capacitance in F}) at this corner."""
    gates = input_gates()
    paths = {node: gate_path(*gates[node]) for node in NODES}
    log = runfiles.simulate(folder, OTA_DECK, ota_deck(header, netlist, vdd, list(paths.values())),
                            OTA_LOG, (OTA_FILE,))
    curves = read_sweep(Path(folder) / OTA_FILE)
    outputs = curves[OTAS[0]][0]
    if outputs[0] > -0.99 * SWEEP_V or outputs[-1] < 0.99 * SWEEP_V:
        raise ModelError(f"the servo held the OTA's output only from {outputs[0]:.3f} to {outputs[-1]:.3f} V")
    printed = runfiles.printed_parameters(log, "cgg")
    inputs = {}
    for node, path in paths.items():
        if path not in printed or not 0 < printed[path] < 1e-11:
            raise ModelError(f"the OTA run printed no plausible gate capacitance for {path}")
        inputs[node] = printed[path]
    return [gain_table(*curves[ota]) for ota in OTAS], inputs


# The OTAs' inputs and the top level's wire loads on the summing nodes

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_value(word):
    """A SPICE number with an optional scale suffix, such as 10f or 1.2p."""
    match = re.fullmatch(rf"({runfiles.NUMBER})(meg|[fpnumk])?", word.lower())
    if not match:
        raise ModelError(f"{word!r} is not a SPICE value")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def input_gates(top=TOP, ota=OTA):
    """{summing node: (OTA instance, input device, device model)}, read from the top level's OTA
    instances and the OTA's netlist."""
    ports, body = runfiles.subckt(Path(ota).read_text(), "colnotch_ota")
    devices = {}
    for line in body:
        words = line.lower().split()
        if words[0].startswith("x") and len(words) > 5 and words[2] in ("inp", "inn"):
            devices[words[2]] = (words[0], words[5])
    if set(devices) != {"inp", "inn"}:
        raise ModelError(f"{ota}: no input device on both inp and inn")
    gates = {}
    for line in runfiles.subckt(Path(top).read_text(), "colnotch")[1]:
        words = line.lower().split()
        if words[-1] != "colnotch_ota":
            continue
        pins = dict(zip(ports, words[1:-1]))
        for pin, (device, device_model) in devices.items():
            if pins.get(pin) in NODES:
                gates[pins[pin]] = (words[0], device, device_model)
    missing = [node for node in NODES if node not in gates]
    if missing:
        raise ModelError(f"{top}: no OTA input on {', '.join(missing)}")
    return gates


def gate_path(instance, device, device_model):
    """ngspice's path of the kit transistor inside one OTA input device, as the OTA deck names it."""
    return f"m.{instance}.{device}.m{device_model}"


def wire_loads(top=TOP):
    """{summing node: F} of the top level's estimated wire capacitors on the summing nodes."""
    loads = dict.fromkeys(NODES, 0.0)
    for line in runfiles.subckt(Path(top).read_text(), "colnotch")[1]:
        words = line.lower().split()
        if not words[0].startswith("c"):
            continue
        if len(words) < 4:
            raise ModelError(f"{top}: capacitor line '{line}' is garbled")
        nets = set(words[1:3])
        for node in NODES:
            if node in nets:
                if not nets - {node} <= {"vss", "0"}:
                    raise ModelError(f"{top}: {words[0]} joins {node} to a net other than ground")
                loads[node] += spice_value(words[3])
    return loads


def small_signal_gain(table):
    offset, outputs, gains = table
    return float(np.interp(0.0, outputs, gains))


# Parameter file

def parameter_text(vcm, matrix, loads, tables, lags=(0.0, 0.0)):
    """The model's parameter file: the charge matrix in F per volt, each node's loads in F in
    both phases, OTA offsets and gain tables, and OTA2's lag in s at the end of p1 and of p2."""
    lines = [f"vcm {vcm:.17e}"]
    for index, kind in enumerate(("unswitched", "switched")):
        for terminal in TERMINALS:
            for node in NODES:
                lines.append(f"{kind}_{terminal}_{node} {matrix[terminal, node][index]:.17e}")
    for node in NODES:
        lines.append(f"transfer_load_{node} {loads['transfer'][node]:.17e}")
        lines.append(f"hold_load_{node} {loads['hold'][node]:.17e}")
    for index, (offset, outputs, gains) in enumerate(tables, start=1):
        lines += [f"ota{index}_offset {offset:.17e}", f"ota{index}_points {len(outputs)}"]
        lines += [f"ota{index} {output:.17e} {gain:.17e}" for output, gain in zip(outputs, gains)]
    lines += [f"ota2_lag_{phase} {lag:.17e}" for phase, lag in zip(("p1", "p2"), lags)]
    lines.append("end 0")
    return "\n".join(lines) + "\n"


def ideal_tables(tables):
    """The same tables with no offset and a gain so large that the OTA's input stays at zero."""
    return [(0.0, outputs, np.full_like(gains, INFINITE_GAIN)) for _, outputs, gains in tables]


# Icarus

def build(folder, iverilog="iverilog"):
    target = Path(folder) / "model.vvp"
    result = subprocess.run([iverilog, "-g2012", "-o", str(target), *map(str, SOURCES)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not target.is_file():
        raise ModelError(f"iverilog failed: {result.stdout.strip()[-2000:]}")
    return target


def simulate(program, folder, parameters, inputs, name, hold=HOLD_CYCLES, rates=None,
             sample_lead=P2_FALL_S, vvp="vvp"):
    """(out, out1) at the end of every p2 for inputs of shape (cycles, 2), the input at the end
    of p1 and of p2, and its rates in V/s at those instants (still if not given). The left plates
    sample sample_lead seconds after the end of p2."""
    folder = Path(folder)
    inputs = np.asarray(inputs, float)
    rates = np.zeros_like(inputs) if rates is None else np.asarray(rates, float)
    if inputs.ndim != 2 or inputs.shape[1] != 2 or rates.shape != inputs.shape:
        raise ModelError(f"the model takes inputs and rates of shape (cycles, 2), not "
                         f"{inputs.shape} and {rates.shape}")
    source, sink = folder / f"{name}.in", folder / f"{name}.out"
    np.savetxt(source, np.hstack([inputs, rates]), fmt="%.17e")
    sink.unlink(missing_ok=True)
    result = subprocess.run([vvp, "-n", str(program), f"+model_parameters={parameters}",
                             f"+input={source}", f"+output={sink}", f"+hold={hold}",
                             f"+sample_lead={sample_lead:.17e}"],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout.upper() or "ERROR" in result.stdout.upper():
        raise ModelError(f"the model's run {name} failed: {result.stdout.strip()[-2000:]}")
    table = np.loadtxt(sink, ndmin=2) if sink.is_file() else np.empty((0, 0))
    if table.shape != (len(inputs), 2) or not np.all(np.isfinite(table)):
        raise ModelError(f"the model's run {name} wrote {table.shape} values for {len(inputs)} cycles")
    return table[:, 0], table[:, 1]


# Stimuli, two samples a cycle: at the end of p1 and at the end of p2

def sine(frequency, amplitude, cycles):
    times = (np.arange(cycles)[:, None] + np.array([0.5, 1.0])) / CLOCK
    return amplitude * np.sin(2 * math.pi * frequency * times)


def sine_rate(frequency, amplitude, cycles):
    """The rate of sine() in V/s at the same instants."""
    times = (np.arange(cycles)[:, None] + np.array([0.5, 1.0])) / CLOCK
    omega = 2 * math.pi * frequency
    return amplitude * omega * np.cos(omega * times)


def step(level, before, cycles):
    inputs = np.zeros((cycles, 2))
    inputs[before:] = level
    return inputs


# Measurements

def tone(samples, frequency, clock=CLOCK):
    """Complex amplitude of a coherent tone, which must fit a whole number of periods."""
    samples = np.asarray(samples, float)
    periods = frequency * len(samples) / clock
    if len(samples) < 2 or abs(periods - round(periods)) > 1e-9 or round(periods) < 1:
        raise ModelError(f"{len(samples)} samples hold {periods:.6g} periods of {frequency} Hz, "
                         "not a whole number")
    n = np.arange(len(samples))
    return 2 * np.sum(samples * np.exp(-2j * math.pi * round(periods) * n / len(samples))) / len(samples)


def gain(inputs, outputs, frequency):
    return abs(tone(outputs, frequency)) / abs(tone(inputs, frequency))


def attenuation_db(notch_in, notch_out, reference_in, reference_out,
                   notch=NOTCH_HZ, reference=REFERENCE_HZ):
    """Gain at the reference frequency over the gain at the notch, in dB."""
    return 20 * math.log10(gain(reference_in, reference_out, reference)
                           / gain(notch_in, notch_out, notch))


def thd_dbc(samples, frequency, clock=CLOCK):
    """Every harmonic up to the Nyquist frequency against the fundamental, in dBc."""
    samples = np.asarray(samples, float)
    spectrum = np.fft.rfft(samples) / len(samples)
    periods = frequency * len(samples) / clock
    if abs(periods - round(periods)) > 1e-9 or round(periods) < 1:
        raise ModelError(f"{len(samples)} samples hold {periods:.6g} periods of {frequency} Hz")
    fundamental = int(round(periods))
    bins = np.arange(2 * fundamental, len(spectrum), fundamental)
    if len(bins) == 0:
        raise ModelError("the record holds no harmonic below the Nyquist frequency")
    # one-sided amplitudes, except the Nyquist bin, which has no mirror
    power = 4 * np.abs(spectrum[bins]) ** 2
    if len(samples) % 2 == 0 and bins[-1] == len(samples) // 2:
        power[-1] /= 4
    return 10 * math.log10(power.sum() / (4 * abs(spectrum[fundamental]) ** 2))


def fit_poles(response, start, stop):
    """z-plane poles of y(n) = a1 y(n-1) + a2 y(n-2) + c fitted to a step's response.

    Returns (poles, largest residual against the response's largest value).
    """
    y = np.asarray(response, float)
    if stop > len(y) or start < 2:
        raise ModelError(f"the response holds {len(y)} samples, not enough to fit {start} to {stop}")
    rows = np.arange(start, stop)
    basis = np.column_stack([y[rows - 1], y[rows - 2], np.ones(len(rows))])
    coefficients = np.linalg.lstsq(basis, y[rows], rcond=None)[0]
    residual = np.max(np.abs(basis @ coefficients - y[rows]))
    a1, a2 = coefficients[:2]
    scale = np.max(np.abs(y[rows]))
    if scale == 0:
        raise ModelError("the step left no response to fit")
    return np.roots([1.0, -a1, -a2]), residual / scale


def pole_q(response, start, stop):
    poles, residual = fit_poles(response, start, stop)
    if residual > 1e-6:
        raise ModelError(f"the step response departs {residual:.3g} from a two-pole fit")
    frequency, q = calc.pole_frequency_q(poles)
    return frequency, q


def frequency_response(program, folder, parameters, frequencies, settle=SETTLE_CYCLES,
                       length=5000, level=1e-3):
    """Small-signal gain of the model at the frequencies, from its response to one impulse.

    The impulse enters once the offset has settled, and the response is taken against the level
    before it, so the model is linearised at its own operating point.
    """
    inputs = np.zeros((settle + length, 2))
    inputs[settle] = level
    output = simulate(program, folder, parameters, inputs, "impulse")[0]
    response = (output[settle:] - output[settle - 1]) / level
    n = np.arange(length)
    return np.array([np.sum(response * np.exp(-2j * math.pi * f * n / CLOCK))
                     for f in np.atleast_1d(frequencies)])


# Figures

def figures(program, folder, parameters, ideal):
    """Every figure of the model at one set of parameters, as (name, value, format)."""
    notch_input = sine(NOTCH_HZ, AMPLITUDE_V, SETTLE_CYCLES + NOTCH_CYCLES)
    notch = simulate(program, folder, parameters, notch_input, "notch",
                     rates=sine_rate(NOTCH_HZ, AMPLITUDE_V, SETTLE_CYCLES + NOTCH_CYCLES))[0]
    notch = notch[SETTLE_CYCLES:]
    reference_input = sine(REFERENCE_HZ, AMPLITUDE_V, SETTLE_CYCLES + REFERENCE_CYCLES)
    reference = simulate(program, folder, parameters, reference_input, "reference",
                         rates=sine_rate(REFERENCE_HZ, AMPLITUDE_V,
                                         SETTLE_CYCLES + REFERENCE_CYCLES))[0]
    reference = reference[SETTLE_CYCLES:]
    notch_input, reference_input = notch_input[SETTLE_CYCLES:, 1], reference_input[SETTLE_CYCLES:, 1]

    small = step(Q_STEP_V, Q_STEP_CYCLE, Q_STEP_CYCLE + Q_FIT[1] + 1)
    window = (Q_STEP_CYCLE + Q_FIT[0], Q_STEP_CYCLE + Q_FIT[1])
    frequency, q = pole_q(simulate(program, folder, parameters, small, "small_step")[0], *window)
    _, ideal_q = pole_q(simulate(program, folder, ideal, small, "ideal_step")[0], *window)

    # The notch record holds whole periods of 60 Hz, so its mean is the output offset.
    return [("gain_1khz", gain(reference_input, reference, REFERENCE_HZ), ".6f"),
            ("output_offset_mv", 1e3 * notch.mean(), "+.4f"),
            ("pole_frequency_hz", frequency, ".4f"),
            ("pole_q", q, ".6f"),
            ("pole_q_infinite_gain", ideal_q, ".6f"),
            ("q_change_pct", 100 * (q / ideal_q - 1), "+.5f"),
            ("q_error_pct", 100 * abs(q / ideal_q - 1), ".5f"),
            ("thd_1khz_dbc", thd_dbc(reference, REFERENCE_HZ), ".2f"),
            ("attenuation_60hz_db", attenuation_db(notch_input, notch, reference_input, reference),
             ".3f")]


@dataclasses.dataclass(frozen=True)
class Parameters:
    actual: Path
    ideal: Path
    tables: list
    matrix: dict
    loads: dict
    inputs: dict
    lags: tuple


# The specification's least attenuation at 60.0 Hz
NOTCH_LIMIT_DB = 46.0


def gain_for_notch(values, loads, side, depth=NOTCH_LIMIT_DB):
    """OTA gain in dB at which the calculator's state matrix, with one side's branches and node
    loads, gives the notch its least depth."""
    phases = {phase: (loads[phase][f"s1{side}"], loads[phase][f"s2{side}"]) for phase in PHASES}
    try:
        return calc.gain_for_depth(values[side], depth, loads=phases)
    except ValueError as error:
        raise ModelError(f"side {side}: {error}") from None


def node_loads(measured, inputs, wires):
    """Every load on each node in both phases: the core's as measured, the OTA's input and the
    top level's wire, which stay on the node in either phase."""
    return {phase: {node: measured[phase][node] + inputs[node] + wires[node] for node in NODES}
            for phase in PHASES}


def parameters(folder, header, netlist, vdd):
    """This run's model parameters, written to model.par and, with ideal OTAs, to ideal.par."""
    folder = Path(folder)
    tables, inputs = ota_tables(folder, header, netlist, vdd)
    # Ideal phases: with the clock generator's own edges kz comes out 0.03% to 0.04% higher at tt
    # and the slow corners (make capacitance-clkgen), at five times the capacitance bench's CPU.
    matrix, measured = capbench.measure(folder, header, netlist, vdd, options=CAPACITANCE_OPTIONS)
    values, _ = capbench.branch_values(matrix)
    for side in SIDES:
        missing = [role for role in ROLES if values[side].get(role, 0) <= 0]
        if missing:
            raise ModelError(f"no positive charge measured for {', '.join(missing)} on side {side}")
    loads = node_loads(measured, inputs, wire_loads())
    lags = lagbench.measure(folder, header, netlist, vdd, tables[1])
    actual, ideal = folder / "model.par", folder / "ideal.par"
    actual.write_text(parameter_text(vdd / 2, matrix, loads, tables, lags))
    # Ideal OTAs have infinite transconductance as well as gain, so no lag.
    ideal.write_text(parameter_text(vdd / 2, matrix, loads, ideal_tables(tables)))
    return Parameters(actual, ideal, tables, matrix, loads, inputs, lags)


def main():
    folder, header, netlist, vdd = runfiles.signoff_environment()
    header, netlist = header.resolve(), netlist.resolve()
    found = parameters(folder, header, netlist, vdd)
    program = build(folder)
    for index, table in enumerate(found.tables, start=1):
        print(f"ota{index}_offset_mv = {1e3 * table[0]:+.4f}")
        print(f"ota{index}_gain_db = {20 * math.log10(small_signal_gain(table)):.3f}")
    print(f"ota_input_ff = {1e15 * found.inputs['s1p']:.3f}")
    for phase, lag in zip(("p1", "p2"), found.lags):
        print(f"ota2_lag_{phase}_ns = {1e9 * lag:.3f}")
    values, cross = capbench.branch_values(found.matrix)
    kz = calc.loop_coefficients(values["p"]).kz
    print(f"kz_p = {kz:.6e}")
    needed = max(gain_for_notch(values, found.loads, side) for side in SIDES)
    gains = [20 * math.log10(small_signal_gain(table)) for table in found.tables]
    print(f"gain_for_notch_limit_db = {needed:.2f}")
    print(f"gain_margin_db = {min(gains) - needed:.2f}")
    term, name = capbench.largest(cross)
    print(f"cross_max_ff = {1e15 * abs(term):.4f}")
    print(f"* largest cross term: {name}")
    for name, value, form in figures(program, folder, found.actual, found.ideal):
        print(f"{name} = {value:{form}}")


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"model: {error}")
