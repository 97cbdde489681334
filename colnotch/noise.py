"""Dynamic range at o2 over 20 Hz to 10 kHz, estimated from the noise bench's .noise spectra plus kT/C."""

import math
import sys

import numpy as np

from colnotch import calc, runfiles

BOLTZMANN = 1.380649e-23
BAND_HZ = (20.0, 10e3)
# 0.6 Vpp differential at o2
SIGNAL_RMS_V = 0.3 / math.sqrt(2)
# the bench's node-2 probe gives charge over this capacitance
PROBE_F = 1e-12
BAND_POINTS = 4000
# The sweep must reach past each OTA's unity-gain frequency: its top decade may hold at most
# this share of the noise that folds.
TOP_DECADE_SHARE = 0.02

# Bench capacitors by role and network, per side
DEVICES = {
    "p1": {"D": "cd1", "C": "cc1", "G": "cg1", "B": "cb1", "I": "ci1"},
    "p2": {"D": "cd2", "A": "ca2", "B": "cb2", "E": "ce2", "I": "ci2", "C": "cc2"},
}
TOLERANCE = 1e-4
# sum of the output common-mode and differential errors at the operating point
OP_ERROR_LIMIT_MV = 50.0

SPECTRA = {
    "s1_p1": "noise_p1_s1.dat",
    "o2_p1": "noise_p1_o2.dat",
    "o2_p2": "noise_p2_o2.dat",
    "q2_p2": "noise_p2_q2.dat",
}


def bench_capacitors(shown, table):
    """{role: F} of the bench's networks, checked against the capacitor table at nominal cap."""
    caps = {}
    for roles in DEVICES.values():
        for role, stem in roles.items():
            for side in calc.SIDES:
                device = stem + side
                if device not in shown:
                    raise runfiles.RunError(f"the bench reports no capacitor {device} ({role})")
                value, expected = shown[device], table[role]
                if abs(value - expected) > TOLERANCE * expected:
                    raise runfiles.RunError(
                        f"{device} is {value * 1e15:.4f} fF, but {role} in the capacitor table "
                        f"is {expected * 1e15:.4f} fF")
                caps.setdefault(role, value)
    return caps


def spectrum(path, clock=calc.CLOCK):
    """(frequency, V/rtHz) of one .noise output, checked to cover the band and fall off above."""
    frequency, (density,) = runfiles.waveforms(path, 1)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise runfiles.RunError(f"{path}: noise density not finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise runfiles.RunError(f"{path}: frequencies do not rise")
    if frequency[0] > BAND_HZ[0] or frequency[-1] < 10 * clock:
        raise runfiles.RunError(f"{path}: {frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not "
                                f"span {BAND_HZ[0]:g} Hz to {10 * clock:.3g} Hz")
    folded = power_above(frequency, density ** 2, clock / 2)
    top = power_above(frequency, density ** 2, frequency[-1] / 10)
    if top > TOP_DECADE_SHARE * folded:
        raise runfiles.RunError(f"{path}: the top decade holds {top / folded:.1%} of the noise "
                                "above half the clock, so the sweep stops too early")
    return frequency, density


def power_above(frequency, power, start):
    """Integral of a power density from start to the end of the sweep."""
    inside = frequency > start
    grid = np.r_[start, frequency[inside]]
    values = np.r_[np.interp(math.log(start), np.log(frequency), power), power[inside]]
    return float(np.trapezoid(values, grid))


def sampled_density(frequency, density, at, clock=calc.CLOCK):
    """One-sided density in V2/Hz at the frequencies at of a noise sampled once a period.

    What lies below half the clock stays where it is, and everything above folds down and is
    spread white over 0 to clock/2.
    """
    power = density ** 2
    own = np.interp(np.log(at), np.log(frequency), power)
    return own + 2 / clock * power_above(frequency, power, clock / 2)


def transfers(caps, frequency, clock=calc.CLOCK):
    """(H1, H2) from a charge added to node 1 or node 2 each cycle to o2, in V/C.

        Den = B (1 - 1/z)^2 + E (1 - 1/z) + (A C / D) / z
        H1 = -(A / D) / Den,  H2 = (1 - 1/z) / Den
    """
    inverse = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / clock)
    difference = 1 - inverse
    den = (caps["B"] * difference ** 2 + caps["E"] * difference
           + caps["A"] * caps["C"] / caps["D"] * inverse)
    return -(caps["A"] / caps["D"]) / den, difference / den


