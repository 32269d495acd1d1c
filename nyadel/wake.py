"""Figures of the whole-circuit wake-up run: ready time, sinc2 mean, swing, power, DAC edges."""
import os
import pathlib
import sys

import numpy as np

from nyadel.loop import integrator_peaks
from nyadel.waveform import (MeasurementError, crossings, read_table, value_at, window_mean,
                             window_peak)

CYCLES = 256
EARLY_CYCLES = 32
LATE_CYCLES = (128, 256)
SWING_RANGE = (0.3, 1.4)
COLUMNS = ("time", "clk", "en", "ready", "dout", "d", "int1p", "int1n", "int2p", "int2n",
           "power", "input", "fullscale", "vdd")


def sinc2_weights(count):
    n = np.arange(count)
    return np.minimum(n + 1, count - n).astype(float)


def sinc2_mean(bits):
    weights = sinc2_weights(len(bits))
    return float(np.dot(weights, bits) / weights.sum())


def swing_peaks(time, positive, negative, first_edge, period):
    """Peak differential output in the early window after ready and in the late window."""
    differential = np.abs(positive - negative)
    early = window_peak(time, differential, first_edge, first_edge + EARLY_CYCLES * period)
    late = window_peak(time, differential, first_edge + LATE_CYCLES[0] * period,
                       first_edge + LATE_CYCLES[1] * period)
    if late <= 0:
        raise MeasurementError("the integrator output is flat in the late window")
    return early, late


def edge_spread(clock_falls, data_edges):
    """Rms spread of each data edge's delay after the clock's last falling edge."""
    spreads = []
    for edges in data_edges:
        index = np.searchsorted(clock_falls, edges) - 1
        valid = index >= 0
        if np.count_nonzero(valid) < 2:
            raise MeasurementError("fewer than two DAC edges of one direction")
        delays = edges[valid] - clock_falls[index[valid]]
        spreads.append(np.std(delays))
    return max(spreads)


def measure(columns):
    time = columns["time"]
    half = np.median(columns["vdd"]) / 2

    enable = crossings(time, columns["en"], half, rising=True)
    ready = crossings(time, columns["ready"], half, rising=True)
    if len(enable) != 1:
        raise MeasurementError(f"EN rises {len(enable)} times")
    if len(ready) != 1 or ready[0] < enable[0]:
        raise MeasurementError("READY does not rise once after EN")
    figures = {"ready_us": (ready[0] - enable[0]) * 1e6}

    rises = crossings(time, columns["clk"], half, rising=True)
    falls = crossings(time, columns["clk"], half, rising=False)
    edges = rises[rises > ready[0]]
    if len(edges) < CYCLES + 1:
        raise MeasurementError(f"only {len(edges)} clock edges after READY")
    period = float(np.mean(np.diff(edges[:CYCLES + 1])))
    first, last = edges[0], edges[0] + CYCLES * period

    bits = np.where(value_at(time, columns["dout"], edges[:CYCLES]) > half, 1.0, -1.0)
    fullscale = window_mean(time, columns["fullscale"], first, last)
    expected = window_mean(time, columns["input"], first, last) / fullscale
    mean = sinc2_mean(bits)
    figures["bitstream_mean"] = mean
    figures["mean_error_pct"] = abs(mean - expected) * 100

    ideal = dict(zip(("int1", "int2"), integrator_peaks(expected, fullscale)))
    ranges_ok = True
    ratios = []
    activity = []
    for name in ("int1", "int2"):
        positive, negative = columns[name + "p"], columns[name + "n"]
        inside = (time >= first) & (time < last)
        low = min(positive[inside].min(), negative[inside].min())
        high = max(positive[inside].max(), negative[inside].max())
        figures[f"{name}_low_v"], figures[f"{name}_high_v"] = low, high
        if low < SWING_RANGE[0] or high > SWING_RANGE[1]:
            ranges_ok = False
            print(f"wake: {name} leaves {SWING_RANGE[0]} V to {SWING_RANGE[1]} V "
                  "after READY, so no swing_ratio is given", file=sys.stderr)
        early, late = swing_peaks(time, positive, negative, first, period)
        ratios.append(early / late)
        activity.append(late / ideal[name])
    if ranges_ok:
        figures["swing_ratio"] = max(ratios)
    # A dead or stuck integrator still gives a settled ratio, so its swing is held against the ideal loop's.
    figures["swing_to_ideal"] = min(activity)

    figures["active_mw"] = window_mean(time, columns["power"], first, last) * 1e3

    window = (falls > first) & (falls < last)
    data_edges = [crossings(time, columns["d"], half, rising) for rising in (True, False)]
    data_edges = [edges_[(edges_ > first) & (edges_ < last)] for edges_ in data_edges]
    figures["dac_edge_spread_ps"] = edge_spread(falls[window], data_edges) * 1e12
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = measure(read_table(folder / "wake.txt", COLUMNS))
    except MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
