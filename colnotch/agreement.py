"""The model's step against the transistors' step at the same corner (the agreement bench)."""

import sys

import numpy as np

from colnotch import model, runfiles, step

DECK = "agreement.sp"
LOG = "agreement.log"
WAVES = "agreement.dat"
FULL_SCALE_V = step.FULL_SCALE_V
HOLD_CYCLES = step.HOLD_CYCLES
SAMPLE_LEAD_S = step.SAMPLE_LEAD_S


def deck(header, netlist, vdd, devices):
    """The step bench's deck, writing hold as well, so that the model opens hold on the same edge."""
    lines = step.deck(header, netlist, vdd, devices).split("\n")
    saves = [index for index, line in enumerate(lines) if line.lower().startswith(".save ")]
    writes = [index for index, line in enumerate(lines) if line.lower().startswith(f"wrdata {step.WAVES}")]
    if len(saves) != 1 or len(writes) != 1:
        raise runfiles.RunError("the step deck has no single .save and wrdata line to extend")
    lines[saves[0]] += " v(xdut.hold)"
    lines[writes[0]] = lines[writes[0]].replace(step.WAVES, WAVES, 1) + " v(xdut.hold)"
    return "\n".join(lines)


def release_cycle(time, hold, period, vdd):
    """Cycle whose p1 ends as hold opens: the first fall of hold below half the supply."""
    low = np.nonzero(hold < vdd / 2)[0]
    high = np.nonzero(hold > vdd / 2)[0]
    if high.size == 0 or low.size == 0 or low[-1] < high[0]:
        raise runfiles.RunError("hold never opened in the run")
    first = low[low > high[0]][0]
    return int(np.floor(time[first] / period))


def model_inputs(time, inputs, period, cycles):
    """Differential input at the end of p1 and of p2 of every cycle, as the model takes it."""
    ends = (np.arange(cycles)[:, None] + np.array([0.5, 1.0])) * period - SAMPLE_LEAD_S
    return runfiles.sample(time, inputs, ends.ravel()).reshape(cycles, 2)


def difference(transistors, modelled, first, cycles=HOLD_CYCLES):
    """(worst |difference| over the held cycles in % of full scale, its cycle after the step)."""
    if len(transistors) < first + cycles or len(modelled) < first + cycles:
        raise runfiles.RunError("the runs hold fewer samples than the held cycles")
    error = np.asarray(transistors[first:first + cycles]) - np.asarray(modelled[first:first + cycles])
    worst = int(np.argmax(np.abs(error)))
    return 100 * abs(error[worst]) / FULL_SCALE_V, worst


def main():
    folder, header, netlist, vdd = runfiles.signoff_environment()
    header, netlist = header.resolve(), netlist.resolve()
    devices = step.core_capacitors(netlist.read_text(errors="replace"))
    log = runfiles.simulate(folder, DECK, deck(header, netlist, vdd, devices), LOG, (WAVES,))
    found = runfiles.figures(log, ["period_s", "step_time_s"])
    period = found["period_s"]
    time, (output, inputs, _, hold) = runfiles.waveforms(folder / WAVES, 4)

    first = int(np.floor(found["step_time_s"] / period))
    cycles = first + HOLD_CYCLES
    if cycles * period > time[-1]:
        raise runfiles.RunError("the run ends before the held cycles do")
    transistors = runfiles.sample(time, output, (np.arange(cycles) + 1) * period - SAMPLE_LEAD_S)
    released = release_cycle(time, hold, period, vdd)

    parameters, _, _, _, _ = model.parameters(folder, header, netlist, vdd)
    program = model.build(folder)
    modelled = model.simulate(program, folder, parameters, model_inputs(time, inputs, period, cycles),
                              "step", hold=released + 1)[0]
    error, worst = difference(transistors, modelled, first)
    print(f"hold_release_cycle = {released}")
    print(f"first_difference_pct = {100 * (transistors[first] - modelled[first]) / FULL_SCALE_V:+.4f}")
    print(f"error_cycle = {worst}")
    print(f"error_pct = {error:.4f}")


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"agreement: {error}")
