"""Step tracking against the difference equation of the drawn capacitors (the step bench)."""

import sys
from pathlib import Path

import numpy as np

from colnotch import corenet, runfiles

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
    folder, header, netlist, vdd = runfiles.signoff_environment()
    devices = core_capacitors(netlist.read_text(errors="replace"))
    log = runfiles.simulate(folder, DECK, deck(header.resolve(), netlist.resolve(), vdd, devices),
                            LOG, (WAVES,))
    found = runfiles.figures(log, ["period_s", "step_time_s", "power_mw"])
    caps = drawn_capacitors(runfiles.printed_parameters(log, "capacitance"), devices)
    time, (output, inputs, first) = runfiles.waveforms(folder / WAVES, 3)
    error, worst = tracking(time, output, inputs, caps, found["period_s"], found["step_time_s"])
    out1, out2 = peaks(time, [first, output], found["period_s"], found["step_time_s"])
    print(f"power_mw = {found['power_mw']:.5f}")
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
