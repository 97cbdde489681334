"""OTA2's lag: the input voltage it needs per volt a second of its output, in the filter.

The input cap I feeds s2 all the time, so as a phase ends o2 still moves with the input, and OTA2
needs an input voltage to drive that rate into its load: lag = C_load / gm. The load is the
filter's (B, the ADC's 2 pF, the CMFB, and in p2 the left plates of C and E), so we measure it
there. The deck is the top level with the sequencer and clock generator taken out and the phases
driven ideally, as the capacitance bench drives them. Hold opens after the first p1, the input is
still through the next cycle and ramps from the one after, and at the end of p1 and of p2, once
still (base) and once ramping (measured),

    lag = [(vid2 - v2 / gain(v2))_measured - (vid2 - v2 / gain(v2))_base] / (dv2/dt)

with vid2 = s2n - s2p, v2 = o2p - o2n, and the gain from this corner's OTA sweep. The base takes the
OTA's offset out: in a mismatch sample the sweep's OTA draws a mismatch of its own, so its offset
is not this deck's.
"""

import re
from pathlib import Path

import numpy as np

from colnotch import capbench, runfiles

CELL = "colnotch_lag"
PHASES = capbench.CLOCKS + ("hold", "hold_n")
# Blocks that the ideal phases replace
REPLACED = ("xseq", "xclkgen")
DECK = "lag.sp"
LOG = "lag.log"
FILE = "lag.dat"
# The ADC's sampling capacitors that every bench of the filter puts on its outputs
ADC_LOAD_F = 2e-12
# 20 kV/s moves the input by 0.3 V in the two cycles and OTA2's input by about 1.5 mV at tt
RAMP_V_PER_S = 2e4
BASE_CYCLE = 1
RAMP_CYCLE = 2
MEASURED_CYCLE = 3
# Rates by central differences over 20 ns either side of the sampling instant, under a time step
# of at most 10 ns
RATE_SPAN_S = 20e-9
MAX_STEP_S = 10e-9
# Where the benches sample: 50 ns before each phase ends
SAMPLE_LEAD_S = 50e-9


class LagError(runfiles.RunError):
    pass


def top_without_clocks(text=None):
    """colnotch's top level as colnotch_lag, with the phases and hold as ports in place of the
    sequencer and clock generator."""
    text = capbench.TOP.read_text() if text is None else text
    lines = text.splitlines()
    start = [i for i, line in enumerate(lines) if re.match(r"\.subckt\s+colnotch\s", line, re.I)]
    if len(start) != 1:
        raise LagError("the top level holds no single .subckt colnotch")
    body, found = [], set()
    for line in lines[start[0]:]:
        word = line.split()[0].lower() if line.split() else ""
        if word in REPLACED:
            found.add(word)
            continue
        body.append(line)
        if word == ".ends":
            break
    missing = [name for name in REPLACED if name not in found]
    if missing:
        raise LagError(f"the top level has no {', '.join(missing)} to replace")
    ports = body[0].split()[2:]
    body[0] = f".subckt {CELL} " + " ".join(ports + list(PHASES))
    return "\n".join(body), ports


def instants(timing=capbench.Timing(), cycle=MEASURED_CYCLE):
    """(end of p1, end of p2) of a cycle, where the benches sample."""
    return (timing.phase_end(cycle, "p1") - SAMPLE_LEAD_S,
            timing.phase_end(cycle, "p2") - SAMPLE_LEAD_S)


