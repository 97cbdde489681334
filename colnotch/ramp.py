"""Sequencer state and recovery after a supply ramp with en already high, from the ramp bench's run folder."""

import sys

import numpy as np

from colnotch import enable, runfiles

SIGNALS = ("vdd", "run", "hold", "out_diff", "out_common", "o1_diff", "o1_common",
           "s1_diff", "s1_common", "s2_diff", "s2_common", "vcmi", "vcm")
FINAL_CYCLES = 10
DRIFT_CYCLES = 20
# A logic level is read only once the supply has reached this, because early in the ramp
# millivolts on a node would count as high against half of a supply near zero.
MIN_SUPPLY_V = 0.9

# Each recovered trace and the level that it should come back to
LEVELS = {
    "out_diff": None,
    "out_common": "vcm",
    "o1_diff": None,
    "o1_common": "vcm",
    "s1_diff": None,
    "s1_common": "vcmi",
    "s2_diff": None,
    "s2_common": "vcmi",
}


def high(level, supply):
    return (level > supply / 2) & (supply > MIN_SUPPLY_V)


def first_rise(time, level, supply):
    """Time at which a logic signal first goes high, at half the supply of that instant."""
    state = high(level, supply)
    rises = np.nonzero(state[1:] & ~state[:-1])[0]
    if rises.size == 0:
        raise runfiles.RunError("the signal never rises")
    return float(time[rises[0] + 1])


def high_cycles(time, level, gate, supply, period):
    """Clock cycles for which both level and gate are high."""
    both = high(level, supply) & high(gate, supply)
    return float(np.sum(np.diff(time)[both[:-1]])) / period


def recovery(time, values, start, period):
    """(cycles from start until values stay within the band of their final level, final level,
    change over the last DRIFT_CYCLES), all sampled at the end of p2."""
    stop = time[-1]
    last = enable.sample_instants(stop - FINAL_CYCLES * period, stop, period)
    final = runfiles.sample(time, values, last).mean()
    instants = enable.sample_instants(start, stop, period)
    if len(instants) <= DRIFT_CYCLES:
        raise runfiles.RunError(f"the run holds only {len(instants)} cycles after the ramp")
    samples = runfiles.sample(time, values, instants)
    cycles = enable.settle_cycles(instants, samples, start, period, final)
    return cycles, final, samples[-1] - samples[-1 - DRIFT_CYCLES]


def report(time, traces, period, ramp_end):
    """Figures as (name, value) pairs."""
    supply = traces["vdd"]
    at_end = {name: runfiles.sample(time, traces[name], [ramp_end])[0] for name in ("vdd", "run", "hold")}
    figures = [
        ("run_at_ramp_end", float(high(at_end["run"], at_end["vdd"]))),
        ("hold_at_ramp_end", float(high(at_end["hold"], at_end["vdd"]))),
        ("run_rise_us", first_rise(time, traces["run"], supply) * 1e6),
        ("hold_cycles", high_cycles(time, traces["hold"], traces["run"], supply, period)),
    ]
    last = enable.sample_instants(time[-1] - FINAL_CYCLES * period, time[-1], period)
    for name, level in LEVELS.items():
        cycles, final, drift = recovery(time, traces[name], ramp_end, period)
        reference = 0.0 if level is None else runfiles.sample(time, traces[level], last).mean()
        figures += [(f"{name}_cycles", cycles),
                    (f"{name}_offset_mv", (final - reference) * 1e3),
                    (f"{name}_drift_mv", drift * 1e3)]
    return figures


def main():
    folder = runfiles.run_folder()
    found = runfiles.figures(runfiles.read_text(folder / "run.log"), ["period_s", "ramp_end_s"])
    time, vectors = runfiles.waveforms(folder / "ramp.dat", len(SIGNALS))
    traces = dict(zip(SIGNALS, vectors))
    for name, value in report(time, traces, found["period_s"], found["ramp_end_s"]):
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"ramp: {error}")
