"""Time-domain model of the loop, with the errors that the block benches measure."""
import bisect
import math
from dataclasses import dataclass, fields

import numpy as np

from nyadel import spectrum
from nyadel.loop import DELAY, TAU2, coefficients, to_volts
from nyadel.waveform import MeasurementError

CYCLES = 16384
TONE_BIN = 12
SETTLE_CYCLES = spectrum.SETTLE_CYCLES
AMPLITUDES_DBFS = (-40, -30, -20, -14, -10, -8, -6, -5, -4, -3, -2.5, -2, -1.5, -1, -0.5, 0)

# figures of the isi record printed beside the model's own
ISI_FIGURES = ("int1_hd2_dbc", "int1_hd3_dbc")

# bisection bounds of each kind of error, in full scale times a clock
HARMONIC_SEARCH = {"transition": ("per_transition", 2, (1e-6, 1e-1)),
                   "cubic": ("cubic", 3, (1e-5, 1.0))}
SEARCH_RATIO = 1.005

IDEAL_GAIN = ((-1.0, 1.0), (0.0, 0.0))
NO_LIMIT = (-math.inf, math.inf)


class ParameterError(ValueError):
    pass


def _number(name, value, low=-math.inf, high=math.inf, low_open=False, high_open=False, infinite=False):
    if value is None:
        raise ParameterError(f"{name} is missing")
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} is not a number: {value!r}") from error
    if math.isnan(value) or (math.isinf(value) and not infinite):
        raise ParameterError(f"{name} is {value}")
    if value < low or value > high or (low_open and value == low) or (high_open and value == high):
        raise ParameterError(f"{name} = {value} is out of range")
    return value


def _limits(name, value):
    if value is None:
        raise ParameterError(f"{name} is missing")
    try:
        low, high = (_number(name, part, infinite=True) for part in value)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} must be a pair (low, high) in volts: {error}") from error
    if not low < 0 < high:
        raise ParameterError(f"{name} = ({low}, {high}) must hold zero strictly inside")
    return low, high


def _gain_table(name, value):
    if value is None:
        raise ParameterError(f"{name} is missing")
    try:
        outputs, errors = (np.asarray(part, dtype=float) for part in value)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{name} must be a pair of arrays (output V, input V)") from error
    if outputs.ndim != 1 or outputs.shape != errors.shape or len(outputs) < 2:
        raise ParameterError(f"{name} needs two arrays of the same length, at least 2")
    if not (np.all(np.isfinite(outputs)) and np.all(np.isfinite(errors))):
        raise ParameterError(f"{name} holds a value that is not finite")
    if np.any(np.diff(outputs) <= 0):
        raise ParameterError(f"{name} outputs must rise strictly")
    # An error that opposes its output would turn the leak into gain, so such a table is refused
    # rather than flipped. Residues of the offset removal up to 1% of the largest error are let through.
    opposed = (outputs * errors < 0) & (np.abs(errors) > 0.01 * np.abs(errors).max())
    if np.any(opposed):
        raise ParameterError(f"{name} needs the input error with its output's sign (v_in = v_out / A), "
                             f"and it opposes it at {outputs[opposed][0]:g} V")
    return tuple(outputs.tolist()), tuple(errors.tolist())


