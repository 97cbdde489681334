"""The 60 Hz notch of the transistors against 1 kHz, and the model's on the same input (make notch)."""

import sys
from pathlib import Path

import numpy as np

from colnotch import model, runfiles, step, tones

ROOT = Path(__file__).resolve().parent.parent
DECK_SOURCE = ROOT / "benches" / "notch.sp"
WAVES = "notch.dat"
NOTCH_HZ = 60.0
REFERENCE_HZ = 1000.0
NOTCH_V = 0.45
REFERENCE_V = 0.15
# The record starts while the poles' transient is still some 6% of the input, which its fit
# takes out. Near a whole period of 60 Hz keeps the fit from trading the notch tone for the
# offset and the transient, so a wander of 1 uV rms moves the figure by about 0.2 dB.
SETTLE_CYCLES = 400
RECORD_CYCLES = 2000
# The model's own long run: three whole periods of 60 Hz after the transient has died away.
LONG_SETTLE_CYCLES = 2200
LONG_RECORD_CYCLES = 6400


def short_residual(times, inputs, outputs):
    return tones.notch_residual(times, inputs, outputs, NOTCH_HZ, REFERENCE_HZ)


def long_residual(program, folder, parameters):
    """The model's residual from whole periods of both tones once its transient has died away."""
    cycles = LONG_SETTLE_CYCLES + LONG_RECORD_CYCLES
    inputs = model.sine(NOTCH_HZ, NOTCH_V, cycles) + model.sine(REFERENCE_HZ, REFERENCE_V, cycles)
    rates = (model.sine_rate(NOTCH_HZ, NOTCH_V, cycles)
             + model.sine_rate(REFERENCE_HZ, REFERENCE_V, cycles))
    # The left plates sample as long after the model's phase ends as in the short record, so that
    # the two differ only by the method.
    output = model.simulate(program, folder, parameters, inputs, "notch_long", rates=rates,
                            sample_lead=step.SAMPLE_LEAD_S + model.P2_FALL_S)[0]
    output = output[LONG_SETTLE_CYCLES:]
    sampled = inputs[LONG_SETTLE_CYCLES:, 1]
    notch = model.tone(output, NOTCH_HZ) / model.tone(sampled, NOTCH_HZ)
    return notch / model.gain(sampled, output, REFERENCE_HZ)


def main():
    found = tones.record(DECK_SOURCE, WAVES, SETTLE_CYCLES, RECORD_CYCLES)
    instants = found.instants()
    sampled = runfiles.sample(found.time, found.inputs, instants)
    residual, pole, departure = short_residual(instants, sampled,
                                               runfiles.sample(found.time, found.output, instants))
    modelled, program, parameters = found.modelled()
    model_residual = short_residual(instants, sampled, modelled)[0]
    model_long = long_residual(program, found.folder, parameters.actual)

    frequency, q = model.calc.pole_frequency_q(np.array([pole, np.conj(pole)]))
    print(f"pole_frequency_hz = {frequency:.3f}")
    print(f"pole_q = {q:.5f}")
    print(f"fit_departure_uv = {1e6 * departure:.3f}")
    for prefix, value in (("", residual), ("model_", model_residual), ("model_long_", model_long)):
        print(f"{prefix}in_phase = {value.real:+.4e}")
        print(f"{prefix}quadrature = {value.imag:+.4e}")
        print(f"{prefix}attenuation_db = {tones.attenuation_db(value):.3f}")
    print(f"short_method_error_db = "
          f"{tones.attenuation_db(model_residual) - tones.attenuation_db(model_long):+.3f}")
    found.report()


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"notch: {error}")
