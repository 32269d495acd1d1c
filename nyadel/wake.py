"""Figures of a whole-circuit wake-up run: ready time, common mode, sinc2 mean, swing, power, DAC edges."""
import argparse
import sys

import numpy as np

from nyadel import loop
from nyadel.waveform import (MeasurementError, crossings, report, value_at, window_mean,
                             window_peak)

CYCLES = 256
SWING_RANGE = (0.3, 1.4)
RESET_CYCLES = 10
CM_SETTLED = 0.05
SOURCES = ("pvdd", "pvrefp", "pvrefn", "pvcm")
COLUMNS = ("time", "clk", "en", "rst", "ready", "dout", "d", "int1p", "int1n", "int2p", "int2n",
           *SOURCES, "input", "fullscale", "vcm", "vdd", "nb")
INTEGRATORS = ("int1", "int2")

# A measured time constant outside this range, in units of its design value, means that the
# integrator is not integrating, and no floor for its swing is taken from the ideal loop.
TAU_RANGE = (0.5, 2.0)
MIN_CORRELATION = 0.9


def sinc2_weights(count):
    n = np.arange(count)
    return np.minimum(n + 1, count - n).astype(float)


def sinc2_mean(bits):
    weights = sinc2_weights(len(bits))
    return float(np.dot(weights, bits) / weights.sum())


def edge_delays(clock_falls, data_edges):
    """Delay of each data edge after the clock's last falling edge."""
    index = np.searchsorted(clock_falls, data_edges) - 1
    valid = index >= 0
    return data_edges[valid] - clock_falls[index[valid]]


def edge_spread(clock_falls, data_edges, least=2):
    """Rms spread of each data edge's delay after the clock's last falling edge, worse direction."""
    spreads = []
    for edges in data_edges:
        delays = edge_delays(clock_falls, edges)
        if len(delays) < least:
            raise MeasurementError(f"{len(delays)} DAC edges of one direction, fewer than {least}")
        spreads.append(np.std(delays))
    return max(spreads)


def data_edges_between(time, data, half, start, stop):
    """Rising and falling crossings of a data line strictly between start and stop."""
    found = (crossings(time, data, half, rising) for rising in (True, False))
    return [edges[(edges > start) & (edges < stop)] for edges in found]


def cycle_means(time, value, edges):
    """Average of value over each interval between successive edges."""
    steps = np.diff(time) * (value[1:] + value[:-1]) / 2
    integral = np.concatenate([[0.0], np.cumsum(steps)])
    at_edges = np.interp(edges, time, integral)
    return np.diff(at_edges) / np.diff(edges)


def regression(name, step, causes):
    """Least-squares weights of step on each cause, with an offset, and the fit's correlation."""
    design = np.column_stack([np.ones(len(step)), *causes])
    weights, _, rank, _ = np.linalg.lstsq(design, step, rcond=None)
    if rank < design.shape[1]:
        raise MeasurementError(f"{name}'s input does not move in the late window")
    spread = np.std(step)
    if spread == 0:
        raise MeasurementError(f"{name}'s output does not move in the late window")
    correlation = np.sqrt(max(0.0, 1 - np.var(step - design @ weights) / spread ** 2))
    return weights[1:], correlation


def time_constants(outputs, areas, levels, fullscale):
    """Each integrator's time constant over its design value, and int1's lag, in clock periods.

    outputs holds int1 and int2 at the DAC edges that bound each cycle (cycles + 1, 2), areas
    int1's average between those edges, and levels the DAC level (+-1) there. Int1 integrates
    the input less the DAC, but its op-amp answers a DAC step late, so each step also depends
    on the level before. Int2 integrates int1, and int1's own step stands in for int2's lag.
    Neither fit depends on the pattern of the bits.
    """
    steps = np.diff(outputs, axis=0)
    (now, before), correlation1 = regression("int1", steps[1:, 0], (levels[1:], levels[:-1]))
    slope1 = now + before
    (slope2, _), correlation2 = regression("int2", steps[:, 1], (areas, steps[:, 0]))
    if slope1 == 0 or slope2 == 0:
        raise MeasurementError("an integrator does not follow its input")
    tau = np.array([fullscale / abs(slope1), 1 / (loop.TAU2 * abs(slope2))])
    for name, correlation, value in zip(INTEGRATORS, (correlation1, correlation2), tau):
        if correlation < MIN_CORRELATION:
            raise MeasurementError(f"{name}'s steps follow its input with a correlation of "
                                   f"only {correlation:.2f}")
        if not TAU_RANGE[0] <= value <= TAU_RANGE[1]:
            raise MeasurementError(f"{name}'s time constant is {value:.2f} of its design value")
    return tau, before / slope1