@dataclass(frozen=True)
class Parameters:
    tau1: float = 1.0                # over the design's 25 ns
    tau2: float = 1.0                # over the design's 4.5 clocks
    lag: float = 0.0                 # share of a DAC1 level's effect in the next DAC interval
    delay: float = DELAY             # clocks from the sampling edge to the DAC edge
    input_gain: float = 1.0          # input path over DAC path
    input_cubic: float = 0.0         # per full-scale share squared
    offset: float = 0.0              # input-referred, full-scale share
    per_transition: float = 0.0      # input-referred, full scale times a clock
    cubic: float = 0.0               # full scale times a clock, times u^3
    vx1: tuple = IDEAL_GAIN          # (differential output V, differential input V)
    vx2: tuple = IDEAL_GAIN          # (differential output V, differential input V)
    clip1: tuple = NO_LIMIT          # differential output V, (low, high)
    clip2: tuple = NO_LIMIT          # differential output V, (low, high)
    slew1: float = math.inf          # full-scale shares per clock
    int2_weight: float = 1.0         # int2's summing weight over int1's, against the design's ratio
    dac2_weight: float = 1.0         # DAC2's summing weight over int1's, against the design's ratio
    comparator_offset: float = 0.0   # decision units
    late_input: float = 0.0          # decision units
    noise: float = 0.0               # input-referred rms full-scale share per clock
    jitter: float = 2e-4             # rms clocks (5 ps of 25 ns)
    fullscale: float = 0.5           # V differential

    def __post_init__(self):
        checked = {
            "tau1": _number("tau1", self.tau1, 0, 10, low_open=True),
            "tau2": _number("tau2", self.tau2, 0, 10, low_open=True),
            "lag": _number("lag", self.lag, 0, 1, high_open=True),
            "delay": _number("delay", self.delay, 0, 1, low_open=True, high_open=True),
            "input_gain": _number("input_gain", self.input_gain, 0.5, 2),
            # below -1/3 the input path would fold back inside full scale
            "input_cubic": _number("input_cubic", self.input_cubic, -1 / 3, 1, low_open=True),
            "offset": _number("offset", self.offset, -0.5, 0.5),
            "per_transition": _number("per_transition", self.per_transition, -0.5, 0.5),
            "cubic": _number("cubic", self.cubic, -1, 1),
            "vx1": _gain_table("vx1", self.vx1),
            "vx2": _gain_table("vx2", self.vx2),
            "clip1": _limits("clip1", self.clip1),
            "clip2": _limits("clip2", self.clip2),
            "slew1": _number("slew1", self.slew1, 0, math.inf, low_open=True, infinite=True),
            "int2_weight": _number("int2_weight", self.int2_weight, 0, 10, low_open=True),
            "dac2_weight": _number("dac2_weight", self.dac2_weight, 0, 10),
            "comparator_offset": _number("comparator_offset", self.comparator_offset, -1, 1),
            "late_input": _number("late_input", self.late_input, 0, 1),
            "noise": _number("noise", self.noise, 0, 0.5),
            "jitter": _number("jitter", self.jitter, 0, 0.01),
            "fullscale": _number("fullscale", self.fullscale, 0, 10, low_open=True),
        }
        # ten sigma of jitter must leave the DAC edge inside its clock
        if not 10 * checked["jitter"] < min(checked["delay"], 1 - checked["delay"]):
            raise ParameterError(f"jitter {checked['jitter']} moves the DAC edge at {checked['delay']} out of its clock")
        for name, value in checked.items():
            object.__setattr__(self, name, value)

    def replace(self, **changes):
        values = {item.name: getattr(self, item.name) for item in fields(self)}
        unknown = set(changes) - set(values)
        if unknown:
            raise ParameterError(f"no parameter {', '.join(sorted(unknown))}")
        values.update(changes)
        return Parameters(**values)


IDEAL = Parameters(jitter=0.0)


def _input_error(table, volts_per_state, fullscale):
    """Input error (full-scale share) at a state, from a table in volts, extended by its end slopes."""
    outputs, errors = table
    if not any(errors):
        return None
    last = len(outputs) - 1

    def error(state):
        volts = state * volts_per_state
        k = min(max(bisect.bisect_right(outputs, volts) - 1, 0), last - 1)
        share = (volts - outputs[k]) / (outputs[k + 1] - outputs[k])
        return (errors[k] + share * (errors[k + 1] - errors[k])) / fullscale

    return error


def _parabola_hit(x2, rate, curve, limit, length):
    """First time within length at which x2 + rate t + curve t^2 / 2 reaches limit, or None."""
    gap = limit - x2
    if curve == 0:
        if rate == 0:
            return None
        time = gap / rate
        return time if 0 <= time <= length else None
    root = rate * rate + 2 * curve * gap
    if root < 0:
        return None
    root = math.sqrt(root)
    times = [t for t in ((-rate - root) / curve, (-rate + root) / curve) if 0 <= t <= length]
    return min(times) if times else None


def _int2_piece(x2, x1, slope, length, tau2, leak2, low2, high2):
    """int2 over a piece in which int1 is the line x1 + slope t, holding at its limits."""
    rate = (x1 - leak2) / tau2
    curve = slope / tau2
    end = x2 + rate * length + curve * length * length / 2
    turn = -rate / curve if curve else -1.0
    extreme = x2 + rate * turn + curve * turn * turn / 2 if 0 < turn < length else end
    if low2 <= min(end, extreme) and max(end, extreme) <= high2:
        return end
    limit = high2 if max(end, extreme) > high2 else low2
    hit = _parabola_hit(x2, rate, curve, limit, length)
    if hit is None:
        return min(max(end, low2), high2)

    # Held at the limit until int2's input turns back, then free again.
    release = turn if hit < turn < length else length
    if release >= length:
        return limit
    rest = length - release
    rate = (x1 + slope * release - leak2) / tau2
    return min(max(limit + rate * rest + curve * rest * rest / 2, low2), high2)


