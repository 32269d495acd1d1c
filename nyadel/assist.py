"""The assistant OTA's share of a DAC1 step, against the same current step brought in through R1."""
import sys

import numpy as np

from nyadel.waveform import MeasurementError, crossings, report, window_mean

COLUMNS = ("time", "opamp", "net", "vg", "d", "input", "input_current", "bias")
BASELINE = (-8e-9, -1e-9)
SETTLED = (6e-9, 10e-9)
CHARGE = 2e-9


def baseline(time, value, edge):
    """The value's average just before the edge."""
    return window_mean(time, value, edge + BASELINE[0], edge + BASELINE[1])


def step(time, value, edge):
    """The value's settled change after the edge."""
    return window_mean(time, value, edge + SETTLED[0], edge + SETTLED[1]) - baseline(time, value, edge)


def charge(time, value, edge, baseline):
    """Charge of the value's change in the first CHARGE after the edge."""
    inside = (time >= edge) & (time <= edge + CHARGE)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"too few samples in {CHARGE * 1e9:.0f} ns after {edge:.4g} s")
    return np.trapezoid(value[inside] - baseline, time[inside])


def pulse_start(time, value, rising):
    """Start of the bench's one pulse: a rising then a falling edge, or the reverse."""
    level = (value.max() + value.min()) / 2
    first = crossings(time, value, level, rising)
    second = crossings(time, value, level, not rising)
    if len(first) != 1 or len(second) != 1 or second[0] <= first[0]:
        kind = "rising" if rising else "falling"
        raise MeasurementError(f"{len(first)} {kind} and {len(second)} return edges, where one pulse is expected")
    return first[0]


def measure(columns):
    time = columns["time"]
    d, difference = columns["d"], columns["input"]
    dac_edge = pulse_start(time, d, rising=False)
    input_edge = pulse_start(time, difference, rising=True)

    # the op-amp's part of each step, less what its load draws
    assisted = step(time, columns["net"], dac_edge)
    unassisted = step(time, columns["net"], input_edge)
    current = step(time, columns["input_current"], input_edge)
    if abs(current) < 1e-6 or abs(unassisted) < 1e-6:
        raise MeasurementError("the reference step through R1 is missing")
    # A positive share relieves the op-amp; a swapped assistant doubles its step and reads -1.
    share = (unassisted - assisted) / (np.sign(unassisted) * abs(current))

    opamp = columns["opamp"]
    charge_with = charge(time, opamp, dac_edge, baseline(time, opamp, dac_edge))
    charge_without = charge(time, opamp, input_edge, baseline(time, opamp, input_edge))

    def vg_peak(edge):
        inside = (time >= edge) & (time <= edge + CHARGE)
        return np.max(np.abs(columns["vg"][inside] - baseline(time, columns["vg"], edge)))

    return {
        "bias_ua": window_mean(time, columns["bias"], time[0], dac_edge + BASELINE[1]) * 1e6,
        "dac_step_ua": abs(current) * 1e6,
        "assist_ratio": share,
        "residual_fc": abs(charge_with) * 1e15,
        "unassisted_fc": abs(charge_without) * 1e15,
        "residual_ratio": abs(charge_with) / abs(charge_without),
        "vg_assisted_mv": vg_peak(dac_edge) * 1e3,
        "vg_unassisted_mv": vg_peak(input_edge) * 1e3,
    }


def main():
    return report("assist", "assist.txt", COLUMNS, measure)


if __name__ == "__main__":
    sys.exit(main())