def swing(time, columns, rises, dac_edges, fullscale, bits):
    """Swing figures of both integrators over the CYCLES cycles that start at rises[0].

    Each output is sampled at every rising CLK edge and at every DAC edge, where a healthy
    integrator turns, and the glitches that follow those edges are missed. Peaks are taken about
    the average over all CYCLES cycles. Each window's peak is floored at the largest swing that
    the ideal loop reaches near the measured input, with the circuit's own time constants and
    loop delay, so a settled loop reads 1.0 however its pattern falls into the windows.
    """
    differential = np.column_stack([columns[name + "p"] - columns[name + "n"]
                                    for name in INTEGRATORS])
    instants = np.column_stack([rises[:CYCLES], dac_edges[:CYCLES]])
    samples = np.stack([value_at(time, differential[:, k], instants) for k in range(2)], axis=-1)
    means = np.column_stack([cycle_means(time, differential[:, k], rises[:CYCLES + 1])
                             for k in range(2)])
    early, late = (peaks[0] for peaks in loop.window_swings(samples, means))
    figures = {}
    for k, name in enumerate(INTEGRATORS):
        figures[f"{name}_early_v"] = early[k]
        figures[f"{name}_late_v"] = late[k]

    first, stop = loop.LATE_CYCLES
    bounds = dac_edges[first:stop + 1]
    outputs = np.column_stack([value_at(time, differential[:, k], bounds) for k in range(2)])
    areas = cycle_means(time, differential[:, 0], bounds)
    middle = (bounds[1:] + bounds[:-1]) / 2
    half = np.median(columns["vdd"]) / 2
    levels = np.where(value_at(time, columns["d"], middle) > half, 1.0, -1.0)
    tau, lag = time_constants(outputs, areas, levels, fullscale)
    period = np.mean(np.diff(rises[:CYCLES + 1]))
    delay = float(np.mean(dac_edges[:CYCLES] - rises[:CYCLES])) / period + lag
    share = sinc2_mean(bits[first:stop])
    floor = loop.swing_floor(share, fullscale, delay, tuple(tau))

    ratios = []
    for k, name in enumerate(INTEGRATORS):
        figures[f"{name}_floor_v"] = floor[k]
        ratios.append(max(early[k], floor[k]) / max(late[k], floor[k]))
    figures["int1_tau_cycles"] = tau[0]
    figures["int2_tau_cycles"] = tau[1] * loop.TAU2
    figures["loop_delay_cycles"] = delay
    figures["swing_ratio"] = max(ratios)
    return figures


def common_mode(time, columns, reset_fall, period, enable):
    """Worst common-mode error of each integrator just before and just after RST falls."""
    figures = {}
    for name in INTEGRATORS:
        error = np.abs((columns[name + "p"] + columns[name + "n"]) / 2 - columns["vcm"])
        before = window_peak(time, error, reset_fall - RESET_CYCLES * period, reset_fall)
        after = window_peak(time, error, reset_fall, reset_fall + RESET_CYCLES * period)
        figures[f"{name}_cm_before_mv"] = before * 1e3
        figures[f"{name}_cm_after_mv"] = after * 1e3
        late = np.nonzero((time > enable) & (time < reset_fall) & (error > CM_SETTLED))[0]
        settled = time[late[-1] + 1] if len(late) else enable
        figures[f"{name}_cm_settled_us"] = (settled - enable) * 1e6
    return figures


def load_gate_settling(time, gate, rises, reset_fall, first, last):
    """Worst clock average of op-amp 1's load gate NB in the last clocks before RST falls, against its final value."""
    before = rises[rises < reset_fall][-(RESET_CYCLES + 1):]
    final = window_mean(time, gate, first, last)
    return {"int1_nb_error_mv": np.max(np.abs(cycle_means(time, gate, before) - final)) * 1e3}


def first_conversion(time, columns, half, enable_rise, enable_fall, rises):
    """Ready time and sinc2 mean error of a first wake that EN ends after a short conversion."""
    ready = crossings(time, columns["ready"], half, rising=True)
    ready = ready[(ready > enable_rise) & (ready < enable_fall)]
    if len(ready) != 1:
        raise MeasurementError("READY does not rise once in the first wake")
    edges = rises[(rises > ready[0]) & (rises < enable_fall)]
    if len(edges) < 16:
        raise MeasurementError(f"the first wake converts for only {len(edges)} cycles")
    bits = np.where(value_at(time, columns["dout"], edges) > half, 1.0, -1.0)
    expected = (window_mean(time, columns["input"], edges[0], edges[-1])
                / window_mean(time, columns["fullscale"], edges[0], edges[-1]))
    return {"first_ready_us": (ready[0] - enable_rise) * 1e6,
            "first_cycles": len(edges),
            "first_mean_error_pct": abs(sinc2_mean(bits) - expected) * 100}


