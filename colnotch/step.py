"""Step tracking against the difference equation of the drawn capacitors, from the step bench's run folder."""

import re
import sys

import numpy as np

from colnotch import runfiles

FULL_SCALE_V = 1.2
HOLD_CYCLES = 200
# Sample just before each rising clock edge, at the end of p2, where both outputs are valid.
SAMPLE_LEAD_S = 50e-9
ROLES = ("D", "G", "C", "B", "I", "A", "E")
SIDES = ("p", "n")

# Only the core's MIM devices count, so wire loads and layout coupling never enter the reference.
MIM = re.compile(r"^c\.(?:.*\.)?xcore\.xc([a-z])_([pn])_\w+\.c1$")


def drawn_capacitors(table):
    """{side: {role: farads}} summed from the MIM devices of colnotch_core that the run printed."""
    sums = {side: dict.fromkeys(ROLES, 0.0) for side in SIDES}
    for device, value in table.items():
        match = MIM.match(device.lower())
        if not match:
            continue
        role, side = match.group(1).upper(), match.group(2)
        if role not in ROLES:
            raise runfiles.RunError(f"{device} belongs to no capacitor role of the core")
        sums[side][role] += value
    for side in SIDES:
        empty = [role for role in ROLES if sums[side][role] <= 0]
        if empty:
            raise runfiles.RunError(f"the capacitor table holds no {', '.join(empty)} on side {side}")
    return sums


def ideal_step(caps, inputs):
    """Output o2 of one half circuit for the sampled input changes, from rest.

    D [V1(n) - V1(n-1)] = C V2(n-1) + G u(n-1)
    B [V2(n) - V2(n-1)] = -I [u(n) - u(n-1)] - A V1(n) - E V2(n)
    """
    d, g, c, b, i, a, e = (caps[role] for role in ROLES)
    v1 = v2 = u_last = 0.0
    out = np.empty(len(inputs))
    for n, u in enumerate(inputs):
        v1 += (c * v2 + g * u_last) / d
        v2 = (b * v2 - i * (u - u_last) - a * v1) / (b + e)
        out[n] = v2
        u_last = u
    return out


def reference(caps, inputs):
    """Differential output outp - outn for a differential input.

    The top level crosses o2 onto the outputs, so the output is minus the mean of both
    halves' o2 response.
    """
    return -0.5 * (ideal_step(caps["p"], inputs) + ideal_step(caps["n"], inputs))


def tracking(time, output, inputs, caps, period, step_time, cycles=HOLD_CYCLES):
    """Worst deviation from the reference over the held cycles, in % of full scale."""
    first = int(np.floor(step_time / period))
    instants = (np.arange(first, first + cycles + 1) + 1) * period - SAMPLE_LEAD_S
    before = first * period - SAMPLE_LEAD_S
    if before <= time[0]:
        raise runfiles.RunError("the run holds no sample before the step")
    out = runfiles.sample(time, output, instants) - runfiles.sample(time, output, [before])[0]
    drive = runfiles.sample(time, inputs, instants) - runfiles.sample(time, inputs, [before])[0]
    if np.max(np.abs(drive)) < 0.95 * FULL_SCALE_V:
        raise runfiles.RunError(f"the input moved only {np.max(np.abs(drive)):.3g} V, not a full-scale step")
    error = out - reference(caps, drive)
    worst = int(np.argmax(np.abs(error)))
    return 100 * abs(error[worst]) / FULL_SCALE_V, worst


def peaks(time, signals, period, step_time, cycles=HOLD_CYCLES):
    """Largest magnitude of each signal over the held cycles."""
    start = np.floor(step_time / period) * period
    inside = (time >= start) & (time <= start + (cycles + 1) * period)
    if not inside.any():
        raise runfiles.RunError("the run holds no point in the held cycles")
    return [float(np.max(np.abs(signal[inside]))) for signal in signals]


def main():
    folder = runfiles.run_folder()
    log = runfiles.read_text(folder / "run.log")
    found = runfiles.figures(log, ["period_s", "step_time_s"])
    caps = drawn_capacitors(runfiles.printed_parameters(log, "capacitance"))
    time, (output, inputs, first) = runfiles.waveforms(folder / "step.dat", 3)
    error, worst = tracking(time, output, inputs, caps, found["period_s"], found["step_time_s"])
    out1, out2 = peaks(time, [first, output], found["period_s"], found["step_time_s"])
    print(f"out1_peak_v = {out1:.4f}")
    print(f"out2_peak_v = {out2:.4f}")
    print(f"error_cycle = {worst}")
    print(f"kz = {caps['p']['A'] * caps['p']['G'] / (caps['p']['D'] * caps['p']['I']):.6e}")
    print(f"error_pct = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"step: {error}")