def contributions(caps, spectra, temperature_c, band=BAND_HZ, clock=calc.CLOCK,
                  plate=calc.Strays().plate):
    """{name: V rms} at o2 in the band, differential, from every source of the estimate.

    Every switched capacitor leaves 2kT/C a side each cycle (sampling and transfer phase).
    OTA1's noise at s1 stays on node 1 as C and G leave it, OTA2's noise at o2 is taken by C,
    and the probe holds the charge A and E leave on node 2. Both sources of one OTA are added
    as powers, which overstates OTA2 a little below the poles, where the loop cancels part of it.
    """
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise runfiles.RunError(f"temperature {temperature_c} C is not above absolute zero")
    frequency = np.geomspace(band[0], band[1], BAND_POINTS)
    h1, h2 = transfers(caps, frequency, clock)
    kt = BOLTZMANN * kelvin
    white = 2 / clock

    def folded(name):
        return sampled_density(*spectra[name], frequency, clock)

    node1 = caps["C"] + caps["G"]
    node2 = caps["A"] + caps["E"]
    density = {
        "ktc_node1": abs(h1) ** 2 * white * 2 * 2 * kt * node1,
        "ktc_node2": abs(h2) ** 2 * white * 2 * 2 * kt * node2,
        "ota1_node1": abs(h1) ** 2 * (node1 + 2 * plate) ** 2 * folded("s1_p1"),
        "ota2_node1": abs(h1) ** 2 * caps["C"] ** 2 * folded("o2_p2"),
        "ota_node2": abs(h2) ** 2 * PROBE_F ** 2 * folded("q2_p2"),
        "ota2_output": np.interp(np.log(frequency), np.log(spectra["o2_p1"][0]),
                                 spectra["o2_p1"][1] ** 2),
    }
    return {name: math.sqrt(np.trapezoid(values, frequency)) for name, values in density.items()}


def dynamic_range_db(total_rms):
    return 20 * math.log10(SIGNAL_RMS_V / total_rms)


def main():
    folder = runfiles.run_folder()
    found = runfiles.figures(runfiles.read_text(folder / "run.log"), ["temp_c", "op_error_mv"])
    if not found["op_error_mv"] <= OP_ERROR_LIMIT_MV:
        raise runfiles.RunError(f"the operating point is {found['op_error_mv']:.3g} mV off, "
                                "so the OTAs are not where the filter holds them")
    shown = runfiles.capacitors(runfiles.read_text(folder / "capacitors.txt"))
    try:
        table = calc.table_values(calc.read_table())
    except calc.TableError as error:
        raise runfiles.RunError(str(error)) from None
    caps = bench_capacitors(shown, table)
    spectra = {name: spectrum(folder / file) for name, file in SPECTRA.items()}

    parts = contributions(caps, spectra, found["temp_c"])
    total = math.sqrt(sum(value ** 2 for value in parts.values()))
    note = "# estimate from .noise plus kT/C, differential at o2, 20 Hz to 10 kHz"
    for name, value in parts.items():
        print(f"noise_{name}_uv = {value * 1e6:.3f} {note}")
    print(f"noise_total_uv = {total * 1e6:.3f} {note}")
    print(f"dynamic_range_db = {dynamic_range_db(total):.2f} "
          "# estimate from .noise plus kT/C against 0.6 Vpp differential at o2")


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"noise: {error}")
