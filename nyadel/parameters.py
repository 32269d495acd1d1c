"""The loop model's parameters at one corner, from block runs made on the corner's own netlist."""
import dataclasses
import json
import math
import os
import pathlib

import numpy as np

from nyadel import blocks, isi, loop, model, opamp
from nyadel.waveform import MeasurementError, read_table

CLOCK_HZ = 40e6
BAND_HZ = 200e3
JITTER_S = 5e-12

# retiming edge after the sampling edge, less the flop's setup time
DECISION_WINDOW_S = 0.5 / CLOCK_HZ - 0.3e-9

BLOCKS = (
    ("opamp", "benches/opamp.sp", None, "nyadel.opamp"),
    ("linearity", "benches/linearity.sp", None, "nyadel.linearity"),
    ("comparator", "benches/comparator.sp", None, None),
    ("noise", "benches/noise.sp", None, None),
    ("loop1", "benches/loop1.sp", None, "nyadel.loopgain"),
    ("sum", "benches/sum.sp", None, None),
)

TABLES = pathlib.Path(__file__).resolve().parent.parent / "build" / "tables"


def decision_scale(fullscale, int1_weight):
    """Differential volts at the comparator per unit of the loop's decision k1 x1 + k2 x2 - k0 bit.

    int1's output is fullscale x1 volts, and the summing cell passes int1_weight of it.
    """
    k0, k1, k2 = loop.coefficients()
    return fullscale * int1_weight / k1


def summing_weights(int1, int2, dac2):
    """int2's and DAC2's weights over int1's, each against the ratio the loop's design asks.

    The loop's decision is k1 x1 + k2 x2 - k0 bit, with int1 at fullscale x1 volts, int2 at
    fullscale x2 / TAU2 and DAC2 at fullscale times the bit, so the summing cell must pass int2 at
    k2 TAU2 / k1 and DAC2 at k0 / k1 of int1's weight.
    """
    if min(int1, int2) <= 0 or dac2 < 0:
        raise MeasurementError(f"the summing weights {int1:.4g}, {int2:.4g}, {dac2:.4g} are not those of a summing node")
    k0, k1, k2 = loop.coefficients()
    return (int2 / int1) / (k2 * loop.TAU2 / k1), (dac2 / int1) / (k0 / k1)


