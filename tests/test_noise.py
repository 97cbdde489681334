import math
import pathlib
import re
import shutil

import numpy as np
import pytest

from colnotch import calc, noise, runfiles

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CLOCK = calc.CLOCK
KELVIN = 300.15


@pytest.fixture(scope="module")
def caps():
    return calc.table_values(calc.read_table())


def grid(top=10e9, per_decade=50):
    return np.geomspace(1.0, top, int(per_decade * math.log10(top)) + 1)


def single_pole(density, corner, frequency):
    return density / np.sqrt(1 + (frequency / corner) ** 2)


def write_spectrum(path, frequency, density):
    np.savetxt(path, np.column_stack([frequency, density]), fmt="%.10e")


def run_folder(tmp_path, spectra, log="noise_run.log"):
    """A run folder with the bench's capacitors and log and the given {file: (f, density)}."""
    shutil.copy(CASES / "noise_capacitors.txt", tmp_path / "capacitors.txt")
    shutil.copy(CASES / log, tmp_path / "run.log")
    for name in noise.SPECTRA.values():
        frequency, density = spectra.get(name, (grid(), single_pole(1e-12, 1e6, grid())))
        write_spectrum(tmp_path / name, frequency, density)
    return tmp_path


def figures(capsys):
    text = capsys.readouterr().out
    assert all("estimate from .noise plus kT/C" in line for line in text.splitlines())
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)", text)}


# Folding

def test_white_noise_folds_its_power_above_half_the_clock():
    frequency = np.geomspace(1.0, 10e6, 351)
    density = np.full_like(frequency, 100e-9)
    at = np.array([20.0, 1e3, 10e3])
    expected = 100e-9 ** 2 * (1 + 2 / CLOCK * (10e6 - CLOCK / 2))
    assert noise.sampled_density(frequency, density, at) == pytest.approx(expected, rel=1e-9)


def test_a_single_pole_folds_its_noise_bandwidth():
    frequency = grid()
    density = single_pole(50e-9, 20e6, frequency)
    folded = 50e-9 ** 2 * 20e6 * (math.pi / 2 - math.atan(CLOCK / 2 / 20e6))
    at = np.array([1e3])
    own = single_pole(50e-9, 20e6, at) ** 2
    assert noise.sampled_density(frequency, density, at) == pytest.approx(
        own + 2 / CLOCK * folded, rel=2e-3)


def test_noise_below_half_the_clock_stays_in_place():
    # 1/f noise that has died out before half the clock keeps its own density
    frequency = grid()
    density = 300e-9 * np.sqrt(1e3 / frequency) / (1 + (frequency / 20e3) ** 4)
    at = np.array([20.0, 100.0, 1e3])
    own = (300e-9 * np.sqrt(1e3 / at) / (1 + (at / 20e3) ** 4)) ** 2
    assert noise.sampled_density(frequency, density, at) == pytest.approx(own, rel=2e-3)


# Transfer from charge to o2

def impulse_response(caps, node, count=1 << 16):
    """o2 after a unit charge put on node 1 or node 2 in the first cycle, from the difference
    equations: G carries node 1's charge from an impulse input, I node 2's from a step."""
    trial = dict(caps)
    if node == 1:
        trial.update(G=1.0, I=0.0)
        vin = np.r_[1.0, np.zeros(count - 1)]
        return calc.ideal_response(trial, vin, rest=False)[1][1:]
    trial.update(G=0.0, I=-1.0)
    return calc.ideal_response(trial, np.ones(count), rest=False)[1]


@pytest.mark.parametrize("node", [1, 2])
def test_transfers_hold_the_power_of_the_difference_equations(caps, node):
    # Parseval over 0 to clock/2: sum of h(n)^2 = (2/fs) * integral of |H|^2
    response = impulse_response(caps, node)
    frequency = np.linspace(0, CLOCK / 2, 400001)
    h = noise.transfers(caps, frequency)[node - 1]
    assert 2 / CLOCK * np.trapezoid(abs(h) ** 2, frequency) == pytest.approx(
        np.sum(response ** 2), rel=1e-3)


