"""Long transistor runs of the whole filter with a sine input, and their measurements."""

import dataclasses
import math
import resource
from pathlib import Path

import numpy as np

from colnotch import calc, capbench, model, runfiles, step

# The poles' transient, fitted as a damped mode z^n, starts from the designed poles.
START_POLE_HZ = calc.POLE_FREQUENCY
START_POLE_Q = calc.POLE_Q
# Pattern search over (-ln|z|, arg z): first steps, the step that ends it, and a cap on rounds.
SEARCH_STEPS = (2e-4, 2e-4)
SEARCH_END = 1e-11
SEARCH_ROUNDS = 2000
# The fitted poles may lie this far from the designed ones.
POLE_SPREAD = 0.1
# A tone under this fraction of the larger input is taken as missing.
PRESENT = 1e-3
# The most that the notch fit may leave in the output, against its tone at the notch
DEPARTURE = 0.02


class ToneError(runfiles.RunError):
    pass


# Runs

def cpu_minutes():
    """User and system CPU of every process that this one has waited for, in minutes."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


@dataclasses.dataclass(frozen=True)
class Record:
    folder: Path
    header: Path
    netlist: Path
    vdd: float
    period: float
    time: np.ndarray
    output: np.ndarray
    inputs: np.ndarray
    released: int
    cycles: np.ndarray
    cpu_minutes: float
    edges: tuple = ()

    def instants(self):
        return end_of_p2(self.cycles, self.period)

    def report(self):
        print(f"hold_release_cycle = {self.released}")
        print(f"record_first_cycle = {self.cycles[0]}")
        print(f"transistor_cpu_min = {self.cpu_minutes:.2f}")
        print(f"cpu_min = {cpu_minutes():.2f}")
        print(f"edge_groups = {len(self.edges)}")
        print("* clock generator's edges, ns after each clock edge: "
              + " ".join(f"{1e9 * centre:.2f}" for centre in self.edges))

    def modelled(self):
        """The real-number model's output over the record, on this run's own sampled input and its
        rate, with this corner's OTA curves, OTA2's lag and the core's charges, the left plates
        sampling as p2 falls, and hold opening on the same edge."""
        found = model.parameters(self.folder, self.header, self.netlist, self.vdd)
        program = model.build(self.folder)
        count = self.cycles[-1] + 1
        inputs = step.model_inputs(self.time, self.inputs, self.period, count)
        rates = step.model_rates(self.time, self.inputs, self.period, count)
        output = model.simulate(program, self.folder, found.actual, inputs, "tones",
                                hold=self.released + 1, rates=rates,
                                sample_lead=step.SAMPLE_LEAD_S + model.P2_FALL_S)[0]
        return output[self.cycles], program, found


# Clock edges
# Left to itself, ngspice takes the clock generator's edges, which last 0.2 ns to 0.9 ns, in one
# step of 4 ns to 10 ns, 40 ns to 60 ns after the clock's own edge, where no source sets a
# breakpoint. Each edge's charge injection then varies from cycle to cycle, and at the slow corners
# the sequencer's flip-flop has been solved into reset. So a short run first finds where the
# phases switch, on a grid of breakpoints every 0.5 ns over the 130 ns after each clock edge, and
# the long run sets breakpoints every 0.5 ns from 2 ns before to 2 ns after each group of edges.
PHASE_NETS = capbench.CLOCKS
EDGE_CYCLES = 24
EDGE_WINDOW_S = 130e-9
GRID_S = 0.5e-9
GROUP_S = 2e-9
# The edges found in the last half of the short run may spread by this much from cycle to cycle
EDGE_SPREAD_S = 0.2e-9
EDGE_WAVES = "edges.dat"


def breakpoints(offsets, period):
    """Deck lines of a source that only sets breakpoints, at each offset after every clock edge.

    Like the clock, it repeats from a quarter period, where nothing switches.
    """
    if max(offsets) >= period / 4:
        raise ToneError("a breakpoint falls a quarter period or more after its clock edge")
    edges = (0.0, period / 2, period)
    times = sorted({0.0, period / 4, period * 5 / 4,
                    *(edge + offset for edge in edges for offset in offsets)})
    points = " ".join(f"{time:.9g} 0" for time in times)
    return ["* breakpoints around the clock generator's edges, so that ngspice resolves them",
            f"vbrk brk 0 pwl({points}) r={period / 4:.9g}", "rbrk brk 0 1k"]


def grid():
    return np.arange(GRID_S / 2, EDGE_WINDOW_S, GRID_S)


def groups(offsets, width=GROUP_S):
    """Centres of the groups of edge offsets that lie closer than width to each other."""
    found = []
    for offset in sorted(offsets):
        if found and offset - found[-1][-1] < width:
            found[-1].append(offset)
        else:
            found.append([offset])
    return [float(np.mean(group)) for group in found]


def around(centres, width=GROUP_S, step_s=GRID_S):
    """Breakpoint offsets every step_s from width before to width after each centre."""
    count = int(round(width / step_s))
    return sorted({round(centre + k * step_s, 13) for centre in centres
                   for k in range(-count, count + 1) if centre + k * step_s > 0})


def edge_offsets(time, phases, period, vdd, cycles=EDGE_CYCLES):
    """Where each phase crosses half the supply, after the clock edge before it, over the last
    half of the short run; every crossing of one phase and direction must agree."""
    start = (cycles // 2) * period
    found = []
    for name, values in zip(PHASE_NETS, phases):
        high = np.asarray(values) > vdd / 2
        for rising in (True, False):
            index = np.nonzero((high[1:] & ~high[:-1]) if rising else (~high[1:] & high[:-1]))[0]
            index = index[time[index] > start]
            if len(index) == 0:
                raise ToneError(f"{name} does not switch in the short run of the clock edges")
            crossing = time[index] + (vdd / 2 - values[index]) * (time[index + 1] - time[index]) \
                / (values[index + 1] - values[index])
            offset = np.mod(crossing, period / 2)
            if np.ptp(offset) > EDGE_SPREAD_S:
                raise ToneError(f"{name} switches {1e9 * np.ptp(offset):.2f} ns apart from cycle "
                                "to cycle in the short run, so its edges are not resolved")
            if offset.max() > EDGE_WINDOW_S:
                raise ToneError(f"{name} switches {1e9 * offset.max():.1f} ns after the clock, "
                                "outside the grid of the short run")
            found.append(float(offset.mean()))
    return found


def with_lines(deck, lines):
    """The deck with lines put in before its .save line."""
    text = deck.split("\n")
    at = [index for index, line in enumerate(text) if line.lower().startswith(".save")]
    if len(at) != 1:
        raise ToneError("the deck holds no single .save line")
    return "\n".join(text[:at[0]] + lines + text[at[0]:])


def edge_deck(deck, offsets, period, cycles=EDGE_CYCLES):
    """The short run: the same deck for a few cycles on the grid, writing the phases."""
    text = with_lines(deck, breakpoints(offsets, period)).split("\n")
    vectors = " ".join(f"v(xdut.{name})" for name in PHASE_NETS)
    out = []
    for line in text:
        lower = line.lower()
        if lower.startswith(".param cycles="):
            line = f".param cycles={cycles}"
        elif lower.startswith(".save"):
            line = f".save {vectors}"
        elif lower.startswith("wrdata"):
            line = f"wrdata {EDGE_WAVES} {vectors}"
        out.append(line)
    return "\n".join(out)


def run(source, waves, count=3):
    """(folder, header, netlist, vdd, log, time, [output, input, hold], edge groups in s) of one
    run of a deck, with breakpoints around the clock generator's edges found by a short run."""
    folder, header, netlist, vdd = runfiles.signoff_environment()
    header, netlist = header.resolve(), netlist.resolve()
    deck = step.deck(header, netlist, vdd, {}, source)
    period = 1 / calc.CLOCK
    runfiles.simulate(folder, "edges.sp", edge_deck(deck, grid(), period), "edges.log",
                      (EDGE_WAVES,))
    time, phases = runfiles.waveforms(folder / EDGE_WAVES, len(PHASE_NETS))
    centres = groups(edge_offsets(time, phases, period, vdd))
    deck = with_lines(deck, breakpoints(around(centres), period))
    log = runfiles.simulate(folder, source.name, deck, source.with_suffix(".log").name, (waves,))
    time, vectors = runfiles.waveforms(folder / waves, count)
    return folder, header, netlist, vdd, log, time, vectors, centres


