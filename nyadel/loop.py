"""Ideal loop of the modulator, written as its equations, for the expected integrator swings."""
import numpy as np

# NTF (1 - z^-1)^2 / (1 + d1 z^-1 + d2 z^-2), out-of-band gain 1.5
NTF_DENOMINATOR = (-1.2247, 0.4413)

# integrator time constants over the clock period, and the excess loop delay in periods
TAU1 = 1.0
TAU2 = 4.5
DELAY = 0.5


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


def simulate(inputs, substeps=40):
    """Bits and integrator states x1, x2 (in full-scale units with unit-period integrators).

    inputs holds one value a clock period, as a share of full scale.
    """
    k0, k1, k2 = coefficients()
    step = 1.0 / substeps
    switch = int(round(DELAY * substeps))
    x1 = x2 = 0.0
    held, bit = -1.0, -1.0
    bits = np.empty(len(inputs))
    states = np.empty((len(inputs), substeps, 2))
    for n, u in enumerate(inputs):
        for k in range(substeps):
            dac = held if k < switch else bit
            x1 += (u - dac) * step
            x2 += x1 * step
            states[n, k] = x1, x2
        held = bit
        bit = 1.0 if k1 * x1 + k2 * x2 - k0 * bit >= 0 else -1.0
        bits[n] = bit
    return bits, states


def integrator_peaks(share, fullscale, settle=64, cycles=256):
    """Peak differential outputs (V) of int1 and int2 for a DC input, after settling."""
    _, states = simulate(np.full(settle + cycles, share))
    peaks = np.abs(states[settle:]).max(axis=(0, 1))
    return fullscale * peaks[0] / TAU1, fullscale * peaks[1] / (TAU1 * TAU2)