def simulate(inputs, parameters=None, seed=0):
    """Bits, and each integrator's differential output (V) at each rising edge and DAC edge.

    inputs holds one input share a clock. The loop starts at rest with every DAC level at -1.
    bits[n] is the decision at the rising edge that ends clock n, and samples[n] holds int1 and int2
    at the rising edge that starts clock n and at its DAC edge, shape (clocks, 2 instants,
    2 integrators), as in the ideal loop's samples. The DAC-edge sample is taken just before that
    edge's transition charge. Noise and jitter draw from their own streams of
    the seed, so turning one on leaves the other's draws unchanged.
    """
    p = Parameters() if parameters is None else parameters
    if not isinstance(p, Parameters):
        raise ParameterError("parameters must be a Parameters")
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or len(inputs) == 0:
        raise ParameterError("inputs must be a non-empty row of input shares")
    if not np.all(np.isfinite(inputs)):
        raise ParameterError("an input is not finite")

    k0, k1, k2 = coefficients()
    # the summing cell's own weights, each against int1's as the design sets them
    k0, k2 = k0 * p.dac2_weight, k2 * p.int2_weight
    count = len(inputs)
    noise_stream, jitter_stream = (np.random.default_rng(s) for s in np.random.SeedSequence(seed).spawn(2))
    drive = (p.input_gain * (inputs + p.input_cubic * inputs ** 3) + p.cubic * inputs ** 3 + p.offset
             + p.noise * noise_stream.standard_normal(count))
    edges = p.delay + p.jitter * jitter_stream.standard_normal(count)

    # states in full-scale shares, int2 scaled by TAU2
    fullscale = p.fullscale
    low1, high1 = (limit / fullscale for limit in p.clip1)
    low2, high2 = (limit * TAU2 / fullscale for limit in p.clip2)
    error1 = _input_error(p.vx1, fullscale, fullscale)
    error2 = _input_error(p.vx2, fullscale / TAU2, fullscale)
    tau1, tau2, lag, slew = p.tau1, p.tau2, p.lag, p.slew1
    step = p.per_transition / tau1
    decision_offset, late = p.comparator_offset, p.late_input

    bits = np.empty(count)
    samples = np.empty((count, 2, 2))
    x1 = x2 = 0.0
    older = held = bit = -1.0

    for n, (u, edge) in enumerate(zip(drive.tolist(), edges.tolist())):
        for k in (0, 1):
            samples[n, k] = x1, x2
            if k == 0:
                length = edge
                level = (1 - lag) * held + lag * older
            else:
                length = 1.0 - edge
                level = (1 - lag) * bit + lag * held
                if bit != held and step:
                    x1 = min(max(x1 + step, low1), high1)

            # The finite-gain errors are averaged over the segment on the path it would take
            # without them (int1 at its midpoint, int2 by Simpson's rule on its parabola). That is
            # exact to first order in the leak, and the rest of the step stays exact.
            slope = (u - level) / tau1
            if error1 is not None:
                slope -= 2 * error1(x1 + slope * length / 2) / tau1
            slope = min(max(slope, -slew), slew)
            leak2 = 0.0
            if error2 is not None:
                middle = x2 + (x1 + slope * length / 4) * length / (2 * tau2)
                end = x2 + (x1 + slope * length / 2) * length / tau2
                leak2 = (error2(x2) + 4 * error2(middle) + error2(end)) / 6

            # int1 ramps, holding where it meets a limit
            end1 = x1 + slope * length
            if low1 <= end1 <= high1:
                pieces = ((x1, slope, length),)
            else:
                limit = high1 if end1 > high1 else low1
                reach = (limit - x1) / slope
                pieces = ((x1, slope, reach), (limit, 0.0, length - reach))
                end1 = limit
            for start, rate, span in pieces:
                x2 = _int2_piece(x2, start, rate, span, tau2, leak2, low2, high2)
            x1 = end1

        decision = k1 * x1 + k2 * x2 - k0 * bit + decision_offset
        older, held = held, bit
        # a decision too small to settle before the retiming edge leaves the flop's old bit
        if abs(decision) >= late:
            bit = 1.0 if decision >= 0 else -1.0
        bits[n] = bit

    return bits, to_volts(samples, fullscale)


