"""Step tracking against the difference equation of the drawn capacitors, and the real-number
model against the same transient (the step bench)."""

import sys
from pathlib import Path

import numpy as np

from colnotch import corenet, model, runfiles

ROOT = Path(__file__).resolve().parent.parent
DECK_SOURCE = ROOT / "benches" / "step.sp"
TOP = ROOT / "ip" / "colnotch.spice"
DECK = "step.sp"
LOG = "step.log"
WAVES = "step.dat"
# The benches place the filter as xdut, and the top level places the core as xcore.
CORE_PATH = "xdut.xcore"

FULL_SCALE_V = 1.2
HOLD_CYCLES = 200
# Sample just before each rising clock edge, at the end of p2, where both outputs are valid.
SAMPLE_LEAD_S = 50e-9
# Hold is released near cycle 10 and the step enters in cycle 30.
FIT_CYCLES = 15
# The offset's drift fits the real runs to a few microvolts.
FIT_LIMIT_V = 1e-3
ROLES = ("D", "G", "C", "B", "I", "A", "E")
SIDES = ("p", "n")


def core_capacitors(netlist_text):
    """{instance: (role, side)} of every MIM device of colnotch_core, told apart by its plates' nets.

    Extraction renames the devices, so the nets decide. Only the drawn MIMs count, so wire loads and
    layout coupling never enter the reference. Dummies, with both plates on one net, are left out.
    """
    roles = {tuple(reversed(corenet.plate_nodes(role, side))): (role, side)
             for role in ROLES for side in SIDES}
    found = {}
    for line in runfiles.subckt(netlist_text, "colnotch_core")[1]:
        words = line.lower().split()
        if corenet.MIM not in words[1:]:
            continue
        name, top, bottom = words[:3]
        if top == bottom:
            continue
        if (top, bottom) not in roles:
            raise runfiles.RunError(f"MIM {name} of colnotch_core has its plates on {top} and "
                                    f"{bottom}, which are no capacitor's top and bottom plate")
        found[name] = roles[top, bottom]
    if not found:
        raise runfiles.RunError("colnotch_core holds no MIM device")
    return found


def device_path(name):
    return f"c.{CORE_PATH}.{name}.c1"


def capacitor_prints(devices):
    """A control block that prints every MIM device of the core as ngspice evaluates it.

    'show c' cuts device names to 20 characters, so each device is printed by its full name.
    """
    if not devices:
        return []
    return [".control"] + [f"print @{device_path(name)}[capacitance]" for name in devices] + [".endc"]


def deck(header, netlist, vdd, devices, source=DECK_SOURCE):
    """The step deck with signoff's header and netlist, the top level and the core's MIM prints."""
    lines = Path(source).read_text().split("\n")
    text = [lines[0], f".include {header}", f".include {netlist}", f".include {TOP}"]
    text += capacitor_prints(devices)
    text += [line for line in lines[1:] if not line.lower().startswith(".include")]
    # signoff's own decks set the corner's supply last in the same way
    text.append(f".param vdd={vdd}")
    return "\n".join(text) + "\n"


def drawn_capacitors(values, devices):
    """{side: {role: farads}} summed over the MIM devices of colnotch_core that the run printed."""
    sums = {side: dict.fromkeys(ROLES, 0.0) for side in SIDES}
    for name, (role, side) in devices.items():
        path = device_path(name)
        if path not in values:
            raise runfiles.RunError(f"the run printed no capacitance for {path}")
        sums[side][role] += values[path]
    for side in SIDES:
        empty = [role for role in ROLES if sums[side][role] <= 0]
        if empty:
            raise runfiles.RunError(f"the capacitor table holds no {', '.join(empty)} on side {side}")
    return sums


def half_response(caps, inputs, start=(0.0, 0.0), drift=(0.0, 0.0), last_input=0.0):
    """Outputs (v1, v2) of one half circuit for the sampled inputs.

    D [V1(n) - V1(n-1)] = C V2(n-1) + G u(n-1) + D r1
    B [V2(n) - V2(n-1)] = -I [u(n) - u(n-1)] - A V1(n) - E V2(n) + (B + E) r2

    start holds V1 and V2 before the first input, and drift (r1, r2) the filter's own offset
    charge each cycle, in volts on each integrator.
    """
    d, g, c, b, i, a, e = (caps[role] for role in ROLES)
    v1, v2 = start
    u_last = last_input
    first = np.empty(len(inputs))
    second = np.empty(len(inputs))
    for n, u in enumerate(inputs):
        v1 += (c * v2 + g * u_last) / d + drift[0]
        v2 = (b * v2 - i * (u - u_last) - a * v1) / (b + e) + drift[1]
        first[n], second[n] = v1, v2
        u_last = u
    return first, second


