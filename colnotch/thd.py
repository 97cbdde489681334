"""Distortion of the transistors at 1 kHz and full scale, and the model's on the same input (make thd)."""

import sys
from pathlib import Path

from colnotch import model, runfiles, tones

ROOT = Path(__file__).resolve().parent.parent
DECK_SOURCE = ROOT / "benches" / "thd.sp"
WAVES = "thd.dat"
FREQUENCY = 1000.0
# Five and a half time constants of the poles after hold opens leave about 3e-3 of the start,
# which the record's fit takes out, and four periods of 1 kHz are 512 cycles.
SETTLE_CYCLES = 800
RECORD_CYCLES = 512
HARMONICS = 5


def figures(samples, frequency=FREQUENCY, count=HARMONICS):
    """(THD over every harmonic to the Nyquist frequency, [harmonic 2 .. count]) in dBc."""
    return model.thd_dbc(samples, frequency), tones.harmonics_dbc(samples, frequency, count)


def settled(times, samples, frequency=FREQUENCY, count=HARMONICS):
    """(the record less the poles' transient, the transient's amplitude at its start, the rms of
    what the fit of five harmonics leaves)."""
    return tones.without_transient(times, samples, tuple(order * frequency for order in range(1, count + 1)))


def main():
    found = tones.record(DECK_SOURCE, WAVES, SETTLE_CYCLES, RECORD_CYCLES)
    instants = found.instants()
    transistors = runfiles.sample(found.time, found.output, instants)
    modelled = found.modelled()[0]
    for prefix, samples in (("", transistors), ("model_", modelled)):
        samples, transient, departure = settled(instants, samples)
        total, orders = figures(samples)
        print(f"{prefix}transient_uv = {1e6 * transient:.2f}")
        print(f"{prefix}fit_departure_uv = {1e6 * departure:.3f}")
        print(f"{prefix}fundamental_v = {abs(model.tone(samples, FREQUENCY)):.6f}")
        for order, level in enumerate(orders, start=2):
            print(f"{prefix}hd{order}_dbc = {level:.2f}")
        print(f"{prefix}thd_dbc = {total:.2f}")
    found.report()


if __name__ == "__main__":
    try:
        main()
    except runfiles.RunError as error:
        sys.exit(f"thd: {error}")