def measure(columns, wakes=1):
    """Figures of the last of wakes enables; earlier ones must power down from conversion."""
    time = columns["time"]
    half = np.median(columns["vdd"]) / 2

    enable = crossings(time, columns["en"], half, rising=True)
    disable = crossings(time, columns["en"], half, rising=False)
    if len(enable) != wakes or len(disable) != wakes - 1:
        raise MeasurementError(f"EN rises {len(enable)} and falls {len(disable)} times, "
                               f"not {wakes} and {wakes - 1}")
    rises = crossings(time, columns["clk"], half, rising=True)
    falls = crossings(time, columns["clk"], half, rising=False)
    figures = {}
    if wakes > 1:
        if not enable[-2] < disable[-1] < enable[-1]:
            raise MeasurementError("EN does not fall between its last two rises")
        figures.update(first_conversion(time, columns, half, enable[-2], disable[-1], rises))
        figures["off_ns"] = (enable[-1] - disable[-1]) * 1e9

    start = enable[-1]
    ready = crossings(time, columns["ready"], half, rising=True)
    ready = ready[ready > start]
    if len(ready) != 1:
        raise MeasurementError("READY does not rise once after EN")
    figures["ready_us"] = (ready[0] - start) * 1e6
    before = rises[rises < ready[0]]
    if len(before) == 0:
        raise MeasurementError("no CLK edge ahead of READY")
    figures["ready_delay_ns"] = (ready[0] - before[-1]) * 1e9

    edges = rises[rises > ready[0]]
    if len(edges) < CYCLES + 1:
        raise MeasurementError(f"only {len(edges)} clock edges after READY")
    period = float(np.mean(np.diff(edges[:CYCLES + 1])))
    first, last = edges[0], edges[CYCLES]

    reset = crossings(time, columns["rst"], half, rising=False)
    reset = reset[(reset > start) & (reset < ready[0])]
    if len(reset) != 1:
        raise MeasurementError("RST does not fall once between EN and READY")
    figures.update(common_mode(time, columns, reset[0], period, start))
    figures.update(load_gate_settling(time, columns["nb"], rises, reset[0], first, last))

    bits = np.where(value_at(time, columns["dout"], edges[:CYCLES]) > half, 1.0, -1.0)
    fullscale = window_mean(time, columns["fullscale"], first, last)
    expected = window_mean(time, columns["input"], first, last) / fullscale
    mean = sinc2_mean(bits)
    figures["bitstream_mean"] = mean
    figures["mean_error_pct"] = abs(mean - expected) * 100

    inside = (time >= first) & (time < last)
    for name in INTEGRATORS:
        outputs = (columns[name + "p"][inside], columns[name + "n"][inside])
        figures[f"{name}_low_v"] = min(output.min() for output in outputs)
        figures[f"{name}_high_v"] = max(output.max() for output in outputs)
    figures["output_low_v"] = min(figures["int1_low_v"], figures["int2_low_v"])
    figures["output_high_v"] = max(figures["int1_high_v"], figures["int2_high_v"])

    window = (falls > first) & (falls < last)
    data_edges = data_edges_between(time, columns["d"], half, first, last)
    figures["dac_edge_spread_ps"] = edge_spread(falls[window], data_edges) * 1e12
    data_delay = float(np.mean(edge_delays(falls[window], np.concatenate(data_edges))))

    dac_edges = falls[falls > first][:CYCLES + 1] + data_delay
    if len(dac_edges) < CYCLES + 1:
        raise MeasurementError("the run ends before the last DAC edge of the window")
    try:
        figures.update(swing(time, columns, edges, dac_edges, fullscale, bits))
    except MeasurementError as error:
        print(f"wake: no swing_ratio, because {error}", file=sys.stderr)

    # A dead or stuck integrator still gives a settled ratio, so its swing is held against the ideal loop's.
    ideal = dict(zip(INTEGRATORS, loop.integrator_peaks(expected, fullscale)))
    activity = []
    for name in INTEGRATORS:
        differential = np.abs(columns[name + "p"] - columns[name + "n"])
        late = window_peak(time, differential, first + loop.LATE_CYCLES[0] * period,
                           first + loop.LATE_CYCLES[1] * period)
        activity.append(late / ideal[name])
    figures["swing_to_ideal"] = min(activity)

    figures["active_mw"] = sum(abs(window_mean(time, columns[source], first, last))
                               for source in SOURCES) * 1e3
    return figures


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--table", default="wake.txt")
    parser.add_argument("--wakes", type=int, default=1)
    options = parser.parse_args(arguments)
    return report("wake", options.table, COLUMNS, lambda columns: measure(columns, options.wakes))


if __name__ == "__main__":
    sys.exit(main())
