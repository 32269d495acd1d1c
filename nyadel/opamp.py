"""Gain, clipping and offset of both op-amps, and op-amp 1's first stage, from the opamp bench."""
import os
import pathlib
import sys

import numpy as np

from nyadel.waveform import MeasurementError, read_table

GAIN_TABLE = "opamp_gain.txt"
STAGE_TABLE = "opamp1_stage.txt"
GAIN_COLUMNS = ("target",
                "opamp1_output_high", "opamp1_input_high", "opamp1_gain_high",
                "opamp1_output_low", "opamp1_input_low", "opamp1_gain_low",
                "opamp2_output", "opamp2_input", "opamp2_gain")
STAGE_COLUMNS = ("input", "slope", "current", "capacitance")

LOOP_SWING = 0.6
CLIP_DROP_DB = 20.0
COMPRESSION = 0.9
SECANT_TOLERANCE = 0.05


def clip_level(output, magnitude, peak, direction):
    """Output where the gain first falls CLIP_DROP_DB below its peak, walking away from the peak."""
    limit = magnitude[peak] * 10 ** (-CLIP_DROP_DB / 20)
    index = np.arange(peak, len(output)) if direction > 0 else np.arange(peak, -1, -1)
    below = np.nonzero(magnitude[index] < limit)[0]
    if len(below) == 0:
        side = "high" if direction > 0 else "low"
        raise MeasurementError(f"the gain never falls {CLIP_DROP_DB:g} dB below its peak on the {side} side")
    inside, outside = index[below[0] - 1], index[below[0]]
    level = np.log10([magnitude[inside], magnitude[outside]])
    share = (level[0] - np.log10(limit)) / (level[0] - level[1])
    return output[inside] + share * (output[outside] - output[inside])


def transfer(output, vin, gain):
    """Figures of one op-amp from its output, input and incremental gain at each servo target.

    The op-amps invert, so the gain is negative where it peaks. Between neighbouring points
    inside the loop's swing the secant gain must agree with the AC gain, which catches a point
    whose operating point did not converge.
    """
    if len(output) < 11:
        raise MeasurementError(f"only {len(output)} points in the sweep")
    if np.any(np.diff(output) <= 0):
        raise MeasurementError("the output does not rise with the servo's target")
    if output[0] > -LOOP_SWING or output[-1] < LOOP_SWING:
        raise MeasurementError(f"the output does not cover +-{LOOP_SWING} V")

    magnitude = np.abs(gain)
    peak = int(np.argmax(magnitude))
    if gain[peak] >= 0:
        raise MeasurementError("the op-amp does not invert where its gain peaks")

    central = np.nonzero(np.abs(output) <= LOOP_SWING)[0]
    for first, second in zip(central[:-1], central[1:]):
        secant = (output[second] - output[first]) / (vin[second] - vin[first])
        mean = (gain[first] + gain[second]) / 2
        if abs(secant / mean - 1) > SECANT_TOLERANCE:
            raise MeasurementError(f"the transfer's slope at {output[first]:.3f} V is {secant:.4g}, "
                                   f"against an incremental gain of {mean:.4g}")

    window = np.concatenate([[-LOOP_SWING, LOOP_SWING], output[central]])
    lowest = np.min(np.abs(np.interp(window, output, gain)))
    return {
        "gain_db": 20 * np.log10(abs(np.interp(0.0, output, gain))),
        "gain_min_db": 20 * np.log10(lowest),
        "clip_low_v": clip_level(output, magnitude, peak, -1),
        "clip_high_v": clip_level(output, magnitude, peak, +1),
        "offset_mv": np.interp(0.0, output, vin) * 1e3,
    }


def opamp1_transfer(columns):
    """Op-amp 1 with D high and low averaged, which cancels the assistant's static output current."""
    mean = {name: (columns[f"opamp1_{name}_high"] + columns[f"opamp1_{name}_low"]) / 2
            for name in ("output", "input", "gain")}
    return mean["output"], mean["input"], mean["gain"]


def compression_edge(size, ratio):
    """Input size where the normalised current first falls below COMPRESSION, from the smallest step out."""
    below = np.nonzero(ratio < COMPRESSION)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasurementError(f"the steps never compress the first stage to {COMPRESSION:g} of linear")
    k = below[0]
    share = (ratio[k - 1] - COMPRESSION) / (ratio[k - 1] - ratio[k])
    return size[k - 1] + share * (size[k] - size[k - 1])


def first_stage(columns):
    """Figures of op-amp 1's first stage from its current at each input step.

    The current is normalised to its small-signal value, the mean of current over input at the
    smallest step of each sign. The input range is the worse of the two sides.
    """
    vin, current = columns["input"], columns["current"]
    positive, negative = vin > 0, vin < 0
    if np.count_nonzero(positive) < 4 or np.count_nonzero(negative) < 4:
        raise MeasurementError("fewer than 4 steps of each sign")
    if np.any(np.diff(vin) <= 0) or np.any(vin == 0):
        raise MeasurementError("the steps are not in rising order or include zero")

    transconductance = current / vin
    if np.any(transconductance <= 0):
        raise MeasurementError("the first stage's current does not follow the input's sign")
    small = (transconductance[positive][0] + transconductance[negative][-1]) / 2
    ratio = transconductance / small

    sides = [compression_edge(vin[positive], ratio[positive]),
             compression_edge(-vin[negative][::-1], ratio[negative][::-1])]
    return {
        "opamp1_input_range_mv": min(sides) * 1e3,
        "opamp1_first_stage_ua": np.max(np.abs(current)) * 1e6,
        "opamp1_first_stage_gm_us": small * 1e6,
    }


def measure(gain_columns, stage_columns):
    figures = {}
    for name, curve in (("opamp1", opamp1_transfer(gain_columns)),
                        ("opamp2", (gain_columns["opamp2_output"], gain_columns["opamp2_input"],
                                    gain_columns["opamp2_gain"]))):
        try:
            for key, value in transfer(*curve).items():
                figures[f"{name}_{key}"] = value
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from error
    figures.update(first_stage(stage_columns))
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(read_table(folder / GAIN_TABLE, GAIN_COLUMNS),
                          read_table(folder / STAGE_TABLE, STAGE_COLUMNS))
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasurementError(f"no finite {name}")
    except MeasurementError as error:
        print(f"opamp: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
