"""Gain and bow of the first integrator's input path, against its DAC path, from a DC sweep."""
import sys

import numpy as np

from nyadel.waveform import MeasurementError, report

COLUMNS = ("input", "high", "low", "scale")
SINE_DBFS = -6.0


def measure(columns):
    """Figures of the input path from the differential current into X at D = 1 (high) and D = 0 (low).

    Each side's input sees half the differential input, so a side's conductance is twice the
    slope of the differential current. A DAC1 swap moves a side from VREFN to VREFP, a full
    scale, so the DAC path's conductance is the current step over full scale.
    """
    vin, high, low = columns["input"], columns["high"], columns["low"]
    fullscale = float(np.median(columns["scale"]))
    if len(vin) < 11 or fullscale <= 0 or np.ptp(vin) < fullscale:
        raise MeasurementError("the sweep does not cover full scale")

    dac = np.mean(low - high) / fullscale
    if abs(dac) < 1e-7:
        raise MeasurementError("the DAC1 step is missing")
    slope, offset = np.polyfit(vin, high, 1)
    input_gain = 2 * slope / dac

    # odd bow of the path, as a third harmonic of a sine at SINE_DBFS
    linear, cubic = np.linalg.lstsq(np.column_stack([vin, vin ** 3]), high - offset, rcond=None)[0]
    amplitude = fullscale * 10 ** (SINE_DBFS / 20)
    hd3 = abs(cubic) * amplitude ** 2 / 4 / abs(linear + 0.75 * cubic * amplitude ** 2)
    residue = high - np.polyval([slope, offset], vin)

    return {
        "input_gain_vs_dac": input_gain,
        "gain_error_pct": (input_gain - 1) * 100,
        "dac_ua_per_v": dac * 1e6,
        "bow_ppm": np.ptp(residue) / abs(dac * fullscale) * 1e6,
        "hd3_m6dbfs_dbc": 20 * np.log10(max(hd3, 1e-12)),
    }


def main():
    return report("linearity", "linearity.txt", COLUMNS, measure)


if __name__ == "__main__":
    sys.exit(main())
