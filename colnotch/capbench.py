"""Transferred charge per volt of every branch of colnotch_core, on the netlist that this run simulates.

We hold the four summing nodes at vcmi with ideal sources, clock the core with its own phases and
step each driven terminal (inp, inn, o1p, o1n, o2p, o2n) once by STEP_V in one transient. The
inputs and o1 step in the middle of p1, and o2 in the middle of p2, which is where each moves in
the filter. Each summing source's current drives an integrator inside ngspice, so the charge
is counted with the simulator's own integration formula and stays exact across the backward-Euler
steps at breakpoints. The charge is read over windows of one period that end in the gap after the
node's own transfer phase (p1 for s1, p2 for s2).

For terminal X into node s the charge is Q(z) = [Cu (1 - 1/z) + Cs z^-d] V(z). Against the mean of
the two windows before the step, every later window gains Cs STEP_V, and the window that holds the
step gains Cu STEP_V, plus Cs STEP_V when the node already transfers the new level in that window
(d = 0). Periodic charge injection and feedthrough fall out with the baseline, and each terminal
steps from vcm - STEP_V/2 to vcm + STEP_V/2, so the chord is centred on the operating point.
Coupling counts in the branch whose charge it moves, and capacitance to ground counts only as node
load. The load is the charge that a LOAD_V step of a node's own source draws, once in its transfer
phase and once in the other phase. The difference between the two is the node side of the switched
branches, which takes the node's error voltage away every cycle.

The phases come from ideal pulses with one edge time, or (clocks="clkgen") from the clock generator
itself, driven by an ideal clock and loaded by the top level's wiring, as in the filter. Charge
injection depends on the edges: with pulses kz has a minimum near 1.5 ns edges and rises by 0.03%
at 6 ns, and the clock generator's edges (0.2 ns to 0.9 ns at tt in this bench) give a kz 0.04%
above the 3 ns pulses' at tt (scratch runs of 2026-12-25). The model takes the pulses' charges,
because the clock generator costs five times the CPU.
"""

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from colnotch import calc, corenet, runfiles

CELL = "colnotch_core"
PORTS = corenet.PORTS
TERMINALS = ("inp", "inn", "o1p", "o1n", "o2p", "o2n")
NODES = ("s1p", "s1n", "s2p", "s2n")
NODE_PHASE = {"s1": "p1", "s2": "p2"}
OTHER_PHASE = {"p1": "p2", "p2": "p1"}
PHASES = ("transfer", "hold")
FEEDBACK = {"s1": "D", "s2": "B"}

# (terminal, node, charge kind): role. Sign of the integrated charge, which flows from the core into
# the node's source: unswitched branches and the undelayed A and E give +C per volt, the delayed G
# and C give -C per volt.
BRANCHES = {
    ("o1", "s1", "u"): "D",
    ("in", "s1", "s"): "G",
    ("o2", "s1", "s"): "C",
    ("o2", "s2", "u"): "B",
    ("in", "s2", "u"): "I",
    ("o1", "s2", "s"): "A",
    ("o2", "s2", "s"): "E",
}
SIGN = {"D": 1, "B": 1, "I": 1, "A": 1, "E": 1, "G": -1, "C": -1}

VCMI = 0.5
STEP_V = 0.4
LOAD_V = 0.02
INTEGRATOR = 1e-6
FILE = "charges.dat"
DECK = "capbench.sp"
LOG = "capbench.log"
OPTIONS = "reltol=1e-6"


class BenchError(runfiles.RunError):
    pass