def tone(amplitude_dbfs, cycles=CYCLES, tone_bin=TONE_BIN, settle=SETTLE_CYCLES, phase=0.0):
    """Each clock's mean of a coherent sine, settle clocks ahead of the record."""
    amplitude = _number("amplitude_dbfs", amplitude_dbfs, -200, 20)
    if int(cycles) != cycles or int(tone_bin) != tone_bin or not 0 < tone_bin < cycles // 2:
        raise ParameterError(f"tone bin {tone_bin} does not fit a record of {cycles} clocks")
    if int(settle) != settle or settle < 0:
        raise ParameterError(f"settle = {settle} is not a count of clocks")
    omega = 2 * np.pi * tone_bin / cycles
    start = np.arange(-int(settle), int(cycles)) * omega + _number("phase", phase)
    return 10 ** (amplitude / 20) * (np.cos(start) - np.cos(start + omega)) / omega


def sine(amplitude_dbfs, cycles=CYCLES, tone_bin=TONE_BIN, parameters=None, seed=0, settle=SETTLE_CYCLES,
         phase=0.0):
    """Bits of a coherent sine record of cycles clocks, after settle clocks."""
    bits, _ = simulate(tone(amplitude_dbfs, cycles, tone_bin, settle, phase), parameters, seed)
    return bits[int(settle):]


def _average(records):
    """Figures of several records of one tone, with their signal, noise and harmonic powers averaged."""
    signal = np.mean([10 ** (figures["signal_dbfs"] / 10) for figures in records])
    noise = np.mean([10 ** ((figures["signal_dbfs"] - figures["sndr_db"]) / 10) for figures in records])
    averaged = {"sndr_db": 10 * np.log10(signal / noise), "signal_dbfs": 10 * np.log10(signal),
                "tone_hz": records[0]["tone_hz"]}
    for name in records[0]:
        if name.startswith("hd"):
            power = np.mean([10 ** ((figures[name] + figures["signal_dbfs"]) / 10) for figures in records])
            averaged[name] = 10 * np.log10(power / signal)
    return averaged


def sweep(parameters=None, amplitudes_dbfs=AMPLITUDES_DBFS, cycles=CYCLES, tone_bin=TONE_BIN, seed=0,
          settle=SETTLE_CYCLES, records=1):
    """The spectrum's figures at each amplitude, with the amplitude.

    One record's SNDR scatters by about 2 dB with the tone's phase, because most of the in-band
    noise sits in the few bins below the band edge. With records above 1 we average that many
    records, each with its own phase and seed.
    """
    if int(records) != records or records < 1:
        raise ParameterError(f"records = {records} is not a count")
    results = []
    for amplitude in amplitudes_dbfs:
        figures = [spectrum.analyse(sine(amplitude, cycles, tone_bin, parameters, seed + k, settle,
                                         2 * np.pi * k / records))
                   for k in range(int(records))]
        results.append({"amplitude_dbfs": float(amplitude), **_average(figures)})
    return results


def peak(results):
    """Peak SNDR of a sweep and its amplitude.

    A peak at either end of the sweep means that it started too high or never reached overload,
    so we refuse it rather than report it.
    """
    if len(results) < 3:
        raise MeasurementError(f"a sweep of {len(results)} amplitudes has no peak")
    ordered = sorted(results, key=lambda figures: figures["amplitude_dbfs"])
    best = max(range(len(ordered)), key=lambda k: ordered[k]["sndr_db"])
    if best in (0, len(ordered) - 1):
        where = "highest" if best else "lowest"
        raise MeasurementError(f"the SNDR peaks at the sweep's {where} amplitude, "
                               f"{ordered[best]['amplitude_dbfs']} dBFS")
    return float(ordered[best]["sndr_db"]), ordered[best]["amplitude_dbfs"]