def record(source, waves, settle, length):
    """One run of a deck, with the record of length cycles from settle cycles after hold opens.

    A hold after the first would restart the filter inside the record, so it fails the run.
    """
    folder, header, netlist, vdd, log, time, (output, inputs, hold), centres = run(source, waves)
    cpu = cpu_minutes()
    period = runfiles.figures(log, ["period_s"])["period_s"]
    released = step.release_cycle(time, hold, period, vdd)
    resets = holds_after(time, hold, vdd, released, period)
    if resets:
        raise ToneError(f"hold rose {resets} times after it opened")
    cycles = window(released, settle, length, period, time)
    return Record(folder, header, netlist, vdd, period, time, output, inputs, released, cycles, cpu,
                  tuple(centres))


def holds_after(time, hold, vdd, released, period):
    """Rises of hold through half the supply after the cycle in which it opened."""
    high = hold > vdd / 2
    rises = np.nonzero(high[1:] & ~high[:-1])[0] + 1
    return int(np.sum(time[rises] > (released + 1) * period))


def end_of_p2(cycles, period):
    """Instants at which the ADC samples the output, at the end of p2 of each cycle."""
    return (np.asarray(cycles) + 1) * period - step.SAMPLE_LEAD_S


def window(released, settle, length, period, time):
    """Cycles of a record that starts settle cycles after hold opens, which the run must hold."""
    first = released + 1 + settle
    cycles = np.arange(first, first + length)
    if end_of_p2(cycles[-1], period) > time[-1]:
        raise ToneError(f"the run ends at cycle {time[-1] / period:.1f}, before its record "
                        f"(cycles {cycles[0]} to {cycles[-1]})")
    return cycles


