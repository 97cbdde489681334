"""Draws the datasheet's curves from a sign-off run's folders: python3 doc/plots.py [SPEC_FOLDER]."""

import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from colnotch import model, runfiles, step as step_bench  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
RESPONSE = ROOT / "doc" / "response.png"
STEP = ROOT / "doc" / "step.png"
PERIOD = 1 / model.CLOCK


def response(spec):
    """Magnitude from 10 Hz to 10 kHz, and around the notch, at every corner's model parameters."""
    wide = np.geomspace(10, 10e3, 400)
    narrow = np.linspace(50, 70, 401)
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
    with tempfile.TemporaryDirectory() as folder:
        program = model.build(folder)
        for corner in CORNERS:
            parameters = Path(spec) / "model" / corner / "model.par"
            if not parameters.is_file():
                raise runfiles.RunError(f"{parameters} is missing")
            gains = model.frequency_response(program, folder, parameters, np.r_[wide, narrow])
            decibels = 20 * np.log10(np.abs(gains))
            left.semilogx(wide, decibels[:len(wide)], label=corner)
            right.plot(narrow, decibels[len(wide):], label=corner)
    left.set(xlabel="frequency (Hz)", ylabel="gain (dB)", ylim=(-100, 0), title="10 Hz to 10 kHz")
    right.set(xlabel="frequency (Hz)", ylim=(-100, -20), title="around 60 Hz")
    for axes in (left, right):
        axes.grid(True, which="both", linewidth=0.3)
    right.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(RESPONSE, dpi=90)


def step(spec, corner="tt"):
    """The transistors' and the model's output at the end of every p2, and their difference."""
    folder = Path(spec) / "step" / corner
    time, (output, _, _, _) = runfiles.waveforms(folder / step_bench.WAVES, 4)
    modelled = np.loadtxt(folder / "step.out", ndmin=2)[:, 0]
    cycles = np.arange(len(modelled))
    transistors = runfiles.sample(time, output, (cycles + 1) * PERIOD - step_bench.SAMPLE_LEAD_S)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True,
                                          gridspec_kw={"height_ratios": (2, 1)})
    upper.plot(cycles, transistors, ".", markersize=2.5, label="transistors")
    upper.plot(cycles, modelled, linewidth=0.9, label="model")
    upper.set(ylabel="outp - outn (V)", xlim=(20, len(cycles)), title=f"1.2 V step at {corner}")
    upper.legend(fontsize=8)
    lower.plot(cycles, 100 * (transistors - modelled) / step_bench.FULL_SCALE_V, linewidth=0.9)
    lower.set(xlabel="clock cycle", ylabel="difference (%FS)")
    for axes in (upper, lower):
        axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(STEP, dpi=90)


def main():
    spec = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "colnotch" / "spec"
    response(spec)
    step(spec)
    print(f"wrote {RESPONSE.relative_to(ROOT)} and {STEP.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"plots: {error}")