def harmonic_dbc(kind, error, amplitude_dbfs=-6, parameters=IDEAL, cycles=CYCLES, tone_bin=TONE_BIN, seed=0,
                 settle=SETTLE_CYCLES):
    """The harmonic that an error of one kind gives, in dBc."""
    if kind not in HARMONIC_SEARCH:
        raise ParameterError(f"kind {kind!r} is not one of {', '.join(HARMONIC_SEARCH)}")
    name, order, _ = HARMONIC_SEARCH[kind]
    bits = sine(amplitude_dbfs, cycles, tone_bin, parameters.replace(**{name: error}), seed, settle)
    figures = spectrum.analyse(bits, harmonics=(order,))
    if f"hd{order}_dbc" not in figures:
        raise MeasurementError(f"harmonic {order} of bin {tone_bin} falls out of band")
    return float(figures[f"hd{order}_dbc"])


def error_for_harmonic(kind, target_dbc=-80, amplitude_dbfs=-6, parameters=IDEAL, cycles=CYCLES,
                       tone_bin=TONE_BIN, seed=0, settle=SETTLE_CYCLES):
    """Positive per_transition ("transition", second harmonic) or cubic ("cubic", third) for target_dbc.

    We bisect on the error's logarithm until its bounds are within SEARCH_RATIO. The answer
    carries the loop's own harmonic and the noise in its bins, which move the harmonic by a
    fraction of a dB from one trajectory to the next. At -6 dBFS the ideal loop's own third
    harmonic (about -93 dBc) adds in phase to a positive cubic, so the cubic found sits below the
    bare cubic * u^3 estimate.
    """
    if kind not in HARMONIC_SEARCH:
        raise ParameterError(f"kind {kind!r} is not one of {', '.join(HARMONIC_SEARCH)}")
    _, _, (low, high) = HARMONIC_SEARCH[kind]

    def level(error):
        return harmonic_dbc(kind, error, amplitude_dbfs, parameters, cycles, tone_bin, seed, settle)

    if not level(low) < target_dbc < level(high):
        raise MeasurementError(f"{target_dbc} dBc is not reached between {low} and {high}")
    while high / low > SEARCH_RATIO:
        middle = math.sqrt(low * high)
        if level(middle) < target_dbc:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


# amplitudes of the transistor sine records, which hold 4096 clocks with the tone at bin 3
RECORD_AMPLITUDES_DBFS = (-6, -12)
RECORD_CYCLES = 4096
RECORD_BIN = 3
RECORDS = 4


def label(amplitude_dbfs):
    return f"m{abs(amplitude_dbfs):g}dbfs" if amplitude_dbfs < 0 else f"{amplitude_dbfs:g}dbfs"


def figures(values):
    """The model's sweep at the corner, and its records beside the transistor sine records."""
    results = sweep(values, records=RECORDS)
    best, where = peak(results)
    found = {"sndr_peak_db": best, "sndr_peak_dbfs": where}
    at_six = next(figures for figures in results if figures["amplitude_dbfs"] == -6)
    found.update({"sndr_m6dbfs_db": at_six["sndr_db"], "hd2_m6dbfs_dbc": at_six["hd2_dbc"],
                  "hd3_m6dbfs_dbc": at_six["hd3_dbc"]})
    for amplitude, record in zip(RECORD_AMPLITUDES_DBFS,
                                 sweep(values, RECORD_AMPLITUDES_DBFS, RECORD_CYCLES, RECORD_BIN, records=RECORDS)):
        for name in ("sndr_db", "hd2_dbc", "hd3_dbc"):
            found[f"record_{label(amplitude)}_{name}"] = record[name]
    return found


def main():
    import sys

    from nyadel import blocks, parameters

    try:
        header, netlist, folder = blocks.environment()
        values, block_figures = parameters.extract(folder, header, netlist)
        # int1's harmonics from the isi record that the parameters came from: the same run as the
        # isi bench's at this corner, so the corner's isi rows need no second run of it
        isi_values = blocks.require(block_figures, "isi", ISI_FIGURES)
        if not all(math.isfinite(value) for value in isi_values):
            raise MeasurementError(f"the isi record gave no finite {' or '.join(ISI_FIGURES)}")
        found = figures(values)
    except (blocks.BlockError, MeasurementError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name in ("tau1", "tau2", "lag", "delay", "input_gain", "input_cubic", "offset", "per_transition",
                 "cubic", "slew1", "int2_weight", "dac2_weight", "comparator_offset", "late_input", "noise", "jitter"):
        print(f"model_{name} = {getattr(values, name):.6g}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    for name, value in zip(ISI_FIGURES, isi_values):
        print(f"isi_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    # run through the package's own module, so that the parameters built by nyadel.parameters are
    # instances of the same Parameters class
    from nyadel import model

    raise SystemExit(model.main())
