"""int1's charge balance: its step per clock fitted to the input and the DAC1 levels around it."""
import argparse
import sys

import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

from nyadel import spectrum
from nyadel.wake import cycle_means
from nyadel.waveform import MeasurementError, crossings, read_table, report, value_at

COLUMNS = ("time", "clk", "ready", "d", "int1", "input", "fullscale", "vdd", "cycles")
SETTLE_CYCLES = spectrum.SETTLE_CYCLES
MIN_CYCLES = 256
MIN_CORRELATION = 0.99

# window either side of a clock when looking for a lasting step in the running sum
STEP_WINDOW = 32


def clock_record(columns, settle=SETTLE_CYCLES):
    """int1's step, the input's mean and the DAC1 levels of each clock from settle clocks after READY.

    Clock n runs from one rising CLK edge to the next. DAC1 switches half way through it, so its
    first half holds level[n - 1] and its second half level[n], the bit that the comparator took
    on the edge that opens the clock. levels[k] is read from D at the rising edge after it settled.
    """
    time = columns["time"]
    count = int(round(np.median(columns["cycles"])))
    half = np.median(columns["vdd"]) / 2
    fullscale = float(np.median(columns["fullscale"]))
    if fullscale <= 0:
        raise MeasurementError("full scale is not positive")
    ready = crossings(time, columns["ready"], half, rising=True)
    if len(ready) != 1:
        raise MeasurementError(f"READY rises {len(ready)} times")
    rises = crossings(time, columns["clk"], half, rising=True)
    rises = rises[rises > ready[0]][settle - 2:]
    if count < MIN_CYCLES or len(rises) < count + 3:
        raise MeasurementError(f"{max(len(rises) - 3, 0)} clocks after settling, {max(count, MIN_CYCLES)} needed")
    rises = rises[:count + 3]

    # clock n of the record spans rises[n + 2] to rises[n + 3]; levels[n] is the level set within it
    bounds = rises[2:]
    int1 = value_at(time, columns["int1"], bounds)
    levels = np.where(value_at(time, columns["d"], rises[1:]) > half, 1.0, -1.0)
    return {
        "steps": np.diff(int1),
        "inputs": cycle_means(time, columns["input"], bounds) / fullscale,
        "levels": levels,
        "states": cycle_means(time, columns["int1"], bounds) / fullscale,
        "fullscale": fullscale,
    }


def design(inputs, levels, states=None, errors=True):
    """Named columns of the fit: offset, input, the level set in the clock and the two before it.

    The input's slope takes up the input path's delay of a few ns, which would otherwise leave
    a quadrature fundamental in the residual. int1's mean over the clock (states) takes up a leak
    across C1, from the op-amp's finite gain or from a bench's DC path. The error columns are each
    DAC1 transition within the clock (0 or 1, of either direction) and the cube of the input.
    """
    now, before, older = levels[2:], levels[1:-1], levels[:-2]
    columns = {"offset": np.ones(len(inputs)), "input": inputs, "slope": np.gradient(inputs),
               "now": now, "before": before, "older": older}
    if states is not None:
        columns["state"] = states
    if errors:
        columns["transition"] = (1 - now * before) / 2
        columns["cubic"] = inputs ** 3
    return columns