def late_input(process, table_dir=None):
    """Comparator input (V) below which the decision misses the retiming edge, from the delay table.

    The delay grows as the log of one over the input, so the smallest inputs of the table are
    extended on that line.
    """
    path = pathlib.Path(TABLES if table_dir is None else table_dir) / f"comparator_delay_{process}.csv"
    if not path.exists():
        raise MeasurementError(f"{path} is missing; make tables writes it")
    try:
        data = np.loadtxt(path, delimiter=",", skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is not a table of numbers: {error}") from error
    if data.shape[1] != 2 or len(data) < 4 or np.any(data <= 0):
        raise MeasurementError(f"{path} is not a table of input and delay")
    small = data[np.argsort(data[:, 0])][:4]
    slope, intercept = np.polyfit(np.log(small[:, 0]), small[:, 1], 1)
    if slope >= 0:
        raise MeasurementError(f"{path}: the delay does not grow as the input falls")
    return math.exp((DECISION_WINDOW_S - intercept) / slope)


def input_cubic(folder):
    """Odd bow of the input path, as u -> u + c u^3 in full-scale shares, from linearity's sweep."""
    columns = read_table(pathlib.Path(folder) / "linearity" / "linearity.txt", ("input", "high", "scale"))
    fullscale = float(np.median(columns["scale"]))
    share = columns["input"] / fullscale
    design = np.column_stack([np.ones(len(share)), share, share ** 3])
    offset, linear, cubic = np.linalg.lstsq(design, columns["high"], rcond=None)[0]
    if linear == 0:
        raise MeasurementError("the input path carries no current")
    return cubic / linear


def opamp_curves(folder, figures):
    """Each op-amp's static input error against its output, and its clipping, from the opamp bench.

    The op-amps invert, so the input that holds an output is turned round to carry the output's
    sign, as the model takes it, and the offset at zero output comes off. Only the part inside
    the clipping levels is kept, because the model holds the integrator at those levels.
    """
    columns = read_table(pathlib.Path(folder) / "opamp" / opamp.GAIN_TABLE, opamp.GAIN_COLUMNS)
    outputs = {"1": opamp.opamp1_transfer(columns),
               "2": (columns["opamp2_output"], columns["opamp2_input"], columns["opamp2_gain"])}
    curves = {}
    for name, (output, vin, _) in outputs.items():
        low, high = blocks.require(figures, "opamp", (f"opamp{name}_clip_low_v", f"opamp{name}_clip_high_v"))
        inside = (output >= low) & (output <= high)
        if np.count_nonzero(inside) < 5 or np.any(np.diff(output[inside]) <= 0):
            raise MeasurementError(f"op-amp {name}'s transfer has too few points inside its clipping levels")
        error = -(vin[inside] - np.interp(0.0, output, vin))
        curves[f"vx{name}"] = (tuple(output[inside]), tuple(error))
        curves[f"clip{name}"] = (low, high)
    current, transconductance = blocks.require(figures, "opamp", ("opamp1_first_stage_ua", "opamp1_first_stage_gm_us"))
    curves["input_range_v"] = current / transconductance
    return curves


def extract(folder, header, netlist, corner=None, cycles=isi.RECORD_CYCLES, also=()):
    """model.Parameters at the corner, with the block figures they came from.

    cycles sets the isi record's length; a shorter one serves where the harmonics do not count.
    also holds more block jobs (name, deck, parameters, post), which run after the isi record and
    ahead of the blocks.
    """
    corner = corner or os.environ.get("SIGNOFF_CORNER", "")
    process = os.environ.get("SIGNOFF_PROCESS", "")
    folder = pathlib.Path(folder)

    # One simulation at a time, as signoff counts a command as one run: the isi record, then the
    # other jobs (blocks.WORKERS). With isi beside them, the load in CI reached 14.5 on eight cores
    # (design note "CI time on a slower machine").
    record_figures, _ = isi.run(folder / "isi", header, netlist, corner, cycles=cycles)
    figures = blocks.run_all([*also, *BLOCKS], folder, header, netlist)
    figures["isi"] = record_figures

    fullscale = float(os.environ.get("SIGNOFF_VREFP", 1.15)) - float(os.environ.get("SIGNOFF_VREFN", 0.65))
    values = build(folder, figures, process, fullscale)
    (folder / "parameters.json").write_text(json.dumps(dataclasses.asdict(values), indent=1))
    return values, figures


def build(folder, figures, process, fullscale):
    """model.Parameters from the block figures, with the tables that the block runs left in folder."""
    folder = pathlib.Path(folder)
    # the input's gain over DAC1's is the charge fit's, which holds the DAC's charge as the
    # quantizer's drivers deliver it; linearity's static ratio read 0.4 to 1.0% high (see the design notes)
    tau1, tau2, lag, delay, transition, cubic, offset, input_gain = blocks.require(figures, "isi", (
        "int1_tau_cycles", "int2_tau_cycles", "int1_lag", "loop_delay_cycles", "isi_per_transition",
        "int1_cubic", "int1_offset", "int1_input_gain"))
    int1_weight, int2_weight, dac2_weight = blocks.require(figures, "sum", (
        "sum_int1_weight", "sum_int2_weight", "sum_dac2_weight"))
    int2_weight, dac2_weight = summing_weights(int1_weight, int2_weight, dac2_weight)
    (offset_mv,) = blocks.require(figures, "comparator", ("offset_mv",))
    (noise_uv,) = blocks.require(figures, "noise", ("input_noise_uv",))
    (unity_mhz,) = blocks.require(figures, "loop1", ("unity_mhz",))
    curves = opamp_curves(folder, figures)

    scale = decision_scale(fullscale, int1_weight)
    density = noise_uv * 1e-6 / math.sqrt(BAND_HZ)
    slew = 2 * math.pi * unity_mhz * 1e6 * curves["input_range_v"] / CLOCK_HZ / fullscale
    values = model.Parameters(
        tau1=tau1, tau2=tau2 / loop.TAU2, lag=lag, delay=delay,
        input_gain=input_gain, input_cubic=input_cubic(folder),
        offset=offset, per_transition=transition, cubic=cubic,
        vx1=curves["vx1"], vx2=curves["vx2"], clip1=curves["clip1"], clip2=curves["clip2"],
        slew1=slew, int2_weight=int2_weight, dac2_weight=dac2_weight, comparator_offset=offset_mv * 1e-3 / scale,
        late_input=late_input(process) / scale,
        noise=density * math.sqrt(CLOCK_HZ / 2) / fullscale, jitter=JITTER_S * CLOCK_HZ,
        fullscale=fullscale)
    return values


def load(path):
    """Parameters written by extract."""
    values = json.loads(pathlib.Path(path).read_text())
    for name in ("vx1", "vx2"):
        values[name] = tuple(tuple(part) for part in values[name])
    for name in ("clip1", "clip2"):
        values[name] = tuple(values[name])
    return model.Parameters(**values)