# Distortion

def harmonics_dbc(samples, frequency, count, clock=calc.CLOCK):
    """[harmonic 2 .. count] of a coherent record against its fundamental, in dBc."""
    fundamental = abs(model.tone(samples, frequency, clock))
    if fundamental == 0:
        raise ToneError(f"the record holds no tone at {frequency} Hz")
    return [20 * math.log10(abs(model.tone(samples, order * frequency, clock)) / fundamental)
            for order in range(2, count + 1)]


# Two tones with the poles' transient

def start_pole(frequency=START_POLE_HZ, q=START_POLE_Q, clock=calc.CLOCK):
    omega = 2 * math.pi * frequency / clock
    return np.exp(-omega / (2 * q) + 1j * omega * math.sqrt(1 - 1 / (4 * q * q)))


def basis(times, frequencies, pole=None):
    """Columns: a constant, cosine and sine of each frequency, and the real and imaginary part of
    pole^n from the record's first sample."""
    columns = [np.ones(len(times))]
    for frequency in frequencies:
        columns += [np.cos(2 * math.pi * frequency * times), np.sin(2 * math.pi * frequency * times)]
    if pole is not None:
        mode = pole ** np.arange(len(times))
        columns += [mode.real, mode.imag]
    return np.column_stack(columns)


def least_squares(times, samples, frequencies, pole=None):
    """(coefficients, sum of squared residuals) of the samples on the basis."""
    matrix = basis(times, frequencies, pole)
    coefficients = np.linalg.lstsq(matrix, samples, rcond=None)[0]
    return coefficients, float(np.sum((matrix @ coefficients - samples) ** 2))


def phasors(coefficients, frequencies):
    """Complex amplitude X of each tone Re(X exp(j w t)) from its cosine and sine coefficients."""
    return [complex(coefficients[1 + 2 * index], -coefficients[2 + 2 * index])
            for index in range(len(frequencies))]


