"""Readers for what an ngspice run leaves in its folder."""

import os
import re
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
