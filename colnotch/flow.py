"""colnotch_seq through the stock OpenROAD flow: its violations and each corner's worst slack."""

import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from colnotch import runfiles

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "corner_sta.tcl"
CORNERS = ("slow", "fast")
TARGETS = ("finish", "drc")
WORK = "orfs"
LOG = "flow.log"
DRC_DECK = "sky130hd_drc.lydrc"
NUMBER = runfiles.NUMBER

# A tie cell's output has no routed net to annotate, and it carries a constant.
TIE_PINS = ("HI", "LO")


class FlowError(runfiles.RunError):
    pass


# Report readers

def route_violations(text):
    """Violations left by the last detailed-routing pass (DRT-0199 in 5_2_route.log)."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text)
    if not counts:
        raise FlowError("the detailed-routing log holds no violation count")
    return int(counts[-1])


def antenna_violations(text):
    """Net violations of the last check_antennas (ANT-0002 in 5_2_route.log)."""
    counts = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", text)
    if not counts:
        raise FlowError("the detailed-routing log holds no antenna check")
    return int(counts[-1])


def drc_violations(text):
    """Items in KLayout's report database (6_drc.lyrdb)."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"the DRC report cannot be read: {error}") from None
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or not len(categories) or items is None:
        raise FlowError("the DRC report has no rule categories or no item list")
    return len(items.findall("item"))


def worst_slack(text):
    """(setup, hold) from report_worst_slack -max and -min."""
    found = {}
    for kind, value in re.findall(r"(?m)^worst slack (max|min) (\S+)\s*$", text):
        if not re.fullmatch(NUMBER, value) or abs(float(value)) >= 1e6:
            raise FlowError(f"worst {kind} slack is not a finite number: {value}")
        if kind in found:
            raise FlowError(f"worst {kind} slack is printed twice")
        found[kind] = float(value)
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise FlowError(f"the timing report has no worst {' or '.join(missing)} slack")
    return found["max"], found["min"]


def unannotated_drivers(text):
    """Driver pins without parasitics, tie cells aside."""
    counts = re.findall(r"(?m)^Found (\d+) (partially )?unannotated drivers\.", text)
    if len(counts) != 2:
        raise FlowError("the timing report has no parasitic annotation summary")
    listed = re.search(r"(?ms)^Found \d+ unannotated drivers\.\n(.*?)^Found \d+ partially", text)
    pins = listed.group(1).split() if listed else []
    if len(pins) != int(counts[0][0]):
        raise FlowError("the list of unannotated drivers does not match its count")
    drivers = [pin for pin in pins if pin.rsplit("/", 1)[-1] not in TIE_PINS]
    return len(drivers) + int(counts[1][0])


def corner_slack(text):
    """(setup, hold, worst) from one corner's timing log, once every driver has its parasitics."""
    unannotated = unannotated_drivers(text)
    if unannotated:
        raise FlowError(f"{unannotated} drivers have no parasitics from the SPEF")
    setup, hold = worst_slack(text)
    return setup, hold, min(setup, hold)


# Flow

def flow_environment():
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not os.environ.get(name)]
    if missing:
        raise FlowError(f"{', '.join(missing)} not set")
    environment = dict(os.environ, TMPDIR="/tmp")
    environment.setdefault("NUM_CORES", "2")
    return environment


def make_command(work):
    return ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"]


def flow_variables(folder, work, environment, names):
    command = make_command(work) + ["-s"] + [f"print-{name}" for name in names]
    result = subprocess.run(command, cwd=folder, env=environment, text=True,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    values = dict(re.findall(r"(?m)^(\w+): (.*)$", result.stdout))
    missing = [name for name in names if not values.get(name, "").strip()]
    if result.returncode != 0 or missing:
        raise FlowError(f"the flow gives no {', '.join(missing) or 'variables'}: {result.stdout.strip()[-2000:]}")
    return {name: values[name].strip() for name in names}


def drc_deck(folder, deck):
    # The platform's deck asks for four threads. A run-time copy with one keeps the bench within
    # two cores.
    text, count = re.subn(r"(?m)^threads\(\d+\)", "threads(1)", runfiles.read_text(deck))
    if count != 1:
        raise FlowError(f"{deck} has no single threads() line to set")
    (folder / DRC_DECK).write_text(text)
    return folder / DRC_DECK


def run_flow(folder, work, environment, deck):
    command = make_command(work) + [f"KLAYOUT_DRC_FILE={drc_deck(folder, deck)}", *TARGETS]
    with open(folder / LOG, "w") as log:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = runfiles.read_text(folder / LOG)[-3000:]
        raise FlowError(f"the flow exited with {result.returncode} (log {folder / LOG}):\n{tail}")


def corner_timing(folder, environment, corner, liberty, results):
    log = folder / f"sta_{corner}.log"
    environment = dict(environment, FLOW_LIBERTY=liberty, FLOW_ODB=str(results / "6_final.odb"),
                       FLOW_SPEF=str(results / "6_final.spef"), FLOW_SDC=str(SDC))
    for name in ("FLOW_ODB", "FLOW_SPEF"):
        if not Path(environment[name]).is_file():
            raise FlowError(f"{environment[name]} is missing")
    command = ["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(STA_SCRIPT)]
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=output, stderr=subprocess.STDOUT)
    text = runfiles.read_text(log)
    if result.returncode != 0:
        raise FlowError(f"timing at {corner} exited with {result.returncode}:\n{text[-2000:]}")
    try:
        return corner_slack(text)
    except FlowError as error:
        raise FlowError(f"{corner} ({log}): {error}") from None


def main():
    folder = runfiles.run_folder().resolve()
    environment = flow_environment()
    work = folder / WORK
    shutil.rmtree(work, ignore_errors=True)

    variables = flow_variables(folder, work, environment,
                               ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES",
                                "KLAYOUT_DRC_FILE"])
    run_flow(folder, work, environment, Path(variables["KLAYOUT_DRC_FILE"]))
    results, reports, logs = (Path(variables[name]) for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # Violations
    # Detailed routing and the last check_antennas are read from the routing log, DRC from
    # KLayout's report database of 6_final.gds. The platform's deck has its front-end rules
    # switched off, so it checks only the back end and the grid.
    route_log = runfiles.read_text(logs / "5_2_route.log")
    counts = {
        "route_violations": route_violations(route_log),
        "antenna_violations": antenna_violations(route_log),
        "drc_violations": drc_violations(runfiles.read_text(reports / "6_drc.lyrdb")),
    }
    for name, count in counts.items():
        print(f"{name} = {count}")
    print(f"violations = {sum(counts.values())}")

    # Timing
    # One Liberty corner in each session, on the flow's own extraction.
    for corner in CORNERS:
        liberty = variables[f"{corner.upper()}_LIB_FILES"].split()
        if len(liberty) != 1:
            raise FlowError(f"{corner} has {len(liberty)} Liberty files, where the timing script reads one")
        setup, hold, worst = corner_timing(folder, environment, corner, liberty[0], results)
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
        print(f"slack_{corner}_ns = {worst:.4f}")


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"flow: {error}")
