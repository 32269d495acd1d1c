"""Phase margins from the return ratios that the loop-gain benches write."""
import os
import pathlib
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def read_return_ratio(path):
    path = pathlib.Path(path)
    if not path.exists():
        raise MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is not a table of numbers: {error}") from error
    if data.shape[0] < 3 or data.shape[1] != 3:
        raise MeasurementError(f"{path} needs rows of frequency, real, imaginary")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError(f"{path} frequencies do not rise")
    return frequency, data[:, 1] + 1j * data[:, 2]


def unity_crossings(frequency, ratio):
    """Frequencies and phases (degrees, unwrapped from the first point) where |T| falls through 1."""
    magnitude = np.log10(np.abs(ratio))
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    crossings = []
    for k in np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        log_f = np.log10(frequency[k]) + share * np.log10(frequency[k + 1] / frequency[k])
        crossings.append((10 ** log_f, phase[k] + share * (phase[k + 1] - phase[k])))
    return crossings


def phase_margin(frequency, ratio):
    """Worst phase margin over every frequency where |T| falls through 1.

    An integrator's loop gain rises from below one at low frequency, because its feedback
    factor has a zero at DC, so the sign is judged where |T| peaks, not at the first point.
    """
    peak = int(np.argmax(np.abs(ratio)))
    if abs(ratio[peak]) <= 1:
        raise MeasurementError("the loop gain never reaches one")
    if ratio[peak].real <= 0:
        raise MeasurementError("the return ratio is not positive where it peaks, "
                               "so the loop is not in negative feedback")
    crossings = unity_crossings(frequency, ratio)
    if not crossings:
        raise MeasurementError("the loop gain never falls to one")
    return min(180.0 + phase for _, phase in crossings), crossings[0][0]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        for name, figure in (("loop_dm.txt", "pm_deg"), ("loop_cm.txt", "cm_pm_deg")):
            margin, unity = phase_margin(*read_return_ratio(folder / name))
            prefix = figure.removesuffix("pm_deg")
            print(f"{figure} = {margin:.2f}")
            print(f"{prefix}unity_mhz = {unity / 1e6:.3f}")
    except MeasurementError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