@pytest.mark.parametrize("node", [1, 2])
def test_transfers_match_the_spectrum_of_the_impulse_response(caps, node):
    response = impulse_response(caps, node)
    spectrum = np.fft.rfft(response)
    frequency = np.fft.rfftfreq(len(response), 1 / CLOCK)
    picked = [np.argmin(abs(frequency - value)) for value in (20, 207, 1e3, 10e3)]
    h = noise.transfers(caps, frequency[picked])[node - 1]
    assert abs(spectrum[picked]) == pytest.approx(abs(h), rel=1e-3)


@pytest.mark.parametrize("node, roles", [(1, "CG"), (2, "AE")])
def test_ktc_against_a_band_limited_sum(caps, node, roles):
    # 2kT/C of each switched capacitor per cycle, on each of two sides, spread white to fs/2
    response = impulse_response(caps, node, 1 << 20)
    spectrum = abs(np.fft.rfft(response)) ** 2
    frequency = np.fft.rfftfreq(len(response), 1 / CLOCK)
    inside = (frequency >= 20) & (frequency <= 10e3)
    variance = 2 * 2 * noise.BOLTZMANN * KELVIN * sum(caps[role] for role in roles)
    expected = math.sqrt(variance * 2 / CLOCK * np.sum(spectrum[inside]) * CLOCK / len(response))

    quiet = (grid(), np.full_like(grid(), 1e-30))
    spectra = dict.fromkeys(noise.SPECTRA, quiet)
    found = noise.contributions(caps, spectra, KELVIN - 273.15)
    assert found[f"ktc_node{node}"] == pytest.approx(expected, rel=5e-3)


def test_ktc_grows_with_temperature(caps):
    quiet = (grid(), np.full_like(grid(), 1e-30))
    spectra = dict.fromkeys(noise.SPECTRA, quiet)
    cold = noise.contributions(caps, spectra, -123.15)
    hot = noise.contributions(caps, spectra, 26.85)
    assert hot["ktc_node1"] / cold["ktc_node1"] == pytest.approx(math.sqrt(2), rel=1e-9)
    with pytest.raises(runfiles.RunError):
        noise.contributions(caps, spectra, -300.0)


# Whole post script

def test_output_noise_alone_sets_the_dynamic_range(tmp_path, monkeypatch, capsys):
    # 10 uV/rtHz flat at o2 holds 999.0 uV over 20 Hz to 10 kHz and swamps every other source
    frequency = grid()
    loud = single_pole(10e-6, 1e6, frequency)
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, {"noise_p1_o2.dat": (frequency, loud)})))
    noise.main()
    found = figures(capsys)

    assert found["noise_ota2_output_uv"] == pytest.approx(999.0, rel=1e-3)
    assert found["noise_total_uv"] == pytest.approx(999.0, rel=2e-3)
    assert found["dynamic_range_db"] == pytest.approx(20 * math.log10(0.3 / math.sqrt(2) / 999.0e-6),
                                                      abs=0.02)


def test_twice_the_noise_costs_six_decibels(tmp_path, monkeypatch, capsys):
    frequency = grid()
    results = []
    for scale in (1, 2):
        folder = tmp_path / str(scale)
        folder.mkdir()
        spectra = {name: (frequency, single_pole(scale * 1e-6, 1e6, frequency))
                   for name in noise.SPECTRA.values()}
        monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(folder, spectra)))
        noise.main()
        results.append(figures(capsys))
    low, high = results
    for name in ("ota1_node1", "ota2_node1", "ota_node2", "ota2_output"):
        assert high[f"noise_{name}_uv"] == pytest.approx(2 * low[f"noise_{name}_uv"], rel=1e-3)
    assert high["noise_ktc_node1_uv"] == pytest.approx(low["noise_ktc_node1_uv"], rel=1e-6)
    assert low["dynamic_range_db"] - high["dynamic_range_db"] == pytest.approx(6.02, abs=0.2)


