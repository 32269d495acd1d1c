"""isi bench: int1 loaded as in the loop, with the ideal loop's bits for a sine, and its charge fit."""
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

import numpy as np

from nyadel import blocks, charge, loop, wake
from nyadel.waveform import MeasurementError, crossings, read_table, value_at, window_mean

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "isi.sp"
TABLE = "isi.txt"
KIT_CELLS = ("sky130_fd_sc_hd__dlclkp_1",)

# record and timing
PERIOD = 25e-9
RECORD_CYCLES = 1024
TONE_BIN = 3
AMPLITUDE_DBFS = -6.0
PHASE = 0.4
SETTLE_CYCLES = charge.SETTLE_CYCLES
RESET_CYCLES = 40
RELEASE_DELAY = 1e-9

# quantizer drive: +-50 mV differential, changed 2 ns after each falling edge
DRIVE_V = 0.05
DRIVE_DELAY = 2e-9
DRIVE_EDGE = 0.2e-9
# the drive must hold its bit from this long before each rising edge to the falling edge
DRIVE_HOLD = 1e-9

# Integrator time constants over their design values, and the loop delay (DAC edge plus int1's
# lag) in periods, as the wake bench measured them in the CI run of commit 1d62d2e.
WAKE_FIGURES = {
    "tt": ((1.182, 1.060), 0.679),
    "slow": ((1.513, 1.358), 0.745),
    "fast": ((0.913, 0.819), 0.640),
}

COLUMNS = ("time", "clk", "rst", "d", "db", "int1p", "int1n", "int2p", "int2n", "vdd", "input",
           "fullscale", "bias")
SWING_RANGE = wake.SWING_RANGE


def share(amplitude_dbfs):
    """Peak of the differential input over full scale."""
    return 10 ** (amplitude_dbfs / 20)


def pattern(tau, delay, cycles=RECORD_CYCLES, settle=SETTLE_CYCLES, amplitude_dbfs=AMPLITUDE_DBFS,
            tone_bin=TONE_BIN, phase=PHASE):
    """The ideal loop's bits for the bench's sine, and the bit to drive at every rising CLK edge.

    Clock j of the loop runs from rising edge RESET_CYCLES + j to the next; RST falls just after
    the first of them, with both integrators at zero as the ideal loop starts. bits[j] is decided
    on the edge that closes clock j. Edges up to RESET_CYCLES drive the ideal loop's starting
    level of -1. The record takes the cycles clocks after settle.
    """
    frequency = tone_bin / (cycles * PERIOD)
    start = (RESET_CYCLES + settle) * PERIOD
    middles = (RESET_CYCLES + np.arange(settle + cycles) + 0.5) * PERIOD
    angle = np.pi * frequency * PERIOD
    inputs = share(amplitude_dbfs) * np.sin(angle) / angle * np.sin(
        2 * np.pi * frequency * (middles - start) + phase)
    bits, samples, _ = loop.simulate(inputs, delay, tau)
    return {
        "tau": tuple(tau), "delay": delay, "cycles": cycles, "settle": settle,
        "share": share(amplitude_dbfs), "frequency": frequency,
        "phase_deg": np.degrees(phase - 2 * np.pi * frequency * start) % 360,
        "inputs": inputs, "bits": bits, "samples": samples,
        "edge_bits": np.concatenate([-np.ones(RESET_CYCLES + 1), bits]),
        "release": RESET_CYCLES * PERIOD + RELEASE_DELAY,
        "stop": (RESET_CYCLES + settle + cycles + 2) * PERIOD,
    }


def drive_points(edge_bits):
    """PWL corners of the drive (V, differential) that puts edge_bits[j] on rising edge j.

    Each bit is held from just after the falling edge before its rising edge to just after the
    falling edge that follows it, while the comparator is in reset.
    """
    level = DRIVE_V * np.asarray(edge_bits, float)
    changes = np.nonzero(np.diff(level))[0] + 1
    start = (changes - 0.5) * PERIOD + DRIVE_DELAY
    times = np.concatenate([[0.0], np.column_stack([start, start + DRIVE_EDGE]).ravel()])
    values = np.concatenate([[level[0]], np.column_stack([level[changes - 1], level[changes]]).ravel()])
    return times, values