@dataclasses.dataclass(frozen=True)
class Timing:
    period: float = 1 / calc.CLOCK
    # Edges and gaps of the clock generator at tt. Charge injection into the switched branches
    # depends on the edge rate: at tt, 4 ns edges in place of 2 ns raised G and A by 0.02%.
    delay: float = 18e-9
    gap: float = 30e-9
    edge: float = 3e-9
    step_edge: float = 20e-9
    first_step: int = 4
    spacing: int = 5
    settled: int = 3
    max_step: float = 100e-9
    # With the clock generator, its clock rises this long before each cycle starts, so that p2
    # falls near the cycle's start (3.2 ns after the clock's edge in the whole filter at tt).
    clock_lead: float = 3e-9

    def phase_start(self, cycle, phase):
        """Rising edge of p1 or p2 in a cycle; each cycle starts as p2 falls."""
        start = cycle * self.period + self.delay + self.gap
        return start + (self.period / 2 if phase == "p2" else 0.0)

    def phase_end(self, cycle, phase):
        return cycle * self.period + (self.period / 2 if phase == "p1" else self.period)

    def middle(self, cycle, phase):
        return (self.phase_start(cycle, phase) + self.phase_end(cycle, phase)) / 2

    def boundary(self, node, window):
        """End of a node's window, in the gap after its delayed phase has fallen."""
        return self.phase_end(window, NODE_PHASE[node[:2]]) + self.delay + self.gap / 2

    def window(self, node, time):
        """Index of the node's window that holds an instant."""
        phase_end = self.phase_end(0, NODE_PHASE[node[:2]])
        return math.ceil((time - phase_end - self.delay - self.gap / 2) / self.period)

    def steps(self):
        """(terminal, time) of every step: inputs and o1 in p1, o2 in p2."""
        return [(terminal, self.middle(self.first_step + index * self.spacing,
                                       "p2" if terminal.startswith("o2") else "p1"))
                for index, terminal in enumerate(TERMINALS)]

    def load_cycle(self):
        return self.first_step + len(TERMINALS) * self.spacing

    def loads(self):
        """(node, phase, up, down) of every load step.

        The transfer-phase steps come first, p-side nodes in one cycle and n-side in the next, then
        the hold-phase steps in the two cycles after.
        """
        result = []
        for held in (False, True):
            for node in NODES:
                cycle = self.load_cycle() + 2 * held + node.endswith("n")
                phase = NODE_PHASE[node[:2]]
                if held:
                    phase = OTHER_PHASE[phase]
                start, end = self.phase_start(cycle, phase), self.phase_end(cycle, phase)
                result.append((node, "hold" if held else "transfer",
                               start + (end - start) / 4, start + 3 * (end - start) / 4))
        return result

    def stop(self):
        return (self.load_cycle() + 4) * self.period + self.delay + self.gap

    def transfer_window(self, node, time):
        """Window in which a node's switched branches first pass a level that changed at time.

        Every left plate samples its signal on p2d. s2 transfers in the same p2, s1 in the p1
        after it.
        """
        cycle = math.floor(time / self.period)
        if NODE_PHASE[node[:2]] == "p2":
            return self.window(node, self.phase_end(cycle, "p2"))
        return self.window(node, self.phase_end(cycle + 1, "p1"))


# Deck

def subckt_ports(netlist_text, cell=CELL):
    """Port names of a subcircuit, in order, from a SPICE netlist."""
    return runfiles.subckt(netlist_text, cell)[0]


def instance(ports):
    unknown = [port for port in ports if port not in PORTS]
    missing = [port for port in PORTS if port not in ports]
    if unknown or missing:
        raise BenchError(f"{CELL} ports differ from the core's: "
                         f"unknown {unknown or 'none'}, missing {missing or 'none'}")
    return f"xcore {' '.join(ports)} {CELL}"


def number(value):
    return f"{value:.9g}"


def pwl(points):
    return "pwl(" + " ".join(f"{number(t)} {number(v)}" for t, v in points) + ")"


def phase_source(name, timing, phase, delayed, high, low):
    start = timing.phase_start(0, phase) + (timing.delay if delayed else 0.0)
    width = timing.phase_end(0, phase) - timing.phase_start(0, phase) - timing.edge
    return (f"V{name} {name} 0 pulse({number(low)} {number(high)} {number(start)} "
            f"{number(timing.edge)} {number(timing.edge)} {number(width)} {number(timing.period)})")


# The clock generator's outputs, and the top level whose wiring loads them
CLOCKS = ("p1", "p1_n", "p1d", "p1d_n", "p2", "p2_n", "p2d", "p2d_n")
TOP = Path(__file__).resolve().parent.parent / "ip" / "colnotch.spice"


