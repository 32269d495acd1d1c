"""Ideal loop of the modulator, written as its equations, for the expected integrator swings."""
import numpy as np
from numpy.lib.stride_tricks import sliding_window_view

# NTF (1 - z^-1)^2 / (1 + d1 z^-1 + d2 z^-2), out-of-band gain 1.5
NTF_DENOMINATOR = (-1.2247, 0.4413)

# second integrator's time constant and the excess loop delay, in clock periods
TAU2 = 4.5
DELAY = 0.5

# swing windows after READY, in cycles
EARLY_CYCLES = 32
LATE_CYCLES = (128, 256)


def coefficients(denominator=NTF_DENOMINATOR):
    """Feedforward weights k1, k2 and the direct DAC2 weight k0 for NRZ pulses after DELAY.

    The loop filter's pulse response, sampled, must equal 1 - 1/NTF, whose impulse response is
    l[n] = n a + (n - 1) b. With the pulse over [0.5, 1.5) of a period the first three samples fix k0, k1, k2.
    """
    a = denominator[0] + 2
    b = denominator[1] - 1
    k1 = a
    k2 = a + b
    k0 = a - (1 - DELAY) * k1 - (1 - DELAY) ** 2 / 2 * k2
    return k0, k1, k2


def simulate(inputs, delay=DELAY, tau=(1.0, 1.0)):
    """Bits and the integrator states of each cycle, for one input value a clock period.

    Inputs and states are shares of full scale: int1 gives fullscale * x1 volts and int2
    fullscale * x2 / TAU2. tau scales each integrator's time constant from its design value, and
    delay is the DAC edge after the sampling edge in periods. The bits and the loop weights are
    those of the design for any delay or tau, as in a circuit whose parts have moved.

    Returns bits, samples and means. samples[n] holds x1 and x2 at the sampling edge that starts
    cycle n and at that cycle's DAC edge, shape (cycles, 2 instants, 2 integrators); means[n] is
    each state's average over the cycle.
    """
    k0, k1, k2 = coefficients()
    tau1, tau2 = tau
    count = len(inputs)
    bits = np.empty(count)
    samples = np.empty((count, 2, 2))
    means = np.empty((count, 2))
    x1 = x2 = 0.0
    held, bit = -1.0, -1.0

    # Within a segment of constant DAC x1 is a line and x2 a parabola, so each is stepped exactly.
    for n, u in enumerate(inputs):
        area1 = area2 = 0.0
        for k, (length, dac) in enumerate(((delay, held), (1.0 - delay, bit))):
            samples[n, k] = x1, x2
            slope = (u - dac) / tau1
            area1 += x1 * length + slope * length ** 2 / 2
            area2 += x2 * length + (x1 * length ** 2 / 2 + slope * length ** 3 / 6) / tau2
            x2 += (x1 * length + slope * length ** 2 / 2) / tau2
            x1 += slope * length
        means[n] = area1, area2
        held = bit
        bit = 1.0 if k1 * x1 + k2 * x2 - k0 * bit >= 0 else -1.0
        bits[n] = bit
    return bits, samples, means


def to_volts(states, fullscale):
    """Differential output voltages of int1 and int2 for states along the last axis."""
    return np.asarray(states) * fullscale / np.array([1.0, TAU2])


def window_swings(samples, means, early=EARLY_CYCLES, late=LATE_CYCLES):
    """Early and late peaks about the mean of the whole window, for every start of the windows.

    samples holds each cycle's samples (cycles, instants, integrators) and means each cycle's
    average (cycles, integrators). A window set spans late[1] cycles. The centre is the average
    over all of them, so a static offset of the output cancels.
    """
    span = late[1]
    if len(samples) < span:
        raise ValueError(f"{len(samples)} cycles, fewer than the {span} of the windows")
    high = samples.max(axis=1)
    low = samples.min(axis=1)
    centre = sliding_window_view(means, span, axis=0).mean(axis=-1)
    starts = len(centre)

    def peak(first, stop):
        length = stop - first
        highest = sliding_window_view(high[first:], length, axis=0).max(axis=-1)[:starts]
        lowest = sliding_window_view(low[first:], length, axis=0).min(axis=-1)[:starts]
        return np.maximum(highest - centre, centre - lowest)

    return peak(0, early), peak(*late)


def swing_floor(share, fullscale, delay=DELAY, tau=(1.0, 1.0), band=0.002, inputs=17,
                cycles=4096, settle=64):
    """Largest swing of each integrator (V) that a settled loop reaches near a DC input.

    The pattern of a DC input drifts and slips, and which part of it falls into the windows
    decides their peaks. So we take the largest early or late peak over every start of the
    windows in a long run, at inputs spread over share +- band.
    """
    floor = np.zeros(2)
    for level in np.linspace(share - band, share + band, inputs):
        _, samples, means = simulate(np.full(settle + cycles, level), delay, tau)
        early, late = window_swings(samples[settle:], means[settle:])
        floor = np.maximum(floor, np.maximum(early.max(axis=0), late.max(axis=0)))
    return to_volts(floor, fullscale)


def integrator_peaks(share, fullscale, settle=64, cycles=256):
    """Peak differential outputs (V) of int1 and int2 for a DC input, after settling."""
    _, samples, _ = simulate(np.full(settle + cycles, share))
    peaks = np.abs(samples[settle:]).max(axis=(0, 1))
    return tuple(to_volts(peaks, fullscale))