def check_drive(times, values, edge_bits):
    """Raises unless the drive holds each bit, at full size, from DRIVE_HOLD before its rising edge
    to the falling edge after it.

    The drive is piecewise linear, so its worst value in each window lies at a window end or at a
    corner inside it.
    """
    times = np.asarray(times, float)
    values = np.asarray(values, float)
    expected = DRIVE_V * np.asarray(edge_bits, float)
    if len(times) != len(values) or np.any(np.diff(times) < 0):
        raise MeasurementError("the drive's corners are not in time order")
    for edge, level in enumerate(expected):
        first, last = edge * PERIOD - DRIVE_HOLD, (edge + 0.5) * PERIOD
        inside = times[(times > first) & (times < last)]
        seen = np.interp(np.concatenate([[max(first, 0.0), last], inside]), times, values)
        if np.any(np.abs(seen - level) > 0.01 * DRIVE_V):
            raise MeasurementError(f"the drive does not hold {level:+.3f} V around rising edge {edge}")


def pwl_source(name, node, times, values, per_line=6):
    """A PWL voltage source, a few corners a line."""
    corners = [f"{t:.6e} {v:.6e}" for t, v in zip(times, values)]
    lines = [f"{name} {node} 0 pwl("]
    lines += ["+ " + " ".join(corners[k:k + per_line]) for k in range(0, len(corners), per_line)]
    lines.append("+ )")
    return "\n".join(lines)


def kit_cells(library, names=KIT_CELLS):
    """The named kit cells, copied from the kit's SPICE library."""
    try:
        return blocks.copy_cells(names, library)
    except blocks.BlockError as error:
        raise MeasurementError(str(error)) from error


def leaky_int2(netlist):
    """int2 from the netlist as nyadel_int2_leak, with the deck's leak2 across each C2."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"^\.subckt nyadel_int2 (.*?)^\.ends\b[^\n]*", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise MeasurementError(f"{netlist} holds no nyadel_int2")
    body = match.group(1)
    for pair in (("XP", "OUTP"), ("XN", "OUTN")):
        if not re.search(rf"^\S+\s+{pair[0]}\s+{pair[1]}\s", body, re.MULTILINE):
            raise MeasurementError(f"int2 in {netlist} has no C2 from {pair[0]} to {pair[1]}")
    return (f".subckt nyadel_int2_leak {body}"
            "rleak2p XP OUTP {leak2}\nrleak2n XN OUTN {leak2}\n.ends nyadel_int2_leak\n")


def stimulus(plan):
    """Parameters and the quantizer drive for one pattern."""
    times, values = drive_points(plan["edge_bits"])
    check_drive(times, values, plan["edge_bits"])
    lines = [
        f".param share = {plan['share']:.9g}",
        f".param frequency = {plan['frequency']:.9g}",
        f".param phase = {plan['phase_deg']:.9g}",
        f".param release = {plan['release']:.9g}",
        f".param stop = {plan['stop']:.9g}",
        ".csparam stop = {stop}",
        pwl_source("vdrive", "drive", times, values),
    ]
    return "\n".join(lines) + "\n"


def write_deck(folder, header, netlist, plan, library=None):
    """Writes the run deck and its pieces into folder, and gives the deck's path."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if library is None:
        library = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / blocks.KIT_LIBRARY
    (folder / ".spiceinit").write_text(blocks.SPICEINIT)
    (folder / "kit.spice").write_text(kit_cells(library))
    (folder / "int2_leak.spice").write_text(leaky_int2(netlist))
    (folder / "stimulus.spice").write_text(stimulus(plan))
    lines = DECK.read_text().splitlines()
    text = [lines[0], f".include {header}", f".include {netlist}", ".include kit.spice",
            ".include int2_leak.spice", ".include stimulus.spice", *lines[1:]]
    deck = folder / "isi.sp"
    deck.write_text("\n".join(text) + "\n")
    return deck