def phase_wiring(top_text):
    """The top level's capacitors from each clock line to vss, as SPICE lines."""
    found = []
    for line in top_text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and words[1] in CLOCKS \
                and words[2] == "vss":
            found.append(f"{words[0]} {words[1]} 0 {words[3]}")
    if sorted(line.split()[1] for line in found) != sorted(CLOCKS):
        raise BenchError(f"the top level does not load every clock line once: {found}")
    return found


def clock_sources(timing, vdd, clocks):
    """Lines that drive the eight phases: ideal pulses, or the clock generator."""
    if clocks == "ideal":
        lines = []
        for phase in ("p1", "p2"):
            for delayed in (False, True):
                name = phase + ("d" if delayed else "")
                lines.append(phase_source(name, timing, phase, delayed, vdd, 0.0))
                lines.append(phase_source(name + "_n", timing, phase, delayed, 0.0, vdd))
        return lines
    if clocks == "clkgen":
        # clk is high in p1: it falls as p1 ends and rises as p2 ends, clock_lead early.
        fall = timing.phase_end(0, "p1") - timing.clock_lead
        low = timing.period / 2 - timing.edge
        return [f"Vclk clk 0 pulse({number(vdd)} 0 {number(fall)} {number(timing.edge)} "
                f"{number(timing.edge)} {number(low)} {number(timing.period)})",
                f"Vrun run 0 {number(vdd)}",
                f"xclkgen vdd vss clk run {' '.join(CLOCKS)} colnotch_clkgen",
                *phase_wiring(TOP.read_text())]
    raise BenchError(f"unknown clocks {clocks!r}: ideal or clkgen")


