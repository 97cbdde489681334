"""Holds, run drops and missed phases of the sequencer and clock generator, from the sequence bench."""

import sys

import numpy as np

from colnotch import runfiles


def crossings(time, signal, level, rising):
    """Times at which the signal crosses level, upward or downward, linearly interpolated."""
    above = signal > level
    edges = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    before, after = edges, edges + 1
    fraction = (level - signal[before]) / (signal[after] - signal[before])
    return time[before] + fraction * (time[after] - time[before])


def count(time, hold, run, phase, supply, period, enable):
    """(first hold in cycles, holds after the first, falls of run, missed p1 pulses)."""
    level = supply / 2
    if hold.max() < level or run.max() < level:
        raise runfiles.RunError("hold or run never reached half the supply")
    run_up = crossings(time, run, level, True)
    run_up = run_up[run_up > enable]
    if not run_up.size:
        raise runfiles.RunError("run never rose after enable")
    started = run_up[0]
    released = crossings(time, hold, level, False)
    released = released[released > started]
    if not released.size:
        raise runfiles.RunError("hold was never released")
    first_hold = (released[0] - started) / period

    extra_holds = int(np.sum(crossings(time, hold, level, True) > released[0]))
    run_drops = int(np.sum(crossings(time, run, level, False) > started))

    # Every whole clock period between the first release and the end holds one p1 pulse.
    start = released[0] + period
    stop = time[-1] - period
    pulses = crossings(time, phase, level, True)
    counted = int(np.sum((pulses > start) & (pulses <= stop)))
    expected = int(np.floor((stop - start) / period + 1e-9))
    missed = abs(expected - counted) if expected > 0 else 0
    if expected <= 0:
        raise runfiles.RunError("the run ends before a whole cycle after the first hold")
    return first_hold, extra_holds, run_drops, missed, expected


def coarse_edges(time, start, period, edge, fewest=3):
    """(clock edges crossed in fewer than fewest time steps, points inside the sparsest edge, edges).

    Rising edges start at start + k period, falling edges half a period later. Every accepted time
    point of the run is in the waveform file, so the points inside an edge are ngspice's steps.
    """
    count = int(np.floor((time[-1] - start - edge) / period * 2)) + 1
    if count < 2:
        raise runfiles.RunError("the run holds no whole clock edge")
    edges = start + np.arange(count) * period / 2
    # steps of n time points leave n - 1 of them inside the edge
    margin = 1e-6 * edge
    inside = np.searchsorted(time, edges + edge - margin) - np.searchsorted(time, edges + margin)
    return int(np.sum(inside < fewest - 1)), int(inside.min()), count


def main():
    folder = runfiles.run_folder()
    log = runfiles.read_text(folder / "run.log")
    found = runfiles.figures(log, ["period_s", "enable_s", "supply_v", "clock_start_s", "clock_edge_s"])
    time, (hold, run, phase) = runfiles.waveforms(folder / "sequence.dat", 3)
    first, extra, drops, missed, cycles = count(time, hold, run, phase, found["supply_v"],
                                                found["period_s"], found["enable_s"])
    coarse, sparsest, edges = coarse_edges(time, found["clock_start_s"], found["period_s"],
                                           found["clock_edge_s"])
    print(f"cycles_checked = {cycles}")
    print(f"clock_edges = {edges}")
    print(f"sparsest_edge_points = {sparsest}")
    print(f"coarse_edges = {coarse}")
    print(f"first_hold_cycles = {first:.3f}")
    print(f"run_drops = {drops}")
    print(f"missed_phases = {missed}")
    print(f"extra_holds = {extra}")


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"sequence: {error}")