def fit_pole(times, samples, frequencies, pole=None):
    """The pole whose damped mode, with the tones, leaves the least residual.

    A pattern search over the mode's decay and angle, each least-squares fit linear in the rest.
    """
    pole = start_pole() if pole is None else pole
    decay, angle = -math.log(abs(pole)), math.atan2(pole.imag, pole.real)

    def residual(decay, angle):
        return least_squares(times, samples, frequencies, math.exp(-decay) * np.exp(1j * angle))[1]

    best = residual(decay, angle)
    steps = list(SEARCH_STEPS)
    for _ in range(SEARCH_ROUNDS):
        moved = False
        for axis in (0, 1):
            for sign in (1, -1):
                trial = [decay, angle]
                trial[axis] += sign * steps[axis]
                if trial[0] <= 0 or not 0 < trial[1] < math.pi:
                    continue
                value = residual(*trial)
                if value < best:
                    best, (decay, angle), moved = value, trial, True
        if not moved:
            steps = [size / 2 for size in steps]
            if max(steps) < SEARCH_END:
                return checked(math.exp(-decay) * np.exp(1j * angle))
    raise ToneError(f"the fit of the poles' transient did not settle in {SEARCH_ROUNDS} rounds")


def transient_fit(times, samples, frequencies, pole=None):
    """(pole, coefficients, rms of what is left) of the tones, a constant and the poles' transient."""
    pole = fit_pole(times, samples, frequencies, pole)
    coefficients, squares = least_squares(times, samples, frequencies, pole)
    return pole, coefficients, math.sqrt(squares / len(times))


def without_transient(times, samples, frequencies):
    """(samples less the poles' transient, its amplitude at the first sample, the rms of what the
    fit leaves).

    The transient is fitted as a damped mode beside a constant and the listed tones. A coherent
    record that starts 1288 cycles after hold opens still holds a transient of some 30 uV at 207 Hz,
    whose leakage alone reads about -106 dBc at the harmonics.
    """
    pole, coefficients, departure = transient_fit(times, samples, frequencies)
    mode = pole ** np.arange(len(times))
    transient = coefficients[-2] * mode.real + coefficients[-1] * mode.imag
    return samples - transient, abs(complex(coefficients[-2], coefficients[-1])), departure


def checked(pole):
    """The fitted pole, which must lie near the filter's own, or the fit has followed something else."""
    frequency, q = calc.pole_frequency_q(np.array([pole, np.conj(pole)]))
    if abs(frequency / START_POLE_HZ - 1) > POLE_SPREAD or abs(q / START_POLE_Q - 1) > POLE_SPREAD:
        raise ToneError(f"the transient's fit found a pole at {frequency:.4g} Hz with a Q of {q:.4g}, "
                        f"not the filter's {START_POLE_HZ} Hz and {START_POLE_Q}")
    return pole


def notch_residual(times, inputs, outputs, notch, reference, pole=None):
    """(residual, pole, departure): the output's tone at the notch over its input's, scaled by the
    gain at the reference, as a complex number whose real part is in phase with the input; the
    fitted pole; and the rms of what the fit leaves in the output.

    The input is fitted with the two tones and a constant, the output with the poles' transient
    as well, so a record can start before the transient has died away. The record is a fraction
    of a 60 Hz period, so a slow departure of a few percent of the notch tone would move the
    figure by decibels, and the fit refuses it.
    """
    frequencies = (notch, reference)
    inputs_fit, _ = least_squares(times, inputs, frequencies)
    pole, outputs_fit, departure = transient_fit(times, outputs, frequencies, pole)
    x_notch, x_reference = phasors(inputs_fit, frequencies)
    y_notch, y_reference = phasors(outputs_fit, frequencies)
    largest = max(abs(x_notch), abs(x_reference))
    if min(abs(x_notch), abs(x_reference), abs(y_reference)) < PRESENT * largest:
        raise ToneError("the record holds no input at one of the tones, or no output at the reference")
    if departure > DEPARTURE * abs(y_notch):
        raise ToneError(f"the output departs {1e6 * departure:.3g} uV rms from the tones and the "
                        f"transient, over {DEPARTURE:.0%} of its {1e6 * abs(y_notch):.3g} uV at "
                        f"{notch} Hz, so the record cannot resolve the notch")
    return (y_notch / x_notch) / abs(y_reference / x_reference), pole, departure


def attenuation_db(residual):
    return -20 * math.log10(abs(residual))