def deck(header, netlist, vdd, timing=capbench.Timing()):
    top, ports = top_without_clocks()
    expected = ["vdd", "vss", "ibias", "vcm", "en", "clk", "inp", "inn", "outp", "outn"]
    if ports != expected:
        raise LagError(f"the top level's ports are {ports}, not {expected}")
    vcm = vdd / 2
    release = timing.phase_end(0, "p1") + timing.delay
    ramp = timing.phase_start(RAMP_CYCLE, "p1")
    stop = instants(timing)[1] + 2 * RATE_SPAN_S + timing.delay
    swing = RAMP_V_PER_S * (stop - ramp)
    number = capbench.number
    lines = ["colnotch OTA2 lag: the filter with ideal phases and a ramp at its input",
             f".include {header}",
             f".include {netlist}",
             "",
             top,
             "",
             f"Vvdd vdd 0 {number(vdd)}",
             "Vvss vss 0 0",
             "Iibias vdd ibias 10u",
             f"Ven en 0 {number(vdd)}",
             f"Vvcm vcm_src 0 {number(vcm)}",
             "Rvcm vcm_src vcm 100",
             "Vclk clk 0 0",
             *capbench.clock_sources(timing, vdd, "ideal"),
             f"Vhold hold 0 pwl(0 {number(vdd)} {number(release)} {number(vdd)} "
              f"{number(release + timing.edge)} 0)",
              f"Vhold_n hold_n 0 pwl(0 0 {number(release)} 0 {number(release + timing.edge)} "
              f"{number(vdd)})",
              f"Vinp inp 0 pwl(0 {number(vcm)} {number(ramp)} {number(vcm)} {number(stop)} "
              f"{number(vcm + swing / 2)})",
              f"Vinn inn 0 pwl(0 {number(vcm)} {number(ramp)} {number(vcm)} {number(stop)} "
              f"{number(vcm - swing / 2)})",
              f"Cadcp outp 0 {number(ADC_LOAD_F)}",
              f"Cadcn outn 0 {number(ADC_LOAD_F)}",
              f"xf vdd vss ibias vcm en clk inp inn outp outn {' '.join(PHASES)} {CELL}",
              "",
              f".tran {number(timing.edge)} {number(stop)} 0 {number(MAX_STEP_S)}",
              ".control",
              "set num_threads=1",
              "run",
              # The top level crosses o2 onto the outputs: o2p is outn.
              f"wrdata {FILE} v(outn)-v(outp) v(xf.s2n)-v(xf.s2p)",
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def dynamic(time, output, error, table, instant):
    """(OTA2's input less what its gain needs for its output, o2's rate) at an instant."""
    _, outputs, gains = table
    at = np.array([instant - RATE_SPAN_S, instant, instant + RATE_SPAN_S])
    v2 = runfiles.sample(time, output, at)
    vid2 = runfiles.sample(time, error, at[1:2])[0]
    return vid2 - v2[1] / np.interp(v2[1], outputs, gains), (v2[2] - v2[0]) / (2 * RATE_SPAN_S)


def lags(time, output, error, table, timing=capbench.Timing()):
    """(lag at the end of p1, at the end of p2) in s, from v2 and vid2 against time."""
    found = []
    for base, instant in zip(instants(timing, BASE_CYCLE), instants(timing)):
        still, still_rate = dynamic(time, output, error, table, base)
        moving, rate = dynamic(time, output, error, table, instant)
        if abs(rate - still_rate) < 0.1 * RAMP_V_PER_S:
            raise LagError(f"o2 moves at {rate:.4g} V/s at {instant:.4g} s, too slowly to read a lag")
        value = (moving - still) / (rate - still_rate)
        if not 0 < value < 1e-5:
            raise LagError(f"OTA2's lag of {value:.4g} s at {instant:.4g} s is not plausible")
        found.append(float(value))
    return tuple(found)


def measure(folder, header, netlist, vdd, table, timing=capbench.Timing()):
    """(lag at the end of p1, at the end of p2) of OTA2 at this corner and sample."""
    text = deck(Path(header).resolve(), Path(netlist).resolve(), vdd, timing)
    runfiles.simulate(folder, DECK, text, LOG, (FILE,))
    time, (output, error) = runfiles.waveforms(Path(folder) / FILE, 2)
    return lags(time, output, error, table, timing)