def deck(header, netlist, ports, vdd, timing=Timing(), options=OPTIONS, clocks="ideal"):
    vcm = vdd / 2
    lines = ["colnotch_core capacitance: charge per volt of every branch",
             f".include {header}",
             f".include {netlist}",
             f".options {options}",
             "",
             "* supplies and references",
             f"Vvdd vdd 0 {number(vdd)}",
             "Vvss vss 0 0",
             f"Vvcm vcm 0 {number(vcm)}",
             f"Vvcmi vcmi 0 {number(VCMI)}",
             "Vhold hold 0 0",
             f"Vhold_n hold_n 0 {number(vdd)}",
             "",
             "* phases, each cycle starting as p2 falls"]
    lines += clock_sources(timing, vdd, clocks)

    lines += ["", "* driven terminals, one step each"]
    for terminal, time in timing.steps():
        low, high = vcm - STEP_V / 2, vcm + STEP_V / 2
        lines.append(f"V{terminal} {terminal} 0 "
                     + pwl([(0, low), (time, low), (time + timing.step_edge, high)]))

    lines += ["", "* summing nodes at vcmi, with one load step each in either phase"]
    steps = {node: [] for node in NODES}
    for node, _, up, down in timing.loads():
        steps[node] += [(up, VCMI), (up + timing.step_edge, VCMI + LOAD_V),
                        (down, VCMI + LOAD_V), (down + timing.step_edge, VCMI)]
    for node in NODES:
        lines.append(f"V{node} {node} 0 " + pwl([(0, VCMI)] + steps[node]))

    # Each integrator takes the source's current at unit gain, so its time-step control weighs
    # it like any other capacitor on the node. At 1 uF the 20 fF floor on every node moves the
    # charge by 2e-8. A switch holds each at zero through the operating point, where the
    # capacitor alone would leave the node floating, and opens before the first phase edge.
    lines += ["", "* charge into each summing source",
              f"Vq_reset q_reset 0 pwl(0 1 {number(timing.delay)} 1 "
              f"{number(timing.delay + timing.edge)} 0)",
              ".model capbench_reset sw vt=0.5 vh=0 ron=1 roff=1e12"]
    for node in NODES:
        lines += [f"F{node} 0 q_{node} V{node} 1",
                  f"Cq_{node} q_{node} 0 {number(INTEGRATOR)}",
                  f"Sq_{node} q_{node} 0 q_reset 0 capbench_reset"]

    lines += ["", instance(ports), "",
              ".save " + " ".join(f"v(q_{node})" for node in NODES),
              f".tran {number(timing.max_step)} {number(timing.stop())} 0 {number(timing.max_step)}",
              "",
              ".control",
              "set num_threads=1",
              "set numdgt=15",
              "run",
              f"wrdata {FILE} " + " ".join(f"v(q_{node})" for node in NODES),
              "quit",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


# Run

def simulate(folder, text, ngspice="ngspice"):
    """Run the deck in folder; the log must be clean and the charge file complete."""
    runfiles.simulate(folder, DECK, text, LOG, (FILE,), ngspice)
    return Path(folder) / FILE


def read_charges(path, stop):
    """(time, {node: charge in C}) from the integrators' file, which must reach stop."""
    time, columns = runfiles.waveforms(path, len(NODES))
    if time[-1] < stop * (1 - 1e-9):
        raise BenchError(f"{path} ends at {time[-1]:.6g} s, before the end of the run ({stop:.6g} s)")
    if not all(np.all(np.isfinite(column)) for column in columns):
        raise BenchError(f"{path} holds a value that is not finite")
    return time, {node: column * INTEGRATOR for node, column in zip(NODES, columns)}


# Analysis

def window_charges(time, charge, timing, node, windows):
    """Charge into the node's source over each listed window."""
    ends = np.array([timing.boundary(node, window) for window in windows])
    starts = ends - timing.period
    inside = runfiles.sample(time, charge, np.r_[starts, ends])
    return inside[len(ends):] - inside[:len(ends)]


def branch_matrix(time, charges, timing=Timing()):
    """{(terminal, node): (Cu, Cs, spread)} in F per volt of the terminal's step.

    spread is the largest difference between settled windows, a check that each switched
    transfer has finished within its window.
    """
    matrix = {}
    for terminal, when in timing.steps():
        for node in NODES:
            first = timing.window(node, when)
            delay = timing.transfer_window(node, when) - first
            if delay not in (0, 1):
                raise BenchError(f"the step of {terminal} falls {delay} windows before {node} transfers")
            windows = range(first - 2, first + timing.settled + 1)
            charge = window_charges(time, charges[node], timing, node, windows)
            increase = (charge[2:] - charge[:2].mean()) / STEP_V
            settled = increase[1:]
            switched = settled.mean()
            unswitched = increase[0] - (1 - delay) * switched
            matrix[terminal, node] = (unswitched, switched, settled.max() - settled.min())
    return matrix


def node_loads(time, charges, timing=Timing()):
    """{phase: {node: capacitance}} drawn by each node's own load steps in its transfer phase and in
    its hold phase. The difference is what the switched branches carry off the node every cycle."""
    result = {phase: {} for phase in PHASES}
    for node, phase, up, down in timing.loads():
        settle = (down - up) / 4
        before, high, after = runfiles.sample(time, charges[node],
                                              [up - timing.gap, up + settle, down + settle])
        # Raising the node draws charge from its source, so the integrated charge falls.
        result[phase][node] = (before + after - 2 * high) / 2 / LOAD_V
    return result


def branch_values(matrix):
    """({side: {role: F}}, {name: F} of every term that should be zero)."""
    values = {side: {} for side in calc.SIDES}
    cross = {}
    for (terminal, node), (unswitched, switched, _) in matrix.items():
        for kind, value in (("u", unswitched), ("s", switched)):
            side = terminal[-1]
            role = BRANCHES.get((terminal[:2], node[:2], kind)) if node[-1] == side else None
            if role:
                values[side][role] = SIGN[role] * value
            else:
                cross[f"{terminal}_{node}_{kind}"] = value
    return values, cross


def matrix_of(sides):
    """The matrix of the named branches alone, for {side: {role: F}}, with no cross term."""
    matrix = {(terminal, node): [0.0, 0.0, 0.0] for terminal in TERMINALS for node in NODES}
    for (signal, node, kind), role in BRANCHES.items():
        for side in calc.SIDES:
            entry = matrix[f"{signal}{side}", f"{node}{side}"]
            entry[0 if kind == "u" else 1] = SIGN[role] * sides[side][role]
    return {key: tuple(entry) for key, entry in matrix.items()}


def side_figures(values, target=None):
    """Loop coefficients and their errors against the calculator's targets, signed in %."""
    target = target or calc.targets()
    coefficients = calc.loop_coefficients(values)
    return {"kz": coefficients.kz, "kp": coefficients.kp, "eb": coefficients.damping,
            "kz_error_pct": 100 * (coefficients.kz / target.kz - 1),
            "kp_error_pct": 100 * (coefficients.kp / target.kp - 1),
            "eb_error_pct": 100 * (coefficients.damping / target.damping - 1)}


def largest(values):
    """The value of largest magnitude, and its key."""
    key = max(values, key=lambda name: abs(values[name]))
    return values[key], key


def report(matrix, loads, target=None):
    """Figures as (name, value, format) in print order."""
    values, cross = branch_values(matrix)
    lines = []
    sides = {}
    for side in calc.SIDES:
        missing = [role for role in calc.ROLES if role not in values[side]]
        if missing:
            raise BenchError(f"no charge measured for {', '.join(missing)} on side {side}")
        for role in calc.ROLES:
            lines.append((f"{role}_{side}", values[side][role] * 1e15, ".5f"))
    for side in calc.SIDES:
        if any(values[side][role] <= 0 for role in calc.ROLES):
            negative = [role for role in calc.ROLES if values[side][role] <= 0]
            raise BenchError(f"{', '.join(negative)} on side {side} transfers charge of the wrong "
                             "sign, so a plate or a phase is swapped")
        sides[side] = side_figures(values[side], target)
        for name in ("kz", "kp", "eb"):
            lines.append((f"{name}_{side}", sides[side][name], ".7e"))
        for name in ("kz", "kp", "eb"):
            lines.append((f"{name}_error_{side}_pct", sides[side][f"{name}_error_pct"], "+.4f"))
    worst, _ = largest({side: sides[side]["kz_error_pct"] for side in calc.SIDES})
    lines.append(("kz_error_pct", abs(worst), ".4f"))
    term, name = largest(cross)
    lines.append(("cross_max_ff", abs(term) * 1e15, ".5f"))
    lines.append(("settle_max_ff", max(spread for _, _, spread in matrix.values()) * 1e15, ".5f"))
    for node in NODES:
        feedback = values[node[-1]][FEEDBACK[node[:2]]]
        lines.append((f"load_{node}", loads["transfer"][node] / feedback, ".5f"))
    for node in NODES:
        switched = loads["transfer"][node] - loads["hold"][node]
        lines.append((f"switched_load_{node}_ff", switched * 1e15, ".4f"))
    return lines, name


def measure(folder, header, netlist, vdd, timing=Timing(), options=OPTIONS, clocks="ideal",
            ngspice="ngspice"):
    ports = subckt_ports(Path(netlist).read_text(errors="replace"))
    text = deck(Path(header).resolve(), Path(netlist).resolve(), ports, vdd, timing, options,
                clocks)
    path = simulate(folder, text, ngspice)
    time, charges = read_charges(path, timing.stop())
    return branch_matrix(time, charges, timing), node_loads(time, charges, timing)


def main(arguments=None):
    arguments = sys.argv[1:] if arguments is None else arguments
    if arguments not in ([], ["--clocks", "ideal"], ["--clocks", "clkgen"]):
        raise BenchError(f"usage: python3 -m colnotch.capbench [--clocks ideal|clkgen], not {arguments}")
    clocks = arguments[1] if arguments else "ideal"
    folder, header, netlist, vdd = runfiles.signoff_environment()
    matrix, loads = measure(folder, header, netlist, vdd, clocks=clocks)
    lines, cross_name = report(matrix, loads)
    for name, value, form in lines:
        print(f"{name} = {value:{form}}")
    print(f"* largest cross term: {cross_name}")


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"capacitance: {error}")
