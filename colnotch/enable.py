"""Output common-mode settling after enable, from the enable bench's run folder."""

import math
import sys

import numpy as np

from colnotch import runfiles

BAND_V = 5e-3
OFFSET_LIMIT_V = 25e-3
FINAL_CYCLES = 10
# Sample just before each rising clock edge, at the end of p2, where both outputs are valid.
SAMPLE_LEAD_S = 50e-9


def sample_instants(start, stop, period):
    first = math.floor(start / period) + 1
    last = math.floor(stop / period)
    return np.arange(first, last + 1) * period - SAMPLE_LEAD_S


def settle_cycles(instants, values, start, period, final):
    """Cycles from start until values stay within BAND_V of final; the whole window if they never do."""
    outside = np.nonzero(np.abs(values - final) > BAND_V)[0]
    window = (instants[-1] - start) / period
    if outside.size == 0:
        return max(0.0, (instants[0] - start) / period)
    if outside[-1] == len(values) - 1:
        return window
    return (instants[outside[-1] + 1] - start) / period


def settling(time, commons, reference, period, enables, stop):
    """Worst settling over every enable and output, and the worst offset of the final level from vcm.

    enables holds (rising time, end of that enable); the final level is the mean of the last
    FINAL_CYCLES samples before stop. An output whose final level is more than OFFSET_LIMIT_V
    from vcm counts as never settled.
    """
    last = sample_instants(stop - FINAL_CYCLES * period, stop, period)
    vcm = runfiles.sample(time, reference, last).mean()
    worst, offset, each = 0.0, 0.0, []
    for common in commons:
        final = runfiles.sample(time, common, last).mean()
        offset = max(offset, abs(final - vcm))
        for start, end in enables:
            instants = sample_instants(start, end, period)
            if len(instants) < 2:
                raise runfiles.RunError(f"the enable from {start:.4g} s to {end:.4g} s holds fewer than two cycles")
            cycles = settle_cycles(instants, runfiles.sample(time, common, instants), start, period, final)
            if abs(final - vcm) > OFFSET_LIMIT_V:
                cycles = (instants[-1] - start) / period
            each.append(cycles)
            worst = max(worst, cycles)
    return worst, offset, each


def main():
    folder = runfiles.run_folder()
    found = runfiles.figures(runfiles.read_text(folder / "run.log"), ["period_s", "enable1_s", "disable_s", "enable2_s"])
    time, (common1, common2, vcm) = runfiles.waveforms(folder / "enable.dat", 3)
    period = found["period_s"]
    enables = [(found["enable1_s"], found["disable_s"]), (found["enable2_s"], time[-1])]
    worst, offset, each = settling(time, [common1, common2], vcm, period, enables, time[-1])
    print(f"cm_settle_first_cycles = {max(each[0], each[2]):.3f}")
    print(f"cm_settle_second_cycles = {max(each[1], each[3]):.3f}")
    print(f"cm_offset_mv = {offset * 1e3:.3f}")
    print(f"cm_settle_cycles = {worst:.3f}")


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"enable: {error}")
