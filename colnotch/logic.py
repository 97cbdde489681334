"""Sequencer around the real-number model in Icarus: its self-checking bench and reset test."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from colnotch import calc, capbench, model, runfiles, step

ROOT = Path(__file__).resolve().parent.parent
# The bench goes first, so that its timescale covers the RTL, which has none.
SOURCES = (ROOT / "model" / "logic_bench.sv", ROOT / "rtl" / "colnotch_seq.sv",
           ROOT / "model" / "colnotch_model.sv")
PROGRAM = "logic.vvp"
PARAMETERS = "logic.par"
EXPECTED = "logic_expected.txt"
LOG = "logic.log"
END = "logic_bench: end of run"
FIGURES = ("failures", "unknown_outputs", "checks", "compared_outputs")
SHOWN_FAILURES = 20

# Stimulus after hold opens
# The bench runs the whole record twice and expects it to fit 300 cycles.
VCM = 0.9
CYCLES = 300
STEP_CYCLE = 5
STEP_V = 0.6
# Ideal OTAs need only two gain points, spanning every output the step reaches.
TABLE_SPAN_V = 1.8


class LogicError(runfiles.RunError):
    pass


# Model parameters and expected output

def capacitors(path=calc.TABLE):
    """{side: {role: F}} of the capacitor table at nominal cap."""
    table = calc.read_table(path)
    return {side: calc.table_values(table, side) for side in calc.SIDES}


def node_loads(values, strays=calc.Strays()):
    """Summing-node loads in F in both phases, from the calculator's stray estimates."""
    loads = {phase: {} for phase in model.PHASES}
    for side in calc.SIDES:
        for phase, (first, second) in calc.phase_loads(values[side], strays).items():
            loads[phase][f"s1{side}"] = first
            loads[phase][f"s2{side}"] = second
    return loads


def parameter_text(values, vcm=VCM):
    outputs = np.array([-TABLE_SPAN_V, TABLE_SPAN_V])
    tables = model.ideal_tables([(0.0, outputs, np.ones(2))] * 2)
    return model.parameter_text(vcm, capbench.matrix_of(values), node_loads(values), tables)


def stimulus(cycles=CYCLES, step_cycle=STEP_CYCLE, level=STEP_V):
    """Differential input at the end of every p2 after hold opens; zero during hold."""
    return np.where(np.arange(cycles) >= step_cycle, level, 0.0)


def expected_output(values, inputs):
    """outp - outn at the end of every p2 after hold opens, from the ideal difference equations."""
    return step.response(values, inputs)[1]


def expected_text(inputs, outputs):
    return "".join(f"{level:.17e} {value:.17e}\n" for level, value in zip(inputs, outputs))


# Bench output

def read_figures(text):
    """{figure: count} from the bench's output, which must have reached its end."""
    lines = text.splitlines()
    if END not in (line.strip() for line in lines):
        raise LogicError("the bench did not reach its end")
    found = {}
    for name in FIGURES:
        printed = [line for line in lines if re.match(rf"\s*{name}\s*=", line)]
        if len(printed) != 1:
            raise LogicError(f"the bench printed {name} {len(printed)} times, not once")
        match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", printed[0])
        if not match:
            raise LogicError(f"garbled figure line: {printed[0].strip()}")
        found[name] = int(match.group(1))
    if found["checks"] == 0 or found["compared_outputs"] == 0:
        raise LogicError("the bench checked nothing")
    described = len(failure_lines(text))
    if described != found["failures"]:
        raise LogicError(f"the bench counted {found['failures']} failures but described {described}")
    return found


def failure_lines(text):
    return [line.strip() for line in text.splitlines() if line.startswith("FAIL")]


# Icarus

def build(folder, iverilog="iverilog"):
    target = Path(folder) / PROGRAM
    target.unlink(missing_ok=True)
    result = subprocess.run([iverilog, "-g2012", "-o", str(target), *map(str, SOURCES)],
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0 or not target.is_file():
        raise LogicError(f"iverilog failed: {result.stdout.strip()[-2000:]}")
    return target


def simulate(folder, program, vvp="vvp"):
    folder = Path(folder)
    result = subprocess.run([vvp, "-n", str(program), f"+model_parameters={PARAMETERS}",
                             f"+expected={EXPECTED}"],
                            cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / LOG).write_text(result.stdout)
    if result.returncode != 0 or "FATAL" in result.stdout.upper():
        raise LogicError(f"vvp exited with {result.returncode}: {result.stdout.strip()[-2000:]}")
    return result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise LogicError("SIGNOFF_DIR is not set; the bench runs under signoff")
    folder = Path(folder)
    values = capacitors()
    inputs = stimulus()
    (folder / PARAMETERS).write_text(parameter_text(values))
    (folder / EXPECTED).write_text(expected_text(inputs, expected_output(values, inputs)))

    text = simulate(folder, build(folder))
    found = read_figures(text)
    failures = failure_lines(text)
    for line in failures[:SHOWN_FAILURES]:
        print(line)
    if len(failures) > SHOWN_FAILURES:
        print(f"... and {len(failures) - SHOWN_FAILURES} more in {folder / LOG}")
    for name in FIGURES:
        print(f"{name} = {found[name]}")


if __name__ == "__main__":
    try:
        main()
    except (runfiles.RunError, calc.TableError) as error:
        sys.exit(f"logic: {error}")