def response(caps, inputs, start=(0.0, 0.0), drift=(0.0, 0.0), last_input=0.0):
    """Differential (o1, outp - outn) for a differential input.

    The top level crosses o2 onto the outputs, so the output is minus the mean of both halves'
    o2, and o1 (o1p - o1n) is the mean of both halves' v1.
    """
    halves = [half_response(caps[side], inputs, start, drift, last_input) for side in SIDES]
    first = 0.5 * (halves[0][0] + halves[1][0])
    return first, -0.5 * (halves[0][1] + halves[1][1])


def reference(caps, inputs):
    """Differential output outp - outn for a differential input, from rest."""
    return response(caps, inputs)[1]


def offset_drift(caps, before, first_stage, output, inputs):
    """Start state and drift (r1, r2) that best explain the samples before the step.

    Mismatch leaves each OTA an input offset and each switch pair unequal charge, and the filter
    answers that constant charge with its own poles, slowly next to the 200 held cycles. We fit
    the two drifts to the cycles between hold and step, so that the offset's settling is not
    counted as tracking error. Returns (start, drift, residual in volts).
    """
    start = (first_stage[0], -output[0])
    steps = inputs[1:before]
    base = response(caps, steps, start, last_input=inputs[0])
    columns = [response(caps, steps, start, unit, inputs[0]) for unit in ((1.0, 0.0), (0.0, 1.0))]
    measured = np.concatenate([first_stage[1:before], output[1:before]])
    model = np.concatenate(base)
    basis = np.column_stack([np.concatenate(column) - model for column in columns])
    drift, *_ = np.linalg.lstsq(basis, measured - model, rcond=None)
    residual = measured - model - basis @ drift
    return start, tuple(drift), float(np.max(np.abs(residual)))


def settled_offset(caps, drift):
    """Differential output offset once the drift has settled (u = 0)."""
    # V1 stops moving when C V2 = -D r1, and the output is minus V2
    return caps["p"]["D"] * drift[0] / caps["p"]["C"]


def tracking(time, output, inputs, caps, period, step_time, first_stage, cycles=HOLD_CYCLES):
    """(worst deviation over the held cycles in % of full scale, its cycle, offset fit).

    The samples from FIT_CYCLES before the step set the state and the offset drift, and the
    reference runs on from there with the sampled input.
    """
    first = int(np.floor(step_time / period))
    cycle = np.arange(first - FIT_CYCLES - 1, first + cycles + 1)
    instants = (cycle + 1) * period - SAMPLE_LEAD_S
    if instants[0] <= time[0]:
        raise runfiles.RunError("the run holds too few samples before the step")
    out = runfiles.sample(time, output, instants)
    stage = runfiles.sample(time, first_stage, instants)
    drive = runfiles.sample(time, inputs, instants)
    before = FIT_CYCLES + 1
    moved = drive[before:] - drive[before - 1]
    if np.max(np.abs(moved)) < 0.95 * FULL_SCALE_V:
        raise runfiles.RunError(f"the input moved only {np.max(np.abs(moved)):.3g} V, not a full-scale step")
    start, drift, residual = offset_drift(caps, before, stage, out, drive)
    if residual > FIT_LIMIT_V:
        raise runfiles.RunError(f"the cycles before the step depart {1e3 * residual:.3g} mV from the "
                                "filter's equations with a constant offset")
    model = response(caps, drive[1:], start, drift, drive[0])[1]
    error = out[before:] - model[before - 1:]
    worst = int(np.argmax(np.abs(error)))
    fit = {"drift": drift, "residual": residual, "before": out[before - 1]}
    return 100 * abs(error[worst]) / FULL_SCALE_V, worst, fit


def peaks(time, signals, period, step_time, cycles=HOLD_CYCLES):
    """Largest magnitude of each signal over the held cycles."""
    start = np.floor(step_time / period) * period
    inside = (time >= start) & (time <= start + (cycles + 1) * period)
    if not inside.any():
        raise runfiles.RunError("the run holds no point in the held cycles")
    return [float(np.max(np.abs(signal[inside]))) for signal in signals]


# The model on the same transient

def release_cycle(time, hold, period, vdd):
    """Cycle whose p1 ends as hold opens: the first fall of hold below half the supply."""
    low = np.nonzero(hold < vdd / 2)[0]
    high = np.nonzero(hold > vdd / 2)[0]
    if high.size == 0 or low.size == 0 or low[-1] < high[0]:
        raise runfiles.RunError("hold never opened in the run")
    first = low[low > high[0]][0]
    return int(np.floor(time[first] / period))