def fit(steps, inputs, levels, states=None):
    """Coefficients of int1's charge balance, and its residual in full scale times a clock.

    levels holds two more entries than steps, the two levels before the first clock. The DAC's
    three weights add up to int1's step per full scale, of either sign, which sets the unit of the result. The
    residual is what the full fit's linear terms leave, so it carries what int1's charge delivery adds.
    """
    steps = np.asarray(steps, float)
    inputs = np.asarray(inputs, float)
    levels = np.asarray(levels, float)
    lengths = {len(inputs), len(steps)} | ({len(states)} if states is not None else set())
    if len(levels) != len(steps) + 2 or len(lengths) != 1:
        raise MeasurementError("the record's steps, inputs, levels and states do not line up")
    if not np.all(np.isin(levels, (-1.0, 1.0))):
        raise MeasurementError("a DAC1 level is not +1 or -1")

    results = {}
    for errors in (False, True):
        columns = design(inputs, levels, states, errors)
        matrix = np.column_stack(list(columns.values()))
        weights, _, rank, _ = np.linalg.lstsq(matrix, steps, rcond=None)
        if rank < matrix.shape[1]:
            raise MeasurementError("the input and levels do not move enough to fit")
        results[errors] = dict(zip(columns, weights)), steps - matrix @ weights

    # Dividing by the signed scale refers every term to the input, whichever way int1 inverts.
    weights = results[True][0]
    scale = -(weights["now"] + weights["before"] + weights["older"])
    if scale == 0 or weights["input"] / scale <= 0:
        raise MeasurementError("int1 does not integrate the input against DAC1")
    spread = np.std(steps)
    correlation = np.sqrt(max(0.0, 1 - np.var(results[False][1]) / spread ** 2)) if spread else 0.0
    if correlation < MIN_CORRELATION:
        raise MeasurementError(f"int1's steps follow the input and levels with a correlation of only {correlation:.3f}")
    # The linear terms come from the full fit, so that a leak's state column cannot take up the
    # slow part of the errors and hide their harmonics.
    errors = design(inputs, levels, states, True)
    linear = sum(weights[name] * errors[name] for name in weights if name not in ("transition", "cubic"))
    return {
        "scale": scale,
        "input_gain": weights["input"] / scale,
        "offset": weights["offset"] / scale,
        "lag": 0.5 + (weights["now"] - weights["older"]) / scale,
        "leak": -weights.get("state", 0.0) / scale,
        "per_transition": weights["transition"] / scale,
        "cubic": weights["cubic"] / scale,
        "residual": (steps - linear) / scale,
        "residual_left": results[True][1] / scale,
    }


def harmonics(residual, inputs, orders=(2, 3)):
    """Power of the residual at each harmonic of the input's tone, in dB against the tone."""
    residual_power = spectrum.power_spectrum(residual)
    input_power = spectrum.power_spectrum(inputs - np.mean(inputs))
    tone = 1 + int(np.argmax(input_power[1:]))
    lobe = np.arange(-spectrum.LOBE, spectrum.LOBE + 1)
    signal = input_power[tone + lobe].sum()
    if tone - spectrum.LOBE < 1 or orders[-1] * tone + spectrum.LOBE >= len(residual_power) or signal <= 0:
        raise MeasurementError("the input's tone is missing or too close to the record's ends")
    return [10 * np.log10(max(residual_power[order * tone + lobe].sum(), 1e-30) / signal) for order in orders]


def largest_step(residual, window=STEP_WINDOW):
    """Largest lasting step of the residual's running sum, with its clock, in full scale times a clock.

    The step at clock n is the running sum's mean over the window from n less its mean over the
    window before n. One clock of missing charge shows at its full size there and only there,
    while the residual's noise averages out.
    """
    total = np.cumsum(residual)
    if len(total) < 2 * window + 1:
        raise MeasurementError("the record is too short to look for lasting steps")
    before = sliding_window_view(total[:-window], window).mean(axis=-1)
    after = sliding_window_view(total[window:], window).mean(axis=-1)
    change = after - before
    index = int(np.argmax(np.abs(change)))
    return float(change[index]), index + window


def figures(record, prefix="int1"):
    """The fit's figures for one record."""
    result = fit(record["steps"], record["inputs"], record["levels"], record["states"])
    hd2, hd3 = harmonics(result["residual"], record["inputs"])
    hd2_left, hd3_left = harmonics(result["residual_left"], record["inputs"])
    step, clock = largest_step(result["residual_left"])
    return {
        "isi_per_transition": result["per_transition"],
        f"{prefix}_cubic": result["cubic"],
        f"{prefix}_hd2_dbc": hd2,
        f"{prefix}_hd3_dbc": hd3,
        f"{prefix}_hd2_left_dbc": hd2_left,
        f"{prefix}_hd3_left_dbc": hd3_left,
        f"{prefix}_lag": result["lag"],
        f"{prefix}_tau_cycles": record["fullscale"] / abs(result["scale"]),
        f"{prefix}_input_gain": result["input_gain"],
        f"{prefix}_leak": result["leak"],
        f"{prefix}_offset": result["offset"],
        "charge_step_max": step,
        "charge_step_clock": clock,
    }


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--table", default="sine.txt", help="wrdata table in the run folder")
    parser.add_argument("--settle", type=int, default=SETTLE_CYCLES, help="clocks skipped after READY")
    options = parser.parse_args(arguments)
    return report("charge", options.table, COLUMNS,
                  lambda columns: figures(clock_record(columns, options.settle)))


if __name__ == "__main__":
    sys.exit(main())