@pytest.mark.parametrize("file, term, node", [
    ("noise_p1_s1.dat", "ota1_node1", 1),
    ("noise_p2_o2.dat", "ota2_node1", 1),
    ("noise_p2_q2.dat", "ota_node2", 2),
])
def test_sampled_ota_noise_reaches_o2_through_its_node(tmp_path, monkeypatch, capsys, caps,
                                                       file, term, node):
    # s1 is left on C, G and their plates, o2 is taken by C, and the probe is in pC/V over 1 pF
    charge = {"ota1_node1": caps["C"] + caps["G"] + 2 * calc.Strays().plate,
              "ota2_node1": caps["C"], "ota_node2": 1e-12}[term]
    frequency = grid()
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(
        tmp_path, {file: (frequency, single_pole(1e-6, 10e6, frequency))})))
    noise.main()
    found = figures(capsys)

    band = np.geomspace(20, 10e3, 4000)
    folded = 1e-12 * (1 + 2 / CLOCK * 10e6 * (math.pi / 2 - math.atan(CLOCK / 2 / 10e6)))
    h = noise.transfers(caps, band)[node - 1]
    expected = math.sqrt(np.trapezoid(abs(h * charge) ** 2 * folded, band))
    assert found[f"noise_{term}_uv"] == pytest.approx(expected * 1e6, rel=5e-3)
    others = [value for name, value in found.items()
              if name.startswith("noise_ota") and name != f"noise_{term}_uv"]
    assert max(others) < 1e-3 * found[f"noise_{term}_uv"]


# Missing or garbled inputs

def test_missing_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(runfiles.RunError):
        noise.main()


@pytest.mark.parametrize("case, message", [
    ("noise_garbled.dat", "noise_p2_o2.dat"),
    ("noise_short.dat", "does not span"),
])
def test_a_garbled_or_short_spectrum_fails(tmp_path, monkeypatch, case, message):
    folder = run_folder(tmp_path, {})
    shutil.copy(CASES / case, folder / "noise_p2_o2.dat")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(runfiles.RunError, match=message):
        noise.main()


def test_a_sweep_that_stops_before_the_noise_falls_fails(tmp_path, monkeypatch):
    frequency = grid(1e8)
    folder = run_folder(tmp_path, {"noise_p1_s1.dat": (frequency, np.full_like(frequency, 1e-8))})
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(runfiles.RunError, match="stops too early"):
        noise.main()


def test_a_missing_spectrum_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, {})
    (folder / "noise_p2_q2.dat").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(runfiles.RunError, match="noise_p2_q2.dat"):
        noise.main()


def show_table(values):
    """Capacitors in the layout of ngspice's 'show c : capacitance'."""
    return "".join(f" Capacitor: Fixed capacitor\n     device {name}\n      model C\n"
                   f"capacitance {value:.6g}\n\n" for name, value in values.items())


def test_bench_capacitors_off_the_table_fail(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, {})
    shown = runfiles.capacitors((folder / "capacitors.txt").read_text())
    shown["ce2n"] *= 1.01
    (folder / "capacitors.txt").write_text(show_table(shown))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(runfiles.RunError, match="ce2n"):
        noise.main()


def test_a_missing_bench_capacitor_fails(caps):
    shown = {f"{stem}{side}": caps[role] for roles in noise.DEVICES.values()
             for role, stem in roles.items() for side in calc.SIDES}
    assert noise.bench_capacitors(shown, caps)["D"] == caps["D"]
    del shown["cg1n"]
    with pytest.raises(runfiles.RunError, match="cg1n"):
        noise.bench_capacitors(shown, caps)


def test_a_failed_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder(tmp_path, {}, "noise_run_bad_op.log")))
    with pytest.raises(runfiles.RunError, match="operating point"):
        noise.main()


def test_a_log_without_the_temperature_fails(tmp_path, monkeypatch):
    folder = run_folder(tmp_path, {})
    (folder / "run.log").write_text("op_error_mv = 0.1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    with pytest.raises(runfiles.RunError, match="temp_c"):
        noise.main()