def phase_ends(period, cycles):
    """The instants at which the benches sample, SAMPLE_LEAD_S before each phase ends."""
    return (np.arange(cycles)[:, None] + np.array([0.5, 1.0])) * period - SAMPLE_LEAD_S


def model_inputs(time, inputs, period, cycles):
    """Differential input at the end of p1 and of p2 of every cycle, as the model takes it."""
    return runfiles.sample(time, inputs, phase_ends(period, cycles).ravel()).reshape(cycles, 2)


# The input's rate by a central difference over this much either side of each sampling instant,
# well inside the quiet end of the phase
RATE_SPAN_S = 20e-9


def model_rates(time, inputs, period, cycles, span=RATE_SPAN_S):
    """The input's rate in V/s at the end of p1 and of p2 of every cycle."""
    ends = phase_ends(period, cycles).ravel()
    rise = runfiles.sample(time, inputs, ends + span) - runfiles.sample(time, inputs, ends - span)
    return (rise / (2 * span)).reshape(cycles, 2)


def difference(transistors, modelled, first, cycles=HOLD_CYCLES):
    """(worst |difference| over the held cycles in % of full scale, its cycle after the step)."""
    if len(transistors) < first + cycles or len(modelled) < first + cycles:
        raise runfiles.RunError("the runs hold fewer samples than the held cycles")
    error = np.asarray(transistors[first:first + cycles]) - np.asarray(modelled[first:first + cycles])
    worst = int(np.argmax(np.abs(error)))
    return 100 * abs(error[worst]) / FULL_SCALE_V, worst


def agreement(folder, header, netlist, vdd, time, output, inputs, hold, period, step_time):
    """(worst difference in %FS, its cycle, first difference in %FS, hold's release cycle).

    The model takes this run's OTA sweeps and the core's charges at this corner and sample, and
    the transistors' input at the end of every phase. Hold opens on the same edge in both.
    """
    first = int(np.floor(step_time / period))
    cycles = first + HOLD_CYCLES
    if cycles * period > time[-1]:
        raise runfiles.RunError("the run ends before the held cycles do")
    transistors = runfiles.sample(time, output, (np.arange(cycles) + 1) * period - SAMPLE_LEAD_S)
    released = release_cycle(time, hold, period, vdd)
    found = model.parameters(folder, header, netlist, vdd)
    program = model.build(folder)
    modelled = model.simulate(program, folder, found.actual, model_inputs(time, inputs, period, cycles),
                              "step", hold=released + 1,
                              rates=model_rates(time, inputs, period, cycles),
                              sample_lead=SAMPLE_LEAD_S + model.P2_FALL_S)[0]
    error, worst = difference(transistors, modelled, first)
    return error, worst, 100 * (transistors[first] - modelled[first]) / FULL_SCALE_V, released


def main():
    folder, header, netlist, vdd = runfiles.signoff_environment()
    header, netlist = header.resolve(), netlist.resolve()
    devices = core_capacitors(netlist.read_text(errors="replace"))
    log = runfiles.simulate(folder, DECK, deck(header, netlist, vdd, devices), LOG, (WAVES,))
    found = runfiles.figures(log, ["period_s", "step_time_s", "power_mw"])
    caps = drawn_capacitors(runfiles.printed_parameters(log, "capacitance"), devices)
    time, (output, inputs, first, hold) = runfiles.waveforms(folder / WAVES, 4)
    error, worst, fit = tracking(time, output, inputs, caps, found["period_s"], found["step_time_s"],
                                 first)
    out1, out2 = peaks(time, [first, output], found["period_s"], found["step_time_s"])
    modelled = agreement(folder, header, netlist, vdd, time, output, inputs, hold, found["period_s"],
                         found["step_time_s"])
    print(f"power_mw = {found['power_mw']:.5f}")
    print(f"out1_peak_v = {out1:.4f}")
    print(f"out2_peak_v = {out2:.4f}")
    print(f"error_cycle = {worst}")
    print(f"offset_before_step_mv = {1e3 * fit['before']:.3f}")
    print(f"offset_settled_mv = {1e3 * settled_offset(caps, fit['drift']):.3f}")
    print(f"offset_fit_residual_uv = {1e6 * fit['residual']:.2f}")
    print(f"kz = {caps['p']['A'] * caps['p']['G'] / (caps['p']['D'] * caps['p']['I']):.6e}")
    print(f"error_pct = {error:.4f}")
    print(f"hold_release_cycle = {modelled[3]}")
    print(f"first_difference_pct = {modelled[2]:+.4f}")
    print(f"agreement_cycle = {modelled[1]}")
    print(f"agreement_pct = {modelled[0]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"step: {error}")