def simulate(deck):
    """Runs ngspice on the deck in its folder, and gives the CPU seconds it took."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(deck.parent / "isi.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=log,
                                stderr=subprocess.STDOUT).returncode
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    text = (deck.parent / "isi.log").read_text(errors="replace")
    failures = [line.strip() for line in text.splitlines() if blocks.FAILURE.search(line)]
    if status != 0 or failures:
        detail = failures[0] if failures else f"exit status {status}"
        raise MeasurementError(f"ngspice failed ({detail}); see {deck.parent / 'isi.log'}")
    return (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)


def cycle_edges(time, columns, plan):
    """Rising and falling CLK edges, and the index of the rising edge that opens the loop's clock 0."""
    half = np.median(columns["vdd"]) / 2
    rises = crossings(time, columns["clk"], half, rising=True)
    falls = crossings(time, columns["clk"], half, rising=False)
    release = crossings(time, columns["rst"], half, rising=False)
    if len(release) != 1:
        raise MeasurementError(f"RST falls {len(release)} times")
    first = np.count_nonzero(rises < release[0]) - 1
    if first < 0:
        raise MeasurementError("RST falls before the first rising CLK edge")
    needed = first + plan["settle"] + plan["cycles"] + 1
    if len(rises) <= needed:
        raise MeasurementError(f"the run ends after {max(len(rises) - first - 1, 0)} clocks of the "
                               f"pattern, {needed - first} needed")
    return rises, falls, first


def levels_read(time, columns, rises, first, count):
    """The DAC level (+-1) within each of count clocks from the loop's clock 0, read from D and DB
    at the rising edge that closes each clock."""
    half = np.median(columns["vdd"]) / 2
    closing = rises[first + 1:first + 1 + count]
    high = value_at(time, columns["d"], closing) > half
    if np.any(high == (value_at(time, columns["db"], closing) > half)):
        raise MeasurementError("D and DB are equal at a rising edge")
    return np.where(high, 1.0, -1.0)


def int1_output(columns):
    """int1's differential output as the summing node takes it, rising with the input.

    int1 inverts and enters the sum crossed, so this is INT1N less INT1P.
    """
    return columns["int1n"] - columns["int1p"]


def record_of(time, columns, plan, rises, first):
    """int1's step, the input's mean, the DAC levels and int1's state of each clock of the record.

    levels holds two more entries than steps, the levels of the two clocks before the record,
    as nyadel.charge takes them.
    """
    settle, count = plan["settle"], plan["cycles"]
    fullscale = window_mean(time, columns["fullscale"], time[0], time[-1])
    if fullscale <= 0:
        raise MeasurementError("full scale is not positive")
    bounds = rises[first + settle:first + settle + count + 1]
    int1 = value_at(time, int1_output(columns), bounds)
    levels = levels_read(time, columns, rises, first, settle + count)[settle - 2:]
    return {
        "steps": np.diff(int1),
        "inputs": charge.cycle_means(time, columns["input"], bounds) / fullscale,
        "levels": levels,
        "states": charge.cycle_means(time, int1_output(columns), bounds) / fullscale,
        "fullscale": fullscale,
    }


def dac_timing(time, columns, rises, falls, start, stop):
    """DAC edge after the rising edge in periods, the rms spread of D edges (ps) and the mean
    delay of D edges after the falling edge, over start to stop."""
    half = np.median(columns["vdd"]) / 2
    edges = [crossings(time, columns["d"], half, rising) for rising in (True, False)]
    edges = [found[(found > start) & (found < stop)] for found in edges]
    window = falls[(falls > start - PERIOD) & (falls < stop)]
    spread = wake.edge_spread(window, edges)
    every = np.concatenate(edges)
    period = float(np.mean(np.diff(rises)))
    after_rise = every - rises[np.searchsorted(rises, every) - 1]
    after_fall = wake.edge_delays(window, every)
    return float(np.mean(after_rise)) / period, spread * 1e12, float(np.mean(after_fall))


def int2_tau(time, columns, dac_edges):
    """int2's time constant in periods, by the wake method with its state as one more cause.

    int2's step between DAC edges is fitted to int1's average over the same clock, int1's own
    step (for int2's lag) and int2's own average (for the bench's leak across C2). int2's value
    at the start of the clock would leave half a clock of leak in int1's weight, 4% here.
    """
    int1 = int1_output(columns)
    int2 = columns["int2p"] - columns["int2n"]
    steps1 = np.diff(value_at(time, int1, dac_edges))
    steps2 = np.diff(value_at(time, int2, dac_edges))
    causes = (charge.cycle_means(time, int1, dac_edges), steps1, charge.cycle_means(time, int2, dac_edges))
    weights, correlation = wake.regression("int2", steps2, causes)
    if correlation < wake.MIN_CORRELATION:
        raise MeasurementError(f"int2's steps follow int1 with a correlation of only {correlation:.2f}")
    if weights[0] <= 0:
        raise MeasurementError("int2 does not integrate int1 with the summing node's sign")
    tau = 1 / weights[0]
    low, high = (limit * loop.TAU2 for limit in wake.TAU_RANGE)
    if not low <= tau <= high:
        raise MeasurementError(f"int2's time constant is {tau / loop.TAU2:.2f} of its design value")
    return tau


