"""Readers for what an ngspice run leaves in its folder."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RunError(Exception):
    """A run's output is missing or cannot be read."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise RunError("SIGNOFF_DIR is not set; the post script runs inside a sign-off run folder")
    return Path(folder)


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    return path.read_text(errors="replace")


def figures(text, names):
    """The last value printed as 'name = number' for each of the names."""
    found = {}
    for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)", text):
        found[name.lower()] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"the run printed no {', '.join(missing)}")
    return {name: found[name] for name in names}


def capacitors(text):
    """{device: farads} from the table that 'show c : capacitance' writes.

    ngspice cuts device names in this table to 20 characters, so it serves only benches
    whose device paths are short.
    """
    values = {}
    devices = None
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0] == "device":
            devices = words[1:]
        elif words[0] == "capacitance":
            if devices is None or len(words) - 1 != len(devices):
                raise RunError(f"capacitance line without its device line: {line.strip()}")
            for device, word in zip(devices, words[1:]):
                if not re.fullmatch(NUMBER, word):
                    raise RunError(f"{device} has no numeric capacitance: {word}")
                values[device] = float(word)
            devices = None
    if not values:
        raise RunError("no capacitor table was found")
    return values


def printed_parameters(text, parameter):
    """{device: value} from ngspice lines such as '@c.x1.c1[capacitance] = 1.97e-13'."""
    values = {}
    pattern = re.compile(rf"^@(\S+)\[{parameter}\]\s*=\s*(\S+)\s*$")
    for line in text.split("\n"):
        match = pattern.match(line.strip())
        if not match:
            continue
        device, word = match.groups()
        if not re.fullmatch(NUMBER, word):
            raise RunError(f"{device} has no numeric {parameter}: {word}")
        values[device.lower()] = float(word)
    if not values:
        raise RunError(f"the run printed no device {parameter}")
    return values


def waveforms(path, count):
    """(time, [count arrays]) from a wrdata file of count vectors on one time axis."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise RunError(f"{path}: {error}") from None
    if table.shape[1] != 2 * count or table.shape[0] < 2:
        raise RunError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} rows, expected {2 * count} columns")
    time = table[:, 0]
    if any(not np.array_equal(time, table[:, 2 * index]) for index in range(count)) or np.any(np.diff(time) < 0):
        raise RunError(f"{path}: the vectors do not share one rising time axis")
    return time, [table[:, 2 * index + 1] for index in range(count)]


def sample(time, values, instants):
    """values linearly interpolated at the instants, which must lie inside the run."""
    instants = np.asarray(instants, dtype=float)
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise RunError(f"sample instants {instants.min():.4g} to {instants.max():.4g} s lie outside the run")
    return np.interp(instants, time, values)


# Command benches

FAILURE = re.compile(r"(?im)^.*(error|aborted|timestep too small|singular matrix|"
                     r"cannot open|unknown subckt|could not find).*$")


def signoff_environment():
    """(run folder, header, netlist, vdd) that signoff gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{', '.join(missing)} not set; the bench runs under signoff")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            raise RunError(f"{path} is missing")
    return folder, header, netlist, float(os.environ["SIGNOFF_VDD"])


def simulate(folder, deck, text, log, outputs=(), ngspice="ngspice"):
    """Run a deck in folder and return its log, which must be clean; outputs must then exist."""
    folder = Path(folder)
    (folder / deck).write_text(text)
    for stale in (log, *outputs):
        (folder / stale).unlink(missing_ok=True)
    result = subprocess.run([ngspice, "-b", "-o", log, deck], cwd=folder,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    text = (folder / log).read_text(errors="replace") if (folder / log).is_file() else ""
    if result.returncode != 0:
        raise RunError(f"ngspice exited with {result.returncode}: "
                       f"{(text + result.stdout).strip()[-2000:]}")
    failure = FAILURE.search(text + result.stdout)
    if failure:
        raise RunError(f"ngspice reported: {failure.group(0).strip()}")
    absent = [name for name in outputs if not (folder / name).is_file()]
    if absent:
        raise RunError(f"ngspice wrote no {', '.join(absent)}")
    return text


def subckt(netlist_text, cell):
    """(ports, element lines) of a subcircuit in a SPICE netlist, continuation lines joined."""
    joined = re.sub(r"\n\s*\+", " ", netlist_text)
    ports, body = None, []
    for line in joined.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if ports is None:
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
                ports = [word.lower() for word in words[2:] if "=" not in word]
        elif words[0].lower() == ".ends":
            return ports, body
        else:
            body.append(line.strip())
    if ports is None:
        raise RunError(f"the netlist holds no .subckt {cell}")
    raise RunError(f".subckt {cell} has no .ends")
