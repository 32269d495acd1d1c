"""The model against the transistors: sinc2 means and integrator swings at three DC inputs."""
import sys

import numpy as np

from nyadel import blocks, model, parameters, wake
from nyadel.waveform import MeasurementError, crossings, read_table, value_at

SHARES = (-0.4, 0.0, 0.25)
SETTLE_CYCLES = 16
SWING_LIMIT = 0.2
SWING_BAND = 0.002
SWING_INPUTS = 9

# the converter core with RST and READY at the sequencer's edges, without the sequencer
DECK = "benches/agreement.sp"

# DC means and swings need int1's time constant, lag and charge terms, not its harmonics, so a
# short isi record serves
ISI_CYCLES = 256


def transistor_figures(columns):
    """The sinc2 mean over the 256 clocks after READY, each integrator's peak there (V) and
    the spread of the DAC edges there (ps).

    Each output is read at every rising CLK edge and DAC edge, as the wake figures read it, so the
    glitch that follows a DAC edge does not count as swing.
    """
    figures = wake.measure(columns)
    time = columns["time"]
    half = np.median(columns["vdd"]) / 2
    ready = crossings(time, columns["ready"], half, rising=True)
    rises = crossings(time, columns["clk"], half, rising=True)
    falls = crossings(time, columns["clk"], half, rising=False)
    edges = rises[rises > ready[-1]][:wake.CYCLES]
    dac_edges = falls[falls > edges[0]][:wake.CYCLES]
    if len(edges) < wake.CYCLES or len(dac_edges) < wake.CYCLES:
        raise MeasurementError("the run ends inside the 256 clocks after READY")
    data = np.concatenate([crossings(time, columns["d"], half, rising) for rising in (True, False)])
    delay = float(np.median(wake.edge_delays(falls, np.sort(data))))
    instants = np.concatenate([edges, dac_edges + delay])
    peaks = []
    for name in wake.INTEGRATORS:
        differential = columns[name + "p"] - columns[name + "n"]
        peaks.append(float(np.max(np.abs(value_at(time, differential, instants)))))
    return figures["bitstream_mean"], np.array(peaks), figures["dac_edge_spread_ps"]


def measure_transistors(folder):
    """Mean and peaks of each share's run, and the worst DAC edge spread (ps) of the runs."""
    transistors, spreads = {}, []
    for index, share in enumerate(SHARES):
        columns = read_table(folder / f"wake_{index}" / "wake.txt", wake.COLUMNS)
        mean, peaks, spread = transistor_figures(columns)
        transistors[share] = (mean, peaks)
        spreads.append(spread)
    return transistors, max(spreads)


def model_figures(share, values, seed=1, band=SWING_BAND, inputs=SWING_INPUTS):
    """The model's sinc2 mean over the same 256 clocks from the release, and the lowest and
    highest peak (V) of each integrator there over inputs within band of the share.

    Which part of a DC input's drifting pattern falls into 256 clocks decides the peaks, and the
    transistors' input differs from the share by their own gain and offset errors, so one model
    run gives no single peak to compare with.
    """
    window = slice(SETTLE_CYCLES, SETTLE_CYCLES + wake.CYCLES)
    bits, _ = model.simulate(np.full(SETTLE_CYCLES + wake.CYCLES, share), values, seed)
    peaks = []
    for level in np.linspace(share - band, share + band, inputs):
        _, samples = model.simulate(np.full(SETTLE_CYCLES + wake.CYCLES, level), values, seed)
        peaks.append(np.abs(samples[window]).max(axis=(0, 1)))
    return wake.sinc2_mean(bits[window]), np.min(peaks, axis=0), np.max(peaks, axis=0)


def compare(transistors, models, limit=SWING_LIMIT):
    """Worst mean difference (%FS) over the inputs, and the worst swing mismatch.

    transistors maps each share to (mean, peaks) and models to (mean, lowest peaks, highest
    peaks). A transistor peak inside the model's range is no mismatch; outside it, the mismatch is
    its distance from the nearer end over that end. No difference is given where a mismatch
    exceeds limit, because a model that swings otherwise is not the circuit's loop, whatever its
    mean.
    """
    differences, mismatches = [], []
    for share in transistors:
        mean, peaks = transistors[share]
        model_mean, lowest, highest = models[share]
        if np.any(peaks <= 0) or np.any(lowest <= 0):
            raise MeasurementError(f"an integrator does not move at {share:+.2f} FS")
        above = np.maximum(peaks / highest - 1, 0)
        below = np.maximum(1 - peaks / lowest, 0)
        mismatches.append(float(np.max(np.maximum(above, below))))
        differences.append(abs(mean - model_mean) * 100)
    figures = {"swing_mismatch_pct": max(mismatches) * 100}
    if max(mismatches) <= limit:
        figures["agreement_pct"] = max(differences)
    return figures


def main():
    header, netlist, folder = blocks.environment()
    try:
        jobs = [(f"wake_{index}", DECK, {"share": share}, None)
                for index, share in enumerate(SHARES)]
        # the transistor runs go after the isi record, ahead of the model's blocks
        values, _ = parameters.extract(folder, header, netlist, cycles=ISI_CYCLES, also=jobs)
        transistors, spread = measure_transistors(folder)
        models = {share: model_figures(share, values) for share in SHARES}
        figures = compare(transistors, models)
        figures["dac_edge_spread_ps"] = spread
    except (blocks.BlockError, MeasurementError, ValueError) as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 1
    for share in SHARES:
        label = f"{share:+.2f}".replace("+", "p").replace("-", "m").replace(".", "")
        print(f"transistor_mean_{label} = {transistors[share][0]:.6g}")
        print(f"model_mean_{label} = {models[share][0]:.6g}")
        for k, name in enumerate(wake.INTEGRATORS):
            print(f"{name}_peak_{label}_v = {transistors[share][1][k]:.6g}")
            print(f"model_{name}_low_{label}_v = {models[share][1][k]:.6g}")
            print(f"model_{name}_high_{label}_v = {models[share][2][k]:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "agreement_pct" not in figures:
        print("agreement: an integrator's swing differs from the model's by more than 20%", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