def measure(columns, plan):
    """Every figure of one run, and int1's per-clock record."""
    time = columns["time"]
    rises, falls, first = cycle_edges(time, columns, plan)
    settle, count = plan["settle"], plan["cycles"]

    expected = np.concatenate([[-1.0], plan["bits"][:settle + count - 1]])
    read = levels_read(time, columns, rises, first, settle + count)
    wrong = np.nonzero(read != expected)[0]
    if len(wrong):
        raise MeasurementError(f"D differs from the pattern in {len(wrong)} of {settle + count} clocks, "
                               f"first in clock {wrong[0]}")

    record = record_of(time, columns, plan, rises, first)
    figures = charge.figures(record)

    start, stop = rises[first + settle], rises[first + settle + count]
    delay, spread, after_fall = dac_timing(time, columns, rises, falls, start, stop)
    figures["loop_delay_cycles"] = delay
    figures["dac_edge_spread_ps"] = spread
    opening = falls[(falls > start - PERIOD) & (falls < stop)][:count + 1]
    if len(opening) < count + 1:
        raise MeasurementError("the run ends before the record's last DAC edge")
    figures["int2_tau_cycles"] = int2_tau(time, columns, opening + after_fall)

    figures["bias_ua"] = window_mean(time, columns["bias"], start, stop) * 1e6
    inside = (time >= start) & (time <= stop)
    for name in ("int1", "int2"):
        outputs = (columns[name + "p"][inside], columns[name + "n"][inside])
        figures[f"{name}_low_v"] = min(output.min() for output in outputs)
        figures[f"{name}_high_v"] = max(output.max() for output in outputs)
        if figures[f"{name}_low_v"] < SWING_RANGE[0] or figures[f"{name}_high_v"] > SWING_RANGE[1]:
            raise MeasurementError(f"{name} leaves {SWING_RANGE[0]} to {SWING_RANGE[1]} V in the record "
                                   f"({figures[f'{name}_low_v']:.3f} to {figures[f'{name}_high_v']:.3f} V)")

    # int1's swing about its mean against the ideal loop's over the same clocks
    int1 = record["states"] * record["fullscale"]
    ideal = plan["samples"][settle:settle + count, 0, 0] * record["fullscale"]
    figures["int1_swing_v"] = float(np.max(np.abs(int1 - np.mean(int1))))
    figures["int1_ideal_swing_v"] = float(np.max(np.abs(ideal - np.mean(ideal))))
    return figures, record


def run(folder, header, netlist, corner=None, tau=None, delay=None, cycles=RECORD_CYCLES):
    """Runs the bench in folder on a header and netlist, and gives its figures and int1's record.

    The pattern takes tau and delay when given, and otherwise the wake figures of the corner.
    """
    if tau is None or delay is None:
        if corner not in WAKE_FIGURES:
            raise MeasurementError(f"no wake figures for corner {corner}; give tau and delay")
        tau, delay = WAKE_FIGURES[corner]
    clock = time.process_time()
    plan = pattern(tau, delay, cycles)
    pattern_cpu = time.process_time() - clock
    deck = write_deck(folder, header, netlist, plan)
    simulation_cpu = simulate(deck)
    figures, record = measure(read_table(deck.parent / TABLE, COLUMNS), plan)
    figures["pattern_cpu_s"] = pattern_cpu
    figures["simulation_cpu_s"] = simulation_cpu
    return figures, record


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"isi: {', '.join(missing)} not set; run this through signoff", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER")
    try:
        figures, _ = run(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                         os.environ["SIGNOFF_NETLIST"], corner)
    except MeasurementError as error:
        print(f"isi: {error}", file=sys.stderr)
        return 1
    broken = [name for name, value in figures.items() if not np.isfinite(value)]
    if broken:
        print(f"isi: no finite {', '.join(broken)}", file=sys.stderr)
        return 1
    tau, delay = WAKE_FIGURES[corner]
    print(f"isi: pattern from int1 at {tau[0]} and int2 at {tau[1]} of their design time constants, "
          f"loop delay {delay} periods", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
